* A test input for the sizing optimiser: an inverter A -> Y with a PMOS "fighter" MP2 that
* is on while Y is low (its gate is an = not A), so the low level of Y is set by the ratio
* of MN1 to MP2: a weak MN1 or a strong MP2 loses swing.
.SUBCKT ufa_toy_ratio_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 an A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP0 an A VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y an VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
.ENDS
