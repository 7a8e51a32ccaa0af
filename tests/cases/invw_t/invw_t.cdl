* invw_t inverter with wide devices
.SUBCKT invw_t Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* wide inverter
MNA Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
