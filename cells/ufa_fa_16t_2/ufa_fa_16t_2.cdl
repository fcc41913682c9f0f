* 16T full adder, drive 2: every device of ufa_fa_16t_1 doubled as two parallel devices (32T):
* the sum and carry modules that drive S and CO, and the 8T XOR-XNOR that drives their gates and
* sources. Hand-written.
* Widths: chosen by `make size` for least PDP after extraction (reports/sizing.md).
.SUBCKT ufa_fa_16t_2 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* XOR: PMOS pass pair + series NMOS pull-down (A=B=1)
MP0 xor A B VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP0b xor A B VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP1 xor B A VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP1b xor B A VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MN0 xor A xor_pd VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN0b xor A xor_pd VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN1 xor_pd B VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN1b xor_pd B VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
* XNOR: NMOS pass pair + series PMOS pull-up (A=B=0)
MN2 xnor A B VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MN2b xnor A B VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MN3 xnor B A VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MN3b xnor B A VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP2 xnor_pu A VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP2b xnor_pu A VDD VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP3 xnor B xnor_pu VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP3b xnor B xnor_pu VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
* sum module (as N14T)
MN4 S xnor CI VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MN4b S xnor CI VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP4 S xor CI VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4b S xor CI VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 S CI xor VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5b S CI xor VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 S CI xnor VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MN5b S CI xnor VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
* carry module (as N14T)
MN6 CO xor CI VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MN6b CO xor CI VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP6 CO xnor CI VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP6b CO xnor CI VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN7 CO xnor A VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MN7b CO xnor A VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP7 CO xor A VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP7b CO xor A VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
