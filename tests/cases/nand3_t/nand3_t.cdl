* nand3_t three-input NAND
.SUBCKT nand3_t Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* series pull-down
MNA Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNB n1 B n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MNC n2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* parallel pull-up
MPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPC Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
