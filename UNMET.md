# Figures not yet met

The one list of figures the project states a target for and does not meet today (measured;
each row names the test that measures it, which runs every time). `make test` prints this file.
No release is cut while it holds a row. Referee rows: the 'figure' column is
`<checked file> :: <start of the referee's entry>` (src/racmp/referee/rows.py `is_listed`);
the referee's numbers are in reports/referee.md.

| id | figure | target | measured now | test | since |
|---|---|---|---|---|---|
| U1 | tie cells at 0.5 V: racmp__tiehi_1/_2, racmp__tielo_1/_2, 1 uA load, tt and ss | output within 1 % of its rail | 8.6-742 % off (reports/cells.md): an lvt device at Vgs = 0.5 V carries ~0.29 uA/um (tt) | tests/cases/test_cells.py (strict xfail) | 2026-12-16 |
| U2 | planted fault "keeper gate cut from Z" caught by the keeper-hold leakage test (ff 125 C) | caught | not caught: T1's off-current (~13 nA) holds N without a keeper; the low-input noise test catches it | tests/cases/test_planted_faults.py (strict xfail) | 2026-12-16 |
| U6 | `reports/study.md :: (a) static tt 1.8 V diff vectors: energy per comparison` | within 5 % | stated 64.1 fJ, referee 59.2 fJ (+8.3 %; make referee on the study of 2026-12-17, layouts of the edge profile); the report's vector set does not pin down the mix of rising and falling changes (referee cycles 42-128 fJ) | tests/cases/test_referee_compare.py | 2026-12-17 |
| U7 | `reports/study.md :: (b) DOR4 feedback keeper tt 1.8 V diff vectors: energy per comparison` | within 5 % | stated 88.9 fJ, referee 84.0 fJ (+5.8 %), same cause (referee cycles 70-145 fJ) | tests/cases/test_referee_compare.py (full) | 2026-12-17 |
| U16 | `reports/blocks.md :: block b racmp__ss_025C_0v50.lib n2 -> COMP setup met as the circuit clocks it` | setup met with the SDC clock (1000 ns) | COMP never rises within the period: the DC window of the pulse generator does not open within CLK's 500 ns high phase (the referee: the clock pin reached 0.191 V at most); STA's ideal clock skips the pulse generator and reports +275 ns slack. The worst path started at n3 before the cells' edge profile (2062c7e), at n2 since | tests/cases/test_referee_blocks.py (full) | 2026-12-17 |
| U17 | `reports/blocks.md :: block c racmp__ss_025C_0v50.lib n2 -> COMP setup met as the circuit clocks it` | setup met with the SDC clock | COMP does not rise within the period (same cause; STA reports +220 ns). The worst path started at n1 before the edge profile, at n2 since | tests/cases/test_referee_blocks.py (full) | 2026-12-17 |
| U18 | `reports/blocks.md :: block c racmp__tt_025C_0v50.lib n2 -> COMP setup met as the circuit clocks it` | setup met with the SDC clock | COMP does not rise within the period (same cause, now at tt too: the resized cells (p fingers 0.94 -> 0.675 um) slowed the pulse generator and the DOR4; STA reports +401 ns) | tests/cases/test_referee_blocks.py (full) | 2026-12-17 |
