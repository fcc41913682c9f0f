* 6T full-swing XOR, drive 2: every device of ufa_xor2_6t_1 doubled as two parallel
* devices (12T): the four pass transistors that drive X, and the inverter A -> ab that drives the gate
* of MN1 and the source of MN2. Hand-written.
.SUBCKT ufa_xor2_6t_2 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 ab A VSS VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
MN0b ab A VSS VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
MP0 ab A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP0b ab A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP1 X A B VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP1b X A B VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN1 X ab B VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
MN1b X ab B VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
MP2 X B A VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP2b X B A VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN2 X B ab VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
MN2b X B ab VSS sg13_lv_nmos m=1 w=540.00n l=130.00n ng=1
.ENDS
