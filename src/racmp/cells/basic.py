"""Row cells with logic: inverters, buffers, tie cells (issue 2)."""
from . import CellSpec

SPECS = []
for drive in (1, 2):
    SPECS += [
        CellSpec(f"racmp__inv_{drive}", "logic", ("A",), ("Y",), {"Y": "~A"}),
        CellSpec(f"racmp__buf_{drive}", "logic", ("A",), ("X",), {"X": "A"}),
        CellSpec(f"racmp__tiehi_{drive}", "tie", (), ("HI",), {"HI": "1'b1"}),
        CellSpec(f"racmp__tielo_{drive}", "tie", (), ("LO",), {"LO": "1'b0"}),
    ]
