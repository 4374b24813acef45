"""The study (issue 6): which 4-bit comparator topology still flags an error, a short glitch
included, when the supply drops towards 0.4 V.  Run with `python -m racmp.study [--quick]`."""
