* inv_t inverter with narrow devices
.SUBCKT inv_t Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* narrow inverter
MNA Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPA Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS
