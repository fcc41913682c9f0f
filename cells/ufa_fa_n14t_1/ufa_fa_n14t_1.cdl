* ufa_fa_n14t_1 : New-14T full adder (6T XOR-XNOR with feedback + 4T sum + 4T carry), hand-written reconstruction
* Widths: chosen by `make size` for least PDP after extraction (reports/sizing.md).
.SUBCKT ufa_fa_n14t_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* XOR-XNOR module: PMOS pair -> xor, NMOS pair -> xnor, feedback pair restores the weak levels
MP0 xor A B VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 xor B A VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 xnor A B VSS sg13_lv_nmos m=1 w=630.00n l=130.00n ng=1
MN1 xnor B A VSS sg13_lv_nmos m=1 w=630.00n l=130.00n ng=1
MP2 xnor xor VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN2 xor xnor VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* sum module: S = xor xor CI  (TG passes CI when xor=0; PMOS g=CI passes xor; NMOS g=CI passes xnor)
MN3 S xnor CI VSS sg13_lv_nmos m=1 w=470.00n l=130.00n ng=1
MP3 S xor CI VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MP4 S CI xor VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MN4 S CI xnor VSS sg13_lv_nmos m=1 w=470.00n l=130.00n ng=1
* carry module: CO = xor ? CI : A  (two transmission gates)
MN5 CO xor CI VSS sg13_lv_nmos m=1 w=470.00n l=130.00n ng=1
MP5 CO xnor CI VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MN6 CO xnor A VSS sg13_lv_nmos m=1 w=470.00n l=130.00n ng=1
MP6 CO xor A VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
.ENDS
