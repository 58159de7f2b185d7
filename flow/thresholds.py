#!/usr/bin/env python3
"""thresholds.py [--write | --check] [--root DIR]: the register of every pass/fail threshold.

Every threshold that decides a pass in `make test` or in the grader has an entry in
tests/thresholds/<area>.toml: what is judged, where, its limit and sides, what one step is, and the
pytest node ids of its cases: `fails` (one step past the limit, on each side it has: the test passes
when the check fails) and `passes` (at the limit: the check passes). tests/README.md holds the table
of all of them between the markers below; `--write` rewrites it, `--check` exits 1 when it is stale.
flow/unmet.py (measure `thresholds`) makes a row of every entry without a case on each side, and of
every listed case that did not run and pass in this run of `make test` (build/test/junit.xml).

An entry:
    [[threshold]]
    id = "drc.M1.b"          # unique; starts with the file's area and a dot
    what = "..."             # what is judged
    where = "..."            # the file (and function) that decides
    limit = "0.18 um"        # as stated where it is decided
    sides = ["lower"]        # any of upper, lower, exact, rule
    step = "5 nm"            # one step past the limit
    fails = ["tests/test_x.py::test_y[case]", ...]
    passes = ["tests/test_x.py::test_z", ...]
    note = "..."             # optional
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = "tests/thresholds"
README = "tests/README.md"
BEGIN = "<!-- thresholds table: written by flow/thresholds.py --write; checked by tests/test_thresholds.py -->"
END = "<!-- end of thresholds table -->"
FIELDS = {"id": str, "what": str, "where": str, "limit": str, "sides": list, "step": str, "fails": list,
          "passes": list}
SIDES = {"upper", "lower", "exact", "rule"}
NODE = re.compile(r"^tests/[\w/]+\.py::\w+(\[.+\])?$")


class RegisterError(Exception):
    """An entry of tests/thresholds/ that cannot be read as the register says."""


def load(root=ROOT):
    """Every entry of every tests/thresholds/*.toml, each with its area; RegisterError names the
    first problem (file and entry)."""
    root = Path(root)
    files = sorted((root / FOLDER).glob("*.toml"))
    if not files:
        raise RegisterError(f"no register: {FOLDER}/*.toml")
    out, seen = [], {}
    for f in files:
        area = f.stem
        try:
            data = tomllib.loads(f.read_text())
        except tomllib.TOMLDecodeError as e:
            raise RegisterError(f"{f.relative_to(root)}: {e}") from None
        extra = set(data) - {"threshold"}
        if extra:
            raise RegisterError(f"{f.relative_to(root)}: unknown tables {sorted(extra)} (only [[threshold]])")
        for n, e in enumerate(data.get("threshold", []), 1):
            where = f"{f.relative_to(root)} entry {n} ({e.get('id', 'no id')})"
            for k, typ in FIELDS.items():
                if k not in e:
                    raise RegisterError(f"{where}: no '{k}'")
                if not isinstance(e[k], typ):
                    raise RegisterError(f"{where}: '{k}' must be a {typ.__name__}")
            unknown = set(e) - set(FIELDS) - {"note"}
            if unknown:
                raise RegisterError(f"{where}: unknown keys {sorted(unknown)}")
            if not e["id"].startswith(area + "."):
                raise RegisterError(f"{where}: id must start with '{area}.'")
            if e["id"] in seen:
                raise RegisterError(f"{where}: id {e['id']} also in {seen[e['id']]}")
            seen[e["id"]] = str(f.relative_to(root))
            if not e["sides"] or set(e["sides"]) - SIDES:
                raise RegisterError(f"{where}: sides must be some of {sorted(SIDES)}, not {e['sides']}")
            for k in ("fails", "passes"):
                bad = [x for x in e[k] if not isinstance(x, str) or not NODE.match(x)]
                if bad:
                    raise RegisterError(f"{where}: {k} holds {bad[0]!r}, not a pytest node id tests/...py::test[...]")
            if not e["what"].strip() or not e["limit"].strip():
                raise RegisterError(f"{where}: 'what' and 'limit' must say something")
            out.append({**e, "area": area, "note": e.get("note", "")})
    return out


def gaps(entry):
    """What an entry lacks: 'no failing case one step past' and/or 'no passing case at the limit'."""
    out = []
    if not entry["fails"]:
        out.append("no failing case one step past")
    if not entry["passes"]:
        out.append("no passing case at the limit")
    return out


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def table(entries):
    """The markdown table of tests/README.md."""
    n_full = sum(not gaps(e) for e in entries)
    lines = [BEGIN, "",
             f"{len(entries)} thresholds in {len({e['area'] for e in entries})} areas; {n_full} with a failing case one step "
             f"past and a passing case at the limit, {len(entries) - n_full} short of one (each a row of the unmet list).",
             ""]
    for area in sorted({e["area"] for e in entries}):
        mine = [e for e in entries if e["area"] == area]
        lines += [f"### {area} ({FOLDER}/{area}.toml)", "",
                  "| id | what | where | limit | sides | one step | fails one step past | passes at the limit | note |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for e in mine:
            lines.append("| " + " | ".join(cell(x) for x in (
                e["id"], e["what"], e["where"], e["limit"], ", ".join(e["sides"]), e["step"],
                "<br>".join(f"`{x}`" for x in e["fails"]) or "**none**",
                "<br>".join(f"`{x}`" for x in e["passes"]) or "**none**", e["note"])) + " |")
        lines.append("")
    lines.append(END)
    return "\n".join(lines)


def replace_table(readme_text, entries):
    if BEGIN not in readme_text or END not in readme_text:
        raise RegisterError(f"{README} lacks the markers of the thresholds table")
    a = readme_text.index(BEGIN)
    b = readme_text.index(END) + len(END)
    return readme_text[:a] + table(entries) + readme_text[b:]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--root", default=str(ROOT))
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--write", action="store_true")
    g.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    root = Path(a.root)
    try:
        entries = load(root)
        readme = root / README
        new = replace_table(readme.read_text(), entries)
    except (RegisterError, OSError) as e:
        print(f"thresholds.py: {e}", file=sys.stderr)
        return 2
    if a.write:
        readme.write_text(new)
        print(f"thresholds.py: {README}: {len(entries)} thresholds")
        return 0
    if new != readme.read_text():
        print(f"thresholds.py: {README} is stale: run flow/thresholds.py --write", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
