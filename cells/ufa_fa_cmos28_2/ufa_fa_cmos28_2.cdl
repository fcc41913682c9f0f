* Conventional 28T CMOS mirror full adder, drive 2: the cells of ufa_fa_cmos28_1 with
* both output inverters (CO, S) doubled as two parallel devices each (32T). Hand-written.
* Widths: chosen by `make size` for least PDP after extraction (reports/sizing.md).
.SUBCKT ufa_fa_cmos28_2 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B
* carry stage: cob = not( A.B + CI.(A+B) )
MN0 cob A nc1 VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN1 nc1 B VSS VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN2 cob CI nc2 VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN3 nc2 A VSS VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN4 nc2 B VSS VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MP0 cob A pc1 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP1 pc1 B VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP2 cob CI pc2 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP3 pc2 A VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP4 pc2 B VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
* sum stage: sb = not( A.B.CI + cob.(A+B+CI) )
MN5 sb cob ns1 VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN6 ns1 A VSS VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN7 ns1 B VSS VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN8 ns1 CI VSS VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN9 sb A ns2 VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN10 ns2 B ns3 VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MN11 ns3 CI VSS VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MP5 sb cob ps1 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP6 ps1 A VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP7 ps1 B VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP8 ps1 CI VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP9 sb A ps2 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP10 ps2 B ps3 VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MP11 ps3 CI VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
* output inverters
MN12 CO cob VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MN12b CO cob VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP12 CO cob VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP12b CO cob VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN13 S sb VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MN13b S sb VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP13 S sb VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP13b S sb VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
.ENDS
