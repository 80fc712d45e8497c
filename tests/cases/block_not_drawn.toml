# a set whose first cell no family draws, for tests/test_block.py
include = "signoff/central.limits.toml"

[library]
cells = ["exsyl_clkbuf_2", "exsyl_clkbuf_4"]
layout = "build/gds/{cell}.gds"
lef = ["lef/{cell}.lef"]

[[corner]]
name = "typ_1p20V_25C"
lib = ["lib/exsyl_typ_1p20V_25C.lib"]

[[corner]]
name = "slow_1p08V_125C"
lib = ["lib/exsyl_slow_1p08V_125C.lib"]
