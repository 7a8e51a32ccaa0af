* a21oi_t AND-OR inverting gate
.SUBCKT a21oi_t Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
* pull-down, A pair in series
MNA1 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNA2 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNB1 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* pull-up, A pair in parallel
MPA1 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPA2 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB1 Y B1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
