"""The referee: a second, deliberately separate bench that re-simulates what the library states.

It imports nothing from racmp.char, racmp.study or any other module that produced the figures it
checks (tests/cases/test_referee.py enforces that by inspecting the imports): it has its own
Liberty reader and table interpolation (libread), its own deck writer and ngspice runner
(spice), its own stimuli and measurements (ngspice `meas` in the deck, not the characterizer's
Python crossings), and reads its tolerances from spec/limits.toml.  What it knows of a cell
comes from the Liberty file under test and the extracted netlist (build/ext/<cell>.c.spice);
what it knows of a report comes from the report's own text (its numbers and stated method).

  libcheck   every cell and corner of lib/: timing arcs at a grid and an off-grid point,
             internal power, pin capacitance, leakage per `when` and cell_leakage_power,
             timing_sense / related_pin and `function` from the simulated response, limits
  figures    the headline figures of reports/*.md re-measured with the referee's own benches
             (fig_cells, fig_compare, fig_blocks)
  mdread     the referee's reader of the reports' Markdown: sections, tables, numbers with
             units; ReportError names the report and the line
  __main__   `python -m racmp.referee` (make referee) -> reports/referee.md
"""
