"""The cell registry: every racmp cell, its pins and its function. Sizes live in sizing/devices.csv.

A CellSpec names the pins (inputs, outputs), the Verilog expression of each output (written into
verilog/<cell>.v; for cells with no logic it is a constant or empty) and the kind:
  logic - drawn by cellgen from the sizing table;   tie - as logic, DC-tested instead of a table;
  dynamic - drawn by cellgen from the sizing table, but sequential/clocked (the DOR4s, the pulse
            generator): no combinational truth table; `body` holds its behavioural Verilog and
            `delays` names the Liberty arcs its delay parameters are read from (lib/*.lib);
  tap, fill - physical-only cells drawn by cells.physical.
"""
from dataclasses import dataclass, field


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str
    inputs: tuple = ()
    outputs: tuple = ()
    function: dict = field(default_factory=dict)   # output -> Verilog expression of the inputs
    sites: int = 0                                  # physical cells only
    power: tuple = ("VGND", "VNB", "VPB", "VPWR")   # a tap ties the bodies: it has VGND, VPWR only
    body: tuple = ()                                # Verilog lines replacing the assigns (dynamic cells)
    stages: tuple = ()                              # groups of device names placed side by side (place.py)
    # delay parameters of `body`, each taken from one Liberty arc per corner by racmp.views:
    # (parameter, related pin, output pin, table e.g. cell_rise, what the edge is)
    delays: tuple = ()

    @property
    def pins(self):
        """Port order used by schematics, extracted netlists and Verilog: inputs, power, outputs."""
        return tuple(self.inputs) + self.power + tuple(self.outputs)


def _registry():
    from . import basic, compare, physical, schmitt
    specs = basic.SPECS + physical.SPECS + compare.SPECS + schmitt.SPECS
    return {s.name: s for s in specs}


CELLS = _registry()
