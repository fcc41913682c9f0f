# Where the characteriser's time goes, and what each change bought

Written by hand from the runs named below (2026-12-18, 8-core machine). The CPU time of the last
`make lib` and the accuracy against 2 ps references are in `reports/library.md`, which `make lib`
and `make char-accuracy` write.

## The target and where it stands

`make lib` from scratch should characterise every library cell at typ, slow and fast in at most
2400 CPU seconds (brief.yaml, `fig.lib_cpu`), with the accuracy against 2 ps maximum-step
references no worse than before. It is not met: the char steps of the 18 library cells took
13,604 CPU s in `make lib JOBS=8` at commit 9e4f85b (2026-12-18, every step out of date, 1933 s
of wall time for layout to char of 20 cells), against 25,116 CPU s at 3497f9a. The two 4:2
compressors take 9,572 CPU s of it (70 %): five inputs, each in 16 states of the others, three
edges per state, on 49 grid points, at three corners, with 32 transistors.

## Where the time goes (measured before changing)

One run of the previous characteriser (`ufa_fa_cmos28_1`, input A, input transition 0.3294 ns,
typ, seven copies of the cell for the seven loads, deck of the build at 3e8de05, ngspice's
`rusage all`): 14.1 s of analysis, of which 12.7 s loading the matrix (the PSP 103 models through
OSDI: about 5 us per transistor evaluation), 0.54 s factoring, 0.20 s solving; 11,962 Newton
iterations over 4,084 time points (596 rejected), that is 2.9 iterations per point. Netlist
loading, model parsing and subcircuit expansion took 1.0 s of the run's 14.8 s; for one copy of
the cell, 0.27 s. The time points sit in the first nanosecond after each edge (150-190 per edge,
at 1-3 ps per step through the switching, on any grid point), about one per nanosecond between
edges. The edges that step the other inputs between states cost as much as the measured ones.

## What each change bought

Both runs below are the previous decks of `ufa_fa_cmos28_1` input A and `ufa_cmp42_1` input CI at
input transition 0.3294 ns, typ, run on 2026-12-18 two at a time beside a `make lib`, CPU by
`/usr/bin/time` (user + system):

| deck | cmos28_1 A CPU s | cmp42_1 CI CPU s | Newton iterations cmos28 / cmp42 |
|---|---|---|---|
| seven copies in one run, gear, trtol 1 (before) | 12.6 | 50.0 | 11,962 / 50,778 |
| one copy per run, seven runs, gear, trtol 1 | 9.1 | 34.1 | 54,934 / 240,272 |
| one copy per run, seven runs, trapezoidal rule, trtol 0.5 (now) | 7.9 | 32.2 | 51,105 / 220,596 |

- One copy of the cell per transient (28 % and 32 % less CPU): with seven copies, every copy was
  evaluated at every time point any copy needed. The seven loads now run as seven transients in
  one ngspice process, the load set by `alter` between them, so the models are read once per run
  (the table's one-copy rows are seven separate processes, so they also pay six more start-ups).
  The numbers of one load are the same, to the last digit ngspice prints, whether it runs alone
  or after others (tests/test_charref.py).
- The trapezoidal rule at trtol 0.5 (another 6-13 %): its error constant is about a third of
  second-order gear's, so for the same error it takes longer steps; at trtol 0.5 it is more
  accurate than gear at trtol 1 on every kind of figure (next section).
- A grid point that does not settle in its window is run again alone with the window doubled,
  no longer with its six neighbours (in this `make lib`: 44 such reruns in `ufa_cmp42_1`, 15 in
  `ufa_fa_ss16t_1`, none elsewhere).

Together: 25,116 -> 13,604 CPU s for the char steps (x 0.54).

## Candidates measured and not taken

On 120 grid points (8 cells: `ufa_fa_n14t_2`, `ufa_xor2_6t_1`, `ufa_maj3_1`, `ufa_fa_cmos28_1`,
`ufa_fa_16t_1`, `ufa_cmp42_1`, `ufa_fa_ss16t_1`, `ufa_xnor2_1`; typ with the first input, slow with
the second, fast with the last; the grid's four corners and middle), one copy each, the previous
decks of the build at 3e8de05 against the same decks with a 2 ps maximum step (scratch scripts
run 2026-12-18, not kept; `make char-accuracy` now does the same for the current decks). Worst
errors (delay %, transition %, energy fJ) and Newton iterations summed over the 120 points:

| settings | delay % | transition % | energy fJ | iterations |
|---|---|---|---|---|
| seven copies, gear, trtol 1, reltol 1e-4 (before; from the char logs) | 5.14 | 0.65 | 0.19 | - |
| one copy, gear, trtol 1, reltol 1e-4 | 5.57 | 0.70 | 0.31 | 658,481 |
| one copy, trapezoidal, trtol 0.5, reltol 1e-4 (now) | 1.77 | 0.58 | 0.09 | 618,705 |
| one copy, trapezoidal, trtol 1 | 3.23 | 0.84 | 0.13 | 519,441 |
| one copy, trapezoidal, trtol 0.7 | 2.43 | 0.68 | 0.12 | 569,012 |
| one copy, gear, reltol 1e-3 | 24.0 | 3.40 | 1.14 | 337,321 |
| one copy, gear, reltol 3e-4 | 11.3 | 1.43 | 0.56 | 492,914 |
| one copy, gear, trtol 3 | 11.4 | 1.41 | 0.56 | 489,085 |
| one copy, gear, chgtol 1e-15 | 9.7 | 1.94 | 0.56 | 457,986 |
| one copy, gear, trtol 0.1, reltol 1e-3 (the same step control, looser Newton) | 5.58 | 0.78 | 0.28 | 597,821 |
| one copy, gear, maximum step 30-100 ps at the four slowest inputs | 5.11 | 0.67 | 0.31 | 990,073 |

On the current decks (`make char-accuracy`, 2026-12-18, commit dfe8ee2, 8 cores, 6 runs at a
time: the same 120 points, references by gear at trtol 1 with a 1.9 ps maximum step): delays
within 1.83 %, transitions within 0.57 %, energies within 0.123 fJ, over 115 points; the
references of 5 points of `ufa_cmp42_1` at slow (input X1, the doubled window) stopped with
"timestep too small" where the other inputs step, and are not counted. That is better than the
previous characteriser on every kind (5.14 %, 0.65 %, 0.19 fJ on these points, against references
of its own decks), though the
delay figure is above the 1.6 % that the previous README gave for five runs whose corners,
inputs and transitions were not recorded.

The worst delay error sits at the slowest input and smallest load, where the delay is a few
picoseconds (`ufa_xnor2_1` B at fast: 5.5 ps). The worst transition error is at the slowest
input too: at `ufa_fa_cmos28_1` B, slow, smallest load, every setting's transitions came out
0.2-0.8 % longer than the reference's.

Arcs that share a stimulus (one transient walking an Euler tour of the input space, every input
edge in every state measured, no edges spent on stepping the other inputs) cut the CPU of
`ufa_cmp42_1` at typ from 1753 to 1193 s and of `ufa_fa_cmos28_1` from 181 to 164 s (scratch runs,
2026-12-18, gear at trtol 1 against the trapezoidal rule above, so the two are not like for
like). It was not taken: the tables moved by up to 4 % in `ufa_fa_cmos28_1` and 44 % in
`ufa_cmp42_1`, because each edge then follows another input's edge rather than a state step,
and these cells' outputs depend on what came before (the history issue of the Liberty work).

## Energy counted until the cell has settled (2026-12-20)

What changed (commits ee3b89c to 2a948ca): each edge's internal energy is counted from the
related input's edge until the cell has settled (every output within 1 % of VDD of its final
level and the supply current within 1 uA of the new state's leakage), not to the end of a fixed
window; a grid point in which the cell had not settled before an edge or by the end of its window
is run again with the window doubled, up to four runs. The convention is stated under "Internal
power" in `reports/library.md`; the independent check (`make power-check`,
`src/ufabench/powercheck.py`) is described there and in the README.

The run: `make lib JOBS=8` on a fresh checkout of 2a948ca (no build/), 2026-12-20, 8 cores,
nothing else running: 7083 s wall for layout to char of 20 cells; char 51,027 CPU s for the 18
library cells, against 13,604 at 9e4f85b (2026-12-18, same command and machine size).

| cell | char CPU s | grid points run per corner | run again at 2x (typ / slow / fast) | at 4x (fast) |
|---|---|---|---|---|
| ufa_cmp42_2 | 26,690 | 245 | 217 / 38 / 245 | 196 |
| ufa_cmp42_1 | 14,424 | 245 | 73 / 51 / 224 | 0 |
| ufa_fa_ss16t_2 | 1,213 | 147 | 35 / 12 / 147 | 0 |
| ufa_fa_ss16t_1 | 765 | 147 | 40 / 26 / 35 | 0 |
| the other 14 cells | 7,935 | 98 or 147 | none | none |

(Counted from the decks each char step left in build/cells/<cell>/char/<corner>/: a rerun deck
holds one transient per grid point run again.) A rerun repeats the whole state sequence of its
input for that grid point, so the compressors' reruns cost as much as their first runs or more.
The cells that needed no rerun also took more CPU than the same steps run on 2 cores at db8109d
(the CI cells' char steps: `ufa_maj3_1` 216 s here against 92 s, `ufa_xor2_6t_1` 70 s against 29 s);
the per-cell CPU of the 9e4f85b run was not kept, so how much of the rise is the machine under
eight runs at a time was not measured. `fig.lib_cpu` (2400 CPU s) stays on the one list.

What moved in the tables (lib/ of this run against the lib/ committed in cf677a3, made at
9e4f85b; every entry compared by a scratch script): delays and transitions of the 14 cells without SS16T's pass-gate XOR by at most
0.87 % (`ufa_maj3`, `ufa_xor2_6t`, `ufa_xnor2` 0.00 % but one 0.10 %); of the SS16T-based cells
by up to 22.9 % (`ufa_cmp42_1` fast, S from X4 fall transition), 21.0 % (`ufa_cmp42_1` typ),
17.9 % (`ufa_fa_ss16t_1` slow), 7.4 % (`ufa_cmp42_2`), 4.2 % (`ufa_fa_ss16t_2`). Those cells'
delays depend on how long the state was held before the edge, and a rerun point now holds it
longer. Internal power moved by up to 0.82 fJ in the CMOS28, 26T and MAJ3 cells, by 3.5 (slow) to
5.4 fJ (fast) at 0.3 pF in the pass-gate outputs (`ufa_xor2_6t`, `ufa_xnor2`, `ufa_fa_16t`,
`ufa_fa_n14t`: the leakage over a longer interval), and by up to 62 fJ in the SS16T-based cells.

Smoothness (power-check's trend: rows whose entry at 0.3 pF is more than 5 fJ off the line
through the two loads before it), before -> after: typ 757 -> 68 rows (`ufa_cmp42_1` 648 -> 0,
`ufa_fa_ss16t_1` 85 -> 9, `ufa_cmp42_2` 8 -> 36), slow 240 -> 115 (`ufa_cmp42_1` 161 -> 52,
`ufa_fa_ss16t_1` 73 -> 7, `ufa_cmp42_2` 0 -> 24, `ufa_fa_ss16t_2` 0 -> 26), fast 34 -> 52
(`ufa_cmp42_1` 8 -> 19). The rows that are still off are in the SS16T-based cells where one load
point of a row was run again and the others were not, so that point's state was held longer
(`ufa_fa_ss16t_2`, slow, A rising when B&CI, 0.0966 ns: 17.40, 18.94, 0.07 fJ at 0.108, 0.18,
0.3 pF), and in the pass-gate cells, whose entries at 0.3 pF are near -420 fJ and curve by a few
fJ.

Against the independent deck (`make power-check`, trapezoidal rule at reltol 1e-5, each edge
from the DC state; 2020 entries of 18 cells at typ, slow and fast): every entry of the 14 cells
without SS16T's XOR is within 1 fJ + 5 %; 76 entries of the four SS16T-based cells are not
(26 of `ufa_cmp42_1` fast, 19 of `ufa_cmp42_2` fast, 9 of `ufa_fa_ss16t_1` fast, the rest 1-4 per
cell-corner), all but one with the table above the independent value (the one:
`ufa_cmp42_2`, typ, X2 falling when !CI&!X1&!X3&!X4, at (0.0186 ns, 0.3 pF): 28.75 fJ against
31.34, 0.02 fJ past its limit). They are the same history: the
characteriser's entry for `ufa_fa_ss16t_1`, fast, A rising when B&CI, at (0.0186 ns, 1 fF) is
25.5 fJ with its 12 ns window, 20.0 fJ with 48 ns, 16.7 fJ with 192 ns (the characteriser run on
that one point with EDGE_WINDOW_NS changed in a scratch copy), and 15.3 fJ from the DC state.
Which hold a Liberty entry should stand for is the Liberty-in-context work's to decide; until
then each miss is on the one list (`fig.power_check`).

The first version of the check integrated second-order gear's supply current by the trapezoidal
rule at reltol 1e-3: that sum is not the charge the simulator moved, and it put the check up to
6 fJ away from tables that were right (`ufa_maj3_2`, typ, B rising when !A&CI, (0.3294 ns,
0.0648 pF): 1.18 fJ against 7.21 in the table and 7.19 by gear with a 10 ps step); 175 of the
2020 entries failed with it, in 16 of the 18 cells. The comment at OPTIONS in `src/ufabench/powercheck.py` has the settings tried.
