* SS16T full adder: one full-swing 6T XOR h = B xor CI (inverter CI->cib plus four pass
* transistors), an inverter A->ab, two 2T pass-transistor muxes and two output inverters.
* sb = h ? A : ab ; cob = h ? ab : cib ; S = not sb ; CO = not cob. Hand-written.
* Widths: chosen by `make size` for least PDP after extraction (reports/sizing.md).
.SUBCKT ufa_fa_ss16t_1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* inverter CI -> cib (inside the XOR; it also feeds the carry mux)
MN0 cib CI VSS VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP0 cib CI VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
* full-swing XOR h = B xor CI
MP1 h CI B VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN1 h cib B VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP2 h B CI VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN2 h B cib VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
* inverter A -> ab
MN3 ab A VSS VSS sg13_lv_nmos m=1 w=590.00n l=130.00n ng=1
MP3 ab A VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
* 2T muxes
MN4 sb h A VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP4 sb h ab VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MN5 cob h ab VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP5 cob h cib VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
* output inverters
MN6 S sb VSS VSS sg13_lv_nmos m=1 w=440.00n l=130.00n ng=1
MP6 S sb VDD VDD sg13_lv_pmos m=1 w=670.00n l=130.00n ng=1
MN7 CO cob VSS VSS sg13_lv_nmos m=1 w=440.00n l=130.00n ng=1
MP7 CO cob VDD VDD sg13_lv_pmos m=1 w=670.00n l=130.00n ng=1
.ENDS
