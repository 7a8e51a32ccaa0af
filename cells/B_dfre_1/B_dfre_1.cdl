* B_dfre_1 enable flip-flop with active-low reset, topology B
.SUBCKT B_dfre_1 Q Q_N CLK D DE RESET_B VDD VSS
*.PININFO CLK:I D:I DE:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
* slave clock receiver, high threshold: csn falls once CLK passes about 0.7 VDD
MN1 csn CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 csn CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 cs csn VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP2 cs csn VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* master clock receiver, low threshold on CLK, and held low until the slave is closed
MN3 cm CLK VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MN4 cm cs VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 p4 cs VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP3 cm CLK p4 VDD sg13_lv_pmos w=0.42u l=0.13u
* enable inverter
MN5 den DE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 den DE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* enable select, dsn = not (D and DE or s and not DE)
MN6 dsn D n6 VSS sg13_lv_nmos w=0.52u l=0.13u
MN7 n6 DE VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MN8 dsn s n8 VSS sg13_lv_nmos w=0.52u l=0.13u
MN9 n8 den VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MP6 p6 D VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MP7 p6 DE VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MP8 dsn s p6 VDD sg13_lv_pmos w=0.74u l=0.13u
MP9 dsn den p6 VDD sg13_lv_pmos w=0.74u l=0.13u
* data inverter
MN10 ds dsn VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP10 ds dsn VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* master steering NAND of ds, with reset
MN11 s1 ds n11 VSS sg13_lv_nmos w=0.52u l=0.13u
MN12 n11 cm n12 VSS sg13_lv_nmos w=0.52u l=0.13u
MN13 n12 RESET_B VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MP11 s1 ds VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP12 s1 cm VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP13 s1 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* master steering NAND of dsn
MN14 s2 dsn n14 VSS sg13_lv_nmos w=0.42u l=0.13u
MN15 n14 cm VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP14 s2 dsn VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP15 s2 cm VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* master cross-coupled pair, reset on the mn side
MN16 m s1 n16 VSS sg13_lv_nmos w=0.42u l=0.13u
MN17 n16 mn VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP16 m s1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP17 m mn VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN18 mn m n18 VSS sg13_lv_nmos w=0.52u l=0.13u
MN19 n18 s2 n19 VSS sg13_lv_nmos w=0.52u l=0.13u
MN20 n19 RESET_B VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MP18 mn s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP19 mn m VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP20 mn RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* slave steering NAND of m, with reset
MN21 s3 cs n21 VSS sg13_lv_nmos w=0.84u l=0.13u
MN22 n21 m n22 VSS sg13_lv_nmos w=0.84u l=0.13u
MN23 n22 RESET_B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP21 s3 m VDD VDD sg13_lv_pmos w=0.52u l=0.13u
MP22 s3 cs VDD VDD sg13_lv_pmos w=0.52u l=0.13u
MP23 s3 RESET_B VDD VDD sg13_lv_pmos w=0.52u l=0.13u
* slave steering NAND of mn
MN24 s4 cs n24 VSS sg13_lv_nmos w=0.52u l=0.13u
MN25 n24 mn VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MP24 s4 mn VDD VDD sg13_lv_pmos w=0.52u l=0.13u
MP25 s4 cs VDD VDD sg13_lv_pmos w=0.52u l=0.13u
* slave cross-coupled pair, reset on the sn side
MN26 s s3 n26 VSS sg13_lv_nmos w=0.52u l=0.13u
MN27 n26 sn VSS VSS sg13_lv_nmos w=0.52u l=0.13u
MP26 s s3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP27 s sn VDD VDD sg13_lv_pmos w=0.52u l=0.13u
MN28 sn s n28 VSS sg13_lv_nmos w=0.84u l=0.13u
MN29 n28 s4 n29 VSS sg13_lv_nmos w=0.84u l=0.13u
MN30 n29 RESET_B VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MP28 sn s4 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP29 sn s VDD VDD sg13_lv_pmos w=0.52u l=0.13u
MP30 sn RESET_B VDD VDD sg13_lv_pmos w=0.52u l=0.13u
* output inverters, equal
MN31 Q sn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP31 Q sn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN32 Q_N s VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP32 Q_N s VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
