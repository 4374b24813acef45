# Figures not yet met

The one list of figures the project states a target for and does not meet today (measured;
each row names the test that measures it, which runs every time). `make test` prints this file.
No release is cut while it holds a row. Referee rows: the 'figure' column is
`<checked file> :: <start of the referee's entry>` (src/racmp/referee/rows.py `is_listed`);
the referee's numbers are in reports/referee.md.

| id | figure | target | measured now | test | since |
|---|---|---|---|---|---|
| U1 | tie cells at 0.5 V: racmp__tiehi_1/_2, racmp__tielo_1/_2, 1 uA load, tt and ss | output within 1 % of its rail | 8.6-742 % off (reports/cells.md): an lvt device at Vgs = 0.5 V carries ~0.29 uA/um (tt) | tests/cases/test_cells.py (strict xfail) | 2026-12-16 |
| U2 | planted fault "keeper gate cut from Z" (racmp__dor4fb_1, T8 gate on VPWR) caught by the keeper-hold leakage test (ff 125 C, all inputs low, 435 ns window) | caught | not caught: margin 1017 mV (1.8 V), 136 mV (0.5 V); T1's off-current (~13 nA) holds N without a keeper | tests/cases/test_planted_faults.py::test_keeper_gate_cut_caught_by_hold_test (strict xfail) | 2026-12-16 |
| U6 | `reports/study.md :: (a) static tt 1.8 V diff vectors: energy per comparison` | within 5 % | stated 64.1 fJ, referee 59.2 fJ (+8.3 %; make referee on the study of 2026-12-17, layouts of the edge profile); the report's vector set does not pin down the mix of rising and falling changes (referee cycles 42-128 fJ) | tests/cases/test_referee_compare.py | 2026-12-17 |
| U7 | `reports/study.md :: (b) DOR4 feedback keeper tt 1.8 V diff vectors: energy per comparison` | within 5 % | stated 88.9 fJ, referee 84.0 fJ (+5.8 %), same cause (referee cycles 70-145 fJ) | tests/cases/test_referee_compare.py (full) | 2026-12-17 |
| U16 | `reports/blocks.md :: block b racmp__ss_025C_0v50.lib n2 -> COMP setup met as the circuit clocks it` | setup met with the SDC clock (1000 ns) | COMP never rises within the period: the DC window of the pulse generator does not open within CLK's 500 ns high phase (the referee: the clock pin reached 0.191 V at most); STA's ideal clock skips the pulse generator and reports +275 ns slack. The worst path started at n3 before the cells' edge profile (2062c7e), at n2 since | tests/cases/test_referee_blocks.py (full) | 2026-12-17 |
| U17 | `reports/blocks.md :: block c racmp__ss_025C_0v50.lib n2 -> COMP setup met as the circuit clocks it` | setup met with the SDC clock | COMP does not rise within the period (same cause; STA reports +220 ns). The worst path started at n1 before the edge profile, at n2 since | tests/cases/test_referee_blocks.py (full) | 2026-12-17 |
| U18 | `reports/blocks.md :: block c racmp__tt_025C_0v50.lib n2 -> COMP setup met as the circuit clocks it` | setup met with the SDC clock | COMP does not rise within the period (same cause, now at tt too: the resized cells (p fingers 0.94 -> 0.675 um) slowed the pulse generator and the DOR4; STA reports +401 ns) | tests/cases/test_referee_blocks.py (full) | 2026-12-17 |
| U19 | KLayout XOR of diffusion, poly and first metal (diff 65/20, poly 66/20, met1 68/20) against every sky130_fd_sc_hd cell of the same boundary size | no cell equal to a kit cell | 4 of 27 equal (reports/kitlike.md): racmp__fill_1 and racmp__tap_1 (= sky130_fd_sc_hd__fill_1, tap_1, tapvpwrvgnd_1), racmp__fill_2 and racmp__tap_2 (= fill_2, tap_2). They have no device (no diff, no poly) and their met1 is the two rails, fixed by abutment: on these layers they cannot differ from the kit's fill and tap cells without breaking abutment. They differ on li1 and tap 65/44 (the report's wider check: 0 equal) | tests/cases/test_kitlike.py (strict xfail) | 2026-12-18 |
| U20 | the same planted fault caught by the low-input noise test (tt 25 C, A at 0.3 VDD) at the window each supply has (comparator b's bench: 1.78 ns at 1.8 V, 123 ns at 0.5 V) | caught | not caught: 1.8 V min V(N) 2.02 V (Z trip 0.777 V), max V(Z) 0.035 V; 0.5 V margin +218 mV. at 1.8 V N falls below the trip only in a window of 17 ns or more (14 ns: held), e.g. the bench's longest (ss 0.5 V's, 435 ns); the study's margin rows (reports/study.md) pass it too | tests/cases/test_planted_faults.py::test_keeper_gate_cut_caught_by_noise_test (strict xfail) | 2026-12-18 |
| U21 | ../shared/cases/c-block-limits/run.sh (the issue's case; not ours to change) on a block over a max_capacitance limit by under 1 fF | the case reports the violation | not reported: the script counts OpenSTA's `report_check_types -violators` rows, and -violators compares a slack with 0 within 1e-15 in SI units (measured: block a's racmp__or4_2 X at tt 0.5 V, load 3.721 fF, limit 2.8 fF (0.92 fF over) not listed, 2.7 fF (1.02 fF over) listed). The block flow's own check (blocks/sta.tcl) also judges the least-slack pin of each kind and fails such a block | tests/cases/test_blocks.py::test_case_c_block_limits_sees_a_sub_femtofarad_violation (strict xfail) | 2026-12-18 |
| U22 | `reports/blocks.md :: block d racmp__tt_025C_0v50.lib B[2] -> COMP arrival` | within 10 % of the referee's flat transistor-level path ([referee.blocks] arrival_rel) | stated (OpenSTA) 194.56 ns, referee 175.62 ns (x1.108; make referee on the files of c2394c5). Block d's path is now stxor2_1 -> stor4_1 -> stor4_1 (issue 44: the stnor2_1 -> stnand2_1 tree was over its Liberty limits); the NLDM sum is pessimistic on each stor4_1 stage at 0.5 V, where a single stage was seen 30 % apart; ss 0.5 V is x1.082, 1.8 V x1.04 | tests/cases/test_referee_blocks.py (full) | 2026-12-18 |
