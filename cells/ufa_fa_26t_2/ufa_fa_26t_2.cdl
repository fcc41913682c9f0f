* 26T hybrid full adder, drive 2: ufa_fa_26t_1 with both output inverters (S, CO)
* doubled as two parallel devices each (30T). Hand-written.
* Widths: chosen by `make size` for least PDP after extraction (reports/sizing.md).
.SUBCKT ufa_fa_26t_2 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* XOR-XNOR module (same as ufa_fa_16t_1)
MP0 xor A B VDD sg13_lv_pmos m=1 w=1.06u l=130.00n ng=1
MP1 xor B A VDD sg13_lv_pmos m=1 w=1.06u l=130.00n ng=1
MN0 xor A xor_pd VSS sg13_lv_nmos m=1 w=820.00n l=130.00n ng=1
MN1 xor_pd B VSS VSS sg13_lv_nmos m=1 w=820.00n l=130.00n ng=1
MN2 xnor A B VSS sg13_lv_nmos m=1 w=630.00n l=130.00n ng=1
MN3 xnor B A VSS sg13_lv_nmos m=1 w=630.00n l=130.00n ng=1
MP2 xnor_pu A VDD VDD sg13_lv_pmos m=1 w=1.18u l=130.00n ng=1
MP3 xnor B xnor_pu VDD sg13_lv_pmos m=1 w=1.18u l=130.00n ng=1
* two feedback transistors -> full-swing xor / xnor
MP4 xnor xor VDD VDD sg13_lv_pmos m=1 w=470.00n l=130.00n ng=1
MN4 xor xnor VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* SUM-bar generator: sb = xor xnor CI (TG passes CI when xor=1; PMOS g=CI passes xnor; NMOS g=CI passes xor)
MN5 sb xor CI VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP5 sb xnor CI VDD sg13_lv_pmos m=1 w=1.06u l=130.00n ng=1
MP6 sb CI xnor VDD sg13_lv_pmos m=1 w=1.06u l=130.00n ng=1
MN6 sb CI xor VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
* SUM output inverter
MN7 S sb VSS VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MN7b S sb VSS VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP7 S sb VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP7b S sb VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
* static CMOS CO-bar: cob = not(xnor.A + xor.CI)
MN8 cob xnor cob_n1 VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN9 cob_n1 A VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN10 cob xor cob_n2 VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MN11 cob_n2 CI VSS VSS sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MP8 cob_p1 xor VDD VDD sg13_lv_pmos m=1 w=1.18u l=130.00n ng=1
MP9 cob A cob_p1 VDD sg13_lv_pmos m=1 w=1.18u l=130.00n ng=1
MP10 cob_p2 xnor VDD VDD sg13_lv_pmos m=1 w=1.18u l=130.00n ng=1
MP11 cob CI cob_p2 VDD sg13_lv_pmos m=1 w=1.18u l=130.00n ng=1
* CO output inverter
MN12 CO cob VSS VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MN12b CO cob VSS VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP12 CO cob VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP12b CO cob VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
.ENDS
