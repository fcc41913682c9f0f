# ufabench

Full-adder cells for the IHP SG13G2 open process kit, drawn, signed off and measured after
extraction. Every cell is generated from a hand-written schematic: Python places and routes
the transistors, writes a Magic Tcl layout source from jinja2 templates, and Magic 8.3 draws
the cell, writes GDS and LEF and extracts it with its parasitic capacitances. The kit's own
KLayout decks sign it off; ngspice checks it on the extracted netlist at the typical and slow
corners against its Verilog model.

Library `ufa_sg13g2`, cells `ufa_<function>_<topology>_<drive>`, 3.78 um rows on the 0.48 um
`CoreSite`, abutting `sg13g2_stdcell`.

## Quick start

On a machine with Magic, KLayout (and `/opt/eda/bin/python` with its `klayout` module for the
kit's scripts), ngspice, Icarus Verilog, netgen, OpenROAD, OpenSTA (`sta`), Yosys,
OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) and the kit in
`$PDK_ROOT/ihp-sg13g2`:

    make setup      # Python 3.11 venv in .venv with the packages the project imports (idempotent)
    make            # build every cell, the abutment array, and reports/
    make test       # build what is out of date and every block, then the test suite (what CI runs: .ci/run)
    make block BLOCK=rca8   # one block through OpenROAD-flow-scripts and sign-off (see "Blocks")
    make unmet      # the one list: what the mission asks (brief.yaml) that this build has not met

`PDK_ROOT` defaults to `/opt/pdk`; the Makefile sets `PDK=ihp-sg13g2` itself (the machine
default is `sky130A`). `make setup` first checks every tool the flow calls
(`scripts/setup-tools.sh`): what Debian packages and is missing (Magic, ngspice, Icarus,
netgen, KLayout, Yosys) it installs with `apt-get`; what Debian does not package (OpenROAD,
OpenSTA, Python 3.11 here from pyenv, the kit's Python with its klayout module) it names and
stops. `make help` lists the targets. Results: `reports/cells.md` (one row per cell, with its
admission) and `reports/rejected.md` (cells that lose function or swing, with the numbers, and
any cell refused admission for another reason).

## The one list of what is not met

`brief.yaml` names every deliverable of the mission and every figure the open issues set: each
cell of the first release (drive 1, and drive 2 for each topology that passes), each view of
every admitted cell, each part of the bench, each block and kit-only twin, the phase-2 tile,
each check of the mission's CI paragraph and each planted fault, and the figures (CI time on 2
cores, layout and pin-access CPU, test time, `make lib` CPU, the chain check). `make unmet`
(`python -m ufabench unmet`, `src/ufabench/unmet.py`) judges every item from what this build
produced: the steps' status files (only those made from today's sources and code), `lib/` and
`doc/`, the blocks' and the tile's results, the test run's junit file
(`build/tests/junit.xml`), and the stage times `make test` and `.ci/run` record
(`build/stage_times.txt`). It prints one line per item not met with the measured value and the
target; an item without a result is not met. `.ci/run` prints the list at its end; CI does not
run `make bench`, `make size` or the whole `make lib`, so in CI those items are listed as not
run in this build. `make release` refuses, saying why, while the list holds a row.

## Admission

A cell enters `lib/`, the bench's ranking, the datasheets and the blocks only through the
per-cell `admit` step, which judges this build's results (`src/ufabench/admission.py`): layout
drawn, kit DRC 0, kit LVS match, every pin reached at every placement (`access`), function and
swing at typ and slow after extraction, and no kit cell inside (`kitxor`). A refusal is a
result, printed on one line naming the cell and the check (`ok ufa_x admit ... REFUSED: drc: 1
errors (M1.b 1)`), and shown in `reports/cells.md`; `make lib` and the datasheets leave the cell
out, the bench marks it and does not rank it, a block puts it in `DONT_USE_CELLS`. The tests name
the 18 cells that must be admitted (`tests/test_admission.py`); the two refused ones (SERF and
MB12T, for function) are a result checked against `reports/rejected.md`.

## Where things are

    cells/<cell>/            one folder per cell: cell.yaml (pins, function, source),
                             <cell>.cdl (hand-written schematic), README.md (source, interpretation)
    src/ufabench/            the flow, one module per step:
      cell.py, cdl.py          cell declaration and schematic reader
      layout/place.py          two-row transistor placement (annealing, deterministic seeds)
      layout/route.py          three-layer grid router (GatPoly, Metal1, Metal2)
      layout/generate.py       row template, contacts, gates, pins, gap and min-area clean-up
      magic.py                 Tcl layout source (templates/layout.tcl.j2), Magic draw/extract
      signoff.py               the kit's run_drc.py and run_lvs.py
      sim.py, verilog.py       ngspice walk (templates/walk.sp.j2), Verilog model and truth table
      kitcompare.py            every sg13g2_stdcell cell looked for inside ours
      admission.py             the admit step's judge
      unmet.py                 the one list of what is not met (brief.yaml)
      arrays.py                abutment array
      steps.py, flow.py        the registered per-cell steps and their runner
      bench.py, paper.py       the paper's bench; its Table 2 read from the reference text
      report.py, waves.py      reports/cells.md and rejected.md, make waves
      benchreport.py           reports/bench.md
      spec.py                  the block specification (../shared/spec/blocks.yaml): SDC values,
                               derates, limits, corner/RC pairs, periods
      block.py                 blocks: ORFS, the kit's DRC and LVS on the merged GDS, OpenRCX with
                               every rule file of the kit and the RC bound check, OpenSTA per
                               corner/RC pair, gate-level simulation; the judges
    blocks/<block>/          one folder per block: config.mk, <block>.v, constraint.sdc
    lib/yosys/               ADDER_MAP_FILE (our full adder for Yosys's $fa) and the ripple $lcu map
    tests/                   pytest: test_syntax (sources), test_pipeline (every cell, every
                             check), test_faults (planted faults, bad input), test_admission
                             (admission and the kit check, damaged copies), test_bench (a
                             reduced bench: one adder, both corners), test_blocks (the blocks,
                             their specification, planted faults, judges), test_unmet (the one
                             list, setup and CI checks), test_paper (the paper's Table 2),
                             test_layout (the generator's shortcuts against the plain
                             computation); inputs the project wrote itself in tests/cases/
    brief.yaml               the one list's items (see "The one list of what is not met")
    scripts/                 setup-tools.sh (make setup's tool check), check-clean.sh (.ci/run)
    build/                   everything generated (ignored): build/cells/<cell>/<step>/,
                             build/blocks/<block>/
    reports/                 generated, committed: cells.md, rejected.md, blocks.md, ...

Generated files (GDS, .mag, extraction, waveforms) are never committed; `make` regenerates them.

## The flow

| make target | what it does, per cell |
|---|---|
| `layout` | place, route, render `build/cells/<cell>/layout/<cell>.tcl`; Magic writes `.mag`, GDS and the LEF frame; the project writes the LEF's pins and OBS (see "How a cell is drawn") |
| `access` | OpenROAD's `pin_access` (the block router's own search) with the kit's tech and cell LEF from libs.ref (the ones the blocks' flow reads; with the platform's older copies the access points of all 20 cells were the same, compared on 2026-12-18 at commit 6986905), the platform's tracks and routing layers (Metal2-Metal5), the cell fixed at every offset of the 0.42 um Metal2 tracks against the 0.48 um site (7) in R0, MY and, in a flipped row, MX and R180: 28 placements, one at a time (OpenROAD with jemalloc preloaded where the system has it, glibc's malloc cache deepened otherwise: 789 -> 620 CPU s summed over the 20 cells, commit 7f38634 against 67f5cf3, OpenROAD's CPU around `access.run` on three cores, 2026-12-17; the same access points). Fails, naming the pin and the placement, when a pin has no access point or a Via1 access point lies closer than 0.195 um to a side edge |
| `drc` | `run_drc.py --no_density`; errors counted from every report database, nothing waived; the run counts only when it finished (its "Total DRC Run time" line), gave its verdict (its list of violated rules, each found in the reports, or its pass line) and exited 0, or 1 with violations listed. The deck runs KLayout with one thread (`--density_thr=1`, which sets every table's threads; its default is the machine's 8): with 8 threads on 2 cores KLayout 0.30.8 crashed with signal 11 in its threaded deep mode in 3 runs in a row on one abutment-array GDS (`.ci/run` on a clean clone of 0d2a24a, 2026-12-18) and in 1 of 21 runs of that GDS by hand (3 at a time, 2 cores each), with one thread in none of 30, in the same time (the backtrace is a std::set insert inside KLayout's threaded region processing). A run in which KLayout dies of a signal before the deck finishes is run again, up to 3 runs (`signoff.DRC_TRIES`; the crashed run's log kept as `run_drc.crash<N>.log`, its reports never read): KLayout 0.30.8's threaded deep mode crashed with signal 11 in the deck's second pass in 6 of 50 runs on one abutment-array GDS (2026-12-18, 2 cores each), which failed two `.ci/run`. The same for the array and the blocks |
| `lvs` | `run_lvs.py --run_mode=deep`, strict port mode (never `--ignore_top_ports_mismatch`), against the hand-written CDL as every netlist uses it: a wrapper whose top subcircuit has the declared pin order (cell.yaml's inputs, outputs, then VDD VSS) and calls the hand-written subcircuit, verbatim but renamed `<cell>_handwritten`, by position; the step also checks the CDL's `.SUBCKT` line against that order. Two ports swapped in the `.SUBCKT` line passed the kit's LVS of the bare CDL, which matches ports by name (the six swaps of `tests/test_faults.py` on the built layouts, KLayout 0.30.8, 2026-12-18), and fail it through the wrapper. The deck sets no tolerance for MOS W and L, so KLayout's own comparison applies: one device 0.01 nm wider or longer fails. `run_lvs.py` exits 0 on a mismatch, so the verdict is its "Comparison mode: PASS/FAIL" line, and it counts only with the layout log saying strict port mode and a readable report database that does not hold a mismatch |
| `extract` | Magic `extract all`, `ext2spice lvs` then `cthresh 0` / `rthresh 0` (keeps every capacitor); capacitors then sorted by node pair, because Magic writes them in hash order and ngspice's results follow element order |
| `sim` | ngspice walk on the extracted netlist at typ and slow, judged against the Verilog model |
| `kitxor` | every `sg13g2_stdcell` cell with a transistor (79 of 84; the fillers and the antenna diode have none) looked for inside the cell: its Activ, GatPoly and Metal1 all inside ours at one of our site positions (0.48 um steps), as drawn or mirrored. Finds an exact copy, a copy padded with sites and a copy with shapes added beside it; the nearest miss (least kit area outside ours) is reported |
| `admit` | admission from the steps above (see "Admission"); a refusal is a result, not a failed step |
| `array` | all cells in 4 rows, alternate rows flipped, each also mirrored, between `sg13g2_inv_1` and `sg13g2_xor2_1`, and 2 rows with every cell between the kit's `decap_4`, `decap_8`, `fill_1` and `fill_2`; kit DRC |
| `bench` | the paper's bench on every adder, `ufa_xor2_6t_1` and `ufa_xnor2_1` (`BENCH_CELLS=` to choose), on three netlists (Magic extraction, klayout-pex 2.5D, hand-written schematic): 27 square-wave patterns at f = 100 MHz, f/2, f/4 plus the transition walk, at typ and slow; worst delay and its arc, cell and driver power, PDP, fmax. For each passing adder also a 4-bit ripple-carry cascade (typ, slow) and supply (1.0-1.32 V) and load (5-40 fF) sweeps; beside them the kit composites and kit XOR2/XNOR2 (see below) |
| `char` | NLDM characterisation on the extracted netlist at typ, slow and fast (cells rejected for function or swing are skipped; `lib` takes only admitted cells): the arcs come from the truth table (every input, output and sensitising state of the other inputs, with its sense), each on the kit's 7x7 grid (input transition 0.0186-2.5074 ns x load 0.001-0.3 pF), delay 50 %, transition 20-80 %; internal energy, pin capacitance, leakage per input state. One ngspice run per related input, input transition and corner holds one copy of the cell and runs one transient per output load (the load set by `alter` in between), so each grid point takes time steps of its own and the models are read once per seven points; in each transient the other inputs step through the sensitising states and the related input rises and falls once in each. Every output of the cell carries the grid point's load, not only the measured one: in the unbuffered cells (16T, SS16T) the other output's load slows the measured one through the shared pass gates, which Liberty cannot index. Each edge's energy is counted from the related input's edge until the cell has settled: every output within 1 % of VDD of its final level and the supply current within 1 uA of the new state's leakage (the deck holds each state's output levels and leakage; the indicators are computed after each transient, so the simulation itself is not changed by them); the new state's leakage over that interval and the charge the supply put on each rising output's load are taken off (the convention, in full, heads "Internal power" in `reports/library.md`). A grid point in which the cell has not settled before an edge or by the end of its window is run again alone with the window doubled (up to 4 runs in all, windows up to 8x; the SS16T-based cells need it at 0.18 and 0.3 pF, `ufa_cmp42_2` at fast once needed 96 ns). The supply energy and the input charge are integrated inside the circuit (a current-controlled source into 1 pF), so ngspice's own time-step control may take long steps where nothing moves: the trapezoidal rule at `trtol=0.5 reltol=1e-4`, its charge tolerance lowered to 0.1 fC (without which a pass-gate output on 1 fF tracking a slow input came out 7 % early). Its accuracy against references with a maximum step under 2 ps (`make char-accuracy`; `fig.char_accuracy` in the one list) and the CPU time of the last `make lib` are in `reports/library.md`; what each change to the method bought, in `reports/characterisation.md` |
| `char-accuracy` | after `make lib`: the characteriser against references with a maximum step under 2 ps (1.9 ps, gear) on 120 fixed grid points (`src/ufabench/charref.py`), into `build/charref/result.json` and `reports/library.md` |
| `power-check` | after `make lib`: every internal-power table of `lib/` against a deck of its own (`src/ufabench/powercheck.py`: one edge from the DC state, the grid's four corners and middle as five copies of the cell, leakage from a sixth copy, the trapezoidal rule at reltol 1e-5 with a 100 ps maximum step, a run of 20 ns after the slowest ramp and, for an edge with a point not settled in it, one of 60 ns (typ) or 90 ns (slow, fast), the waveforms integrated outside the simulator by the trapezoidal rule: under second-order gear that sum is not the charge the simulator moved, and the check was off by up to 6 fJ where the table was right), every cell at typ, slow and fast, each related input in one state per corner (the first, middle and last of its `when`s), both edges; within 1 fJ + 5 % of the independent value, an undecided point a miss; and how far each table's largest-load entry leaves its row's trend. Starting from the DC state, it sees the cell after an arbitrarily long hold; where an entry depends on how long the state was held before the edge (the SS16T-based cells) the difference is a miss and stays one (`reports/library.md` lists them). On 2 cores it took 510 s (`taskset -c 0,1 make power-check JOBS=2`, 2026-12-20, on the lib/ made at 2a948ca, with the check's code of 89c7942 before two comment edits) and 569 s as the power stage of `.ci/run` on a clean clone of af5deae (2 cores, empty HOME, 2026-12-20), a run in which every stage took about 2.2 times its time in the 7b92071 run below (setup 63 s, cells 3060 s, rca8 364 s, rca8_kit 385 s, tests 595 s, 5046 s in all, exit 0; `ci.time` listed). `build/powercheck/result.json`, read by `reports/library.md` and the one list (`fig.power_check`); `make test` runs it as a stage of its own |
| `lib` | `admit` and `char` for every cell, then `lib/` of the admitted cells: `ufa_sg13g2_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib`, `ufa_sg13g2.lef` (the cells' LEFs of the layout step), `ufa_sg13g2.v` (models with specify), `ufa_sg13g2.fingerprints` (what each cell's views were made from; see CI), the datasheets, `reports/library.md` (figures, drive 1 against 2, the method check on the kit's xor2, the time taken) |
| `report` | `reports/cells.md`, `reports/rejected.md` (no times in them: a rebuild writes the same bytes, and a test compares them with this build's) |
| `bench-report` | `reports/bench.md`, with the reference paper's Table 2 (the document titled "SS16T: a low-power full adder built on one XOR module" in `../shared/references/INDEX.md`, section "Table 2"; a missing document, section or row fails with one line); `make bench` runs it |
| `unmet` | the one list (see above) |
| `ci-flow` | what the tests read besides `make all`: `char` of `CI_CELLS` and `bench` of `CI_BENCH` (both set in the Makefile; `tests/conftest.py` reads them there), side by side; `make test` runs it before the blocks |
| `release` | refused while the one list holds a row; else `lib/`, `doc/`, `reports/` and `brief.yaml` packed into `build/release/` |
| `block BLOCK=<block>` | a block of `blocks/` through OpenROAD-flow-scripts and sign-off (see "Blocks"); the library cells' flow steps first, so admission reads this build |
| `blocks-report` | `reports/blocks.md` from each block's last run in `build/blocks/` |
| `waves CELL=<cell> [CORNER=slow]` | re-simulates the cell's worst case and plots it under `build/waves/` |

`CELLS="a b"` limits a target to some cells; `JOBS` (default `nproc`) cells run in parallel.
Each step's status file records its wall and CPU seconds (the CPU of the step's process and of
the tools it waited for).
Each step writes into a fresh folder that replaces the previous result only when the step
succeeds; a failure keeps the earlier result, puts its logs in `<step>.failed/`, prints one
line naming the cell, the step and the log, and does not stop the other cells. An unchanged
step (same sources, same code) is not run again.

## The bench

`make bench` (`python -m ufabench.benchrun`) runs the flow's `bench` step on the chosen cells
in parallel and, at the same time, the kit units (`python -m ufabench.kitbench`). Every
ngspice run of the project (walk, bench, characterisation, re-simulation) takes one of `JOBS`
machine-wide slots (`sim.ngspice`, file locks under `build/`), one thread each, so parallel
cells and steps never run more simulators than cores. Progress is printed per cell
and per bench point; the wall time goes into `reports/bench.md`.

- **Three netlists**: Magic's extraction (the `extract` step), klayout-pex 2.5D
  (`kpex extract --pdk ihp_sg13g2 --2.5D --mode CC`, accepted only when kpex's own LVS matches
  the hand-written CDL) and the hand-written schematic. klayout-pex needs Python 3.12:
  `make setup` makes `.venv-kpex` with `/root/.pyenv/versions/3.12.1/bin/python`
  (`KPEX_PYTHON=` to change; uv is used when present).
- **4-bit ripple-carry cascade** of each passing adder (Magic netlist): drivers on all nine
  inputs, 10 fF on every sum and the final carry; 104 vectors that ripple the carry through all
  four stages in both directions in all 8 propagate configurations; worst CI -> CO and worst sum
  delay, power over the sequence, PDP; every settled output checked against A + B + CI.
- **Sweeps** (passing adders, Magic netlist, typ models and 25 C): supply 1.0, 1.08, 1.16,
  1.2, 1.24, 1.32 V and load 5, 10, 20, 40 fF. A sweep point is the walk alone (every ordered
  transition), to keep the bench within its time budget; plots go to `build/bench_plots/`.
- **Kit cells**: `sg13g2_xor2_1`, `sg13g2_xnor2_1`, `sg13g2_mux2_1`, `sg13g2_nand2_1` and
  `sg13g2_o21ai_1` are read by Magic in place from the kit GDS, in a temporary folder outside
  the repository, and extracted as our cells are. Two composite full adders are benched:
  2 x xor2 + mux2 (S = A ^ B ^ CI, CO = mux(sel A ^ B; A, CI)) and the five-cell form
  2 x xnor2 + 2 x nand2 + o21ai (S = xnor(xnor(A, B), CI), CO = nand(nand(A, B), o21ai(A, B, CI))),
  each with the summed LEF area of its cells; and the kit's XOR2 and XNOR2 beside ours.
- **Accuracy**: the bench runs ngspice's default tolerances under a 20 ps maximum step. On the
  walk at typ of four adders (cmos28, ss16t, 16t, n14t), the characteriser's tighter settings
  (reltol 1e-4, trtol 1, chgtol 0.1 fC) moved the worst delay by at most 1.9 ps (0.6 %) and
  the cell's power by at most 1.9 %.
- **Time**: `reports/bench.md` states the last run's wall time, the machine's load and the CPU
  time. Last measured from scratch (`benchrun --force`: layout, extraction, walk and bench of
  all 9 drive-1 cells, and the kit units) with nothing else running: 790 s (13.2 minutes) on 8
  cores, 5832 CPU seconds; the figures equalled the previous run's to the last digit. The CI
  test (`tests/test_bench.py`) runs all of it for `ufa_fa_cmos28_1` only, plus
  the kit composites' walks.

## Blocks

A block is `blocks/<block>/{config.mk, <block>.v, constraint.sdc}`, as an ORFS design is;
nothing else in it is hand-written. A kit-only twin is a `config.mk` alone: it names the RTL and
SDC of the block it twins (`VERILOG_FILES`, `SDC_FILE`, read in place), that block's module as
its `DESIGN_NAME` (whose specification entry and reference function it takes), its own
`DESIGN_NICKNAME`, the same die, and `UFA_KIT_ONLY = 1`: none of our views enter its flow
(no LEF, GDS, Liberty, adder maps or DONT_USE of ours), so ORFS synthesises it freely from the
kit's cells. `blocks/rca8_kit/` is rca8's. `make block BLOCK=<block>` (`python -m ufabench block`) runs
it in `build/blocks/.<block>.tmp`, printing each stage and its time, and swaps that folder in for
`build/blocks/<block>` only when every stage produced its result (a failed run keeps the last
result, leaves its logs in `build/blocks/<block>.failed` and prints one line naming the block,
the stage and the log). A block that nothing it depends on has changed since (its sources,
lib/, the cells' GDS and CDL and admission results, the specification, the code) is not run
again. Stages:

- **prepare**: admission. A library cell (one of the committed Liberty) enters a block only when
  its `admit` step admitted it in this build (see "Admission": layout drawn, DRC 0, LVS match,
  every pin reached at every placement, function and swing at typ and slow, no kit cell inside).
  The admitted cells' GDS are merged into one file. `DONT_USE_CELLS` holds the library cells
  not admitted and, until the Liberty is shown true when a real cell drives them, the cells
  with an input that carries an output's charge: derived from the hand-written CDL as inputs
  joined to an output through transistor channels alone (`Cell.pass_inputs`): today
  ufa_fa_16t_*, ufa_fa_n14t_*, ufa_xor2_6t_* and ufa_xnor2_*. The library enters ORFS through
  a generated `ufa_sg13g2.mk` that the block's `config.mk` includes: the kit's views from
  libs.ref in place of the platform's copies (see "The kit's views in the flow" below:
  `TECH_LEF`, `SC_LEF`, `GDS_FILES`, `CDL_FILE`, and `{TYP,SLOW,FAST}_LIB_FILES` = the kit's
  Liberty of that corner and ours), `ADDITIONAL_LEFS` (lib/ufa_sg13g2.lef), `ADDITIONAL_GDS`, `ADDER_MAP_FILE`
  (lib/yosys/ufa_sg13g2_adder_map.v: each `$fa` becomes ufa_fa_cmos28_1),
  `SYNTH_OPERATIONS_ARGS = -extra-map lib/yosys/ufa_sg13g2_lcu_ripple.v` (a ripple `$lcu`, so
  that `extract_fa` finds a full adder in every bit; ORFS's default Kogge-Stone map leaves 4 of
  8), `CORNERS` = the specification's setup and hold corners (slow fast: ORFS's repairs, hold
  buffers included, see both), the hold repair margins (below) and ABC's driving cell and load
  from the specification.
- **hold repair margins**: the specification's `repair:` values, 0.10 ns after clock-tree
  synthesis and 0.05 ns after global routing (the flow repairs on estimated parasitics before
  sign-off extracts, so it repairs with room). ORFS reads one variable, `HOLD_SLACK_MARGIN`, in
  two places: the repair in `cts.tcl` (ORFS target `cts`) and the one in `global_route.tcl`
  (run by target `route`). `ufabench block` passes `UFA_ORFS_TARGET=<target>` on each ORFS
  command line, and `ufa_sg13g2.mk` sets `HOLD_SLACK_MARGIN` inside `ifeq
  ($(UFA_ORFS_TARGET),cts)` to the first and inside `ifeq ($(UFA_ORFS_TARGET),route)` to the
  second (floorplan's repair is setup only; no other stage repairs hold). ORFS's own logs show
  what it did: each `repair_timing` command line in `4_1_cts.log` and `5_1_grt.log` carries its
  `-hold_margin`.
- **flow inputs** (read after finish from ORFS's logs, judged in the verdict by
  `block.judge_flow`): every Liberty file any ORFS log names (OpenROAD's `read_liberty`,
  Yosys's Liberty frontend, abc's and dfflibmap's `-liberty`) and every LEF file OpenROAD read
  (`ODB-0227`) must be one that sign-off reads (the kit's libs.ref of the ORFS corners, and ours
  from lib/ except in a kit-only twin), each read at least once; every hold repair after
  clock-tree synthesis and after global routing must have run with the specification's margin.
  ORFS's worst hold slack on its own parasitics after each repair and in its final report
  (`cts__timing__hold__ws`, `globalroute__timing__hold__ws`, `finish__timing__hold__ws`) goes
  into `reports/blocks.md` beside the sign-off hold at each hold scene.
- **synth, floorplan, place, cts, route, finish**: ORFS (`make -f $FLOW_HOME/Makefile`, one
  target each, `NUM_CORES` = the cores this process may use), the platform's fill (decaps
  included).
- **drc**: the kit's `run_drc.py --no_density` on the merged `6_final.gds`, errors counted from
  every report database.
- **lvs**: OpenROAD's `write_cdl -include_fillers` of the routed block (instances connected by
  the order of each master's `.SUBCKT` line), the kit's CDL and our hand-written CDLs appended;
  the kit's `run_lvs.py --run_mode=deep`, its "Comparison mode" line read (the script exits 0 on
  a mismatch).
- **rcx**: one OpenRCX SPEF per rule file the kit ships in `libs.tech/librelane/openrcx/`
  (the folder is read, so a file the kit adds is picked up; today the nominal set of its
  LibreLane configuration, IHP_rcx_patterns.rules, and the three sets derived from Magic,
  ihp-sg13g2.{min,nom,max}.magic.rules). Each scene of the specification times with the SPEF
  of its rules (typ and fast_nom share the nominal one); a scene whose rules are not among the
  kit's fails the stage.
- **bounds**: the RC bound check. For every routed net (two or more pins), total resistance
  (the sum of its `*RES` entries) and total capacitance (the sum of its `*CAP` entries, to
  ground and coupling, which OpenRCX's own net totals equal) from every rule file's SPEF, read
  as exact decimals: per net, R and C apart, the greatest over the setup scenes' rule files must
  equal the greatest over all of them, and the least over the hold scenes' rule files the least
  over all. A miss names the block, the net, the quantity, the rule file and both values; a
  SPEF missing or unreadable stops the stage, a net missing from one fails the check. The
  reason: no single rule file bounds the others on every net (on rca8 the kit's nominal set
  gives less C than Magic min on most nets, Magic min less R than the nominal set), so the
  specification signs hold off at two scenes, fast (Magic min) and fast_nom (the kit's
  nominal set), and this check shows that the pair bounds every net. `reports/blocks.md` says
  which rule file gives the least and the greatest R and C on how many nets.
- **sta**: OpenSTA (`sta`), one scene per corner/RC pair (`define_scene` with that corner's
  kit Liberty from libs.ref and ours, each Liberty file read once however many scenes share
  it, and the SPEF read under the scene's name), the block's own SDC with the clock
  propagated (`build/blocks/<block>/sta/signoff.tcl`). Setup must be met at every scene of the
  specification's `setup_scenes` (slow, Magic max rules) and hold at every scene of its
  `hold_scenes` (fast and fast_nom); typ is reported; with no max slew, capacitance or
  fanout violation at any scene, and every routed net that joins two or more pins must have
  parasitics in each corner's SPEF (read from the SPEF and the netlist: OpenSTA's
  `report_parasitic_annotation` reported the same drivers whichever SPEF was named, and a
  SPEF read with `-name` but in no scene left the timing without parasitics, so neither is
  relied on; a test triples one scene's capacitances and checks that only that scene's slack
  moves). Any OpenSTA warning or error fails the stage. Setup and hold are judged at the
  stated period; each scene's worst endpoint is read (`report_checks -format end`), so a miss
  names block, scene and endpoint on one line (`ufabench: rca8: STA fast_nom: hold slack
  -0.0110 ns at co$_DFF_P_/D (sg13g2_dfrbpq_1)`). The least period is found by setup alone at
  every setup scene: 12 bisections of the SDC's period (IO delays scale with it) on the routed
  netlist. Hold is not asked there: a flip-flop-to-flip-flop hold path does not move with the
  period, so a search that asked for it found no period at all when hold missed; hold is
  reported beside the least period, at the stated one.
- **sim**: the routed netlist in Icarus with lib/ufa_sg13g2.v (not in a kit-only twin) and the
  kit's models, against the reference function of the block's module in `block.REFERENCES`: for rca8 4096 seeded random vectors after a
  carry made at every bit and by `ci` rippling to `co`, and the extremes (4126 in all).

The SDC and the flow take their values from `../shared/spec/blocks.yaml` (`spec.py`): period,
clock uncertainty and transition, IO delays (20 % of the period), driving cell, output load,
derates (0.95 / 1.05), max fanout and transition (max capacitance: each pin's Liberty value).
`tests/test_blocks.py` reads the committed SDC, the generated flow settings, RC extraction
scripts and STA script and compares every value with the specification; a copy with one value
off (period, uncertainty, IO delay, each derate, fanout limit, flow corners, each hold repair
margin 0.001 ns off on either side, garbled, missing or under another ORFS target, a Liberty file of the flow that is the
platform's copy, an RC rule file of the wrong corner, a rule file of the kit not extracted, a SPEF read into the wrong scene, a
statement missing, the setup or hold check dropped at one sign-off scene, one scene at a time)
must fail; every block of `blocks/` is compared, twins included. The specification's
`setup_scenes` and `hold_scenes` must name its scenes (a scene not among them, an empty list, a
scene named twice fail to load); a hold repair margin missing or below 0 fails to load.

### The kit's views in the flow

ORFS's ihp-sg13g2 platform carries its own copies of the kit's views, older than the kit's
libs.ref (ihp-sg13g2 0.3.0 here). The blocks' flow reads the kit's: the Liberty, tech LEF,
cell LEF, GDS and CDL come from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/`, so that ORFS
times and repairs with what sign-off reads. What differs in the platform's copies (read with
`diff` and `cmp` on 2026-12-18):
- Liberty: revision 0.1.3 (13 June 2025) against libs.ref's 0.1.4 (4 November 2025, re-
  characterised: the kit's release notes say timing and power values can differ). The
  sign-off STA script of rca8 (routed at commit 6986905) run once more with the platform's
  Liberty in place of libs.ref's gave hold at fast +0.1053 ns against +0.0988 ns: 6.5 ps
  better than the kit's own tables (2026-12-18, one `sta` run outside the flow).
- tech LEF: a `WIREEXTENSION 0.10` on Metal2 that libs.ref dropped, TopMetal1 pitch 2.28
  against 3.28, no TopMetal2 spacing table, and the TopVia1/TopVia2 generate rules under other
  names (viagen56/67 against viaTop1Array/viaTop2Array) with enclosures that the release notes
  say were changed to agree with the DRC rules (Metal5 over TopVia1 0 against 0.1 um, TopMetal1
  0.61 against 0.42, TopMetal2 0.55 against 0.5). With the kit's tech LEF rca8 and rca8_kit
  route and pass the kit's DRC (0 errors).
- cell LEF: `BUSBITCHARS "<>"` against `"[]"`, nothing else.
- CDL: the transistors of some cells listed in another order (instance names changed in 0.1.4);
  the flow's LVS never read the platform's (it reads the kit's), and `CDL_FILE` now names the
  kit's too.
- GDS: the same bytes.
The access step (`access`) reads the same two kit LEFs. Kept from the platform, because they are
the flow's own set-up rather than kit views: `make_tracks.tcl` (the routing tracks),
`pdn.tcl`, `tapcell.tcl`, `fastroute.tcl`, `setRC.tcl` (the per-layer R and C of ORFS's
estimates before extraction), the fill settings and the Yosys latch and clock-gate maps; and
`rcx_patterns.rules`, the rules of ORFS's own final report, which the platform sets with `=` so
that a design cannot change it: it is the kit's `IHP_rcx_patterns.rules` byte for byte (a test
compares them). Sign-off extracts with the kit's rule files in any case.

Each check has its case just past the limit, which must fail: the merged GDS with our adder
replaced by a copy with a Metal1 spacing cut (kit DRC: M1.b); with a lone poly contact removed
(kit LVS); the SDC at 0.5 ns (setup at slow/max); the routed netlist with one adder's S and CO
swapped (simulation). The RC bound check, on copies of rca8's SPEFs: one net of a rule file
of neither sign-off scene (Magic nom) with its R, and in another case its C, raised to the
setup scenes' greatest passes and one written SPEF digit more fails; the same lowered to the
hold scenes' least and one digit below; the specification with hold at fast alone fails on rca8 (the kit's nominal set gives
less C) and at fast_nom alone (Magic min gives less R), each on exactly the nets, quantities
and rule files that the SPEFs show; a rule file without its SPEF, a net missing from one SPEF,
and a SPEF garbled (a value, an `*END`, a unit, a line, no nets) fail. The judges
(`block.judge_*`, values in, verdict out) are tested at their limits (slack 0 passes, -0.0001
ns fails, at each sign-off scene alone, and the other scenes are not judged; a miss names its
own scene's endpoint; the least-period search's judge fails a setup miss and not a hold miss at
either hold scene; one violation at one scene fails; a bound met with equality passes, one digit past fails, on unequal values in
both orders) and the readers of the tools' output fail on a missing or garbled section (the
worst endpoint of several path groups, in either order, is the least slack's; a slack marked
MET below 0 fails). The flow inputs, on copies of rca8's ORFS logs: one line of one log reading
the platform's copy of a kit Liberty (OpenROAD's read_liberty in the CTS log, abc's `-liberty`,
Yosys's Liberty frontend) fails naming the file and the log; the tech LEF read from the
platform fails; a hold repair with its margin 0.001 ns below or above the specification's,
0, without `-hold_margin`, or not run, after CTS and after global routing, each fails alone
(the pure judge also on one foreign file among the wanted ones, in either order); a log or metric file missing stops the block. A copy of
rca8's SDC with a hold uncertainty that its hold cannot meet still gets the block's least
period (the same 13 probes) and fails on hold at fast and fast_nom, each naming its endpoint.

rca8 and rca8_kit, from `.ci/run` on a clean clone of commit 7b92071 (2026-12-18, 2 cores by
`taskset -c 0,1`, empty HOME, the machine's default `PDK=sky130A` in the environment):

| | rca8 (8 ufa_fa_cmos28_1) | rca8_kit (the kit's cells alone) |
|---|---|---|
| instances (fillers and decaps included) | 294, 26 kit flip-flops, 16 hold buffers | 336, 26 kit flip-flops, 25 hold buffers |
| cell area (the flow's figure) | 2258.9 um2 | 2903.0 um2 |
| kit DRC, LVS | 0, match | 0, match |
| setup at slow (Magic max rules) | +0.158 ns | +0.914 ns |
| hold at fast (Magic min) / fast_nom (kit nominal) | +0.099 / +0.098 ns | +0.207 / +0.202 ns |
| worst hold endpoint at both | co$_DFF_P_/D | s[0]$_DFF_P_/D |
| ORFS's own hold after CTS / global-route repair / final report | +0.105 / +0.126 / +0.094 ns | +0.207 / +0.225 / +0.198 ns |
| least period by setup | 4.843 ns | 4.087 ns |
| routed nets, RC bound check | 133, met | 202, met |
| simulation | 4126 vectors, 0 wrong | 4126 vectors, 0 wrong |
| time | 131 s (ORFS 67 s, DRC 50 s) | 152 s (ORFS 84 s, DRC 58 s) |

rca8's hold at fast_nom was +0.001 ns in the run before (37e8df8), when ORFS repaired with the
platform's Liberty and hold margin 0 (ORFS's default); with the kit's
Liberty and the specification's margins its global-route repair ended at +0.126 ns and sign-off
finds +0.098 ns, so the 0.05 ns margin covered the 0.028 ns between ORFS's estimate and the
sign-off extraction. The same figures came out of a `make block` of each in the work tree
(4 cores each) before that run. ORFS's free synthesis of the same RTL from the kit's cells
closes setup at a 16 % shorter period than rca8's ripple of our adders (4.087 against 4.843
ns), in 29 % more instance area (2903.0 against 2258.9 um2).

`reports/blocks.md` (`make blocks-report`) has the figures and times of the run it names.

## Planted faults

CI damages copies and each damage must be caught (`tests/test_faults.py`, `tests/test_views.py`,
`tests/test_blocks.py`, `tests/test_admission.py`):
a copy of ufa_xor2_6t_1 whose built layout gets one Metal1 spacing cut, and another whose layout
loses its only poly contact of a gate, go through the flow's drc or lvs step and the admit step:
both are refused admission, on one line naming the cell and the check, and kept out of lib/ and
the datasheets; the kit's sg13g2_xor2_1 layout renamed into our flow as ufa_xor2_6t_1, and the
same padded by one site, are found by the kit check and refused;
a Metal1 spacing cut below the rule (kit DRC, M1.b); the only poly contact of a gate removed
(kit LVS); SS16T's XOR output `h` cut from both mux selects, and the only contact on a
pass-gate output (`sb`, NMOS side) removed (kit LVS, both; the shapes' nets come from
regenerating the deterministic layout); X1 and X4 of the asymmetric 4:2 compressor swapped
(kit LVS); one device's W, and separately its L, 0.01 nm larger in a copy of the hand-written
CDL of ufa_fa_cmos28_1 and of ufa_xor2_6t_1, and two ports swapped in the `.SUBCKT` line (two
inputs, an input and an output, two outputs) of ufa_cmp42_1 and ufa_fa_cmos28_1 (the kit's LVS
comparison through the lvs step's wrapper fails on each; the step's order check names the
swapped ports); SS16T without its S inverter (rejected for swing); a Liberty delay halved
(re-simulation); an internal-power entry at 0.3 pF halved in a copy of lib/, and a
characteriser that ends each edge's energy at the end of the input's ramp (a deliberate test
bug: `tests/cases/power_bugs/early_end.patch`, applied to a copy of `src/`; the power check,
`tests/test_powercheck.py`, names cell, corner, arc and point of each); a LEF pin shape moved off its metal, another net's Metal2 left out of OBS,
a Via1 cut left out of OBS, and a pin's own Metal1 put in OBS (LEF-against-layout check,
`tests/test_pipeline.py`); a cell's one pin landing covered by a foreign Metal2 (pin access,
`tests/test_access.py`); a CDL width changed after `make lib`, and a Liberty value edited by
hand (fingerprint check); in the routed rca8, our adder with a Metal1 spacing cut (kit DRC on
the merged GDS), with a lone poly contact removed (kit LVS), an SDC period that cannot close
(STA) and one adder's S and CO swapped in the netlist (gate-level simulation).

A verdict that cannot be read is a failure (`tests/test_garbled.py`): the DRC, LVS, pin
access, extraction and simulation verdicts are replayed from ufa_xor2_6t_1's runs in this build
by a stand-in for the tool (it prints the run's log and writes its output files); the replay as
it ran gives the step's verdict, and each damage to a copy fails with one line naming the cell
and the step: a report database, netlist or waveform file removed, cut short or garbled, a log
without its result, finish or end line, a line that cannot be read, a tool killed by a signal
after its output, and a tool past its time-out (cut to 1 s for the test); also a missing
layout, schematic or netlist given to the real tools.

## What the checks mean

- **Corners**: typ = `mos_tt`, 1.20 V, 25 C; slow = `mos_ss`, 1.08 V, 125 C (the kit Liberty's).
- **Walk**: every input comes through two cascaded inverters (kit `inv_1` sizes), every output
  drives 10 fF. The inputs step through an Euler circuit of all input vectors, so every vector
  and every ordered transition is applied (56 transitions for three inputs), 10 ns each.
- **Function**: at the end of every step each output is on the side of VDD/2 that the cell's
  Verilog model (run in Icarus over every vector) gives, and has settled: it moved less than
  10 mV over the last ns.
- **Swing threshold**: settled highs at least 90 % of VDD and settled lows at most 10 % of VDD
  (1080 / 120 mV at typ, 972 / 108 mV at slow). A cell failing function or swing at either
  corner is listed in `reports/rejected.md` with the transition, the level and the limit.
- **DRC** counts every item in the deck's report databases (its summary line counts only the
  second pass); **LVS** reads the deck's "Comparison mode" line.

## How a cell is drawn

A cell is two rows of gate slots, NMOS under PMOS, on the kit's row template (Metal1 rails
0.44 um on the cell edges, substrate and n-well ties under the rails, the full-width pSD band
over the PMOS row, NWell from 1.75 um). Devices that share a source/drain net share diffusion;
otherwise an empty slot breaks the Activ. Nothing assumes complementary networks, so pass
transistors, transmission gates and muxes place the same way; P/N pairs on one gate net share
a poly column. A router on a 0.26 x 0.34 um grid over GatPoly, Metal1 and Metal2 connects the
gates, the diffusion contacts it chooses and one pin access per signal; each routing resource
carries its real rectangles and no two nets may hold resources closer than the kit's spacing
rules. Same-net gaps and small pieces are closed afterwards. Where routing fails, the cell is
widened at the congested break and routed again.

The generator's CPU: 318 s summed over the 20 cells, against 2638 s before the CI-speed work
(both measured on this machine on 2026-12-17, the generator of commit ae0f004 against that of
67f5cf3: `generate()` of each cell in a Python of its own, timed with `time.process_time()`
by a scratch script that is not in the repository, four cells at a time on four cores, the
other cores busy with other runs; the same timing varied by up to 20 % between runs). In the
CI run on ee5e8df (see CI) the layout steps took 206 CPU s, Magic's drawing included. Every cell's Magic layout source came out byte-identical
to the previous generator's, so widths and sign-off are unchanged. What bought it, in order
(summed CPU after each group): conflict sets from a one-column template of the grid instead of
a pair-by-pair search per routing attempt (the grid is the same in every column), one-pass
placement cost with each arrangement of the annealing walk costed once, the router's
congestion counts in numpy with only a rerouted net's changes recounted and every resource's
cost computed once per net route (421 s); grids, their conflict sets and bin indexes kept per
width, and each placement built once when the widening and narrowing come back to it (344 s);
fewer copies in the annealing moves and resource owners found from the fixed shapes rather
than by scanning every resource (318 s). The searches and their tie-breaking are unchanged
(Dijkstra on the same costs, added in the same order), which is what keeps the layouts the
same; `tests/test_layout.py` checks each shortcut against the plain computation.

What the block router needs is built in: each pin keeps one Via1 landing (its Metal1 pad,
and room for the via's Metal2) clear of other nets and of its own net's Via1 cuts, from
which a Metal2 wire can leave 0.6 um in at least one direction (OpenROAD's pin access checks
three Metal2 widths before it accepts a via); and a pin's Metal1 stays 0.195 um from the
side edges, so that a router via on it (Metal1 0.145 um either side of its centre) clears
the Metal1 of a kit decap (0.13 um inside its edge) that the flow places beside the cell
after routing. (The kit's own cells let it come to 0.18 um: the same `pin_access` run, once, on
every sg13g2_stdcell core cell as drawn.)

The LEF is Magic's frame (class, size, site, symmetry, directions, antenna areas) with pins
and obstructions that the project writes from the generator's net of every shape: each signal
pin is all Metal1 and Metal2 of its net in one PORT; VDD and VSS are all Metal1 of their nets
(rail and straps, the rail the abutment shape), as the kit has them; OBS holds every other
net's Metal1 and Metal2 and every Via1 cut. The check (`lefcheck.py`) takes the nets from the
GDS itself (KLayout's connectivity from diffusion to Metal2, named by the labels): every pin
shape lies on its own net's metal, every signal net's metal is all in its pin, every other
metal and every Via1 cut lies under OBS, and no pin shape overlaps OBS. GatPoly is not in
OBS (Magic's LEF had it; the kit's has not): the router works from Metal1 up, and
`pin_access` found the same access points without it, in half the time.

## Tools and packages

Python packages (from PyPI, into `.venv`): jinja2, PyYAML, klayout, matplotlib, numpy (the
router's congestion counts), pytest, pytest-xdist (the test stage on every core); and
klayout-pex into its own Python 3.12 venv `.venv-kpex` (for the bench). All
were served; no substitute was needed. EDA tools are used where the machine has them and none
of their files is copied into the repository: the blocks run OpenROAD-flow-scripts from
`$FLOW_HOME` as installed (its ihp-sg13g2 platform's scripts, tracks and power grid; the kit's
libs.ref views for the flow and sign-off alike, see "The kit's views in the flow"), OpenROAD for the CDL and OpenRCX, OpenSTA as `sta`.

## CI

`.ci/run` runs `make setup` and `make test` on a clean clone with `../shared` beside it and
prints the time of each stage. At its end, whatever `make test` did, it prints the stage times
and the one list of what is not met (`ufabench unmet --ci-seconds`), and fails if the run
changed the checkout (`scripts/check-clean.sh`: `git status --porcelain` must be empty; no
test or target rewrites a committed file: the tests render reports into a temporary folder and
compare, and `make report` writes cells.md and rejected.md byte for byte as committed). `make
test` stops when `make all` or a block fails to run (a refused cell is a result; a crashed step
is not).

`make test` has four stages, each timed into `build/stage_times.txt`: cells (`make all`: every
cell's flow, the abutment array and the reports; then `make ci-flow`: the char step of the CI
cells and the bench of one adder, which the tests read), power (`make power-check`: the
internal power of every cell of `lib/` against the independent deck, on this build's extracted
netlists), the blocks (one `make block` each), and the tests (pytest on every core with
pytest-xdist, one test file per worker; the tests read what the flow and the blocks computed
and recompute only their planted faults and checks). The one list holds a budget per stage on
2 cores: setup 90 s, cells 1600 s, power 600 s, blocks 460 s, tests 340 s, and 60 s to spare
(`brief.yaml`, `fig.stage_*` and `fig.tests_time`), 3150 s in all: within `.ci/run`'s 60
minutes, no longer within the 45 of `fig.ci_45`, which is judged on the run's own time; a later
issue that adds work to a stage keeps to its row or edits the rows (the LVS damages and the
replayed verdicts moved 40 s from blocks to tests, 2026-12-18; the power stage took 30 s of
setup's budget, 31-42 s used in every CI run since 37e8df8, and 120 s of the spare,
2026-12-19; on 2026-12-20 it grew to 600 s, from no other row, once its integration was made
accurate: 510 s on 2 cores).

`.ci/run` sets `PDK=ihp-sg13g2` itself: its one-list call runs outside make, and under the
machine's default `PDK=sky130A` it stopped with "PDK is 'sky130A'" and failed a run whose
`make test` had passed (clean clone of 6dbadef, 2026-12-18).

Last measured on a clean clone of commit 7b92071 (2026-12-18; 20 cells, the blocks rca8 and
rca8_kit, 590 tests, none skipped), restricted to 2 cores with `taskset -c 0,1`, with an empty
HOME and the machine's default `PDK=sky130A` in the environment (a `make test` of the work tree
ran on cores 2-7 during its first 15 minutes): exit 0 in 1968 s (33 minutes): setup 36 s, cells
1368 s (eight CI cells), `make block BLOCK=rca8` 132 s, `make block BLOCK=rca8_kit` 154 s (the
blocks 286 s of their 460 s), the tests 276 s; the checkout was clean afterwards. Its list held
23 of the 73 items of `brief.yaml`: rca8_kit left it; mul8, allcells and three kit-only twins,
the bench parts, the tile, the regeneration of every Liberty (8 of 18 cells), the later issues'
tests, and the figures pin access (470 CPU s against 300), `make lib` CPU, the characteriser's
accuracy (not run in CI) and the chain check (not built) remain.

Before that, on a clean clone of commit 37e8df8 (2026-12-18; 20 cells, the rca8 block, 564
tests, none skipped), restricted to 2 cores with `taskset -c 0,1`, with an empty HOME and the
machine's default `PDK=sky130A` in the environment, nothing else on cores 0 and 1: exit 0 in
2077 s (35 minutes): setup 31 s, cells 1558 s, `make block BLOCK=rca8` 166 s, the tests 318
s; the checkout was clean afterwards. That run characterised nine CI cells (char 1058 CPU s);
the cells stage came within 42 s of its 1600 s budget, so `ufa_fa_ss16t_2` (302 CPU s of it)
left CI_CELLS again, for eight. With seven (a49db7d, same setting): 1597 s, cells 1166 s, char
450 CPU s, rca8 132 s, tests 265 s. Summed CPU of the cell steps in the 37e8df8 run: layout
208 s (target 370; 2463 s in the run on 7049df6), pin access 462 s (target 300, not met; 771 s
before the CI-speed work: 98 % of it is OpenROAD's own search, a fresh DRC engine per candidate
access point, which one call for all placements did not shorten; halving it needs fewer
placements or a change in OpenROAD), DRC 199 s (one KLayout thread), LVS 66 s (against the
positional wrapper, with the report database read), walk simulation 359 s. The runs before: on
ddf1d0d 1750 s, setup 41 s, cells 1201 s, rca8 185 s, tests 319 s; on fd34bfd
(same setting, 526 tests) 1784 s, setup 40 s, cells 1274 s, rca8 176 s, tests 292 s, DRC 269
s, LVS 71 s; on 0d2a24a the array's kit DRC crashed in 3 runs in a row and failed the run (see
the `drc` step); on 8ecbf58 (461 tests) 1845 s, setup 42 s, cells 1376 s, rca8 155 s, tests
268 s; layout 276 s, access 526 s, DRC 280 s, LVS 78 s, walk 409 s.
The same steps on ee5e8df (2026-12-18, same setting) took layout 206 s, access 438 s, DRC
215 s, walk 351 s, and on 067ade6 (the same cell-step code as ee5e8df) 241, 486, 246 and 348 s:
the layout code has not changed since ee5e8df, nor the access and walk code up to 8ecbf58
(the DRC step retries a crash since 3480e76, which did not happen in these runs; at fd34bfd the
access and walk steps gained checks on what their tools wrote, which cost no simulation), so
the spread is not the code's; its cause was not looked into. The list the 37e8df8 run printed
held 23 of the 72 items of `brief.yaml`: the bench parts (CI benches one adder), the blocks
mul8 and allcells and the four kit-only twins, the tile, the regeneration of every Liberty (9
of 18 cells in that run), the gate, entry-kind, single-item and figures-name-their-run tests of the
later issues, and the figures pin access (462 CPU s against 300), `make lib` CPU (in CI: 9 of
18 cells characterised, 1058 CPU s; in the work tree's `make lib`, 13,604 CPU s against 2400)
and the chain check (not built). The LVS planted faults and the unreadable-verdict tests
listed by the 8ecbf58 run (26 items) are met. The same run on commit 51e8288 (before the
library's fingerprints were rewritten, so 4 view tests failed) on two cores while a 6-core
`make lib` ran beside it took 2022 s: setup 55 s, cells 1432 s, rca8 198 s, tests 336 s. The
run before the CI-speed work (7049df6, 2 cores, empty HOME): 3562 s, with the layout at 2463 CPU s and
the tests at 1185 s (they ran the CI char and the bench themselves, on one core).

The full `make lib` is not part of CI: it characterises every admitted cell. Last run,
2026-12-20 on a fresh checkout of commit 2a948ca (no build/; `make lib JOBS=8`, 8 cores,
nothing else running): 7083 s wall for layout to char of 20 cells (118.6 min for the whole
command); the char steps of the 18 library cells took 51,027 CPU s (each step's status records
its CPU), of which `ufa_cmp42_2` 26,690 s and `ufa_cmp42_1` 14,424 s: energy is now counted
until the cell has settled, and a grid point that has not is run again with the window
doubled, with the whole state sequence of its input (at fast, `ufa_cmp42_2` ran all 245 of its
grid points again with a 2x window and 196 of them with a 4x one). `reports/characterisation.md`, "Energy counted until the cell has
settled", has the breakdown. The run before, with every step out of date (the kit-and-tools
hash entered every fingerprint, common code), 2026-12-18 in the work tree at commit 9e4f85b
(`make lib JOBS=8`, 8 cores, nothing else running): 1933 s wall for layout to char of 20 cells;
the char steps took 13,604 CPU s, of which the two 4:2 compressors 9,572 s. The target is 2400 CPU s
(`fig.lib_cpu` in the one list): not met; `reports/characterisation.md` says where the time
goes and what each change bought. (Before, with seven copies of a cell per ngspice run: at
3497f9a, 3429 s wall and 25116 CPU s of char; at 0fc176c, 8 cores with tests beside it for
about 15 minutes, 3336 s and 24202 CPU s; at 3480e76, 3794 s and 27923 CPU s; 2026-12-17 on a
clone of ae0f004, 6 cores, 5416 s and 29130 CPU s; on b8cd815, 8 cores, 5769 s and 36673 CPU s.)
Any change to a module of `src/ufabench` outside `flow.OWN_CODE`, to the kit files the flow
reads (`paths.KIT_INPUTS`) or to a tool's version (Magic, ngspice, KLayout and the kit
Python's klayout module, OpenROAD, OpenSTA, Icarus) stales every cell's fingerprint in this
way; `kitcompare.py` and `admission.py` are their steps' own code, so a change to them reruns
only the kit check or admission.
So CI regenerates the whole LEF and the Liberty groups and Verilog models of the eight CI
cells (`CI_CELLS` in the Makefile: drive 1 and 2 of `ufa_xor2_6t`, `ufa_xnor2` and `ufa_maj3`,
`ufa_fa_n14t_1` and `ufa_fa_16t_1`; the cheapest to characterise, as many as keep the cells
stage within its budget with room to spare), byte for byte, and checks the other ten against
`lib/ufa_sg13g2.fingerprints`:
`make lib` writes there, per cell, a hash of what its views were made from (its char step's
fingerprint: its CDL and cell.yaml, the code of every flow step up to char, the kit files and
the tool versions; and the view writers' code) and a hash of the views themselves (its Liberty
groups, Verilog module and LEF macro). A cell whose sources, flow code, kit or tools changed
since `make lib`, or whose views were edited by hand, fails `test_views.py`; the rest of
`lib/` is checked by re-simulation of one arc per cell, OpenSTA and the LEF-against-layout
check. Byte-for-byte equality needs a deterministic
flow: the layout generator is seeded, and the extraction sorts Magic's capacitors (their
hash order changed ngspice's time steps and the fourth digit of internal power).

## Library views

`make lib` writes `lib/`: `ufa_sg13g2.lef`, `ufa_sg13g2_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib`
(kit units and thresholds; they load beside `sg13g2_stdcell` in OpenSTA), `ufa_sg13g2.v`
(models with specify: one conditional path per Liberty `when` arc and an `ifnone` path,
fast:typ:slow delays), `lib/yosys/ufa_sg13g2_adder_map.v` (`ADDER_MAP_FILE` for ORFS), the
datasheets in `doc/datasheets/`, and `reports/library.md`. Only cells admitted in this build
get views (see "Admission"); a cell whose admit step has not run on today's sources stops
`make lib` with a line naming it. `tests/test_views.py` holds the checks, including the two planted view
faults (a halved Liberty delay, a LEF pin moved off its metal).

Internal power: what an entry holds (the energy from the input's edge until the cell has
settled, less leakage over that interval and the load's own charge), and what it leaves out
(the charge a pass-gate output takes from its input, the sub-uA tail of the SS16T-based cells),
heads "Internal power" in `reports/library.md`, beside the independent check of every cell at
typ, slow and fast (`make power-check`, `src/ufabench/powercheck.py`, `tests/test_powercheck.py`)
and how smooth each table is at its largest load.
