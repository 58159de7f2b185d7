"""The independent benches (tests/benches/): the calibration on the kit's own inv_1 must reproduce the
kit's Liberty, and the driver must give every figure as finite numbers. Swarl's own figures are not
judged here: they are expected to be off and feed the list of unmet figures."""
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "tests" / "benches" / "figures.py"
FIGURES = ["calib_kit_inv_1_typ", "inv_x1_power_cap_typ", "xor3tg_x1_A_cap_typ",
           "fatg_x1_ripple16_typ", "fatg_x1_ripple16_slow"]

# Tolerances of the calibration (kit inv_1, slew 0.174 ns, 0.039 pF, typ, against the kit's Liberty):
# - delays and transitions 3 %: the bench gives 0.998-1.000 of the Liberty. At this point cell_rise and
#   cell_fall differ by 7.6 %, rise and fall transitions by 22 %, so a swapped edge fails, and so does a
#   linear 0-100 % ramp of slew / 0.6 (9-16 % short: the waveform the kit did not use).
# - pin capacitance 5 %: the bench gives 1.027 (rise) and 1.030 (fall); a factor of 2 fails. The kit's
#   rise and fall capacitances are only 3.6 % apart, so here the delays, not the capacitances, catch a swap.
# - internal energy 12 %: the bench gives 1.02 (fall_power) and 1.08 (rise_power); the kit's own table
#   moves by 5-10 % between neighbouring points (rise_power 1.655 / 1.701 / 1.720 fJ along the load axis,
#   1.788 at the previous slew), so a tighter bound would test the kit's noise. A factor of 2 fails, and
#   so do leaving C V^2 / 2 in (+28 fJ) or taking the VDD energy alone (about 4.5 and -1.0 fJ against 1.7).
TOL = {"cell_rise": 0.03, "cell_fall": 0.03, "rise_transition": 0.03, "fall_transition": 0.03,
       "rise_capacitance": 0.05, "fall_capacitance": 0.05, "capacitance": 0.05,
       "rise_power": 0.12, "fall_power": 0.12}


def run_driver(out, work, *args):
    p = subprocess.run([sys.executable, str(DRIVER), str(out), "--work", str(work), *args],
                       capture_output=True, text=True)
    assert p.returncode == 0, f"figures.py failed:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}"
    return json.loads(out.read_text())


def test_calibration_reproduces_kit_liberty(tmp_path):
    doc = run_driver(tmp_path / "calib.json", tmp_path / "work", "--only", "calib", "--jobs", "2")
    fig = doc["figures"]["calib_kit_inv_1_typ"]
    assert fig["point"]["slew_ns"] == pytest.approx(0.174) and fig["point"]["load_pf"] == pytest.approx(0.039)
    assert set(TOL) <= set(fig["measured"]), f"missing: {set(TOL) - set(fig['measured'])}"
    off = {k: fig["ratio"][k] for k in TOL if not abs(fig["ratio"][k] - 1) <= TOL[k]}
    assert not off, f"the kit's inv_1 on the bench misses its own Liberty: ratios {off} (tolerances {TOL})"
    # the tolerance tells the edges apart at this point: the other edge's Liberty value is outside it
    m, lib = fig["measured"], fig["liberty"]
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        assert abs(m[a] / lib[b] - 1) > TOL[a] and abs(m[b] / lib[a] - 1) > TOL[b], \
            f"{a}/{b} too close at this point to catch a swapped edge"


def finite(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def test_driver_gives_every_figure(tmp_path):
    doc = run_driver(tmp_path / "figures.json", tmp_path / "work")
    figs = doc["figures"]
    assert sorted(figs) == sorted(FIGURES)
    for name, f in figs.items():
        assert isinstance(f["what"], str) and f["what"], name
        assert isinstance(f["point"], dict) and f["point"], name
        assert f["measured"] and set(f["measured"]) == set(f["liberty"]) == set(f["ratio"]), name
        for part in ("measured", "liberty", "ratio"):
            bad = {k: v for k, v in f[part].items() if not finite(v)}
            assert not bad, f"{name}: {part} has non-finite values {bad}"
        for k, r in f["ratio"].items():
            want = (f["measured"][k] / f["liberty"][k] if f["ratio_of"].startswith("measured")
                    else f["liberty"][k] / f["measured"][k])
            assert r == pytest.approx(want, rel=1e-3, abs=1e-4), f"{name}: ratio of {k}"
    assert set(figs["inv_x1_power_cap_typ"]["measured"]) >= {"rise_power", "fall_power", "capacitance",
                                                             "rise_capacitance", "fall_capacitance"}
    assert set(figs["xor3tg_x1_A_cap_typ"]["measured"]) == {"rise_capacitance", "fall_capacitance"}
    for c in ("typ", "slow"):
        assert set(figs[f"fatg_x1_ripple16_{c}"]["measured"]) == {"ci0_co15_rise", "ci0_co15_fall"}
