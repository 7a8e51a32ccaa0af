* nor2_t two-input NOR
.SUBCKT nor2_t Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* parallel pull-down
MNA Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNB Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* series pull-up
MPA p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
