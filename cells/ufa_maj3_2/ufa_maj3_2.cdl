* Majority (carry) cell, drive 2: ufa_maj3_1 with the output inverter doubled as two
* parallel devices (14T). Hand-written.
.SUBCKT ufa_maj3_2 A B CI CO VDD VSS
*.PININFO A:I B:I CI:I CO:O VDD:B VSS:B
MN0 cob A nc1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 nc1 B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 cob CI nc2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 nc2 A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 nc2 B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 cob A pc1 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP1 pc1 B VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP2 cob CI pc2 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP3 pc2 A VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP4 pc2 B VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN5 CO cob VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5b CO cob VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 CO cob VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5b CO cob VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
