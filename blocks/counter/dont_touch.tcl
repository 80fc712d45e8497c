# supplies first, because global_connect passes over an instance marked dont_touch (ODB-0383)
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# explicit instances of the set, before the flow's buffer removal sees them
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [lsearch -exact $::env(KEEP_CELLS) [[$inst getMaster] getName]] >= 0 } {
    set_dont_touch [$inst getName]
    incr kept
  }
}
puts "dont_touch: $kept instances of $::env(KEEP_CELLS)"
