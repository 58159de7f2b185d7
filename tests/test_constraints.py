"""Issue 13: the block's constraints against their written spec, block/constraints.toml.

The SDC (block/block.sdc) is read command by command and every value that differs from the spec is
named (no tolerance: 2.001 is not 2.0). The last block run (build/block/summary.json, written by
`make block`, which `make test` runs first) must have timed every corner of the spec with the
spec's pair (Liberty, SDC, SPEF extracted with the spec's rules, rc_scale), from the spec and SDC as
they stand now. Each Liberty's operating point, default_max_transition and default_fanout_load must be
the spec's (its pins' max_capacitance follow from max_transition: tests/test_views.py recomputes them).
Every comparison is shown to fail one step past:
SDC copies with each value moved by its last stated digit and one digit beyond, a Liberty copy with
default_max_transition moved by 0.0001 (written under tmp_path), a fanout limit one below the block's
largest fanout. No OpenROAD run here; OpenSTA runs on the block netlist (well under a second).
"""
import hashlib
import importlib.util
import json
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest
from conftest import BUILD, ROOT, run

import kit
import libparse as L
import spice
import unmet

# block/run.py, loaded under a name of its own: its spec loader is the flow's
_spec = importlib.util.spec_from_file_location("block_run", ROOT / "block/run.py")
block_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(block_run)

SPEC_FILE = ROOT / "block/constraints.toml"
SPEC = tomllib.loads(SPEC_FILE.read_text())
CORNERS = sorted(SPEC["corner"])
SUMMARY = BUILD / "block/summary.json"


# ---------------------------------------------------------------- reading an SDC
def tcl_words(cmd):
    """Words of one Tcl command: [..] and {..} kept whole (nested), quotes stripped."""
    words, cur, depth = [], "", 0
    for ch in cmd:
        if ch in "[{":
            depth += 1
        elif ch in "]}":
            depth -= 1
        if ch.isspace() and depth == 0:
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        words.append(cur)
    return [w[1:-1] if len(w) > 1 and w[0] == w[-1] == '"' else w for w in words]


def sdc_commands(text):
    """[(line number, words)] of every command (comments dropped, continuations joined, ';' split)."""
    out, buf, start = [], "", 0
    for n, line in enumerate(text.splitlines(), 1):
        if not buf:
            start = n
            if line.lstrip().startswith("#"):
                continue
        if line.endswith("\\"):
            buf += line[:-1] + " "
            continue
        buf += line
        for part in re.split(r";(?![^\[]*\])", buf):  # "cmd ;# note": the note is a command of its own
            if part.strip() and not part.strip().startswith("#"):
                out.append((start, tcl_words(part.strip())))
        buf = ""
    return out


def options(words, flags, valued):
    """({flag: True}, {option: value}, [positional]) of a command's words after its name; an unknown
    option is returned under '?'."""
    fl, vals, pos, i = {}, {}, [], 1
    while i < len(words):
        w = words[i]
        if w in flags:
            fl[w] = True
        elif w in valued and i + 1 < len(words):
            vals[w] = words[i + 1]
            i += 1
        elif w.startswith("-") and not re.fullmatch(r"-?[0-9.eE+-]+", w):
            vals.setdefault("?", []).append(w)
        else:
            pos.append(w)
        i += 1
    return fl, vals, pos


def sdc_facts(text):
    """({name: value (str)}, [problems]) of an SDC: the values the spec states, by the spec's names."""
    facts, problems = {}, []

    def put(name, value, n):
        if name in facts:
            problems.append(f"line {n}: {name} set twice ({facts[name]} and {value})")
        facts[name] = value

    for n, w in sdc_commands(text):
        cmd, v = w[0], {}
        if cmd == "create_clock":
            fl, v, pos = options(w, {"-add"}, {"-name", "-period", "-waveform", "-comment"})
            put("clock.name", v.get("-name", "?"), n)
            put("clock.period_ns", v.get("-period", "?"), n)
            if pos:
                problems.append(f"line {n}: create_clock on {pos}: the spec's clock is virtual (no source pin)")
        elif cmd == "set_clock_uncertainty":
            fl, v, pos = options(w, {"-setup", "-hold"}, {"-from", "-to", "-rise_from", "-fall_from"})
            if fl or set(v) - {"?"}:
                problems.append(f"line {n}: set_clock_uncertainty narrowed by {sorted(fl) + sorted(set(v) - {'?'})}")
            put("clock.uncertainty_ns", pos[0] if pos else "?", n)
            put("clock.uncertainty_clock", " ".join(pos[1:]), n)
        elif cmd in ("set_input_delay", "set_output_delay"):
            kind = "input" if cmd == "set_input_delay" else "output"
            fl, v, pos = options(w, {"-max", "-min", "-rise", "-fall", "-add_delay", "-clock_fall",
                                     "-network_latency_included", "-source_latency_included"},
                                 {"-clock", "-reference_pin"})
            if fl:
                problems.append(f"line {n}: {cmd} narrowed by {sorted(fl)}")
            put(f"io.{kind}_delay_ns", pos[0] if pos else "?", n)
            put(f"io.{kind}_delay_clock", v.get("-clock", "?"), n)
            put(f"io.{kind}_delay_objects", " ".join(pos[1:]), n)
        elif cmd == "set_driving_cell":
            fl, v, pos = options(w, {"-rise", "-fall", "-min", "-max", "-dont_scale", "-no_design_rule"},
                                 {"-lib_cell", "-cell", "-pin", "-from_pin", "-library",
                                  "-input_transition_rise", "-input_transition_fall", "-multiply_by"})
            put("io.driving_cell", v.get("-lib_cell", v.get("-cell", "?")), n)
            put("io.driving_pin", v.get("-pin", "?"), n)
            put("io.driving_objects", " ".join(pos), n)
            extra = sorted(fl) + sorted(set(v) - {"-lib_cell", "-cell", "-pin", "?"})
            if extra:
                problems.append(f"line {n}: set_driving_cell with {extra}: not in the spec")
        elif cmd == "set_load":
            fl, v, pos = options(w, {"-pin_load", "-wire_load", "-min", "-max", "-rise", "-fall", "-subtract_pin_load"},
                                 {"-corner"})
            if fl or set(v) - {"?"}:
                problems.append(f"line {n}: set_load narrowed by {sorted(fl) + sorted(set(v) - {'?'})}")
            put("io.output_load_pf", pos[0] if pos else "?", n)
            put("io.output_load_objects", " ".join(pos[1:]), n)
        elif cmd == "set_timing_derate":
            fl, v, pos = options(w, {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-rise", "-fall",
                                     "-clock", "-data"}, set())
            narrow = sorted(set(fl) & {"-rise", "-fall", "-clock", "-data", "-cell_check"})
            if narrow or pos[1:]:
                problems.append(f"line {n}: set_timing_derate narrowed by {narrow + pos[1:]}")
            # without -cell_delay/-net_delay/-cell_check a derate applies to cell and net delays
            kinds = [k for k in ("cell_delay", "net_delay") if f"-{k}" in fl] or \
                ([] if "-cell_check" in fl else ["cell_delay", "net_delay"])
            edges = [e for e in ("early", "late") if f"-{e}" in fl] or ["early", "late"]
            for e in edges:
                for k in kinds:
                    put(f"derate.{e}.{k}", pos[0] if pos else "?", n)
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            fl, v, pos = options(w, {"-clock_path", "-data_path", "-rise", "-fall"}, set())
            if fl:
                problems.append(f"line {n}: {cmd} narrowed by {sorted(fl)}")
            name = {"set_max_transition": "max_transition_ns", "set_max_capacitance": "max_capacitance_pf",
                    "set_max_fanout": "max_fanout"}[cmd]
            put(f"limits.{name}", pos[0] if pos else "?", n)
            put(f"limits.{name}_objects", " ".join(pos[1:]), n)
        else:
            problems.append(f"line {n}: {cmd} is not in the spec")
        if "?" in v:
            problems.append(f"line {n}: {cmd}: unknown option(s) {v['?']}")
            v.pop("?")
    return facts, problems


def spec_facts(spec, corner):
    """The values an SDC must hold for the spec at one corner, by the names of sdc_facts."""
    clk, io, lim, der = spec["clock"], spec["io"], spec["limits"], spec["derate"]
    f = {"clock.name": clk["name"], "clock.period_ns": clk["period_ns"][corner],
         "clock.uncertainty_ns": clk["uncertainty_ns"], "clock.uncertainty_clock": f"[get_clocks {clk['name']}]",
         "io.input_delay_ns": io["input_delay_ns"], "io.input_delay_clock": clk["name"],
         "io.input_delay_objects": "[all_inputs]",
         "io.output_delay_ns": io["output_delay_ns"], "io.output_delay_clock": clk["name"],
         "io.output_delay_objects": "[all_outputs]",
         "io.driving_cell": io["driving_cell"], "io.driving_pin": io["driving_pin"],
         "io.driving_objects": "[all_inputs]",
         "io.output_load_pf": io["output_load_pf"], "io.output_load_objects": "[all_outputs]"}
    for e in ("early", "late"):
        for k in der["applies_to"]:
            f[f"derate.{e}.{k}"] = der[e]
    for name in ("max_transition_ns", "max_capacitance_pf", "max_fanout"):
        f[f"limits.{name}"] = lim[name]
        f[f"limits.{name}_objects"] = "[current_design]"
    return f


def same(a, b):
    if isinstance(b, (int, float)) and not isinstance(b, bool):
        try:
            return float(a) == float(b)
        except (TypeError, ValueError):
            return False
    return str(a) == str(b)


def differences(sdc_text, spec, corner):
    """Every value of the SDC that differs from the spec at a corner, named; [] when they agree."""
    facts, problems = sdc_facts(sdc_text)
    want = spec_facts(spec, corner)
    out = list(problems)
    for k, v in want.items():
        if k not in facts:
            out.append(f"{k}: missing from the SDC (spec {v})")
        elif not same(facts[k], v):
            out.append(f"{k}: SDC {facts[k]}, spec {v}")
    out += [f"{k}: SDC {facts[k]}, not in the spec" for k in facts if k not in want]
    return out


# ---------------------------------------------------------------- the SDC against the spec
@pytest.mark.parametrize("corner", CORNERS)
def test_sdc_matches_spec(corner):
    sdc = ROOT / SPEC["corner"][corner]["sdc"]
    diff = differences(sdc.read_text(), SPEC, corner)
    assert not diff, f"{sdc.relative_to(ROOT)} against {SPEC_FILE.relative_to(ROOT)} [{corner}]: " + "; ".join(diff)


def kit_spec(spec):
    """The spec as it stands for a block of the kit's library: [library.kit]'s driving cell and pin."""
    k = spec["library"]["kit"]
    return {**spec, "io": {**spec["io"], "driving_cell": k["driving_cell"], "driving_pin": k["driving_pin"]}}


@pytest.mark.parametrize("corner", CORNERS)
def test_kit_sdc_matches_spec(corner):
    """block/block_kit.sdc (the kit's blocks of reports/blocks.md) holds the spec's values, its
    driving cell [library.kit]'s; one step past: Swarl's driving cell in it is named."""
    sdc = ROOT / SPEC["library"]["kit"]["sdc"]
    text = sdc.read_text()
    diff = differences(text, kit_spec(SPEC), corner)
    assert not diff, f"{sdc.relative_to(ROOT)} against [library.kit] [{corner}]: " + "; ".join(diff)
    swapped = text.replace("-lib_cell sg13g2_buf_4 -pin X", f"-lib_cell {SPEC['io']['driving_cell']} -pin X")
    assert swapped != text
    assert [d for d in differences(swapped, kit_spec(SPEC), corner) if d.startswith("io.driving_cell")]


def kit_liberty_problems(spec):
    """Corners whose [library.kit.liberty] file is not at the corner's voltage and temperature."""
    out = []
    for corner in CORNERS:
        c = spec["corner"][corner]
        lib = kit.path(spec["library"]["kit"]["liberty"][corner])
        head = lib.read_text()[:20000]
        volt = float(re.search(r"nom_voltage\s*:\s*([\d.]+)", head).group(1))
        temp = float(re.search(r"nom_temperature\s*:\s*(-?[\d.]+)", head).group(1))
        if (volt, temp) != (c["voltage"], c["temperature"]):
            out.append(f"{corner}: {lib.name} is {volt} V {temp} C, the corner {c['voltage']} V {c['temperature']} C")
    return out


def test_kit_liberty_is_each_corners_operating_point():
    """[library.kit.liberty] names, per corner, a kit Liberty at the corner's voltage and temperature."""
    assert kit_liberty_problems(SPEC) == []


def test_kit_liberty_of_another_corner_is_named():
    """One step past: the slow corner's kit Liberty named for typ."""
    spec = {**SPEC, "library": {"kit": {**SPEC["library"]["kit"], "liberty": {
        **SPEC["library"]["kit"]["liberty"], "typ": SPEC["library"]["kit"]["liberty"]["slow"]}}}}
    got = kit_liberty_problems(spec)
    assert len(got) == 1 and got[0].startswith("typ:"), got


def test_spec_states_every_corner_and_value():
    assert CORNERS == ["fast", "slow", "typ"], CORNERS
    for c in CORNERS:
        assert set(SPEC["clock"]["period_ns"]) >= {c}, f"no period for {c}"
        for k in ("liberty", "process", "voltage", "temperature", "sdc", "rc_rules", "rc_scale"):
            assert k in SPEC["corner"][c], f"[corner.{c}] lacks {k}"
    for sec, keys in {"io": ("input_delay_ns", "output_delay_ns", "driving_cell", "driving_pin", "output_load_pf"),
                      "derate": ("early", "late", "applies_to"),
                      "limits": ("max_transition_ns", "max_capacitance_pf", "max_fanout")}.items():
        for k in keys:
            assert k in SPEC[sec], f"[{sec}] lacks {k}"


def committed_sdc():
    return (ROOT / SPEC["corner"]["typ"]["sdc"]).read_text()


def numeric_variants(text):
    """(label, text) copies of an SDC with one numeric value of a command moved: by one unit of its last
    stated digit and by one unit a digit beyond, up and down (2.0 -> 2.1, 1.9, 2.01, 1.99)."""
    out = []
    lines = text.splitlines(keepends=True)
    for i, line in enumerate(lines):
        if line.lstrip().startswith("#"):
            continue
        for m in re.finditer(r"(?<![\w.\[-])(\d+(?:\.(\d+))?)(?![\w.\]])", line):
            s, dec = m.group(1), len(m.group(2) or "")
            for step_dec in (dec, dec + 1):
                for sign in (1, -1):
                    new = f"{float(s) + sign * 10 ** -step_dec:.{step_dec}f}"
                    copy = lines[:i] + [line[:m.start(1)] + new + line[m.end(1):]] + lines[i + 1:]
                    out.append((f"{line.split()[0]} {s}->{new}", "".join(copy)))
    return out


# the written constraints' own values (block/constraints.toml), one step past the stated digit
EXPLICIT = [("create_clock -name vclk -period 2.0", "create_clock -name vclk -period 2.001"),
            ("set_input_delay 0.4 ", "set_input_delay 0.401 "), ("set_input_delay 0.4 ", "set_input_delay 0.399 "),
            ("set_output_delay 0.4 ", "set_output_delay 0.401 "), ("set_output_delay 0.4 ", "set_output_delay 0.399 "),
            ("set_load 0.005 ", "set_load 0.0051 "), ("set_load 0.005 ", "set_load 0.0049 "),
            ("-net_delay 0.95", "-net_delay 0.9501"), ("-net_delay 1.05", "-net_delay 1.0499"),
            ("set_max_transition 2.5074 ", "set_max_transition 2.5075 "),
            ("set_max_capacitance 0.3 ", "set_max_capacitance 0.3001 "), ("set_max_fanout 10 ", "set_max_fanout 11 "),
            ("set_max_fanout 10 ", "set_max_fanout 9 "),
            ("set_clock_uncertainty 0.0 ", "set_clock_uncertainty 0.001 "),
            # not numbers: the driving cell and pin, the clock's name, the objects, the kinds of delay
            ("-lib_cell swarl_buf_x4", "-lib_cell swarl_buf_x2"), ("-pin Y ", "-pin A "),
            ("set_input_delay 0.4 -clock vclk", "set_input_delay 0.4 -clock vclk2"),
            ("set_load 0.005 [all_outputs]", "set_load 0.005 [get_ports par]"),
            ("set_timing_derate -late -cell_delay -net_delay 1.05", "set_timing_derate -late -cell_delay 1.05"),
            ("set_timing_derate -early -cell_delay -net_delay 0.95", "set_timing_derate -early -rise 0.95"),
            ("set_max_fanout 10 [current_design]", "set_max_fanout 10 [current_design]\nset_input_transition 0.05 [all_inputs]"),
            ("set_output_delay 0.4 -clock vclk [all_outputs]", "set_output_delay 0.4 -clock vclk -max [all_outputs]")]


def command_lines(text):
    return [l for l in text.splitlines() if l.strip() and not l.lstrip().startswith("#")]


def test_numeric_variants_cover_every_number():
    """Every number on a command line gets its four variants (the generator misses none)."""
    text = committed_sdc()
    nums = sum(len(re.findall(r"(?<![\w.\[-])\d+(?:\.\d+)?(?![\w.\]])", l)) for l in command_lines(text))
    assert nums >= 10 and len(numeric_variants(text)) == 4 * nums, (nums, len(numeric_variants(text)))


VARIANTS = numeric_variants(committed_sdc())


@pytest.mark.parametrize("label,text", VARIANTS, ids=[label for label, _ in VARIANTS])
def test_sdc_value_moved_by_one_step_is_named(label, text, tmp_path):
    f = tmp_path / "block.sdc"
    f.write_text(text)
    diff = differences(f.read_text(), SPEC, "typ")
    new = label.split("->")[1]
    assert any(f"SDC {new}," in d for d in diff), f"{label}: not named by the comparison ({diff})"


@pytest.mark.parametrize("old,new", EXPLICIT, ids=[n.strip()[-40:] for _, n in EXPLICIT])
def test_sdc_changed_value_is_named(old, new, tmp_path):
    text = committed_sdc()
    assert old in text, f"'{old}' is not in the SDC"
    f = tmp_path / "block.sdc"
    f.write_text(text.replace(old, new, 1))
    diff = differences(f.read_text(), SPEC, "typ")
    assert diff, f"{new}: not named"


@pytest.mark.parametrize("i", range(len(command_lines(committed_sdc()))))
def test_sdc_line_removed_is_named(i, tmp_path):
    text = committed_sdc()
    line = command_lines(text)[i]
    f = tmp_path / "block.sdc"
    f.write_text(text.replace(line + "\n", "", 1))
    assert differences(f.read_text(), SPEC, "typ"), f"removing '{line}' is not named"


def test_spec_changed_is_named_too():
    """The comparison runs both ways: the spec moved by one step, the SDC as it stands, differ."""
    for sec, key, new in (("io", "input_delay_ns", 0.41), ("limits", "max_transition_ns", 2.5075),
                          ("derate", "late", 1.051), ("io", "driving_cell", "swarl_buf_x2")):
        spec = json.loads(json.dumps(SPEC))
        spec[sec][key] = new
        assert differences(committed_sdc(), spec, "typ"), f"[{sec}] {key} = {new}: not named"
    spec = json.loads(json.dumps(SPEC))
    spec["clock"]["period_ns"]["fast"] = 1.999
    assert differences(committed_sdc(), spec, "fast") and not differences(committed_sdc(), spec, "typ")


def test_unchanged_copy_passes(tmp_path):
    f = tmp_path / "block.sdc"
    f.write_text(committed_sdc())
    assert differences(f.read_text(), SPEC, "typ") == []


# ---------------------------------------------------------------- the Liberty against the spec
def lib_problems(text, spec, corner):
    """What of a Liberty's operating point and limits differs from the spec at a corner."""
    lib = L.parse(text)
    a, c, lim = lib["attrs"], spec["corner"][corner], spec["limits"]
    out = []
    # default_fanout_load 1: one per input, the kit's, which the spec's max_fanout counts in
    for attr, want in (("nom_voltage", c["voltage"]), ("nom_temperature", c["temperature"]),
                       ("default_max_transition", lim["max_transition_ns"]), ("default_fanout_load", 1)):
        if attr not in a:
            out.append(f"{attr} missing")
        elif float(a[attr]) != float(want):
            out.append(f"{attr} {a[attr]}, spec {want}")
    ocs = [g for g in lib["groups"] if g["type"] == "operating_conditions"]
    default = a.get("default_operating_conditions")
    oc = next((g for g in ocs if g["name"] == default), None)
    if oc is None:
        out.append(f"default_operating_conditions {default!r} is not an operating_conditions group")
    else:
        for attr, want in (("voltage", c["voltage"]), ("temperature", c["temperature"])):
            if float(oc["attrs"].get(attr, "nan")) != float(want):
                out.append(f"operating_conditions {oc['name']} {attr} {oc['attrs'].get(attr)}, spec {want}")
    head = text.split("\n", 1)[0]
    if f"corner {corner} ({c['process']}," not in head:
        out.append(f"header '{head[:70]}' does not name corner {corner} ({c['process']}, ...)")
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_operating_point_and_max_transition_are_the_spec(corner):
    lib = ROOT / SPEC["corner"][corner]["liberty"]
    bad = lib_problems(lib.read_text(), SPEC, corner)
    assert not bad, f"{lib.relative_to(ROOT)}: " + "; ".join(bad)
    # the characterizer's corner (flow/spice.py) is the spec's
    c = SPEC["corner"][corner]
    assert spice.CORNERS[corner] == (c["process"], c["voltage"], c["temperature"]), (spice.CORNERS[corner], c)


@pytest.mark.parametrize("attr,old,new", [("default_max_transition", "2.5074", "2.5075"),
                                          ("default_max_transition", "2.5074", "2.5073"),
                                          ("nom_voltage", "1.2", "1.21"), ("nom_temperature", "25", "26"),
                                          ("voltage", "1.2", "1.19"), ("temperature", "25", "24"),
                                          ("default_fanout_load", "1", "2"), ("default_fanout_load", "1", "0")])
def test_liberty_changed_value_is_named(attr, old, new, tmp_path):
    text = (ROOT / SPEC["corner"]["typ"]["liberty"]).read_text()
    pat = re.compile(rf"^(\s*{attr} : ){re.escape(old)};", re.M)
    assert pat.search(text), f"{attr} : {old} not in the typ Liberty"
    f = tmp_path / "swarl_typ.lib"
    f.write_text(pat.sub(rf"\g<1>{new};", text, count=1))
    assert lib_problems(text, SPEC, "typ") == []
    bad = lib_problems(f.read_text(), SPEC, "typ")
    assert any(attr in b for b in bad), bad


# ---------------------------------------------------------------- the block run used the spec's pairs
def summary():
    assert SUMMARY.exists(), "build/block/summary.json missing: make block"
    return json.loads(SUMMARY.read_text())


def test_block_run_is_of_this_spec_and_sdc():
    """The last block run read the spec and SDCs as they stand (else: make block)."""
    s = summary()
    got = (s.get("constraints") or {}).get("sha256")
    assert got == hashlib.sha256(SPEC_FILE.read_bytes()).hexdigest(), \
        "build/block was made from another block/constraints.toml: make block"
    for c, pair in (s.get("sta") or {}).items():
        assert pair["sdc_sha256"] == hashlib.sha256(Path(pair["sdc"]).read_bytes()).hexdigest(), \
            f"build/block's sta_{c} read another {pair['sdc']}: make block"


@pytest.mark.parametrize("corner", CORNERS)
def test_block_sta_used_the_spec_pair(corner):
    s = summary()
    c = SPEC["corner"][corner]
    stages = {r["stage"]: r for r in s["results"]}
    assert f"sta_{corner}" in stages, f"no sta_{corner} stage in {sorted(stages)}"
    pair = (s.get("sta") or {}).get(corner)
    assert pair, f"summary.json records no STA pair for {corner}"
    rules = kit.path(c["rc_rules"])
    assert Path(pair["liberty"]) == ROOT / c["liberty"], pair["liberty"]
    assert Path(pair["sdc"]) == ROOT / c["sdc"], pair["sdc"]
    assert Path(pair["rcx_rules"]) == rules, pair["rcx_rules"]
    assert pair["rc_scale"] == c["rc_scale"] == 1.0, pair["rc_scale"]
    assert (pair["voltage"], pair["temperature"], pair["process"]) == (c["voltage"], c["temperature"], c["process"])
    # the SPEF STA read is the one OpenROAD extracted with those rules (block/run.py runs in ROOT:
    # a relative path is ROOT's)
    spef = ROOT / pair["spef"]
    assert spef.resolve() == (BUILD / "block/swarl_block.spef").resolve() and spef.exists(), pair["spef"]
    assert Path(s["openroad_env"]["RCX_RULES"]) == rules, s["openroad_env"]["RCX_RULES"]
    # and the log says what OpenSTA read
    log = Path(stages[f"sta_{corner}"]["log"])
    log = log if log.is_absolute() else ROOT / log
    head = re.search(r"^CORNER (\S+) LIB (\S+) SDC (\S+) SPEF (\S+)", log.read_text(), re.M)
    assert head, f"{log.name}: no CORNER line"
    assert head.groups() == (corner, pair["liberty"], pair["sdc"], pair["spef"]), head.groups()
    assert re.search(rf"^LIMITS {corner}: max_transition \d+ violations", log.read_text(), re.M), \
        f"{log.name}: no LIMITS line"


def test_spec_rules_are_the_kit_nom_set():
    """The spec's rule set is the one the kit's own flow pairs with every corner (RCX_RULESETS nom_*)."""
    cfg = kit.path("libs.tech/librelane/config.tcl").read_text()
    m = re.search(r'^dict set ::env\(RCX_RULESETS\) "nom_\*" "\$::env\(PDK_ROOT\)/\$::env\(PDK\)/(\S+)"', cfg, re.M)
    assert m, "the kit's config.tcl sets no nom_* RCX rule set"
    for c in CORNERS:
        assert SPEC["corner"][c]["rc_rules"] == m.group(1), (c, SPEC["corner"][c]["rc_rules"], m.group(1))


# ---------------------------------------------------------------- the flow's spec loader (block/run.py)
def spec_copy(tmp_path, fn):
    text = fn(SPEC_FILE.read_text())
    f = tmp_path / "constraints.toml"
    f.write_text(text)
    return f


def test_run_reads_the_spec():
    got = block_run.load_spec()
    assert sorted(got) == CORNERS
    for c in CORNERS:
        assert got[c]["liberty"] == str(ROOT / SPEC["corner"][c]["liberty"])
        assert got[c]["rcx_rules"] == str(kit.path(SPEC["corner"][c]["rc_rules"]))


@pytest.mark.parametrize("edit,why", [
    (lambda t: t.replace("openrcx/IHP_rcx_patterns.rules", "openrcx/no_such.rules"), "not found (no fall-back)"),
    (lambda t: t.replace("rc_scale = 1.0\n", "rc_scale = 1.1\n", 1), "different parasitics"),
    (lambda t: t.replace("[corner.typ]", "[corner.nominal]"), "no [corner.typ]"),
    (lambda t: t.replace('sdc = "block/block.sdc"', 'sdc = "block/none.sdc"', 1), "not found"),
])
def test_run_refuses_a_spec_it_cannot_follow(edit, why, tmp_path):
    f = spec_copy(tmp_path, edit)
    with pytest.raises(block_run.SpecError) as e:
        block_run.load_spec(f)
    assert why in str(e.value) and "\n" not in str(e.value), str(e.value)


def test_run_refuses_rules_outside_a_present_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    with pytest.raises(block_run.SpecError) as e:
        block_run.load_spec()
    assert "not found" in str(e.value), str(e.value)


# ---------------------------------------------------------------- fanout at its limit
def sta_limits(tmp_path, lib_text, sdc_text):
    """(max_transition, max_capacitance, max_fanout violations, largest fanout) of block/sta.tcl's
    LIMITS line on the block netlist (no parasitics)."""
    assert shutil.which("sta"), "OpenSTA (sta) not on PATH"
    lib, sdc = tmp_path / "t.lib", tmp_path / "t.sdc"
    lib.write_text(lib_text)
    sdc.write_text(sdc_text)
    p = run(["sta", "-no_init", "-exit", ROOT / "block/sta.tcl"],
            env={**os.environ, "LIB": str(lib), "NETLIST": str(ROOT / "block/swarl_block.v"),
                 "SDC": str(sdc), "SPEF": "", "CORNER": "t"})
    m = re.search(r"^LIMITS t: max_transition (\d+) violations, max_capacitance (\d+) violations, max_fanout (\d+) "
                  r"violations \(fanout limit [0-9.]+; largest fanout (\d+)", p.stdout, re.M)
    assert p.returncode == 0 and m, p.stdout[-2000:] + p.stderr[-1000:]
    return [int(g) for g in m.groups()]


def test_fanout_limit_at_and_one_past_the_block(tmp_path):
    """OpenSTA's max_fanout check, through the Liberty's default_fanout_load 1: a limit at the block's
    largest fanout passes, one below it fails; a Liberty without default_fanout_load counts nothing."""
    lib = (ROOT / SPEC["corner"]["typ"]["liberty"]).read_text()
    spec_limit = SPEC["limits"]["max_fanout"]
    *_, fo, largest = sta_limits(tmp_path, lib, committed_sdc())
    assert fo == 0 and 1 < largest <= spec_limit, (fo, largest)

    def with_limit(n):
        return committed_sdc().replace(f"set_max_fanout {spec_limit} ", f"set_max_fanout {n} ")
    assert sta_limits(tmp_path, lib, with_limit(largest))[2] == 0
    assert sta_limits(tmp_path, lib, with_limit(largest - 1))[2] > 0
    plain = re.sub(r"^\s*default_fanout_load : 1;\n", "", lib, flags=re.M)
    assert plain != lib
    assert sta_limits(tmp_path, plain, with_limit(largest - 1))[2] == 0  # what the check rests on


# ---------------------------------------------------------------- the unmet list's block rows
def fake_block(tmp_path, logs):
    b = tmp_path / "build/block"
    b.mkdir(parents=True)
    results = []
    for c, text in logs.items():
        (b / f"sta_{c}.log").write_text(text)
        results.append({"stage": f"sta_{c}", "ok": True, "seconds": 0, "log": str(b / f"sta_{c}.log"), "note": ""})
    (b / "summary.json").write_text(json.dumps({"results": results}))
    return unmet.Ctx(tmp_path)


def block_rows(ctx):
    t = next(t for t in unmet.load_targets(ROOT / "targets.toml")["target"] if t["id"] == "block-slack")
    assert t["corners"] == ["typ", "slow", "fast"], t["corners"]
    return {r["subject"]: r for r in unmet.m_block_slack(t, ctx, {})}


def sta_log(c, slack, slew=0, cap=0, fo=0):
    return (f"WORST {c}: longest path {1.6 - slack:.3f} ns (slack {slack:.3f} ns against the 2.000 ns clock vclk; "
            f"required 1.600 ns, input and output delays included)\n"
            f"LIMITS {c}: max_transition {slew} violations, max_capacitance {cap} violations, max_fanout {fo} "
            f"violations (fanout limit 10; largest fanout 4, net a[0])\n")


def test_unmet_rows_follow_slack_and_limits(tmp_path):
    ok = {c: sta_log(c, 0.0) for c in ("typ", "slow", "fast")}
    rows = block_rows(fake_block(tmp_path / "a", ok))
    assert sorted(rows) == sorted([f"block {c}" for c in ok] + [f"block {c} limits" for c in ok])
    assert all(r["met"] for r in rows.values()), rows
    for kw in ({"slack": -0.001}, {"slew": 1}, {"cap": 1}, {"fo": 1}):
        logs = dict(ok, fast=sta_log("fast", **{"slack": 0.0, **kw}))
        rows = block_rows(fake_block(tmp_path / f"b{len(kw)}{sorted(kw)[0]}", logs))
        bad = sorted(s for s, r in rows.items() if not r["met"])
        assert bad == (["block fast"] if "slack" in kw else ["block fast limits"]), (kw, bad)


def test_unmet_rows_when_a_corner_or_line_is_missing(tmp_path):
    logs = {"typ": sta_log("typ", 0.1), "slow": sta_log("slow", 0.1).split("\n")[0] + "\n"}
    rows = block_rows(fake_block(tmp_path, logs))
    assert not rows["block fast"]["met"] and "not timed" in rows["block fast"]["figure"]
    assert not rows["block slow limits"]["met"] and "no LIMITS line" in rows["block slow limits"]["figure"]
    assert rows["block typ"]["met"] and rows["block typ limits"]["met"]
