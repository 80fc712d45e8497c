* exsyl_inv_6, written from the sizing of cells/inv.py at drive 6: six fingers of 0.74 um (N) and 1.12 um (P)
.SUBCKT exsyl_inv_6 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN4 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN5 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP4 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP5 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
