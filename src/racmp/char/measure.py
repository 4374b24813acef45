"""Measures of one output edge in a window of a transient: 50 % delay, 10-90 % transition, the
supply energy above leakage with its bounded settling check, input charge, settling time.

Internal energy (the Liberty header states it): the supply charge over the window [a, b] after the
input edge, minus the op leakage of the final input state over the same window, times VDD; a
rising output also has C_load VDD^2 removed (the energy stored in the load).  The window is fixed
before the run (racmp.char.job: a count of the cell's own time constants), and checked after it:
the mean supply current above leakage over the window's last eighth, times the window length (the
charge one more window would add at that current) must be at most TAIL_FRAC of the entry's own
scale: its internal charge, or the load's charge C_load VDD where the internal energy is smaller
than C_load VDD^2 (a falling output's internal energy is a small difference).  That bounds what
the window leaves out: all of a decaying exponential tail with a time constant up to the window
(its remainder is i_end x tau), and, for the subthreshold 1/t tail of a node charged through a
transistor's source (stack nodes, the Schmitt feedback nodes, the DOR4 foot; 100-300 us long at
0.5 V), the charge of its next e-fold of time.  A point that fails the check is an error
(racmp.char.job), never a retry with a longer window.
"""
from __future__ import annotations

import tomllib
from pathlib import Path

import numpy as np

SPEC = Path(__file__).resolve().parents[3] / "spec" / "limits.toml"


def spec_values(table: str, keys, path: Path = SPEC) -> dict:
    """{key: float} of the table `table` (dotted: 'referee.liberty') of spec/limits.toml.  A
    missing or garbled file, a missing table or key, or a value that is no number is a
    RuntimeError naming the file, the table and the keys."""
    try:
        with open(path, "rb") as f:
            d = tomllib.load(f)
        for part in table.split("."):
            d = d[part]
        return {k: float(d[k]) for k in keys}
    except (OSError, KeyError, ValueError, TypeError, tomllib.TOMLDecodeError) as e:
        raise RuntimeError(f"{path}: no usable [{table}] {', '.join(keys)} "
                           f"({type(e).__name__}: {e})") from None


def char_limits(path: Path = SPEC) -> dict:
    """The characterizer's pass/fail limits ([char] of spec/limits.toml)."""
    return spec_values("char", ("output_settle_frac", "energy_residual_frac", "window_min_taus"),
                       path)


_LIMITS = char_limits()
SETTLE_TOL = _LIMITS["output_settle_frac"]    # output this close to its rail (x VDD) at the end
TAIL_FRAC = _LIMITS["energy_residual_frac"]   # residual of an energy window (window_charge)
BAND = 0.10            # settling band of an output (fraction of VDD) for its time constant


def crossing(t: np.ndarray, y: np.ndarray, level: float, rising: bool, after: float,
             before: float = np.inf, last: bool = False) -> float:
    """Time of the first (or last) crossing of `level` in the given direction in (after, before),
    interpolated; nan if none."""
    m = (t >= after) & (t <= before)
    idx = np.nonzero(m)[0]
    if idx.size < 2:
        return float("nan")
    i0, i1 = idx[0], idx[-1]
    yy = y[i0:i1 + 1] - level
    if rising:
        hit = np.nonzero((yy[:-1] < 0) & (yy[1:] >= 0))[0]
    else:
        hit = np.nonzero((yy[:-1] > 0) & (yy[1:] <= 0))[0]
    if hit.size == 0:
        return float("nan")
    j = i0 + (hit[-1] if last else hit[0])
    y0, y1 = y[j] - level, y[j + 1] - level
    return float(t[j] + (t[j + 1] - t[j]) * (-y0) / (y1 - y0))


def _cumulative(t, y, a: float, b: float):
    """(times, cumulative trapezoid integral of y) over [a, b], the ends interpolated: for
    integrals between PWL breakpoints (input charge, mean currents), where the ends are time
    points anyway; window_charge sums strictly between time points."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return tt, np.concatenate(([0.0], np.cumsum((yy[1:] + yy[:-1]) * np.diff(tt) / 2)))


def integrate(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoid integral of y over [a, b] (linear interpolation at the ends)."""
    return float(_cumulative(t, y, a, b)[1][-1])


def mean_current(t, ip, a: float, b: float) -> float:
    """Mean of a current over [a, b] (a sample would carry the trapezoidal rule's alternation)."""
    if b <= a:
        return float(np.interp(b, t, ip))
    return integrate(t, ip, a, b) / (b - a)


def _span(t, a: float, b: float) -> tuple[int, int]:
    """Indices of the simulator's time points from the first at or after a to the last at or
    before b (a and b are PWL breakpoints, hence time points, up to rounding)."""
    eps = 1e-9 * (b - a)
    i0 = int(np.searchsorted(t, a - eps, side="left"))
    i1 = int(np.searchsorted(t, b + eps, side="right")) - 1
    return i0, i1


def window_charge(t, ip, i_leak: float, a: float, b: float, q_load: float = 0.0,
                  q_floor: float = 0.0) -> tuple[float, float]:
    """Supply charge (C) above `i_leak` over [a, b], and the residual: the charge one more window
    would add at the mean current of the window's last eighth, as a fraction of the entry's own
    scale, max(|charge - q_load|, q_floor): the internal charge (the load's charge q_load drawn on
    a rising output removed) or, for a near-zero internal energy, the load's charge C VDD (the
    entry is then read against its C VDD^2).  Settled when the residual <= TAIL_FRAC.
    Charges are sums over the simulator's own time steps, where the trapezoidal rule conserves
    charge: in idle stretches its current alternates around the true value (+-0.5 uA seen), so a
    current interpolated between two time points is no measure of anything; the window's
    boundaries are taken at time points (the 7/8 point at the nearest one)."""
    i0, i1 = _span(t, a, b)
    if i1 - i0 < 2:
        return float("nan"), float("inf")
    tt = t[i0:i1 + 1]
    x = ip[i0:i1 + 1] - i_leak
    qc = np.concatenate(([0.0], np.cumsum((x[1:] + x[:-1]) * np.diff(tt) / 2)))
    total = float(qc[-1])
    scale = max(abs(total - q_load), q_floor)
    k = min(int(np.argmin(np.abs(tt - (tt[0] + 7 / 8 * (tt[-1] - tt[0]))))), len(tt) - 2)
    resid = abs(total - float(qc[k])) / (tt[-1] - tt[k]) * (tt[-1] - tt[0])
    if scale <= 0:
        return total, 0.0 if resid == 0 else float("inf")
    return total, resid / scale


def residual_curve(t, ip, i_leak: float, a: float, b: float, q_load: float = 0.0,
                   q_floor: float = 0.0, steps: int = 61) -> list[tuple[float, float]]:
    """[(T, residual of the window [a, a + T])] for T = (b - a) x 2^(-k/2), k = 0 .. steps - 1,
    shortest first: what the pilot runs choose the energy windows from (racmp.char.job)."""
    out = []
    for k in range(steps):
        span = (b - a) * 2.0 ** (-k / 2)
        out.append((span, window_charge(t, ip, i_leak, a, a + span, q_load, q_floor)[1]))
    return out[::-1]


def output_settle_time(t, ys, vdd: float, t_in: float, a: float, b: float) -> float:
    """Seconds from t_in to the last instant in [a, b] at which any output in `ys` is more than
    BAND x VDD away from its level at b (0 if none moves): the edge's time constant."""
    last = t_in
    m = (t >= a) & (t <= b)
    tm = t[m]
    for y in ys:
        ym = y[m]
        off = np.nonzero(np.abs(ym - float(np.interp(b, t, y))) > BAND * vdd)[0]
        if off.size:
            last = max(last, float(tm[off[-1]]))
    return last - t_in


def input_cap(t, isrc, vdd: float, a: float, b: float) -> float:
    """Charge drawn from an input source over [a, b] / VDD, in pF."""
    return abs(integrate(t, isrc, a, b)) / vdd * 1e12


def measure_edge(t, y, ip, vdd: float, t_in: float, a: float, b: float, out_rise: bool,
                 load_f: float, i_leak: float | None = None) -> tuple[dict, bool, float]:
    """One output edge in the window [a, b]: 50 % delay from `t_in`, 10-90 % transition, and
    whether the output settled (within SETTLE_TOL of its rail at b, every crossing found).
    With `i_leak` (the op current of the final input state) also the internal energy (pJ) and its
    residual (window_charge); 'settled' when the residual is <= TAIL_FRAC."""
    # the final transition: an output that first glitches the wrong way and back (xor2 at a fast
    # input edge dips 10 % before it switches) is timed on its last pass through each level
    hi = crossing(t, y, (0.9 if out_rise else 0.1) * vdd, out_rise, a, b, last=True)
    end = hi if np.isfinite(hi) else b
    t50 = crossing(t, y, 0.5 * vdd, out_rise, a, end, last=True)
    lo = crossing(t, y, (0.1 if out_rise else 0.9) * vdd, out_rise, a, end, last=True)
    final = float(np.interp(b, t, y))
    target = vdd if out_rise else 0.0
    ok = bool(np.isfinite(t50 + lo + hi)) and abs(final - target) <= SETTLE_TOL * vdd
    m = {"delay": (t50 - t_in) * 1e9, "tran": (hi - lo) * 1e9, "energy": float("nan"),
         "supply_energy": float("nan"), "resid": float("nan"), "settled": True}
    if i_leak is not None:
        # the load's charge C V is part of the edge: drawn from the supply on a rising output,
        # dumped to ground on a falling one
        q, resid = window_charge(t, ip, i_leak, a, b, load_f * vdd if out_rise else 0.0, load_f * vdd)
        e = vdd * q
        m.update(energy=(e - (load_f * vdd * vdd if out_rise else 0.0)) * 1e12,
                 supply_energy=e * 1e12, resid=resid, settled=resid <= TAIL_FRAC)
    return m, ok, final
