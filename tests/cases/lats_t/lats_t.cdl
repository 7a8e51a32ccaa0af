* lats_t latch with active-low reset, open while GATE is high, laid out in two sections
.SUBCKT lats_t Q D GATE RESET_B VDD VSS
*.PININFO D:I GATE:I RESET_B:I Q:O VDD:B VSS:B
* gate inverters
MNG1 gn GATE VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MPG1 gn GATE VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MNG2 gp gn VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MPG2 gp gn VDD VDD sg13_lv_pmos w=0.74u l=0.13u
* input gate, open while GATE is high
MNT D gp x VSS sg13_lv_nmos w=0.42u l=0.13u
MPT D gn x VDD sg13_lv_pmos w=0.42u l=0.13u
* NAND with reset
MNY y x n2 VSS sg13_lv_nmos w=0.42u l=0.13u
MNR n2 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPY y x VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MPR y RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* feedback, drives while GATE is low
MPF1 p1 y VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MPF2 x gp p1 VDD sg13_lv_pmos w=0.42u l=0.13u
MNF2 x gn n1 VSS sg13_lv_nmos w=0.42u l=0.13u
MNF1 n1 y VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* output inverter
MNQ Q y VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MPQ Q y VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ENDS
