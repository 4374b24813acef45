"""The sizing table: sizing/devices.csv, one row per transistor of every cell and drive.

The layout generator, the schematic writer and the reports all read it through `load_table`.
A bad row stops with a SizingError naming the file, the row, the cell and the rule broken.
"""
import csv
import os
from dataclasses import dataclass

from . import tech

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TABLE = os.path.join(ROOT, "sizing", "devices.csv")
RAILS = ("VGND", "VPWR")


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    d: str
    g: str
    s: str
    w: float     # total width, um
    l: float
    nf: int
    why: str
    row: int     # line number in the table, for messages

    @property
    def polarity(self):
        return tech.DEVICES[self.model][0]

    @property
    def finger_w(self):
        return round(self.w / self.nf, 3)

    @property
    def vt(self):
        """Threshold-implant layer of the device (tech.DEVICES), e.g. tech.LVTN."""
        return tech.vt_layer(self.model)

    @property
    def body(self):
        return "VNB" if self.polarity == "n" else "VPB"


def _num(text, what, where):
    try:
        return float(text)
    except ValueError:
        raise SizingError(f"{where}: {what} '{text}' is not a number") from None


def check_device(dev, where):
    """Rules every row must meet; the message names file, row, cell and rule."""
    if dev.model not in tech.DEVICES:
        raise SizingError(f"{where}: unknown device '{dev.model}' (known: {', '.join(sorted(tech.DEVICES))})")
    if dev.nf < 1:
        raise SizingError(f"{where}: nf={dev.nf} must be >= 1")
    if dev.w <= 0:
        raise SizingError(f"{where}: W={dev.w} must be positive")
    if dev.l <= 0:
        raise SizingError(f"{where}: L={dev.l} must be positive")
    if dev.model.endswith("_lvt") and dev.l < tech.LOGIC_L_MIN:
        raise SizingError(f"{where}: L={dev.l} below {tech.LOGIC_L_MIN} um, the minimum for lvt logic devices")
    if dev.l < tech.DEVICES[dev.model][2]:
        raise SizingError(f"{where}: L={dev.l} below the model's minimum {tech.DEVICES[dev.model][2]} um")
    if dev.finger_w < tech.W_MIN:
        raise SizingError(f"{where}: finger width W/nf={dev.finger_w} below {tech.W_MIN} um (one contact row)")
    for v in (dev.w, dev.l):
        if abs(round(v / 0.005) * 0.005 - v) > 1e-9:
            raise SizingError(f"{where}: {v} is off the 0.005 um grid")
    if abs(round(dev.finger_w / 0.005) * 0.005 - dev.finger_w) > 1e-9:
        raise SizingError(f"{where}: finger width {dev.w}/{dev.nf} is off the 0.005 um grid")
    for pin in (dev.d, dev.g, dev.s):
        if not pin or not pin.replace("_", "").isalnum():
            raise SizingError(f"{where}: net name '{pin}' is not a plain identifier")


def load_table(path=TABLE):
    """Return ({cell: [Device, ...]} in table order, {cell: error message}).

    A bad row removes its cell from the first dict and records why in the second, so the build
    can refuse that cell (no GDS written) and still build the others. A bad header is fatal."""
    cells, errors = {}, {}
    with open(path) as f:
        lines = [(i + 1, ln) for i, ln in enumerate(f) if ln.strip() and not ln.lstrip().startswith("#")]
    reader = csv.DictReader([ln for _, ln in lines])
    need = ["cell", "device", "model", "d", "g", "s", "w", "l", "nf", "why"]
    if reader.fieldnames != need:
        raise SizingError(f"{path}: header must be {','.join(need)}, got {reader.fieldnames}")
    for (lineno, _), r in zip(lines[1:], reader):
        where = f"{path}:{lineno} cell {r['cell']} device {r['device']}"
        try:
            cells.setdefault(r["cell"], []).append(_parse_row(r, lineno, where))
            if [x.name for x in cells[r["cell"]]].count(r["device"]) > 1:
                raise SizingError(f"{where}: device name repeated in the cell")
        except SizingError as e:
            errors.setdefault(r["cell"], str(e))
    for cell in errors:
        cells.pop(cell, None)
    return cells, errors


def _parse_row(r, lineno, where):
    if None in r.values() or None in r:
        raise SizingError(f"{where}: wrong number of columns")
    nf = _num(r["nf"], "nf", where)
    if nf != int(nf):
        raise SizingError(f"{where}: nf={r['nf']} must be an integer")
    dev = Device(r["cell"], r["device"], r["model"], r["d"], r["g"], r["s"],
                 _num(r["w"], "W", where), _num(r["l"], "L", where), int(nf), r["why"], lineno)
    check_device(dev, where)
    return dev
