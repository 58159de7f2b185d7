"""The characterizer's own machinery: one ngspice process running several transient runs (run_sweep)
gives what separate decks give, reports a measurement it could not make as missing (the retry
trigger), the window and speed-class rules do what flow/char.py says, the charge meter reads the
charge a source moved, internal energy follows the kit's convention, and max_capacitance comes out
of an output's tables as flow/liberty.py says."""
import sys

import pytest
from char import SETTLE, speed_classes, window
from spice import SimError, run_deck, run_sweep

RC = ["* RC", "R1 in out 1k", "C1 out 0 1p", "VA0 in 0 PWL(0 0 0.1n 0 0.2n 1 1 1)"]


def run_of(t_rise_end, stop):
    wave = f"[ 0 0 0.1e-9 0 {t_rise_end}e-9 1 1 1 ]"
    meas = [".meas tran t50 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1",
            ".meas tran t99 when v(out)=0.99 rise=1"]
    return [f"alter @va0[pwl] = {wave}"], f".tran 10p {stop}n", meas


def test_sweep_equals_separate_decks(work):
    """Two runs in one process give the separate decks' values; a 3 ns run cannot see the output
    reach 99 % (RC = 1 ns needs 4.6 ns), so that measurement comes back None."""
    ms = run_sweep(RC, [run_of(0.2, 10), run_of(1.1, 3)], work, "sweep")
    for (alters, tran, meas), m in zip([run_of(0.2, 10), run_of(1.1, 3)], ms):
        wave = alters[0].split("= ")[1].strip("[] ").replace("e-9", "n")
        alone = run_deck(RC[:3] + [f"VA0 in 0 PWL({wave})"] + meas + [tran], work, f"alone{tran.split()[2]}")
        assert set(m) == {"t50", "t99"} and all(
            (alone[k] is None and v is None) or v == pytest.approx(alone[k], rel=1e-5) for k, v in m.items())
    assert ms[0]["t50"] == pytest.approx(0.693e-9, rel=0.02)  # RC ln 2 for a ramp much shorter than RC
    assert ms[0]["t99"] is not None and ms[1]["t99"] is None
    assert ms[1]["t50"] > ms[0]["t50"]  # a slower input ramp


def test_sweep_refuses_a_broken_circuit(work):
    """ngspice drops a line it cannot read (a resistor without a value) and simulates the rest."""
    with pytest.raises(SimError, match="dropped"):
        run_sweep(["* broken", "R1 in out", "VA0 in 0 PWL(0 0 1n 1)"], [run_of(0.2, 2)], work, "broken")


def test_window_and_classes():
    t1, t2, tend = window(0.5, 3.0)
    assert t2 - t1 == pytest.approx(3.5) and tend - t2 == pytest.approx(3.5)
    assert SETTLE >= 2.0  # 4 time constants of an RC-like edge: see flow/char.py
    assert speed_classes([(1.0, 0.1), (1.5, 0.1)]) == [[0, 1]]
    assert speed_classes([(1.0, 0.1), (6.0, 0.1), (1.2, 0.1)]) == [[0, 2], [1]]
    assert speed_classes([]) == []


def test_extracted_netlist_is_canonical():
    """klayout-pex numbers devices and unnamed nets and orders ports its own way from run to run;
    pex.canonical must give one text for all such renumberings, and a different one for a changed
    parasitic."""
    import random
    import re
    from conftest import BUILD, ROOT
    from pex import canonical, schematic_ports

    lab = "xor2_x1"
    raw = (BUILD / "pex" / f"{lab}.spice").read_text()
    ports = schematic_ports(ROOT / "labs" / lab / "cell.cdl", f"swarl_{lab}")
    ref = canonical(raw, f"swarl_{lab}", ports)
    rng = random.Random(1)
    for _ in range(3):
        lines = ref.splitlines()
        head = [l for l in lines if l.startswith(".SUBCKT")][0].split()
        body = [l for l in lines if l[0] in "XCR"]
        anon = sorted(set(re.findall(r"_i\d+", ref)))
        new = dict(zip(anon, rng.sample(range(100, 100 + len(anon)), len(anon))))
        body = [re.sub(r"_i\d+", lambda m: "\\$%d" % new[m.group(0)], l) for l in body]
        body = [" ".join([w[0], w[2], w[1]] + w[3:]) if w[0][0] in "CR" else " ".join(w)
                for w in (l.split() for l in body)]
        rng.shuffle(body)
        ports_shuffled = head[2:]
        rng.shuffle(ports_shuffled)
        text = "\n".join([f".SUBCKT {head[1]} {' '.join(ports_shuffled)}"] + body + [f".ENDS {head[1]}"]) + "\n"
        assert text != ref and canonical(text, f"swarl_{lab}", ports) == ref
    damaged = ref.replace(re.search(r"^Cext_1 .* (\S+)$", ref, re.M).group(1), "0.5f", 1)
    assert canonical(damaged, f"swarl_{lab}", ports) != ref


def test_charge_meter_reads_the_charge(work):
    """char.charge_meter: a 1 V step through 1 kOhm into 2 pF draws 2 pC from the source; the meter
    (1 V per pC) falls by that, and does not move while the circuit rests."""
    from char import charge_meter
    deck = ["* meter", "VS in 0 PWL(0 0 1n 0 1.01n 1)", "R1 in out 1k", "C1 out 0 2p"] + charge_meter("q", "VS") + [
        ".meas tran qa find v(q) at=0.5n", ".meas tran qb find v(q) at=1n", ".meas tran qc find v(q) at=30n",
        ".tran 10p 30n"]
    m = run_deck(deck, work, "meter")
    assert m["qb"] - m["qa"] == pytest.approx(0, abs=1e-6)
    assert m["qb"] - m["qc"] == pytest.approx(2.0, rel=1e-4)


def test_internal_energy_convention():
    """An output falling then rising on 0.1 pF at 1.2 V, with 1 fC of short-circuit charge on each edge
    through both rails: each edge's internal energy is the mean of the VDD and VSS energies less
    C V^2 / 2, 1.2 fJ on both edges; the input's charge over its 20-80 % ramp, over 0.6 VDD, is the kit's
    capacitance on each edge, and over the whole edge, over VDD, the Liberty's."""
    from char import point_figures
    c, vdd, sc, load_q = 0.1, 1.2, 0.001, 0.12  # pF, V, pC, pC
    vals = {"d1": 1e-10, "d2": 1e-10, "s1": 1e-10, "s2": 1e-10,
            # meters (pC): VDD gives sc on the fall, sc + C V on the rise; VSS takes sc + C V, then sc
            "qd1": 0.0, "qd2": -sc, "qd3": -sc - (sc + load_q),
            "qs1": 0.0, "qs2": sc + load_q, "qs3": sc + load_q + sc,
            "qa1": 0.0, "qa2": -0.0018, "qa3": -0.003, "qa4": -0.0012,
            # the input's meter at the start of each edge and at the end: 3.0 fC in over the whole rise
            # (the 20-80 % window saw 1.8 of it), 2.4 fC back over the whole fall
            "qa5": 0.0003, "qa6": -0.0027, "qa7": -0.0003}
    f = point_figures(vals, c, vdd)
    assert f["e1"] == pytest.approx(sc * vdd) and f["e2"] == pytest.approx(sc * vdd)
    assert f["crise"] == pytest.approx(0.0018 / (0.6 * vdd)) and f["cfall"] == pytest.approx(0.0018 / (0.6 * vdd))
    # the Liberty's capacitance: the whole edge's charge over VDD, each edge its own (rise 2.5 fF, fall 2.0 fF)
    assert f["crise_full"] == pytest.approx(0.003 / vdd) and f["cfall_full"] == pytest.approx(0.0024 / vdd)


def test_max_capacitance_rule():
    from liberty import max_capacitance
    loads = [0.1, 0.2, 0.3]
    # the first crossing of the limit, linear between its loads: 1 -> 3 ns crosses 2 ns at 0.15 pF
    assert max_capacitance([[[1.0, 3.0, 5.0]]], loads, 2.0) == pytest.approx(0.15)
    # the least over the rows (slews) and the tables (edges, arcs)
    assert max_capacitance([[[0.5, 1.0, 1.5], [1.0, 3.0, 5.0]], [[1.5, 2.5, 3.5]]], loads, 2.0) == pytest.approx(0.15)
    # within the limit at the last load: extrapolated from the last two (5 ns/pF from 1.5 ns at 0.3 pF)
    assert max_capacitance([[[0.5, 1.0, 1.5]]], loads, 2.0) == pytest.approx(0.4)
    # never beyond 4x the last load; a row that does not rise sets no bound
    assert max_capacitance([[[0.10, 0.11, 0.12]], [[0.2, 0.2, 0.2]]], loads, 2.0) == pytest.approx(1.2)
    # a row over the limit at the smallest load (the output follows its input) sets no bound
    assert max_capacitance([[[2.1, 2.2, 2.3], [1.0, 3.0, 5.0]]], loads, 2.0) == pytest.approx(0.15)
    # rounded down to 0.1 fF: the table at the figure stays within the limit
    assert max_capacitance([[[1.0, 3.0003, 5.0]]], loads, 2.0) == pytest.approx(0.1499)


def test_chunks_split_evenly_and_keep_every_arc():
    """A deck holds at most ARC_CHUNK arcs; a longer list is cut into as few pieces as will do, of
    sizes one apart at most, every arc once and in order."""
    from char import ARC_CHUNK, chunks
    assert chunks([]) == []
    for n, sizes in ((1, [1]), (ARC_CHUNK, [ARC_CHUNK]), (ARC_CHUNK + 1, [9, 10]), (80, [16] * 5), (144, [18] * 8)):
        got = chunks(range(n))
        assert [len(c) for c in got] == sizes and sum(got, []) == list(range(n)), n


def test_deck_chunks_group_by_output_only_past_the_limit():
    """Up to ARC_CHUNK arcs stay one deck in their own order (every cell before the 4:2 compressor,
    whose decks must not change); past it, each output's arcs make decks of their own."""
    from types import SimpleNamespace
    from char import ARC_CHUNK, deck_chunks
    few = [("A", o, {}, "positive_unate") for o in ("Y", "Z") * 9]
    job = SimpleNamespace(arc_list=few, cell=SimpleNamespace(outs=["Y", "Z"]))
    assert deck_chunks(job, range(len(few))) == [list(range(len(few)))]
    many = few + [("B", "Y", {}, "positive_unate")] * 2
    job.arc_list = many
    got = deck_chunks(job, range(len(many)))
    assert sum(len(c) for c in got) == len(many) and all(len(c) <= ARC_CHUNK for c in got)
    assert [{many[a][1] for a in c} for c in got] == [{"Y"}, {"Z"}]


def test_char_workers_reads_char_jobs(monkeypatch):
    """CHAR_JOBS sets the ngspice runs of one characterization; anything but a whole number >= 1 is
    refused with a line naming it, never taken as 1 or as the core count."""
    import os
    from char import char_workers
    monkeypatch.delenv("CHAR_JOBS", raising=False)
    assert char_workers() == len(os.sched_getaffinity(0))
    for good in ("1", "3"):  # 1: the limit, passes
        monkeypatch.setenv("CHAR_JOBS", good)
        assert char_workers() == int(good)
    for bad in ("0", "-2", "two", "1.5"):  # 0: one step past it, refused
        monkeypatch.setenv("CHAR_JOBS", bad)
        with pytest.raises(SimError, match="CHAR_JOBS"):
            char_workers()


def test_in_parallel_keeps_order_and_raises(monkeypatch):
    """Results come back in the tasks' order whatever finishes first; a task's error is raised."""
    import time
    from char import in_parallel
    monkeypatch.setenv("CHAR_JOBS", "3")
    assert in_parallel([lambda i=i: (time.sleep(0.02 * (3 - i)), i)[1] for i in range(4)]) == [0, 1, 2, 3]

    def bad():
        raise SimError("deck g1 failed")
    with pytest.raises(SimError, match="deck g1 failed"):
        in_parallel([lambda: 1, bad, lambda: 3])


def test_parallel_decks_give_the_serial_figures(work, monkeypatch):
    """The kit's xor2_1 (schematic netlist) at the spot plan: decks run one at a time and four at
    once give the same figures to the last digit (each deck is the same circuit in a folder of its own)."""
    from char import SPOT, characterize, kit_cell
    got = []
    for jobs in ("1", "4"):
        monkeypatch.setenv("CHAR_JOBS", jobs)
        result, arc_list, tables = characterize(kit_cell("sg13g2_xor2_1", work / f"j{jobs}"), "typ", SPOT)
        result.pop("seconds")
        assert result.pop("cpu_seconds") > 0
        got.append((result, arc_list, tables))
    assert got[0] == got[1]
    assert len(got[0][1]) == 4 and all(len(t) == 3 for t in got[0][2].values())  # g0: 1 load, g2: 2 loads


def test_cpu_used_counts_the_ngspice_runs():
    """char.cpu_used() counts the CPU of children that have ended (the decks' ngspice runs), not the
    wall clock: a child that burns about 0.4 s of CPU adds at least 0.3 s; one that sleeps 0.4 s adds
    less than 0.2 s."""
    import subprocess
    from char import cpu_used
    t0 = cpu_used()
    subprocess.run([sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.4: pass"], check=True)
    burnt = cpu_used() - t0
    t1 = cpu_used()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.4)"], check=True)
    slept = cpu_used() - t1
    assert burnt >= 0.3 and slept < 0.2, (burnt, slept)
