// test_cell TECH STICK...: every stick builds, and the engine's connectivity self-check
// (check_connectivity) finds each net in one piece; then damaged copies of the first cell's
// geometry (a diffusion contact removed, a Metal1 bridge added) must be reported.
#include <iostream>

#include "cell.hpp"

using namespace swarl;

static int fails = 0;
static void expect(bool ok, const std::string& what) {
  std::cout << (ok ? "ok: " : "FAIL: ") << what << "\n";
  if (!ok) ++fails;
}

static std::string join(const std::vector<std::string>& v) {
  std::string s;
  for (auto& x : v) s += "\n    " + x;
  return s;
}

int main(int argc, char** argv) {
  if (argc < 3) return 2;
  Tech t = Tech::load(argv[1]);
  for (int a = 2; a < argc; ++a) {
    Stick st = parse_stick(argv[a]);
    CellGeom c;
    try {
      c = build_cell(st, t);
    } catch (const std::exception& e) {
      expect(false, std::string(argv[a]) + " builds: " + e.what());
      continue;
    }
    auto p = check_connectivity(st, t, c);
    expect(p.empty(), std::string(argv[a]) + ": every net is one piece" + join(p));
    if (a != 2) continue;
    // Damage 1: drop the diffusion contacts of one output (every Cont not on GatPoly).
    const std::string out = st.outputs.at(0);
    int id = -1;
    for (size_t i = 0; i < c.nets.size(); ++i)
      if (c.nets[i] == out) id = int(i);
    CellGeom d = c;
    d.shapes.clear();
    for (auto& s : c.shapes) {
      bool on_poly = false;
      for (auto& g : c.shapes)
        if (g.layer == L::GatPoly && overlap(g.b, s.b)) on_poly = true;
      if (!(s.layer == L::Cont && s.net == id && !on_poly)) d.shapes.push_back(s);
    }
    p = check_connectivity(st, t, d);
    bool open = !p.empty() && p[0].find("open net " + out) != std::string::npos;
    expect(open, "output " + out + " without its diffusion contacts is reported open" + join(p));
    // Damage 2: a Metal1 sheet over the whole cell shorts everything to the rails.
    d = c;
    d.shapes.push_back({L::Metal1, {0, 0, c.width, c.height}, -1});
    p = check_connectivity(st, t, d);
    bool shorted = false;
    for (auto& x : p) shorted = shorted || x.find("short between nets") != std::string::npos;
    expect(shorted, "a Metal1 sheet over the cell is reported as a short");
    // Damage 3: a second contact 0.115 um beside a gate contact (the pad-offset column) merges into
    // a bar; the quick check must flag it, and the built cell itself must have none.
    const long ca = t.v("rule.Cnt_a"), cb = t.v("rule.Cnt_b");
    expect(check_cont(c, ca, cb, "Cnt.a", "Cnt.b").empty(), "the built cell's contacts are squares Cnt.b apart");
    d = c;
    for (auto& s : c.shapes)
      if (s.layer == L::Cont) {
        d.shapes.push_back({L::Cont, {s.b.x0 + 115, s.b.y0, s.b.x1 + 115, s.b.y1}, s.net});
        break;
      }
    auto v = check_cont(d, ca, cb, "Cnt.a", "Cnt.b");
    expect(!v.empty() && v[0].rule == "Cnt.b", "two overlapping contacts are reported (Cnt.b)");
  }
  std::cout << (fails ? "cell tests FAILED\n" : "cell tests passed\n");
  return fails ? 1 : 0;
}
