# ufa_fa_ss16t_1: SS16T full adder

Source: the reference paper's own cell (`../shared/references/`, "The Proposed Full Adder
Cell (SS16T)", its Figs. 2 and 3). Our copy of the paper has no figures, so the netlist is
rebuilt from its text:

- "implementing both COUT and SUM based on signal B xor C ... using only A and C inputs":
  one XOR `h = B xor CI`; then `SUM = h ? not A : A` and `COUT = h ? A : CI`.
- "output inverters have been embedded ... provide complementary outputs": the muxes build
  the complements, `sb = h ? A : ab` and `cob = h ? ab : cib`, and inverters give `S`, `CO`.
- "A full-swing XOR gate from [8] ... uses 6 transistors": an inverter `CI -> cib` and four
  pass transistors: PMOS (g=CI) and NMOS (g=cib) pass B when CI=0; PMOS (g=B) passes CI (a
  1 when B=0) and NMOS (g=B) passes cib (a 0 when B=1) when CI=1. Every level goes through
  the device that keeps it full.
- "Two inverters in the path between CIN and COUT": the XOR's `CI -> cib` inverter and the
  `cob -> CO` output inverter; this is why the inverter sits on CI and the count is 16
  (6 XOR + inverter A -> ab + two 2T muxes + two output inverters). Putting the XOR's
  inverter on B would need a separate CI inverter: 18T.
- "Multiplexers are implemented using pass gates with only two transistors": each mux is one
  NMOS (g=h) and one PMOS (g=h), not a transmission gate; they pass one level with a
  threshold drop ("non full-swing signals of multiplexers that drive output inverters"), as
  published. No restoring device is added.

Choices: the paper's complementary nodes `sb` and `cob` carry the muxes' threshold drop, so
they are not offered as output pins (a library output must be restored); the cell's pins are
A, B, CI, S, CO. First sizes for 1.2 V: XOR and muxes NMOS 0.54 um, PMOS 0.80 um; output
inverters 0.74 / 1.12 um. The widths now in the CDL were chosen by `make size` for least PDP
after extraction (the values: the CDL and reports/sizing.md).
