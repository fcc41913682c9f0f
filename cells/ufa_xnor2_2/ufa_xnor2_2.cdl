* 6T full-swing XNOR, drive 2: every device of ufa_xnor2_1 doubled as two parallel
* devices (12T): the four pass transistors that drive X, and the inverter B -> bn that drives the gate
* of MP1 and the source of MP2. Hand-written.
.SUBCKT ufa_xnor2_2 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 bn B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0b bn B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 bn B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0b bn B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* TG passes A to X when B=1
MN1 X B A VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1b X B A VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 X bn A VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1b X bn A VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* A=0: X = bn (PMOS g=A); A=1: X = B (NMOS g=A)
MP2 X A bn VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2b X A bn VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 X A B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2b X A B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
