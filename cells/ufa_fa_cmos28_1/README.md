# ufa_fa_cmos28_1: conventional 28T CMOS mirror full adder

Source: the mirror adder of Weste and Harris, *CMOS VLSI Design* (4th ed., Fig. 11.4); the
"CCMOS" adder of the reference paper (its Fig. 1a, ref. [12]).

- Carry stage (10T): `cob = not(A.B + CI.(A+B))`, series/parallel pull-down mirrored in the
  pull-up (the mirror form, not the strict dual).
- Sum stage (14T): `sb = not(A.B.CI + cob.(A+B+CI))`, also mirrored.
- Two output inverters give `CO` and `S`; `cob` and `sb` stay internal.

Interpretation: the paper's figure is not in our copy of its text; the transistor netlist is
the textbook mirror adder it names. First sizes for 1.2 V sg13_lv at L 0.13 um: stages NMOS 0.64 um,
PMOS 0.96 um; output inverters as the kit's `inv_1` (0.74 / 1.12 um). The widths now in the CDL
were chosen by `make size` for least PDP after extraction (the values: the CDL and
reports/sizing.md).
