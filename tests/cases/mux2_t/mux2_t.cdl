* mux2_t two-input multiplexer with transmission gates
.SUBCKT mux2_t X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter
MNS sn S VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MPS sn S VDD VDD sg13_lv_pmos w=0.74u l=0.13u
* data inverters
MNA0 a0n A0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPA0 a0n A0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MNA1 a1n A1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPA1 a1n A1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* A0 gate, open while S is low
MNT0 a0n sn m VSS sg13_lv_nmos w=0.42u l=0.13u
MPT0 a0n S m VDD sg13_lv_pmos w=0.42u l=0.13u
* A1 gate, open while S is high
MNT1 a1n S m VSS sg13_lv_nmos w=0.42u l=0.13u
MPT1 a1n sn m VDD sg13_lv_pmos w=0.42u l=0.13u
* output inverter
MNX X m VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MPX X m VDD VDD sg13_lv_pmos w=0.74u l=0.13u
.ENDS
