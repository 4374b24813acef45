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
| U5 | `reports/study.md :: (b) DOR4 feedback keeper tt 0.5 V neg: minimum detectable glitch` | within 6 % of the referee | stated 14.1 ns, referee 13.3 ns (+6.2 %); the study ran on the layouts of 2482d37 (README) | tests/cases/test_referee_compare.py (full: make referee) | 2026-12-17 |
| U6 | `reports/study.md :: (a) static tt 1.8 V diff vectors: energy per comparison` | within 5 % | stated 73.7 fJ, referee 68.4 fJ (+7.7 %); the report's vector set does not pin down the mix of rising and falling changes (cycles range 47-150 fJ) | tests/cases/test_referee_compare.py | 2026-12-17 |
| U7 | `reports/study.md :: (b) DOR4 feedback keeper tt 1.8 V diff vectors: energy per comparison` | within 5 % | stated 102 fJ, referee 93.4 fJ (+9.2 %), same cause | tests/cases/test_referee_compare.py (full) | 2026-12-17 |
| U8 | `reports/study.md :: (b) DOR4 feedback keeper tt 1.8 V equal vectors: energy per comparison` | within 5 % | stated 31.1 fJ, referee 29.2 fJ (+6.7 %), same cause | tests/cases/test_referee_compare.py (full) | 2026-12-17 |
| U9 | `reports/study.md :: (c) DOR4 two-inverter keeper tt 1.8 V equal vectors: energy per comparison` | within 5 % | stated 31.3 fJ, referee 29.4 fJ (+6.5 %), same cause | tests/cases/test_referee_compare.py (full) | 2026-12-17 |
| U16 | `reports/blocks.md :: block b racmp__ss_025C_0v50.lib n3 -> COMP setup met as the circuit clocks it` | setup met with the SDC clock (1000 ns) | COMP never rises: RESET_B is low ~100 ns after CLK rises and returns ~100 ns after CLK falls, so the DC window never opens within CLK's 500 ns high phase; STA's ideal clock skips the pulse generator and reports +290 ns slack | tests/cases/test_referee_blocks.py (full) | 2026-12-17 |
| U17 | `reports/blocks.md :: block c racmp__ss_025C_0v50.lib n1 -> COMP setup met as the circuit clocks it` | setup met with the SDC clock | COMP does not rise within the period (same cause; STA reports +234 ns) | tests/cases/test_referee_blocks.py (full) | 2026-12-17 |
