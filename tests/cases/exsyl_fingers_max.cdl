* largest fingers of the height budget in the rule table's frame part
.SUBCKT exsyl_fingers_max A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
.ENDS
