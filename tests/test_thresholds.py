"""Issue 13: the register of thresholds (tests/thresholds/*.toml, flow/thresholds.py) is readable, every
test it names exists, tests/README.md's table is written from it, and flow/unmet.py makes a row of
every threshold short of a case one step past or at the limit, and of every listed case that did not
run and pass. (Whether each listed case passed in this run is the unmet list's verdict, read from
build/test/junit.xml after pytest: a test cannot see its own session's results.)"""
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

import pytest
from conftest import ROOT, run

import thresholds
import unmet


def test_register_loads_and_readme_table_is_current():
    entries = thresholds.load(ROOT)
    assert len(entries) >= 100, f"only {len(entries)} thresholds registered"
    areas = {e["area"] for e in entries}
    assert {"drc", "lvs", "grader", "views", "engine", "block"} <= areas, sorted(areas)
    p = run([sys.executable, ROOT / "flow/thresholds.py", "--check"])
    assert p.returncode == 0, p.stderr


def collected(files):
    """Node ids pytest collects from these test files (a separate process, no tests run)."""
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        *[str(ROOT / f) for f in files]], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
    return {line.strip() for line in p.stdout.splitlines() if "::" in line}


def test_every_listed_case_exists():
    entries = thresholds.load(ROOT)
    nodes = {n for e in entries for n in e["fails"] + e["passes"]}
    files = sorted({n.split("::")[0] for n in nodes})
    missing_files = [f for f in files if not (ROOT / f).exists()]
    assert not missing_files, missing_files
    have = collected(files)
    absent = sorted(nodes - have)
    assert not absent, f"{len(absent)} listed cases are not tests: {absent[:10]}"


def test_the_failing_cases_are_not_the_at_limit_cases():
    """A case cannot show a threshold both failing one step past and passing at it."""
    both = [(e["id"], n) for e in thresholds.load(ROOT) for n in set(e["fails"]) & set(e["passes"])]
    assert not both, both


# ---------------------------------------------------------------- the register's own checks
GOOD = '''[[threshold]]
id = "demo.one"
what = "a demo figure"
where = "nowhere.py"
limit = "1.0 ns"
sides = ["upper"]
step = "0.1 ns"
fails = ["tests/test_demo.py::test_past[up]"]
passes = ["tests/test_demo.py::test_at"]
'''


def register(tmp_path, text, readme=True):
    (tmp_path / "tests/thresholds").mkdir(parents=True)
    (tmp_path / "tests/thresholds/demo.toml").write_text(text)
    if readme:
        (tmp_path / "tests/README.md").write_text(f"# x\n\n{thresholds.BEGIN}\n{thresholds.END}\n")
    return tmp_path


@pytest.mark.parametrize("change,why", [
    (('id = "demo.one"', 'id = "other.one"'), "must start with 'demo.'"),
    (('limit = "1.0 ns"\n', ''), "no 'limit'"),
    (('sides = ["upper"]', 'sides = ["above"]'), "sides must be"),
    (('sides = ["upper"]', 'sides = []'), "sides must be"),
    (('fails = ["tests/test_demo.py::test_past[up]"]', 'fails = ["test_past"]'), "not a pytest node id"),
    (('fails = ["tests/test_demo.py::test_past[up]"]', 'fails = "tests/test_demo.py::test_past"'), "must be a list"),
    (('what = "a demo figure"', 'what = " "'), "must say something"),
    (('step = "0.1 ns"', 'step = "0.1 ns"\ncolour = "red"'), "unknown keys"),
])
def test_register_errors_are_named(change, why, tmp_path):
    root = register(tmp_path, GOOD.replace(*change))
    with pytest.raises(thresholds.RegisterError, match=why):
        thresholds.load(root)


def test_duplicate_id_is_named(tmp_path):
    root = register(tmp_path, GOOD + "\n" + GOOD)
    with pytest.raises(thresholds.RegisterError, match="also in"):
        thresholds.load(root)


def test_good_register_loads_and_stale_readme_is_refused(tmp_path):
    root = register(tmp_path, GOOD)
    assert [e["id"] for e in thresholds.load(root)] == ["demo.one"]
    p = run([sys.executable, ROOT / "flow/thresholds.py", "--check", "--root", root])
    assert p.returncode == 1 and "stale" in p.stderr
    assert run([sys.executable, ROOT / "flow/thresholds.py", "--write", "--root", root]).returncode == 0
    assert run([sys.executable, ROOT / "flow/thresholds.py", "--check", "--root", root]).returncode == 0
    assert "demo.one" in (root / "tests/README.md").read_text()


# ---------------------------------------------------------------- the unmet list's rows
def junit(root, outcomes):
    """A junit.xml with these {(file, name): outcome}."""
    suite = ET.Element("testsuite")
    for (path, name), outcome in outcomes.items():
        tc = ET.SubElement(suite, "testcase", classname=path[:-3].replace("/", "."), name=name)
        if outcome == "failed":
            ET.SubElement(tc, "failure", message="x")
    (root / "build/test").mkdir(parents=True, exist_ok=True)
    ET.ElementTree(suite).write(root / "build/test/junit.xml")


def rows(root):
    t = next(t for t in unmet.load_targets(ROOT / "targets.toml")["target"] if t["id"] == "limits-covered")
    return unmet.m_thresholds(t, unmet.Ctx(root), {})


def test_unmet_rows_follow_the_cases(tmp_path):
    root = register(tmp_path, GOOD)
    ok = {("tests/test_demo.py", "test_past[up]"): "passed", ("tests/test_demo.py", "test_at"): "passed"}
    junit(root, ok)
    assert [r["met"] for r in rows(root)] == [True]
    junit(root, {**ok, ("tests/test_demo.py", "test_at"): "failed"})
    r = rows(root)
    assert not r[0]["met"] and "test_at failed" in r[0]["figure"]
    junit(root, {("tests/test_demo.py", "test_past[up]"): "passed"})
    r = rows(root)
    assert not r[0]["met"] and "did not run" in r[0]["figure"]


def test_unmet_row_for_a_threshold_without_cases(tmp_path):
    root = register(tmp_path, GOOD.replace('fails = ["tests/test_demo.py::test_past[up]"]', "fails = []"))
    junit(root, {("tests/test_demo.py", "test_at"): "passed"})
    r = rows(root)
    assert not r[0]["met"] and "no failing case one step past" in r[0]["figure"]
    shutil.rmtree(root / "build")
    assert not rows(root)[0]["met"]  # no results at all: no case counts
