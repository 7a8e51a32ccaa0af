* xor2_t exclusive OR
.SUBCKT xor2_t X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
* input NOR
MNA n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MNB n1 B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MPA p1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MPB n1 B p1 VDD sg13_lv_pmos w=1.0u l=0.13u
* output AND-OR inverting gate
MNXA X A n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MNXB n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNXN X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPXA p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPXB p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPXN X n1 p2 VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
