"""The study report's planted-fault summary (racmp.study.report.fault_summary, issue 40): one line
per test, corner, supply and window saying whether the keeper-cut copy is caught, every row of
the margin tables included, on results made up here (no simulation).  Caught = the cut copy
fails a test the clean dor4fb passes."""
import copy

import pytest

from racmp.study.margins import FAULT
from racmp.study.report import fault_summary


def _noise(clean, cut, pass_cut=True, pass_clean=True):
    return {"cells": {"dor4fb": {"status": "found", "flip_frac": clean, "pass": pass_clean},
                      "dor4wk": {"status": "found", "flip_frac": 0.5, "pass": True},
                      FAULT: {"status": "found", "flip_frac": cut, "pass": pass_cut}}}


def _hold(vmin, w, ok=True):
    return {"vmin_n": vmin, "vtrip": 0.78, "window_s": w, "pass": ok}


BASE = {
    "margins": {
        "tt": {"temp": 25.0, "vdds": {
            "1.8": {"window": {"window_s": 1.77e-9},
                    "pulldown": {"dor4fb": {"detect_s": 6.2e-10, "pass": True},
                                 FAULT: {"detect_s": 5.63e-10, "pass": True}},
                    "noise": {"dc": _noise(0.549, 0.393), "pulse": _noise(0.582, 0.443)}},
            "0.5": {"window": {"window_s": 1.23e-7},
                    "pulldown": {"dor4fb": {"detect_s": 4.31e-8, "pass": True},
                                 FAULT: {"detect_s": 4.23e-8, "pass": True}},
                    "noise": {"dc": _noise(0.814, 0.812), "pulse": _noise(0.869, 0.869)}}}},
        "ff": {"temp": 125.0, "vdds": {
            "0.4": {"window": {"window_s": None,
                               "why": "the pulse generator made no complete window"}}}}},
    "hold": {"measured": {"corner": "ff", "temp": 125.0, "cells": {
        "dor4fb": {"vdd": {"1.8": _hold(1.8, 2.21e-9), "0.5": _hold(0.499, 4.35e-7)}},
        FAULT: {"vdd": {"1.8": _hold(1.981, 2.21e-9), "0.5": _hold(0.499, 4.35e-7)}}}}},
}


def test_nothing_caught_every_row_named():
    text = "\n".join(fault_summary(copy.deepcopy(BASE)))
    for line in ("- noise 'dc', tt 25 C, 1.8 V, W 1.77 ns: flips at 0.393 VDD (clean 0.549 VDD, "
                 "15.6 % VDD less immunity), pass mark no flip at 30% VDD: passes (NOT caught).",
                 "- pulldown wins, tt 25 C, 0.5 V, W 123 ns: detection 42.3 ns (clean 43.1 ns): "
                 "passes (NOT caught).",
                 "- keeper hold (measured window), ff 125 C, 0.5 V, W 435 ns: min V(N) 0.499 V vs "
                 "Z trip 0.780 V: passes (NOT caught)."):
        assert line in text, line
    assert text.count("(NOT caught)") == 2 + 4 + 2
    assert ("- ff 125 C, 0.4 V: no margin test run (the pulse generator made no complete "
            "window; NOT judged).") in text
    assert "Caught by: **no pass/fail test of this study**: all 8 rows above" in text
    assert "**FAILS (caught)**" not in text


@pytest.mark.parametrize("where", [("tt", "1.8", "pulse"), ("tt", "0.5", "dc")])
def test_one_row_caught_is_named_alone(where):
    c, v, sh = where
    res = copy.deepcopy(BASE)
    res["margins"][c]["vdds"][v]["noise"][sh]["cells"][FAULT].update({"flip_frac": 0.29,
                                                                      "pass": False})
    text = "\n".join(fault_summary(res))
    W = {"1.8": "1.77 ns", "0.5": "123 ns"}[v]
    assert f"Caught by: noise '{sh}', {c} 25 C, {v} V, W {W}." in text
    assert text.count("**FAILS (caught)**") == 1
    assert "Not caught by the other 7 rows above." in text


def test_clean_failing_too_is_not_a_catch():
    res = copy.deepcopy(BASE)
    res["hold"]["measured"]["cells"][FAULT]["vdd"]["0.5"]["pass"] = False
    res["hold"]["measured"]["cells"]["dor4fb"]["vdd"]["0.5"]["pass"] = False
    text = "\n".join(fault_summary(res))
    assert "FAILS, but so does the clean dor4fb (not a catch)" in text
    assert "Caught by: **no pass/fail test of this study**" in text


def test_cut_copy_missing_is_not_judged():
    res = copy.deepcopy(BASE)
    del res["hold"]["measured"]["cells"][FAULT]
    del res["margins"]["tt"]["vdds"]["1.8"]["noise"]["dc"]["cells"][FAULT]
    text = "\n".join(fault_summary(res))
    assert "- keeper hold (measured window): the cut copy was not run (NOT judged)." in text
    assert ("- noise 'dc', tt 25 C, 1.8 V, W 1.77 ns: the cut copy was not run (NOT judged)."
            in text)
