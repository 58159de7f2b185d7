"""The characterizer on the kit's own cells: flow/char.py's decks (predriver edge, windows, charge
meters, pin-capacitance deck) run on sg13g2_inv_1, buf_1 and xor2_1 must repeat the kit's Liberty at
each corner within flow/charcal.py's tolerances, entry by entry; and each tolerance fails one step past
its limit, on both sides, and passes at it."""
import json

import pytest
from conftest import py

import charcal

ENTRIES = set(charcal.TOL)


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_characterizer_repeats_the_kit(corner, work):
    out = work / f"{corner}.json"
    p = py("charcal.py", corner, out)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    doc = json.loads(out.read_text())
    assert set(doc["cells"]) == set(charcal.CELLS)
    for name, rows in doc["cells"].items():
        seen = {r["entry"] for r in rows}
        # every entry type is compared on every cell (the buffer and the inverter have one pin: one
        # capacitance row per entry; xor2_1: 2 pins x 2 side states x 2 arcs x 6 points per table entry)
        assert seen == ENTRIES, f"{name} at {corner}: entries {sorted(ENTRIES - seen)} not compared"
        assert all(r["off"] <= 1 for r in rows)
        timing = [r for r in rows if r["entry"] == "cell_rise"]
        assert len(timing) == (24 if name == "sg13g2_xor2_1" else 6)


def test_charcal_refuses_bad_input(work):
    p = py("charcal.py", "nominal")
    assert p.returncode == 2 and "charcal.py CORNER" in p.stderr
    p = py("charcal.py", "typ", work / "x.json", "sg13g2_nokit_cell")
    assert p.returncode == 2 and "no cell sg13g2_nokit_cell" in p.stderr


@pytest.mark.parametrize("entry", sorted(ENTRIES))
def test_tolerance_edges(entry):
    """Ratio and absolute floors: at the limit passes, one step (the last digit the tolerance is stated
    in, a thousandth of the figure) past it fails, above and below."""
    tol, want = charcal.TOL[entry], 2.0
    cv2 = None  # the relative tolerance alone (energies also have an absolute floor: below)
    assert charcal.off(entry, want * (1 + tol), want, cv2) <= 1 + 1e-12
    assert charcal.off(entry, want * (1 - tol), want, cv2) <= 1 + 1e-12
    assert charcal.off(entry, want * (1 + tol + 0.001), want, cv2) > 1
    assert charcal.off(entry, want * (1 - tol - 0.001), want, cv2) > 1


@pytest.mark.parametrize("entry", ["rise_power", "fall_power"])
def test_energy_floor_edges(entry):
    """A small energy is judged on POWER_FLOOR x C V^2: at it passes, one step past fails, both sides."""
    cv2 = 0.3 * 1.2 ** 2
    floor = charcal.POWER_FLOOR * cv2
    want = 0.1 * floor  # far under the floor: the relative tolerance alone would allow 2 % of a tiny figure
    for sign in (1, -1):
        assert charcal.off(entry, want + sign * floor, want, cv2) <= 1 + 1e-9
        assert charcal.off(entry, want + sign * floor * 1.001, want, cv2) > 1
