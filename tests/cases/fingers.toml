kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["exsyl_fingers_max", "exsyl_fingers_plan"]
layout = "build/cases/{cell}.gds"
schematic = "tests/cases/{cell}.cdl"
lef = ["build/cases/{cell}.lef"]
