* New-14T full adder, drive 2: every device of ufa_fa_n14t_1 doubled as two parallel devices (28T):
* the sum and carry transmission gates that drive S and CO, and the XOR-XNOR with its feedback pair,
* which drives their gates and sources. Hand-written.
* Widths: chosen by `make size` for least PDP after extraction (reports/sizing.md).
.SUBCKT ufa_fa_n14t_2 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* XOR-XNOR module: PMOS pair -> xor, NMOS pair -> xnor, feedback pair restores the weak levels
MP0 xor A B VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0b xor A B VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 xor B A VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1b xor B A VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 xnor A B VSS sg13_lv_nmos m=1 w=630.00n l=130.00n ng=1
MN0b xnor A B VSS sg13_lv_nmos m=1 w=630.00n l=130.00n ng=1
MN1 xnor B A VSS sg13_lv_nmos m=1 w=630.00n l=130.00n ng=1
MN1b xnor B A VSS sg13_lv_nmos m=1 w=630.00n l=130.00n ng=1
MP2 xnor xor VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP2b xnor xor VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN2 xor xnor VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN2b xor xnor VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* sum module: S = xor xor CI  (TG passes CI when xor=0; PMOS g=CI passes xor; NMOS g=CI passes xnor)
MN3 S xnor CI VSS sg13_lv_nmos m=1 w=470.00n l=130.00n ng=1
MN3b S xnor CI VSS sg13_lv_nmos m=1 w=470.00n l=130.00n ng=1
MP3 S xor CI VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MP3b S xor CI VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MP4 S CI xor VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MP4b S CI xor VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MN4 S CI xnor VSS sg13_lv_nmos m=1 w=470.00n l=130.00n ng=1
MN4b S CI xnor VSS sg13_lv_nmos m=1 w=470.00n l=130.00n ng=1
* carry module: CO = xor ? CI : A  (two transmission gates)
MN5 CO xor CI VSS sg13_lv_nmos m=1 w=470.00n l=130.00n ng=1
MN5b CO xor CI VSS sg13_lv_nmos m=1 w=470.00n l=130.00n ng=1
MP5 CO xnor CI VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MP5b CO xnor CI VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MN6 CO xnor A VSS sg13_lv_nmos m=1 w=470.00n l=130.00n ng=1
MN6b CO xnor A VSS sg13_lv_nmos m=1 w=470.00n l=130.00n ng=1
MP6 CO xor A VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MP6b CO xor A VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
.ENDS
