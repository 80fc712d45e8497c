include = "signoff/central.limits.toml"
name = "caselib"

# no family record lists drive 5, so exsyl_inv_5 stands for a cell that is not drawn yet
[library]
cells = ["exsyl_inv_1", "exsyl_inv_3", "exsyl_buf_6", "exsyl_inv_5"]
lef = ["lef/{cell}.lef"]

[[corner]]
name = "typ_1p20V_25C"
lib = ["build/cases/exsyl_typ_1p20V_25C.lib"]

[[corner]]
name = "slow_1p08V_125C"
lib = ["build/cases/exsyl_slow_1p08V_125C.lib"]
