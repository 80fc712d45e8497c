* exsyl_clkbuf_4, written from the sizing in cells/clkbuf.py: a first stage of two fingers of 0.37 um (N) and 0.71 um (P) and an output stage of five fingers of 0.59 um (N) and 1.08 um (P)
.SUBCKT exsyl_clkbuf_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1
MN1 net1 A VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1
MP0 net1 A VDD VDD sg13_lv_pmos w=0.71u l=0.13u ng=1
MP1 net1 A VDD VDD sg13_lv_pmos w=0.71u l=0.13u ng=1
MN2 X net1 VSS VSS sg13_lv_nmos w=0.59u l=0.13u ng=1
MN3 X net1 VSS VSS sg13_lv_nmos w=0.59u l=0.13u ng=1
MN4 X net1 VSS VSS sg13_lv_nmos w=0.59u l=0.13u ng=1
MN5 X net1 VSS VSS sg13_lv_nmos w=0.59u l=0.13u ng=1
MN6 X net1 VSS VSS sg13_lv_nmos w=0.59u l=0.13u ng=1
MP2 X net1 VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1
MP3 X net1 VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1
MP4 X net1 VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1
MP5 X net1 VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1
MP6 X net1 VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1
.ENDS
