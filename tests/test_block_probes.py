"""Issue 11: the probes of block/probes.py ran on this build's block and each has its figure (run
by `make test` after `make block`: `make block-probes` writes build/block/probes.json). Whether a
figure meets its target is not asked here: flow/unmet.py lists those that do not (today: both)."""
import json

import klayout.db as kdb
import pytest
from conftest import BUILD

PROBES_JSON = BUILD / "block" / "probes.json"
PROBES = ("lvs_deep", "tapcell")


def probes():
    assert PROBES_JSON.exists(), "make block-probes did not run"
    return json.loads(PROBES_JSON.read_text())


@pytest.mark.parametrize("name", PROBES)
def test_probe_ran_and_has_its_figure(name):
    p = probes()
    assert name in p, f"no probe {name} in {sorted(p)}"
    r = p[name]
    assert r["ran"], r["note"]
    assert r["figure"] is not None
    assert isinstance(r["met"], bool)
    assert r["note"].strip() and "\n" not in r["note"]


def test_lvs_deep_figure_comes_from_a_deep_run():
    r = probes()["lvs_deep"]
    f = r["figure"]
    assert isinstance(f["match"], bool) and f["match"] == r["met"]
    assert isinstance(f["circuits_not_matching"], int) and 0 <= f["circuits_not_matching"] <= f["circuits"]
    assert not (f["match"] and f["circuits_not_matching"])
    # deep mode keeps the hierarchy: the top and every cell used are circuits of their own
    assert f["circuits"] >= 2, f
    logs = [p.read_text() for p in (BUILD / "block/probes/lvs_deep/lvs").glob("*.log")]
    assert any("deep  mode is enabled" in t for t in logs), "the deck's log does not say deep mode"
    assert not any("flat  mode is enabled" in t for t in logs)


def test_tapcell_figure_is_drc_markers_per_rule_on_tapcell_rows():
    r = probes()["tapcell"]
    f, d = r["figure"], r["detail"]
    assert isinstance(f, dict) and all(isinstance(n, int) and n > 0 for n in f.values()), f
    assert r["met"] == (not f and d["rows_ok"])
    assert d["taps"] > 0 and d["endcaps"] > 0, d  # tapcell placed both, its checkerboard included
    assert (BUILD / "block/probes/tapcell/drc.json").exists()


def psd(cell):
    ly = cell.layout()
    li = ly.find_layer(14, 0)
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))


def test_tapcell_probe_gds_has_no_fill_psd_patch():
    """The probe's GDS is def2gds.py's without --fill-psd (which prints a line per fill cell it
    patches): its fill cells carry the pSD of their own layout (build/gds), nothing added."""
    assert "fill-psd" not in (BUILD / "block/probes/tapcell/gds.log").read_text()
    ly = kdb.Layout()
    ly.read(str(BUILD / "block/probes/tapcell/tapcell_probe.gds"))
    fills = [c for c in ly.each_cell() if c.name.startswith("swarl_fill")]
    assert fills
    for c in fills:
        own = kdb.Layout()
        own.read(str(BUILD / "gds" / (c.name.removeprefix("swarl_") + ".gds")))
        assert (psd(c) ^ psd(own.cell(c.name))).is_empty(), f"{c.name}: pSD differs from its own layout"
