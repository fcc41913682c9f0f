# ufa_cmp42_1 — 4:2 compressor from two full adders (flattened, 32T, uses the SS16T topology)

## Source / standard connection
The usual 4:2 compressor made of two cascaded full adders (e.g. the multiplier-compressor literature, Weste & Harris,
"CMOS VLSI Design", chapter on multipliers):
```
FA1: (X1, X2, X3)  -> sum s1,  carry CO      (CO goes to the next column's CI; it does not depend on CI)
FA2: (s1, X4, CI)  -> sum S,   carry C       (C has weight 2, like CO)
X1+X2+X3+X4+CI = S + 2*(C + CO)
```
Pins: inputs alphabetical `CI X1 X2 X3 X4`, outputs alphabetical `C CO S`, then VDD VSS.

## FA topology choice: SS16T (the team's interpretation, see ss16t_check.md)
- Both sum and carry are restored by output inverters. Cascading FA1 -> FA2 inside the compressor, and CO/C into the
  next column, therefore does not accumulate Vt losses. Pass-only cells (SERF, MB12T, N14T/16T without
  buffers) would put 2 unbuffered pass stages in series, and SERF/MB12T would lose swing.
- 16T per FA (32T total) vs. 56T for two mirror 28T adders.
- Pin mapping inside SS16T: the XOR is computed over (B, CI), and A only drives an inverter and the mux data
  inputs. The late internal signal s1 therefore goes to **A** of FA2 (A -> Ab -> mux -> output inverter), so it skips
  the XOR and the mux-select path. X4 -> B and CI -> CI of FA2; FA1 gets X1 -> A, X2 -> B, X3 -> CI. Of the
  three, X1 has the shortest path in FA1, which suits an input arriving slightly late.
- The cost: CI (from the neighbouring column's CO) goes through FA2's XOR (CI inverter -> xor -> mux select). That is the
  longer path, but CI is normally early, because CO does not depend on CI.
- If the mirror 28T adder (ufabench's full-swing reference) is preferred for robustness, the same
  wiring applies.

## Netlist notes
Flat M-cards. FA1 devices MN1x/MP1x with internal nodes *_fa1 (cib_fa1, h_fa1, ab_fa1, sb_fa1, cob_fa1);
FA2 devices MN2x/MP2x with nodes *_fa2; s1 is the internal FA1->FA2 sum. Each device has the width of its
SS16T counterpart (MN1x and MN2x are `ufa_fa_ss16t_1`'s MNx): `make size` writes the sized SS16T widths here
too (`sizing.COMPOSED`). FA1's output inverter for s1 drives only FA2's A inverter plus the diffusion of the
2 mux transistors, so it could be downsized.

## Verification
A switch-level check: switch-level check over all 32 input vectors against S = X1^X2^X3^X4^CI,
CO = MAJ(X1,X2,X3), C = MAJ(s1,X4,CI). **Logic OK for all 32**. S, C and CO are full rail in every vector
(inverter outputs). The only non-ideal effect is the SS16T one: the internal sb/cob mux nodes have a single Vt drop
in about half the vectors, so the output inverters see a gate at VDD-Vt or |Vtp| and are leaky (listed per vector
in the check file).
