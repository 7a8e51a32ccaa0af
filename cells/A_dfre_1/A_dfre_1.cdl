* A_dfre_1 enable flip-flop with active-low reset, topology A
.SUBCKT A_dfre_1 Q CLK D DE RESET_B VDD VSS
*.PININFO CLK:I D:I DE:I RESET_B:I Q:O VDD:B VSS:B
* clock inverters
MN1 clkn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 clkn CLK VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MN2 clkp clkn VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP2 clkp clkn VDD VDD sg13_lv_pmos w=0.74u l=0.13u
* enable inverter
MN3 den DE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 den DE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* input buffer, so that D drives a gate in every state
MN17 dn D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP17 dn D VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN18 db dn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP18 db dn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* enable mux
MN4 db DE dm VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 db den dm VDD sg13_lv_pmos w=0.42u l=0.13u
MN5 sf den dm VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 sf DE dm VDD sg13_lv_pmos w=0.42u l=0.13u
* master input gate, open while CLK is low
MN6 dm clkn mx VSS sg13_lv_nmos w=0.42u l=0.13u
MP6 dm clkp mx VDD sg13_lv_pmos w=0.42u l=0.13u
* master NAND with reset
MN7 m mx n7 VSS sg13_lv_nmos w=0.42u l=0.13u
MN8 n7 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP7 m mx VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP8 m RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* master feedback, drives while CLK is high
MP9 p9 m VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP10 mx clkn p9 VDD sg13_lv_pmos w=0.42u l=0.13u
MN10 mx clkp n10 VSS sg13_lv_nmos w=0.42u l=0.13u
MN9 n10 m VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* slave input gate, open while CLK is high
MN11 m clkp sx VSS sg13_lv_nmos w=0.42u l=0.13u
MP11 m clkn sx VDD sg13_lv_pmos w=0.42u l=0.13u
* slave inverter
MN12 sf sx VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP12 sf sx VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* slave feedback NAND with reset, drives while CLK is low
MP13 p13 sf VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP14 p13 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP15 sx clkp p13 VDD sg13_lv_pmos w=0.42u l=0.13u
MN15 sx clkn n15 VSS sg13_lv_nmos w=0.42u l=0.13u
MN13 n15 sf n13 VSS sg13_lv_nmos w=0.42u l=0.13u
MN14 n13 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* output inverter
MN16 Q sx VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP16 Q sx VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ENDS
