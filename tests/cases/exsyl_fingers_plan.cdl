* fingers of the plan's height budget, NMOS Activ from 0.40 um and PMOS Activ to 3.38 um
.SUBCKT exsyl_fingers_plan A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.32u l=0.13u ng=1
.ENDS
