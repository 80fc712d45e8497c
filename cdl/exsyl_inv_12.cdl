* exsyl_inv_12, written from the sizing of cells/inv.py at drive 12: 8.88 um (N) and 13.44 um (P) in eleven fingers, each rounded up to 0.81 um and 1.23 um
.SUBCKT exsyl_inv_12 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN2 Y A VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN3 Y A VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN4 Y A VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN5 Y A VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN6 Y A VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN7 Y A VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN8 Y A VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN9 Y A VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN10 Y A VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP2 Y A VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP3 Y A VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP4 Y A VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP5 Y A VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP6 Y A VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP7 Y A VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP8 Y A VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP9 Y A VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP10 Y A VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
.ENDS
