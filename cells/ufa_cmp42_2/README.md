# ufa_cmp42_2: 4:2 compressor, drive 2

Same function, pins and topology as `ufa_cmp42_1` (see its README for the source and how the
circuit works); a stronger output stage for larger loads. Widths are those of `ufa_cmp42_1` when
this cell was made; the CDL is hand-written from it.

What was strengthened: the three output inverters, `CO` (MN17/MP17), `S` (MN26/MP26) and `C`
(MN27/MP27), each doubled (32T -> 38T). The inverter that makes the internal sum `s1` of the first
adder (MN16/MP16) is not an output and stays at drive 1; both SS16T cores are unchanged.

Why: every output is a static inverter, so drive 2 is twice their width.

Each doubled inverter is two parallel devices of the drive-1 size (NMOS 0.74 um, PMOS 1.12 um),
named `MNx`/`MNxb` and `MPx`/`MPxb` in the CDL: one device cannot be wider, the row template caps
widths at 0.96 um (NMOS) and 1.24 um (PMOS), and the flow's CDL reader and generator take only
`m=1 ng=1` devices. The kit's LVS (`run_lvs.py`, default options) simplifies both netlists, which
merges parallel devices: the two fingers become one device of twice the width in the extracted
layout (e.g. `W=1.48u` / `W=2.24u`) and in the schematic alike, and they match. The placer puts the two fingers
of an inverter side by side sharing the output diffusion (supply | finger | output | finger | supply).

## Drive 1 vs drive 2

Signed off like every cell: kit DRC, LVS, function and swing at typ and slow after extraction
(`reports/cells.md`).

Delays at 10 and 40 fF were not measured for this cell (the one-off walk run on the
4:2 compressor's extraction, drive 1 and drive 2 alike, aborted in ngspice at about 7.7 us with
"Timestep too small ... vss#branch"; the flow's own walk, `make sim`, passes). They belong to
the views work.
