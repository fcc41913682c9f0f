* ufa_cmp42_1 : 4:2 compressor = two SS16T full adders, flattened (32 transistors), hand-written
* FA1(A=X1,B=X2,CI=X3) -> (s1, CO) ; FA2(A=s1,B=X4,CI=CI) -> (S, C)
* late signal s1 drives FA2's A pin (A only feeds an inverter and mux data, not the XOR)
* Widths: chosen by `make size` for least PDP after extraction (reports/sizing.md).
.SUBCKT ufa_cmp42_1 CI X1 X2 X3 X4 C CO S VDD VSS
*.PININFO CI:I X1:I X2:I X3:I X4:I C:O CO:O S:O VDD:B VSS:B
* --- _fa1 : SS16T full adder, A=X1 B=X2 CI=X3 -> S=s1 CO=CO
MN10 cib_fa1 X3 VSS VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP10 cib_fa1 X3 VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP11 h_fa1 X3 X2 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN11 h_fa1 cib_fa1 X2 VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP12 h_fa1 X2 X3 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN12 h_fa1 X2 cib_fa1 VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MN13 ab_fa1 X1 VSS VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP13 ab_fa1 X1 VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN14 sb_fa1 h_fa1 X1 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP14 sb_fa1 h_fa1 ab_fa1 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN15 cob_fa1 h_fa1 ab_fa1 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP15 cob_fa1 h_fa1 cib_fa1 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN16 s1 sb_fa1 VSS VSS sg13_lv_nmos m=1 w=440.00n l=130.00n ng=1
MP16 s1 sb_fa1 VDD VDD sg13_lv_pmos m=1 w=670.00n l=130.00n ng=1
MN17 CO cob_fa1 VSS VSS sg13_lv_nmos m=1 w=440.00n l=130.00n ng=1
MP17 CO cob_fa1 VDD VDD sg13_lv_pmos m=1 w=670.00n l=130.00n ng=1
* --- _fa2 : SS16T full adder, A=s1 B=X4 CI=CI -> S=S CO=C
MN20 cib_fa2 CI VSS VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP20 cib_fa2 CI VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MP21 h_fa2 CI X4 VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN21 h_fa2 cib_fa2 X4 VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP22 h_fa2 X4 CI VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN22 h_fa2 X4 cib_fa2 VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MN23 ab_fa2 s1 VSS VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP23 ab_fa2 s1 VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN24 sb_fa2 h_fa2 s1 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP24 sb_fa2 h_fa2 ab_fa2 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN25 cob_fa2 h_fa2 ab_fa2 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP25 cob_fa2 h_fa2 cib_fa2 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN26 S sb_fa2 VSS VSS sg13_lv_nmos m=1 w=440.00n l=130.00n ng=1
MP26 S sb_fa2 VDD VDD sg13_lv_pmos m=1 w=670.00n l=130.00n ng=1
MN27 C cob_fa2 VSS VSS sg13_lv_nmos m=1 w=440.00n l=130.00n ng=1
MP27 C cob_fa2 VDD VDD sg13_lv_pmos m=1 w=670.00n l=130.00n ng=1
.ENDS
