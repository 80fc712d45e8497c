* exsyl_buf_12, written from the sizing of cells/buf.py at drive 12: a first stage of four fingers of 0.74 um (N) and 1.12 um (P), and an output stage of 8.88 um and 13.44 um in eleven fingers, each rounded up to 0.81 um and 1.23 um
.SUBCKT exsyl_buf_12 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 net1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 net1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3 net1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN4 X net1 VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN5 X net1 VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN6 X net1 VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN7 X net1 VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN8 X net1 VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN9 X net1 VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN10 X net1 VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN11 X net1 VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN12 X net1 VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN13 X net1 VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MN14 X net1 VSS VSS sg13_lv_nmos w=0.81u l=0.13u ng=1
MP4 X net1 VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP5 X net1 VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP6 X net1 VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP7 X net1 VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP8 X net1 VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP9 X net1 VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP10 X net1 VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP11 X net1 VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP12 X net1 VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP13 X net1 VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
MP14 X net1 VDD VDD sg13_lv_pmos w=1.23u l=0.13u ng=1
.ENDS
