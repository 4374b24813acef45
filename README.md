# racmp

Set-up and use on a fresh machine (the EDA tools and the sky130A kit are already there; `make`
creates its own Python venv under build/ with the pinned packages of pyproject.toml):

    make all     # main job: build every cell, sign it off, simulate the extracted netlists, write reports/
    make test    # the tests (what CI runs: .ci/run)

racmp is a SKY130 standard-cell library generated from Python (gdstk, our own device primitives and
in-cell channel router), and the study it exists for: which duplication/comparison checker
topology still flags an error, a short glitch included, at a 0.5 V supply.

## Flow (one direction; each stage reads only files)

    sizing/devices.csv + src/racmp/cells (pins, function)
      -> make views      schematics/<cell>.spice (LVS reference, from the table), verilog/<cell>.v
                         (the pulse generators' delays read from the committed lib/*.lib)
      -> make gds        build/gds/<cell>.gds
      -> make signoff    Magic drc(full) + kit KLayout deck + the rule table's lvtn.9 on drawn layers
                         (tap row; mirrored 3x3 array abutting sky130_fd_sc_hd__inv_1; kit rows: the
                         row mirrored between rows of kit inverters, sharing VPWR and VGND with them;
                         library rows: all cells, 4 fixed-seed shuffled rows), netgen LVS, Magic
                         extraction -> build/signoff, build/ext
      -> make func       ngspice on the extracted netlists (C parasitics), tt and ss, 1.8 V and 0.5 V,
                         every input vector against the Verilog model (one session per corner);
                         levels (90 % / 10 % of VDD, tie cells 1 %) in spec/limits.toml
                         [cells.truth_table]
      -> make cmp        the 4-bit comparators (a) static, (b) DOR4 + feedback keeper, (c) DOR4 +
                         two-inverter keeper, (d) Schmitt, built from the extracted cells, all 256
                         (A,B) pairs vs verilog/racmp_cmp4_*.v -> reports/comparators.md
      -> make lib        Liberty lib/racmp__{tt,ss}_025C_{1v80,0v50}.lib from our own ngspice runs,
                         one job per (cell, corner) on a pool of JOBS workers (default: nproc);
                         reports/liberty.md states what was written and the runs' measured times
      -> make lef        lef/racmp.lef (pins = drawn li1 pin shapes)
      -> make accuracy   one arc per cell re-simulated off-grid vs the Liberty (10 %)
      -> make referee    the independent referee (src/racmp/referee: its own Liberty reader, deck
                         writer and ngspice `meas`, imports nothing from the code it checks):
                         every cell and corner of lib/, every entry type (timing at a grid and an
                         off-grid point, internal power, pin capacitance, leakage per `when`,
                         function, related_pin, timing_sense, limits, area), and the headline
                         figures of the reports -> reports/referee.md; tolerances in
                         spec/limits.toml; a failing figure must be a row of UNMET.md
      -> make vs_kit     reports/vs_kit.md: inv/buf/xor2/or4 beside sky130_fd_sc_hd, same bench
      -> make blocks     16-bit comparator blocks with OpenROAD, merged GDS signed off
      -> make datasheets reports/datasheets/<cell>.md, one page per cell from the measurements,
                         with a layout picture (img/<cell>.png, KLayout with the kit's colours)
      -> make schmitt    Schmitt cells (issue 5): VT+/VT- (quasi-static ramp up and down of the
                         extracted netlists), window >= 5 % VDD, noise margins beside our inv/xor2/or4
                         and the kit's at 0.5 V -> reports/schmitt.md; limits in spec/limits.toml
                         [schmitt]
      -> make report     reports/cells.md
    make check GDS_DIR=<dir> CELLS=<a,b>   the per-cell sign-off on any folder of GDS files

## Layout
- `src/racmp/tech.py` layers and rule values; `devices.py` contacts, taps, mcon; `template.py` the
  2.72 um frame (0.46 um sites, 0.48 um met1 rails, nwell, implant bands shared with the kit, lvtn,
  areaid.standardc, prBoundary, li1 pins); `place.py` fingers into shared-diffusion rows and poly
  columns; `route.py` the li1/met1 channel router (a rail contact that cannot run straight to its rail is
  routed like a signal); `cellgen.py` draws a cell (optionally in placement stages, CellSpec.stages);
  `cells/` the registry.
- Threshold implants (template.py, one edge profile for every cell): the kit draws hvtp over the
  full width of its cells from y = 1.25 um to the VPWR edge, and puts hvt pfet gates 0.235 um from
  that edge (tech.KIT_*, read off the kit's GDS; tests/cases/test_rows.py checks them). Our lvtn
  therefore stays 0.38 um (the rule table's lvtn.9, lvtn to hvtp, no overlap) below VPWR and, above
  y = 0.87, from the side edges, and 0.19 um above VGND (two mirrored rows' lvtn then lvtn.2 apart;
  a kit cell on the diagonal leaves no touching corners). Gates sit 0.18 inside it: p diffusion
  hangs from y = 2.16 (Magic's lvtn.9, lvt FET to hvt FET 0.74 um, is then met by 0.795 um against
  any kit cell across VPWR), n diffusion sits on y = 0.37, gates are 0.56 um from the side edges;
  an hvt keeper's hvtp obeys the same profile. The tallest fingers are 0.52 um (n) and 0.675 um
  (p), down from 0.60 and 0.94: every device that was at the tallest finger was resized to the new
  one (sizing/devices.csv). Before this profile (up to 2062c7e) lvt p gates came 0.515 um from a kit
  hvt gate across VPWR (Magic lvtn.9 errors in routed blocks with kit cells), lvtn touched the
  kit's hvtp beside and across the rail, and two cells' lvtn met across VPWR in a 0.335 um neck.
  Cell widths that changed (um, before -> now): inv_1 1.38 -> 1.84 (+33 %), buf_2, tiehi_2,
  tielo_2 2.76 -> 3.22 (+17 %), or4_1 4.14 -> 4.60 (+11 %), stinv_1 4.14 -> 4.60 (+11 %), stnor2_1
  5.52 -> 5.98 (+8 %), dor4fb_1 8.28 -> 8.74 (+6 %), dor4wk_1 11.04 -> 11.50 (+4 %), dor4wk_2
  11.96 -> 12.42 (+4 %), stxor2_1 and stor4_1 12.88 -> 13.34 (+4 %), pgen_1 18.86 -> 19.32 (+2 %);
  the other 15 cells kept their width (lef/racmp.lef at 2062c7e and now).
- `src/racmp/verify/` DRC, LVS, extraction, fixtures (row, array, kit rows, library rows); `src/racmp/char/functional.py` the extracted
  truth-table bench; `src/racmp/report.py` the cells report.
- Tests in `tests/cases/` (the project's own), files from elsewhere in `tests/fixtures/`.
- No test is skipped. A gate that cannot run fails: `@pytest.mark.needs("sta", ..., pdk=True)`
  fails a test at set-up naming the missing executable or PDK_ROOT, and any other skip
  (pytest.skip, skipif, importorskip, a fixture that skips) is reported as a failure with its
  reason (tests/cases/gate_plugin.py, loaded by conftest.py). Strict xfails are the listed misses
  of UNMET.md. tests/cases/test_gates.py shows every kind of skip failing on probe tests and runs
  ../shared/cases/c-no-tool for each tool a gate needs (sta, openroad, magic, netgen, klayout,
  ngspice, iverilog; 12 gates). Until issue 34/36 the study's six simulation tests decided at
  import time, before `make signoff` had built build/ext, and skipped on every clean-clone CI run
  (the "6 skipped" of the CI times below); they now depend on the fixture that builds it.

## CI time
`make test` prints the 30 slowest tests (per-stage times) and, after them, the summary line of
the Liberty regeneration that conftest starts in the background (it is no pytest test). Measured
on a clean clone of aef23f6 with shared/ beside it, empty HOME, CI=true, on this 8-core machine
with nothing else running (2026-12-18, `CI=true HOME=<empty> bash .ci/run`): 46 min 41 s, 1071
passed, 15 strict xfails, nothing skipped; comparator bench 642 s, blocks 528 s (the four block
runs; the planted block-d tree 44 s more), study 322 s, Schmitt 303 s, Liberty regeneration
339 s on 8 workers beside the tests. Before, on a clean clone of 6f073c1 (same machine): 44 min
44 s, 884 passed, 14 strict xfails, nothing skipped; comparator bench 683 s, blocks 592 s, study
267 s, Schmitt 258 s, Liberty regeneration 437 s. Earlier, on a clean clone of 655724a (the tree of 99fdc40) with shared/ beside it, empty HOME, CI=true,
under `taskset -c 2-7` (6 cores) while a second clean-clone run had cores 0-1 (2026-12-18):
54 min 25 s, 883 passed, 1 failed (test_lvs_ports::test_own_damaged_copies: the verdict was
right, the test looked for one wording of netgen's property error; mended in 37ce604), 14 strict
xfails, nothing skipped. The longest stages: the comparator bench, now `make cmp`'s full vector
set so that CI can compare reports/comparators.md byte for byte (888 s), the blocks (574 s),
Schmitt hysteresis (352 s) and the reduced study, which had never run in CI before (342 s); the
Liberty regeneration took 473 s on 6 workers beside the tests. The run beside it under
`taskset -c 0,1` (2 cores, same commit) had passed 230 of the 898 tests when the 6-core run
ended and was stopped there, so its end was not measured; at that pace the suite is not expected
to end within the 120 min CI allows on a 2-core machine (not mended: the suite has no 2-core
reduction).
Before (3729136, 8 cores, idle): 33 min 52 s (501 passed, 6 skipped, 9 strict xfails); on
c406c84 24 min 14 s; before the job characterizer (0a0920f) 63 min 13 s.

## The referee and the unmet figures
`src/racmp/referee/` re-measures what the library and the reports state, with code that shares
nothing with the code that made them (a test inspects its imports). `make referee` (1464 s on 8
cores, on d5b3e56's files, 2026-12-18: 4548 rows, 0 failing outside UNMET.md) covers every cell and
corner of lib/ (with one simulated output transition at (largest slew, max_capacitance) per
output pin) and the headline figures of study.md,
comparators.md, schmitt.md, vs_kit.md, blocks.md and cells.md, and writes reports/referee.md
with the hashes of the files it checked; CI runs a reduced set (12 cells of every family at every
corner, one point per report) and damaged copies of a Liberty file and of each report, and checks
that reports/referee.md is current. Every figure that misses its target is a row of UNMET.md
(printed by `make test`); a failing referee row not listed there fails CI. What the referee found
and what was fixed after it: internal power windows that closed before the supply current
settled (Liberty power 10-25 % low at small loads; now the window ends on a settling criterion),
the Schmitt VT ramp that was not quasi-static at 0.5 V (VT- 2-7 mV low), the vs_kit energy's
leakage estimate (3.5-7.5 %), and comparators.md's 'detect' and 'static delay': undefined in
the report, read at the first time point past the level (up to one step late) from the start
of the input ramp, at ngspice's default reltol (the pulse generator's reset wandered 96-105 ns
between identical cycles at tt 0.5 V). The report now defines both (input 50 % -> COMP 50 %;
window start -> COMP 90 %), states its source edges and names each figure's worst cycle, which
the referee runs too; its crossings are interpolated and its runs use reltol 1e-4 (reset
101.1-101.4 ns); the referee covers every row of it (a-d, the _2 cells, tt and ss) and its
keeper-hold table (src/racmp/referee/fig_hold.py). Still open: UNMET.md.

## Verilog delays of the pulse generators
verilog/racmp__pgen_{1,2}.v take their four delays from the Liberty: CLK rise -> RESET_B fall
and rise, CLK rise -> DC rise and fall, each its arc at the table centre (tt 1.8 V: slew
0.125 ns, load 5 fF x drive), one set per file of lib/. `define RACMP_CORNER_<corner>` (e.g.
`iverilog -DRACMP_CORNER_ss_025C_0v50`) selects one; with none the model is tt_025C_1v80.
`make verilog` reads lib/ (committed); `make lib` rewrites these models after the Liberty. The
values hold at that one load and slew (override the parameters per instance for another, or use
the Liberty in STA); a CLK high phase shorter than CLK -> DC fall is not characterized. The
comparator models racmp_cmp4_b/c instance the pulse generator model (parameter DRIVE) and carry
no delay of their own. tests/cases/test_verilog_delays.py simulates the models at every corner
against the Liberty arcs (tolerance in spec/limits.toml [verilog]). Before, the models carried
constant tt 1.8 V, 27 C values (T_RESET 1.47 / 1.82 ns) at every corner.

Reproducible comparator report (issue 37): three runs of the same code gave three different
comparators.md tables (a figure's last digit in 5-8 rows, the named worst cycle in 13-16),
because Magic wrote the same capacitors of an extracted cell in an order that changed from run to
run and folder to folder, and ngspice's last digits follow the element order.
`racmp.verify.extract` now rewrites every extracted netlist (and the blocks' C extraction) in a
canonical order (elements sorted by terminals, model and values, R/C terminals sorted,
renumbered), so two extractions of one GDS are identical files
(tests/cases/test_extract_canonical.py extracts one twice, in folders of different path). The
named worst cycle has a stated tie rule: the earliest cycle within 1 % of the worst; the report's
'near worst' column says how many cycles are that close (the worst is rarely one cycle alone).
CI's comparator bench now runs `make cmp`'s full vector set and keeper hold, and
tests/cases/test_comparators.py requires reports/comparators.md to be, byte for byte, what the
code writes from them (448 cycles per supply against the 272 of the former 'quick' set; the
CI time with it is not measured yet). The Liberty regenerated on the canonical netlists is
byte-identical to lib/ (`make lib JOBS=4`, 951 s on 4 cores beside other runs).

## Known limits (measured, see reports/cells.md and UNMET.md)
- Tie cells meet "within 1% of the rail with a 1 uA load" at 1.8 V (tt, ss) but not at 0.5 V: an lvt
  device at |Vgs| = 0.5 V carries ~0.29 uA/um (nfet, tt, L = 0.35) in saturation. The test runs and
  fails visibly (strict xfail in the tests, FAIL in the report).
- R+C extraction runs but Magic 8.3.629 double-counts coupling capacitance in it; the simulations use
  the C-extracted netlists.
- Pin access (OpenROAD, issue 7): `route.py` keeps on every pin a landing for the block router
  (an mcon and a via1 pad on one of its met1 tracks, m1.2 from in-cell met1), retrying met1 track
  choices and off-pitch tracks when needed; `tests/cases/test_pin_access.py` checks every cell.
  Every cell has one on every pin, racmp__pgen_1 since its table rows put the RESET_B NAND2 at the
  left edge (before, five long in-cell met1 nets crossed the RESET_B lanes). Its in-cell wiring got
  shorter and with it the DC window (tt 0.5 V: 77-95 ns -> 68-84 ns), which then closed up to
  2.8 ns before a dor4wk_1 detection (comparator (c) failed 7 cycles at tt 0.5 V): the window
  devices MN5/MP7 went from L 2.0 to 2.8 (cell 17.48 -> 18.86 um). Block (c) uses
  pgen_1, block (b) pgen_2, and block (d) holds all 27 cells (issue 46: its Schmitt logic and one
  spare of every other cell, inputs on the four tie cells, tap and fill from the flow): OpenROAD
  places and routes it, its merged GDS passes Magic drc(full), the kit's KLayout deck and netgen
  LVS, and it is timed with every Liberty file. tests/cases/test_blocks.py checks its routed DEF
  against every macro of lef/racmp.lef. All four blocks (a)-(d) route and sign off
  (reports/blocks.md). Block (d)'s cell area and utilisation include the spares (1259 um2, 64 %).
- Block limits (issue 44): every block run checks each Liberty file's own max_transition,
  max_capacitance and max_fanout on the routed netlist with its SPEF (blocks/sta.tcl:
  `report_check_types -violators`, and the least-slack pin of each kind, because -violators
  compares a slack with 0 within 1e-15 in SI units and so leaves out a max_capacitance violation
  under 1 fF). A pin over a limit, or a check that did not run or could not be read, fails the
  block; reports/blocks.md lists the result per block and Liberty file. The flow does not repair
  nets: OpenROAD's repair_design stops with RSZ-0090 when the 1.8 V and 0.5 V Liberty files are
  read as corners of one run (the resizer compares the tightest max_transition, 1.25 ns, with
  the best buffer transition of any corner, 22.9 ns at 0.5 V; measured on the earlier block d), and a
  repair with one Liberty file leaves the other supply unchecked. Block (d)'s OR tree was
  stnor2_1 -> stnand2_1 -> stinv_1 -> stinv_1, which put 10.2 fF on a stnor2_1 Y whose
  max_capacitance is 8.3 fF (tt 1.8 V) and 7.0 fF on a stnand2_1 Y of 3.6 fF (tt 0.5 V): 14
  violations over the four Liberty files. It is now four stor4_1 into one stor4_1 driving COMP,
  within every limit (tests/cases/planted/block_d_nor_nand_tree.patch puts the old tree back in
  a copy, and the flow fails it). Its path now holds two stor4_1 stages, and at tt 0.5 V the
  STA arrival (194.6 ns) is 10.8 % above the referee's transistor-level path (175.6 ns), past
  the 10 % the referee allows (UNMET.md U22; 1.8 V and ss 0.5 V are within it). CI runs ../shared/cases/c-block-limits against its
  expected.txt; that script counts -violators rows only and misses a violation under 1 fF
  (UNMET.md U21).
- Block timing set-up (issue 41), stated once in spec/limits.toml [blocks.timing]: the clock
  period per supply (10 ns at 1.8 V, 1000 ns at 0.5 V), and per Liberty file the input transition
  (0.1 ns at 1.8 V; at 0.5 V the first value of that file's slew index, 0.75 ns tt and 2 ns ss:
  the 0.1 ns used before lay below both tables and STA extrapolated every input arc), the load on
  COMP (5 fF), the derate (none: one global corner per Liberty file and no on-chip-variation data
  for our cells) and the RC corner. RC corners: the kit ships three OpenRCX rule files
  (libs.tech/openlane/rules.openrcx.sky130A.{min,nom,max}.calibre); the sky130hd platform of
  $FLOW_HOME has one (rcx_patterns.rules), which every Liberty file used before. Now tt is paired
  with nom and ss with max; blocks/flow.tcl extracts one SPEF per RC corner, and min is not used
  (no ff Liberty). `python -m racmp.blocks sdc` writes the SDC of each block and Liberty file
  (blocks/<x>/racmp_cmp16_<x>.<corner>.sdc) from the table. A block run refuses SDCs that depart
  from it, and checks the set-up OpenSTA applied (its write_sdc) and the SPEF it read against it
  (reports/blocks.md lists the applied set-up). tests/cases/test_block_timing.py checks the spec
  against the Liberty indices, the committed SDCs, and the flow on block a, and plants departures
  of one block or one corner.
- reports/study.md (the full `make study`) was measured on the layouts of 4dbe513 (the threshold-
  implant edge profile; same cells through 5cfb8ea): 157.6 min wall on this 8-core machine
  (2026-12-17, at most 4 ngspice processes, beside `make lib`, `make cmp` and a CI run). Against
  the study on the layouts of 2482d37 (0.60/0.94 um fingers): the minimum detectable glitch at
  tt 1.8 V moved from 197-275 ps to 255-277 ps for (a)-(c), at tt 0.5 V from 10.8-16.9 ns to
  10.6-16.4 ns; (d) Schmitt now works down to 0.4375 V (was 0.5625 V; it now flags glitches at
  0.5 V); energy per comparison at tt 1.8 V fell (e.g. (a) different vectors 73.7 -> 64.1 fJ).
  Its keeper-hold table was measured with the hold bench's earlier time step (window / 500),
  which at 1.8 V is 4.4 ps there (a 2.21 ns window), fine enough; comparators.md's 436 ns window
  needed the quarter-edge step (src/racmp/char/comparator.py HOLD_STEPS_PER_EDGE). The dor4wk
  keeper-hold FAIL at 0.4 V (ff 125 C, below the 0.5 V target) stood before this change too.
- DOR4 keeper-cut planted fault (keeper T8's gate moved from Z to VPWR in a copy of
  racmp__dor4fb_1's C-extracted netlist, `comparator.disconnect_keeper_gate`): NO test at the
  windows the circuit has catches it, so the acceptance item "the keeper's gate disconnected from
  Z, so hold fails in the leakage test" is not met (UNMET.md U2, U20). Measured 2026-12-18 with
  ngspice on the extracted netlists of 921fd56: RESET_B low 0.1 W, DC high 0.2-1.2 W, Z 5 fF, W =
  comparator b's window (its bench, 'short' vectors: tt 1.78 ns at 1.8 V, 123 ns at 0.5 V;
  longest, ss 0.5 V: 435 ns); caught = N below Z's trip point or Z above VDD/2 while DC is high:

  | test | corner | VDD | W | keeper-cut copy | clean dor4fb_1 |
  |---|---|---|---|---|---|
  | low-input noise, A at 0.3 VDD | tt 25 C | 1.8 V | 1.78 ns (its own) | min V(N) 2.02 V (trip 0.777 V), max V(Z) 0.035 V: not caught | min V(N) 1.79 V, pass |
  | low-input noise, A at 0.3 VDD | tt 25 C | 0.5 V | 123 ns (its own) | margin +218 mV: not caught | +218 mV, pass |
  | low-input noise, A at 0.3 VDD | tt 25 C | 1.8 V | 435 ns (ss 0.5 V's, never at 1.8 V) | N 0 V, Z 1.80 V: caught | max V(Z) 0.001 V, pass |
  | low-input noise, A at 0.3 VDD | tt 25 C | 0.5 V | 435 ns | margin +217 mV: not caught | pass |
  | keeper hold, inputs low | ff 125 C | 1.8 / 0.5 V | 435 ns | margin 1017 / 136 mV: not caught (T1's ~13 nA off-current holds N, ~40x the inputs' leakage) | pass |

  At tt 1.8 V the cut copy's N falls below the trip only in a window of 17 ns or more (14 ns:
  held), ~10x its own. Command: `racmp.char.comparator.noise_immunity({"clean": ..., "cut": ...},
  corner="tt", vdds=[1.8, 0.5], level=0.3, window=W)` (`keeper_hold` for the last row), as
  tests/cases/test_planted_faults.py runs them: `test_keeper_gate_cut_caught_by_noise_test` (own
  windows) and `test_keeper_gate_cut_caught_by_hold_test` are strict xfails (listed misses);
  `test_keeper_gate_cut_flips_in_noise_test_with_longest_bench_window` shows the 435 ns row, a
  window 1.8 V never has. `noise_immunity` now takes each supply's own window by default
  (`bench_windows`; before, the test used the bench's longest at every supply). The study's
  margin tests (reports/study.md, the 157.6 min run) miss it too: the cut copy passes every
  pulldown, low-input noise (flips at 0.344-0.455 VDD at 1.8 V against the 0.30 mark, 0.59-0.90
  VDD at 0.5 and 0.4 V) and keeper-hold row, at their own windows, tt/ss 25 C and ff 125 C, and
  its section "Planted fault" ends "Caught by: no pass/fail test of this study"; its bullets
  there name neither the window nor the temperature of each row. The writer (`study/report.py`
  `fault_summary`) now gives test, corner, supply and window per row; the committed study.md
  shows that after the next `make study` (its study.json is not kept, and the file is not edited
  outside its writer).
- Dynamic-cell leakage in the Liberty: the DOR4 "keep" state (DC and RESET_B high, inputs low) is
  measured in its own transient (20000 S long, Gear integration) and must be settled (last two
  tenths within 1 %), since the weak keeper makes it a bistable op.
- Characterization (racmp.char: `job.py` one (cell, corner) job = one ngspice session of its own,
  one thread, models loaded once; `liberty.py` the pool of -j workers, default the cores the
  process may use, and the writer; `static.py` / `dynamic.py` the cell families behind one
  interface, `dut.py`; `measure.py` the edge and energy measures; `bench.py` the simulator layer).
  A job runs its op states, then pilot transients at three grid corners (the cell's own time
  constant tau, linear in slew and load, and the window its internal nodes need), then the 7 x 7
  grid with windows of max(25 tau, t_supply) after each edge, at time steps of at most
  (ramp + 25 tau) / 200 (at / 50 a slow 0.05 pF edge read its transition 4 % long); every window is checked (output at
  its rail, energy residual, at least 10 taus: limits in spec/limits.toml [char]) and a failing
  one is an error naming cell, arc, corner and point; nothing is retried.  Internal power: the
  supply charge over that window above the final state's op leakage; the window is settled when
  its end current x its length is at most 3 % of the edge's charge.  Nodes charged through a
  transistor's source (stack nodes, Schmitt feedback nodes, the DOR4 foot) end in a subthreshold
  ~1/t current lasting 100-300 us at 0.5 V that adds 1-2.5 % of the edge's charge per e-fold of
  time (stnand2_1, xor2_2, measured): the tables leave that tail out past the window (the Liberty
  header says so).  The pulse generator is on the same 7 x 7 grid (its tables cover the largest
  sub-grid where its pulses swing 10-90 %).  An output's max_capacitance is the largest load at
  which its transition tables, at their largest input slew, stay at most its max_transition (0
  contradictions at every corner; checked by the referee's limit rows and a simulation at that
  point).  `make lib` on code commit 3d6cccc (reports/liberty.md): 149 s on 8 workers with the
  machine otherwise idle, 689 s under `taskset -c 0,1` (2 workers) while `make referee` ran on the
  other six cores; the files are byte-identical between the two.  With 200 steps per window
  (reports/liberty.md: 5efe0a3 with that change, committed as b090496): 420 s on 4 workers
  while `make study` ran beside it.  Models: the kit's continuous models only (racmp.char.bench.model_header; the legacy
  discrete RF/SONOS/SRAM models took 8-11 s of every ngspice start), shown equal to the kit's
  whole library by tests/cases/test_bench.py; the referee loads the whole library.
- DOR4 arc histories (each cell's Liberty comment and datasheet): DC -> Z takes, point by point,
  the slower of A high through the precharge (foot node charged) and A rising 4 S before DC (the
  Liberty comment states by how much, per corner); RESET_B -> Z assumes the reset 0.3 x the
  point's window after DC fell (N floating low; a later reset is faster).
- Kit-likeness (reports/kitlike.md, `make kitlike`): the requirement's check, a KLayout XOR of diff 65/20,
  poly 66/20 and met1 68/20 against every sky130_fd_sc_hd cell of the same boundary size (prBoundary
  235/4, else areaid.standardc 81/4; lower-left corners aligned), finds 4 of the 27 cells equal to kit
  cells: racmp__fill_1 and racmp__tap_1 (to sky130_fd_sc_hd__fill_1, tap_1, tapvpwrvgnd_1), racmp__fill_2
  and racmp__tap_2 (to fill_2, tap_2). They have no device (no diff, no poly) and their met1 is the VPWR
  and VGND rails, whose width and place abutment fixes: on these three layers they cannot differ from the
  kit's fill and tap cells without breaking abutment. The requirement is not met for them (UNMET.md U19,
  a strict xfail in tests/cases/test_kitlike.py). They differ on li1 and tap 65/44: the report's second,
  wider check (diff, tap, poly, li1, met1) finds no equal cell. Until issue 35 the report stated only
  that wider check ("Cells equal to a kit cell: 0"). `make kitlike` exits 1 while a cell is equal on the
  three layers (the report is written all the same); CI reruns the XOR on those layers and fails when the
  report states another result.
- The independent referee (shared/hooks/referee) runs netgen on tap and fill cells, whose schematics
  have no devices; netgen answers "not checked" there. Our sign-off checks instead that their
  extraction holds no device, and their port order.
- LVS port order (issue 38): netgen pairs a cell's pins by name, so the sign-off's LVS also compares
  the schematic's `.subckt` port order, position by position, with the layout's: the generator
  writes each cell's GDS pin labels in the registry's port order (CellSpec.pins), Magic numbers the
  ports in label order, and the `lvs` netlist is extracted before `readspice` of the schematic
  (which would copy the schematic's order; the `c`/`rc` netlists are still written after it, in
  schematic order). A mismatch fails LVS naming the cell and the ports; netgen's report fails on
  any pin error it prints. A GDS whose labels are in another order (the kit's cells) fails this
  check: the sign-off takes the label order as the layout's port order.
  tests/cases/test_lvs_ports.py runs ../shared/cases/c-lvs-ports, our own port, size and
  bad-file copies and a planted schematic-writer bug.
