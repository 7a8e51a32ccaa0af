* pins_t two inverters side by side
.SUBCKT pins_t Y1 Y2 A1 A2 VDD VSS
*.PININFO A1:I A2:I Y1:O Y2:O VDD:B VSS:B
* first inverter
MN1 Y1 A1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 Y1 A1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* second inverter
MN2 Y2 A2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 Y2 A2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS
