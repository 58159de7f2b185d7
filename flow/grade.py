"""grade.py LAB STUDENT.gds [--json OUT] [--work DIR] [--spec FILE]   grade one submission
   grade.py LAB FOLDER --class OUT.csv [--jobs N] [--spec FILE]        grade every *.gds in FOLDER: one DRC
                                                                       run for all of them, LVS and delay
                                                                       N in parallel

Five checks, each against the lab's labs/LAB/check.spec:
  1. the kit's DRC (run_drc.py --no_density, main and extra rules) on the cell standing between two taps
  2. the kit's LVS against the lab's hand-written schematic (its tied view: the body pins VPB, VNB
     on VDD, VSS, as the taps tie them), with pin names bound
  3. the cell's area (its prBoundary) against area_max_um2, and no kit cell copied: the cell must not
     equal a sg13g2_stdcell cell in Activ, GatPoly and Metal1, moved, turned, mirrored or renamed
     (flow/nocopy.py)
  4. one post-layout delay arc (klayout-pex 2.5D RC, ngspice at the stated corner, slew and load)
     against delay_max_ns
--spec FILE takes the limits (and every other key above) from FILE, a check.spec copy, instead of
labs/LAB/check.spec; the lab's schematic and truth table stay those of labs/LAB.
Prints a short report, writes the same as JSON (beside the GDS as NAME.grade.json unless --json),
and exits 0 on a pass, 1 on a fail, 2 when the input cannot be graded. It never writes into the
student's folder except that report.
"""
import argparse
import concurrent.futures as cf
import multiprocessing as mp
import csv
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from char import SimError, arc_delays, extract, find_arc, parse_when, spec  # noqa: E402
from drc import ToolError as DrcError  # noqa: E402
from drc import run_drc  # noqa: E402
from lvs import ToolError as LvsError  # noqa: E402
from lvs import BODY, run_lvs, tied_cdl  # noqa: E402
from geo import read_geo  # noqa: E402
import nocopy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TAP = ROOT / "build/geo/tap.geo"
# the row's site (tech/swarl7t.tech row.site_width), nm
SITE_NM = next(int(l.split()[1]) for l in (ROOT / "tech/swarl7t.tech").read_text().splitlines()
               if l.split()[:1] == ["row.site_width"])
# cell names the grader gives the cells it builds around the student's
RESERVED = {"swarl_grade", "swarl_batch"}
PIN_TEXT, PIN_LAYERS = (8, 25), {(8, 0), (8, 2)}


class Reject(Exception):
    """The submission cannot be graded; the message is the one-line reason."""


def pins_of(cdl, name):
    """The pins a student labels: the schematic's ports but the body pins (VPB, VNB: the NWell and
    the substrate, which the taps tie to VDD and VSS)."""
    for line in Path(cdl).read_text().splitlines():
        w = line.split()
        if len(w) > 1 and w[0].upper() == ".SUBCKT" and w[1] == name:
            return [p for p in w[2:] if p not in BODY]
    raise Reject(f"{cdl}: no .SUBCKT {name}")


def spec_file(path):
    """A check.spec copy (--spec), read as char.spec reads labs/LAB/check.spec."""
    p = Path(path)
    if not p.is_file():
        raise Reject(f"{path}: no such check.spec file")
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise Reject(f"{path}: not a readable check.spec file ({e})") from None
    out = {}
    for line in text.splitlines():
        line = line.split("#")[0]
        if ":" in line:
            k, v = line.split(":", 1)
            out.setdefault(k.strip(), v.strip())
    return out


def load(lab, path, s):
    """Read the GDS and check what can be checked without the kit's tools."""
    p = Path(path)
    if not p.exists():
        raise Reject(f"{path}: no such file")
    if p.is_dir():
        raise Reject(f"{path}: is a folder, not a GDS file")
    if p.stat().st_size == 0:
        raise Reject(f"{path}: the file is empty")
    ly = db.Layout()
    try:
        ly.read(str(p))
    except Exception as e:  # klayout raises RuntimeError with its own text
        raise Reject(f"{path}: not a readable GDS file ({str(e).splitlines()[0][:120]})")
    if abs(ly.dbu - 0.001) > 1e-12:
        raise Reject(f"{path}: database unit is {ly.dbu} um; the kit's is 0.001 um (1 nm)")
    tops = [c for c in ly.top_cells() if not c.is_empty()]
    if not tops:
        raise Reject(f"{path}: the GDS holds no shapes")
    want = s["cell"]
    if len(tops) > 1:
        raise Reject(f"{path}: {len(tops)} top cells ({', '.join(sorted(c.name for c in tops))}); submit exactly one, named {want}")
    top = tops[0]
    if top.name != want:
        raise Reject(f"{path}: the top cell is {top.name}, expected {want}")
    reserved = (RESERVED | {read_geo(TAP)["name"]}) - {want}
    taken = sorted(c.name for c in ly.each_cell() if c.name in reserved or c.name.startswith("swarl_batch_"))
    if taken:
        raise Reject(f"{path}: cell name {taken[0]} is the grader's own; rename that subcell")
    bbox = top.dbbox()
    limit = float(s["area_max_um2"])
    # in nm2, integers: 4 x the limit itself passes (in um2 floats 4 x 5.6448 came out above itself)
    if top.bbox().width() * top.bbox().height() * round(ly.dbu * 1000) ** 2 > round(4 * limit * 1e6):
        raise Reject(f"{path}: the cell is far too large ({bbox.width():.2f} x {bbox.height():.2f} um, limit {limit} um2)")
    # A drawn prBoundary is the cell's area and where the taps go: one row, y 0 to the taps' height.
    pr = db.Region(top.begin_shapes_rec(ly.layer(189, 4)))
    row = read_geo(TAP)["height"]
    if not pr.is_empty() and (pr.bbox().bottom, pr.bbox().top) != (0, row):
        raise Reject(f"{path}: the prBoundary (189/4) spans y {pr.bbox().bottom / 1000:.3f} to {pr.bbox().top / 1000:.3f} um; "
                     f"a cell is one row: y 0 to {row / 1000:.3f} um, as the taps it stands between")
    # and a whole number of sites from x 0: the placer puts cells on sites, so a boundary trimmed by a
    # grid step would claim less area than the cell takes in a row
    site = SITE_NM
    if not pr.is_empty() and (pr.bbox().left != 0 or pr.bbox().width() % site):
        raise Reject(f"{path}: the prBoundary (189/4) spans x {pr.bbox().left / 1000:.3f} to {pr.bbox().right / 1000:.3f} um; "
                     f"a cell starts at x 0 and is a whole number of sites ({site / 1000:.2f} um) wide")
    # Pin labels: each schematic pin by name on Metal1 text (8/25), sitting on Metal1.
    m1 = db.Region()
    for l in PIN_LAYERS:
        m1.insert(top.begin_shapes_rec(ly.layer(*l)))
    found, elsewhere = {}, {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                pt = it.trans() * sh.text.trans.disp.to_p()  # a point: the instance's offset applies
                key = (info.layer, info.datatype)
                (found if key == PIN_TEXT else elsewhere).setdefault(sh.text.string, []).append(pt)
            it.next()
    required = pins_of(ROOT / "labs" / lab / "cell.cdl", want)
    for pin in required:
        if pin not in found:
            if pin in elsewhere:
                raise Reject(f"{path}: label {pin} is on the wrong layer: pin labels go on Metal1 text (8/25)")
            raise Reject(f"{path}: no pin label {pin} (Metal1 text, layer 8/25)")
        for pt in found[pin]:
            if m1.interacting(db.Region(db.Box(pt.x, pt.y, pt.x + 1, pt.y + 1))).is_empty():
                raise Reject(f"{path}: label {pin} at ({pt.x / 1000:.3f}, {pt.y / 1000:.3f}) um is not on Metal1")
    extra = sorted(set(found) - set(required))
    if extra:
        raise Reject(f"{path}: labels {', '.join(extra)} are not pins of {want} (pins: {', '.join(required)})")
    return ly, top


def boundary(ly, cell):
    """The cell's prBoundary (189/4), or its bounding box when it has none."""
    r = db.Region(cell.begin_shapes_rec(ly.layer(189, 4)))
    return r.bbox() if not r.is_empty() else cell.bbox()


def with_taps(ly, top, out, flat_name=None):
    """The student's cell between two of our taps (tapless cells need them for LU.a/b and their bulks)."""
    sys.path.insert(0, str(ROOT / "flow"))
    from geo import add_cell, read_geo

    tg = read_geo(TAP)
    tap = add_cell(ly, tg)
    holder = ly.create_cell(flat_name or "swarl_grade")
    box = boundary(ly, top)
    w, x0 = box.right, box.left
    holder.insert(db.CellInstArray(tap.cell_index(), db.Trans(x0 - tg["width"], 0)))
    holder.insert(db.CellInstArray(top.cell_index(), db.Trans(0, 0)))
    holder.insert(db.CellInstArray(tap.cell_index(), db.Trans(w, 0)))
    if flat_name:
        top.name = top.name + "_student"
        holder.name = flat_name
        holder.flatten(True)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    opt.clear_cells()
    opt.add_cell(holder.cell_index())
    ly.write(str(out), opt)
    return holder


def prepare(lab, path, work, spec_path=None):
    """Everything before the kit's tools: read and check the file, write the cell between taps
    (work/drc.gds, hierarchical, for DRC) and flat (work/flat.gds, for LVS and extraction). The limits
    come from labs/LAB/check.spec, or from spec_path (a copy) when given."""
    s = spec(lab) if spec_path is None else spec_file(spec_path)
    src = f"labs/{lab}/check.spec" if spec_path is None else str(spec_path)
    need = ["cell", "area_max_um2"] + (["delay_max_ns", "delay_slew_ns", "delay_load_pf"] if "delay_arc" in s else [])
    for k in need:
        if k not in s:
            raise Reject(f"{src} has no {k}")
    for k in need[1:]:
        try:
            float(s[k])
        except ValueError:
            raise Reject(f"{src}: {k} is '{s[k]}', not a number") from None
    ly, top = load(lab, path, s)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    ly2 = db.Layout()
    ly2.read(str(path))
    with_taps(ly2, ly2.cell(s["cell"]), work / "drc.gds")
    ly3 = db.Layout()
    ly3.read(str(path))
    with_taps(ly3, ly3.cell(s["cell"]), work / "flat.gds", flat_name=s["cell"])
    # the lab's schematic as a single cell between taps is compared: VPB, VNB tied to VDD, VSS
    cdl = tied_cdl(ROOT / "labs" / lab / "cell.cdl", s["cell"], work / "cell.tied.cdl")
    bb = boundary(ly, top)
    return {"lab": lab, "path": path, "work": work, "spec": s, "cdl": cdl,
            "area": bb.width() * bb.height() * ly.dbu * ly.dbu}


def finish(job, drc_r, lvs_r=None):
    """The report from the DRC result, LVS (run here unless given), area and the delay arc."""
    lab, s, work = job["lab"], job["spec"], job["work"]
    flat_gds, cdl = work / "flat.gds", job["cdl"]
    if lvs_r is None:
        lvs_r = run_lvs(str(flat_gds), str(cdl), s["cell"], str(work / "lvs"))
    report = {"lab": lab, "file": str(job["path"]), "cell": s["cell"], "checks": {}}
    # the student's cell sits at its own origin in drc.gds, so marker coordinates are the student's
    report["checks"]["drc"] = {
        "pass": drc_r["clean"],
        "violations": [{"rule": v["rule"], "description": v["description"], "count": v["count"],
                        "where_um": [[round(b[0], 3), round(b[1], 3)] for b in v["where"][:5]]} for v in drc_r["violations"]]}
    # the schematic compared is the tied view: its .SUBCKT has no body pins (VPB, VNB on the rails)
    head = next((l.split() for l in Path(cdl).read_text().replace("\n+", " ").splitlines()
                 if l.split()[:2] == [".SUBCKT", s["cell"]]), [])
    report["checks"]["lvs"] = {"pass": lvs_r["match"] and lvs_r["pin_binding_ok"], "problems": lvs_r["problems"],
                               "tied": bool(head) and not set(head[2:]) & set(BODY)}
    # no kit cell copied: the submitted cell equal to a sg13g2_stdcell cell (moved, turned, mirrored or
    # renamed) in Activ, GatPoly and Metal1 fails (flow/nocopy.py)
    same, best = nocopy.find([job["path"]])
    report["checks"]["copy"] = {"pass": not same, "copies": same,
                                "closest": f"{best[2]} ({best[3]}): XOR area {best[0] / 1e6:.6f} um2" if best else ""}
    limit = float(s["area_max_um2"])
    report["checks"]["area"] = {"pass": job["area"] <= limit + 1e-9, "um2": round(job["area"], 4), "limit_um2": limit}
    # Delay: only meaningful when the layout is the circuit.
    if "delay_arc" not in s:
        report["checks"]["delay"] = {"pass": True, "skipped": "this lab grades no delay arc (no inputs)"}
    elif report["checks"]["lvs"]["pass"]:
        p, o = [x.strip() for x in s["delay_arc"].split("->")]
        when = parse_when(s.get("delay_when"))
        side, sense = find_arc(lab, p, o, when)
        net = work / "pex.spice"
        net.write_text(extract(flat_gds, cdl, s["cell"], work / "pex"))
        corner = s.get("delay_corner", "typ")
        d = arc_delays(net, s["cell"], side, p, o, sense, corner, float(s["delay_slew_ns"]), float(s["delay_load_pf"]), work / "sim")
        worst = max(d["rise"], d["fall"])
        lim = float(s["delay_max_ns"])
        report["checks"]["delay"] = {"pass": worst <= lim, "arc": f"{p} -> {o}", "when": when or "", "corner": corner,
                                     "slew_ns": float(s["delay_slew_ns"]), "load_pf": float(s["delay_load_pf"]),
                                     "rise_ns": round(d.get("rise", 0), 4), "fall_ns": round(d.get("fall", 0), 4),
                                     "limit_ns": lim}
    else:
        report["checks"]["delay"] = {"pass": False, "skipped": "LVS must match before the delay means anything"}
    report["pass"] = all(c["pass"] for c in report["checks"].values())
    return report


def grade(lab, path, work, spec_path=None):
    """One submission: DRC and LVS side by side, then area and the delay arc."""
    job = prepare(lab, path, work, spec_path)
    s = job["spec"]
    with cf.ThreadPoolExecutor(2) as ex:
        drc_f = ex.submit(run_drc, str(job["work"] / "drc.gds"), "swarl_grade", str(job["work"] / "drc"))
        lvs_r = run_lvs(str(job["work"] / "flat.gds"), str(job["cdl"]), s["cell"],
                        str(job["work"] / "lvs"))
        drc_r = drc_f.result()
    return finish(job, drc_r, lvs_r)


GAP = 10000  # nm between two submissions in a batch layout: farther than any rule of the deck reaches


def batch_drc(jobs, work):
    """The kit's DRC once for many submissions: each one's drc.gds (cell between taps) placed side by
    side, GAP apart, in one layout; every marker goes back to the submission it lies in, in that
    submission's own coordinates. The deck costs about 26 s however small the layout, so a class
    of N cells takes one run instead of N. Returns one DRC result per job."""
    ly = db.Layout()
    top = ly.create_cell("swarl_batch")
    spans, x = [], 0
    for k, job in enumerate(jobs):
        src = db.Layout()
        src.read(str(job["work"] / "drc.gds"))
        holder = ly.create_cell(f"swarl_batch_{k}")
        holder.copy_tree(src.cell("swarl_grade"))
        bb = holder.bbox()
        dx = x - bb.left
        top.insert(db.CellInstArray(holder.cell_index(), db.Trans(dx, 0)))
        spans.append((x, x + bb.width(), dx))
        x += bb.width() + GAP
    gds = Path(work) / "batch.gds"
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(gds), opt)
    res = run_drc(str(gds), "swarl_batch", str(Path(work) / "drc"))
    out = [{"cell": "swarl_grade", "clean": True, "violations": []} for _ in jobs]
    for v in res["violations"]:
        mine = {}
        for w in v["where"]:
            cx = (w[0] + w[2]) / 2 * 1000
            k = min(range(len(spans)), key=lambda i: 0 if spans[i][0] <= cx <= spans[i][1] else
                    min(abs(cx - spans[i][0]), abs(cx - spans[i][1])))
            dx = spans[k][2] / 1000
            mine.setdefault(k, []).append([round(w[0] - dx, 3), w[1], round(w[2] - dx, 3), w[3]])
        for k, where in mine.items():
            out[k]["clean"] = False
            out[k]["violations"].append({"rule": v["rule"], "description": v["description"],
                                         "count": len(where), "where": where})
    return out


def _finish_one(job, drc_r):
    try:
        return finish(job, drc_r), None
    except (DrcError, LvsError, SimError, OSError, subprocess.CalledProcessError) as e:
        return None, f"tool error: {e}"


def grade_batch(items, jobs=None, work=None, spec_path=None):
    """Many submissions [(lab, path)]: checks without tools for each, one DRC run for all (batch_drc),
    then LVS, area and delay for each in `jobs` parallel processes. Returns [(report, exit code)]
    in the order given, as grade_one would (code 2 with a one-line reason when a file is rejected)."""
    base = Path(work) if work else Path(tempfile.mkdtemp(prefix="swarl_batch_"))
    out = [None] * len(items)
    ready = []
    try:
        for k, (lab, path) in enumerate(items):
            try:
                ready.append((k, prepare(lab, path, base / str(k), spec_path)))
            except Reject as e:
                out[k] = ({"lab": lab, "file": str(path), "pass": False, "rejected": str(e)}, 2)
        if ready:
            drc = batch_drc([j for _, j in ready], base)
            # spawned workers: forking a process that runs threads (KLayout's) can deadlock the child
            with cf.ProcessPoolExecutor(max(1, jobs or len(os.sched_getaffinity(0))), mp_context=mp.get_context("spawn")) as ex:
                futs = {ex.submit(_finish_one, j, d): (k, j) for (k, j), d in zip(ready, drc)}
                for fu in cf.as_completed(futs):
                    k, j = futs[fu]
                    r, err = fu.result()
                    out[k] = (r, 0 if r["pass"] else 1) if r else \
                        ({"lab": j["lab"], "file": str(j["path"]), "pass": False, "rejected": err}, 2)
    finally:
        if not work:
            shutil.rmtree(base, ignore_errors=True)
    return out


def text_report(r):
    L = [f"{r['cell']} from {r['file']}: {'PASS' if r['pass'] else 'FAIL'}"]
    c = r["checks"]
    d = c["drc"]
    L.append(f"  DRC   {'pass' if d['pass'] else 'FAIL'}" + ("" if d["pass"] else ":"))
    for v in d["violations"]:
        where = ", ".join(f"({x}, {y})" for x, y in v["where_um"])
        L.append(f"        {v['rule']} x{v['count']}: {v['description']} at {where} um")
    l = c["lvs"]
    L.append(f"  LVS   {'pass' if l['pass'] else 'FAIL'}" + ("" if l["pass"] else ":"))
    L += [f"        {p}" for p in l["problems"]]
    k = c["copy"]
    L.append(f"  copy  {'pass' if k['pass'] else 'FAIL'}: " + ("; ".join(k["copies"]) if k["copies"] else
                                                                  f"no kit cell copied (closest {k['closest']})"))
    a = c["area"]
    L.append(f"  area  {'pass' if a['pass'] else 'FAIL'}: {a['um2']} um2 (limit {a['limit_um2']})")
    t = c["delay"]
    if "skipped" in t:
        L.append(f"  delay {'-   ' if t['pass'] else 'FAIL'}: not measured: {t['skipped']}")
    else:
        L.append(f"  delay {'pass' if t['pass'] else 'FAIL'}: {t['arc']} ({t['when'] or 'any'}) at {t['corner']}, slew {t['slew_ns']} ns, "
                 f"load {t['load_pf']} pF: rise {t['rise_ns']} ns, fall {t['fall_ns']} ns (limit {t['limit_ns']} ns)")
    return "\n".join(L)


def grade_one(lab, path, json_out=None, keep=None, spec_path=None):
    work = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="swarl_grade_"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        r = grade(lab, path, work, spec_path)
        code = 0 if r["pass"] else 1
    except Reject as e:
        r, code = {"lab": lab, "file": str(path), "pass": False, "rejected": str(e)}, 2
    except (DrcError, LvsError, SimError, OSError, subprocess.CalledProcessError) as e:
        r, code = {"lab": lab, "file": str(path), "pass": False, "rejected": f"tool error: {e}"}, 2
    finally:
        if not keep:
            shutil.rmtree(work, ignore_errors=True)
    out = Path(json_out) if json_out else Path(str(path) + ".grade.json")
    if Path(path).is_file() or json_out:
        out.write_text(json.dumps(r, indent=1, sort_keys=True) + "\n")
    return r, code


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("lab")
    ap.add_argument("gds")
    ap.add_argument("--json")
    ap.add_argument("--work", help="keep the work files here")
    ap.add_argument("--class", dest="klass", help="grade every *.gds in the folder; write this CSV")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))  # the cores this process may use
    ap.add_argument("--spec", help="take the limits from this check.spec copy instead of labs/LAB/check.spec")
    a = ap.parse_args(argv[1:])
    if not (ROOT / "labs" / a.lab / "check.spec").exists():
        print(f"grade: no lab {a.lab} (labs/{a.lab}/check.spec)", file=sys.stderr)
        return 2
    if a.spec and not Path(a.spec).is_file():
        print(f"grade: no check.spec file {a.spec}", file=sys.stderr)
        return 2
    if a.klass:
        files = sorted(Path(a.gds).glob("*.gds"))
        if not files:
            print(f"grade: no .gds files in {a.gds}", file=sys.stderr)
            return 2
        rows = []
        print(f"grading {len(files)} files: one DRC run for all, then LVS and delay on {a.jobs} cores", flush=True)
        for f, (r, code) in zip(files, grade_batch([(a.lab, f) for f in files], a.jobs, spec_path=a.spec)):
            print(f"{f.name}: {'PASS' if r['pass'] else r.get('rejected') or 'FAIL'}", flush=True)
            c = r.get("checks", {})
            rows.append([f.name, "pass" if r["pass"] else "fail",
                         c.get("drc", {}).get("pass", ""), c.get("lvs", {}).get("pass", ""),
                         c.get("copy", {}).get("pass", ""), c.get("area", {}).get("um2", ""), c.get("delay", {}).get("rise_ns", ""),
                         c.get("delay", {}).get("fall_ns", ""), r.get("rejected", "")])
        with open(a.klass, "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["file", "grade", "drc", "lvs", "copy", "area_um2", "delay_rise_ns", "delay_fall_ns", "rejected"])
            w.writerows(sorted(rows))
        return 0 if all(r[1] == "pass" for r in rows) else 1
    r, code = grade_one(a.lab, a.gds, a.json, a.work, a.spec)
    print(f"{a.gds}: cannot grade: {r['rejected']}" if "rejected" in r else text_report(r))
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv))
