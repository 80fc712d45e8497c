* exsyl_buf_3, written from the sizing of cells/buf.py at drive 3: a first stage of 0.74 um (N) and 1.12 um (P) in the two fingers that the build settled on, each 0.37 um and 0.56 um, and an output stage of three fingers of 0.74 um and 1.12 um
.SUBCKT exsyl_buf_3 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1
MN1 net1 A VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1
MP0 net1 A VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1
MP1 net1 A VDD VDD sg13_lv_pmos w=0.56u l=0.13u ng=1
MN2 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN4 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP4 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
