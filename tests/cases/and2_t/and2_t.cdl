* and2_t AND gate, NAND and inverter
.SUBCKT and2_t X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
* input NAND
MNA y A n1 VSS sg13_lv_nmos w=0.64u l=0.13u
MNB n1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MPA y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MPB y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* output inverter
MNX X y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPX X y VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
