"""The independent ripple bench (tests/benches/figures.py): the driver must give both ripple figures
(ngspice against OpenSTA, typ and slow) as finite numbers whose ratios are the ones they state.
Swarl's own figures are not judged here: they feed the list of unmet figures (targets.toml,
chain-sta). The kit's calibration and the single-cell Liberty checks are the Liberty benches'
(tests/test_liberty_benches.py)."""
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "tests" / "benches" / "figures.py"
FIGURES = ["fatg_x1_ripple16_typ", "fatg_x1_ripple16_slow"]


def run_driver(out, work, *args):
    p = subprocess.run([sys.executable, str(DRIVER), str(out), "--work", str(work), *args],
                       capture_output=True, text=True)
    assert p.returncode == 0, f"figures.py failed:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}"
    return json.loads(out.read_text())


def finite(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def test_driver_gives_every_figure(tmp_path):
    doc = run_driver(tmp_path / "figures.json", tmp_path / "work", "--jobs", "2")
    figs = doc["figures"]
    assert sorted(figs) == sorted(FIGURES)
    for name, f in figs.items():
        assert isinstance(f["what"], str) and f["what"], name
        assert isinstance(f["point"], dict) and f["point"], name
        assert f["ratio_of"].startswith("liberty"), f"{name}: ratio_of {f['ratio_of']!r} (STA / ngspice)"
        assert f["measured"] and set(f["measured"]) == set(f["liberty"]) == set(f["ratio"]), name
        assert set(f["measured"]) == {"ci0_co15_rise", "ci0_co15_fall"}, name
        for part in ("measured", "liberty", "ratio"):
            bad = {k: v for k, v in f[part].items() if not finite(v)}
            assert not bad, f"{name}: {part} has non-finite values {bad}"
        # delays through 16 carry stages: positive on both sides (a sign or unit slip fails here)
        for part in ("measured", "liberty"):
            bad = {k: v for k, v in f[part].items() if not v > 0}
            assert not bad, f"{name}: {part} delays not positive {bad}"
        for k, r in f["ratio"].items():
            assert r == pytest.approx(f["liberty"][k] / f["measured"][k], rel=1e-3, abs=1e-4), f"{name}: ratio of {k}"
        tr = f["transitions"]
        assert set(tr["measured"]) == set(tr["liberty"]) and tr["measured"], name
        bad = {k: v for part in ("measured", "liberty") for k, v in tr[part].items() if not (finite(v) and v > 0)}
        assert not bad, f"{name}: transitions not finite and positive {bad}"
    # the slow corner is slower than typ on both simulators
    for part in ("measured", "liberty"):
        for k in figs["fatg_x1_ripple16_typ"][part]:
            assert figs["fatg_x1_ripple16_slow"][part][k] > figs["fatg_x1_ripple16_typ"][part][k], (part, k)


def test_driver_refuses_removed_benches(tmp_path):
    p = subprocess.run([sys.executable, str(DRIVER), str(tmp_path / "x.json"), "--work", str(tmp_path / "w"),
                        "--only", "calib"], capture_output=True, text=True)
    assert p.returncode == 2 and "unknown bench" in p.stderr, p.stderr
    assert not (tmp_path / "x.json").exists()
