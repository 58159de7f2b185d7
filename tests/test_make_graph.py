"""The Makefile's own graph: `make` (target all) must not reach a corner job of the characterization
except through char's sub-make (`char` runs `$(MAKE) char-ordered`). A rule of the top-level make that
needs the Liberty (the RTL blocks read it) would have this make start the same corner jobs that the
sub-make is running: twice at once, in one run folder. Read from make's database (`make -qp`, which
runs no recipe); a copy of the Makefile with the old `all` (tests/cases/make) must fail."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/make/all_with_blocks.patch.txt"
CORNER_JOB = re.compile(r"^build/char/[^/]+/(typ|slow|fast)\.json$")


def graph(makefile):
    """{target: [prerequisites]} from make's database of `makefile`, read in the repository root."""
    p = subprocess.run(["make", "-qp", "-f", str(makefile), "all"], cwd=ROOT, capture_output=True, text=True)
    assert "Makefile" in p.stdout and "# Files" in p.stdout, p.stderr[-2000:]
    g = {}
    files = p.stdout.split("# Files", 1)[1]
    for line in files.splitlines():
        m = re.match(r"^([^#\s][^:=]*?):{1,2}(?!=)\s*(.*)$", line)
        if not m or line.startswith(("\t", "define ")):
            continue
        deps = m.group(2).replace("|", " ").split()
        for t in m.group(1).split():
            g.setdefault(t, []).extend(deps)
    return g


def corner_jobs_reached(makefile):
    """The corner-job targets that `all` reaches in this make's own graph (sub-makes not followed)."""
    g, seen, todo = graph(makefile), set(), ["all"]
    while todo:
        t = todo.pop()
        if t in seen:
            continue
        seen.add(t)
        todo += g.get(t, [])
    return sorted(t for t in seen if CORNER_JOB.match(t))


def test_all_reaches_no_corner_job_but_through_char():
    got = corner_jobs_reached(ROOT / "Makefile")
    assert not got, f"`make all` itself starts {len(got)} corner jobs, e.g. {got[:3]}"


def test_all_with_the_blocks_beside_char_fails(tmp_path):
    text = (ROOT / "Makefile").read_text()
    old = [l for l in CASE.read_text().splitlines() if l.startswith("all:")]
    assert len(old) == 1
    new, n = re.subn(r"^all:.*$", old[0], text, count=1, flags=re.M)
    assert n == 1
    copy = tmp_path / "Makefile"
    copy.write_text(new)
    got = corner_jobs_reached(copy)
    assert got and all(CORNER_JOB.match(t) for t in got), got
