* exsyl_buf_6, written from the sizing of cells/buf.py at drive 6: a first stage of two fingers and an output stage of six, each finger 0.74 um (N) and 1.12 um (P)
.SUBCKT exsyl_buf_6 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 net1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN2 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN4 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN5 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN6 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN7 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP4 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP5 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP6 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP7 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
