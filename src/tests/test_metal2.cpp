// test_metal2 TECH STICK: a stick with a 'metal2' line builds with Via1 and Metal2 that obey the
// kit's rules (the engine's quick checks), half of M2.b inside the cell's left and right edges and clear of the rails;
// the geometry connects every net; then damaged copies must be caught: the Via1 removed (an open
// net), a strap cut short at its Via1 (M2.c/M2.c1), a Via1 landing shrunk (V1.c/V1.c1), a second
// Via1 too close (V1.b), a strap narrower than M2.a and a piece below M2.d. The cell written to a .geo
// and read back (read_geom, as swarl --quick-check does) is the same geometry.
#include <iostream>

#include "cell.hpp"

using namespace swarl;

static int fails = 0;
static void expect(bool ok, const std::string& what) {
  std::cout << (ok ? "ok: " : "FAIL: ") << what << "\n";
  if (!ok) ++fails;
}

static bool has(const std::vector<Violation>& v, const std::string& rule) {
  for (auto& x : v)
    if (x.rule == rule) return true;
  return false;
}

int main(int argc, char** argv) {
  if (argc != 3) return 2;
  Tech t = Tech::load(argv[1]);
  Stick st = parse_stick(argv[2]);
  CellGeom c = build_cell(st, t);
  const long H = t.v("row.height"), rail2 = t.v("row.rail_width") / 2;
  const long m2b = t.v("rule.M2_b");
  int vias = 0, m2 = 0;
  bool clear_of_rails = true, inside = true;
  for (auto& s : c.shapes) {
    if (s.layer != L::Via1 && s.layer != L::Metal2) continue;
    (s.layer == L::Via1 ? vias : m2)++;
    // Metal2 runs along x and y on any routing column; a neighbour's Metal2 keeps the other half of M2.b
    if (s.layer == L::Metal2) inside = inside && s.b.x0 >= (m2b + 1) / 2 && s.b.x1 <= c.width - (m2b + 1) / 2;
    if (s.layer == L::Metal2) clear_of_rails = clear_of_rails && s.b.y0 >= rail2 + m2b && s.b.y1 <= H - rail2 - m2b;
  }
  expect(vias >= 2 && m2 >= 1, "the cell uses Via1 (" + std::to_string(vias) + ") and Metal2 (" + std::to_string(m2) + " shapes)");
  expect(inside, "every Metal2 shape keeps half of M2.b inside the cell's left and right edges");
  expect(clear_of_rails, "Metal2 keeps M2.b from a rail-wide pad on either rail");
  // The quick checks main.cpp runs before it writes a cell with Metal2 (the one function, src/geom.cpp).
  auto quick = [&](const CellGeom& g) { return quick_check(g, t, true); };
  auto q = quick(c);
  std::string why;
  for (auto& x : q) why += " " + x.rule + ":" + x.what;
  expect(q.empty(), "the built cell passes the Via1/Metal2 quick checks" + why);
  auto p = check_connectivity(st, t, c);
  expect(p.empty(), "every net is one piece through Metal1, Via1 and Metal2");
  // Written and read back (swarl --quick-check reads a .geo): the same shapes on the same layers and nets.
  write_geom(c, t, "metal2_roundtrip.geo");
  CellGeom back = read_geom(t, "metal2_roundtrip.geo");
  bool same = back.name == c.name && back.width == c.width && back.height == c.height &&
              back.transistors == c.transistors && back.inputs == c.inputs && back.outputs == c.outputs &&
              back.shapes.size() == c.shapes.size() && back.labels.size() == c.labels.size();
  for (size_t i = 0; same && i < c.shapes.size(); ++i) {
    const Shape &a = c.shapes[i], &b = back.shapes[i];
    auto net = [](const CellGeom& g, int n) { return n < 0 ? std::string("-") : g.nets[n]; };
    same = a.layer == b.layer && a.b.x0 == b.b.x0 && a.b.y0 == b.b.y0 && a.b.x1 == b.b.x1 && a.b.y1 == b.b.y1 &&
           net(c, a.net) == net(back, b.net);
  }
  expect(same, "the cell written to a .geo and read back is the same geometry");
  expect(quick(back).empty(), "read back, it passes the same quick checks");

  // Damage 1: without its Via1s the net on Metal2 falls apart.
  std::string m2net;
  CellGeom d = c;
  d.shapes.clear();
  for (auto& s : c.shapes) {
    if (s.layer == L::Via1) { m2net = c.nets[s.net]; continue; }
    d.shapes.push_back(s);
  }
  p = check_connectivity(st, t, d);
  bool open = false;
  for (auto& x : p) open = open || x.find("open net " + m2net) != std::string::npos;
  expect(open, "without its Via1s net " + m2net + " is reported open");

  // Damage 2: the Metal2 at the first Via1 cut back to 0.02 past the via on every side (no side
  // pair keeps its 0.05 end cap).
  const Shape* via = nullptr;
  for (auto& s : c.shapes) if (s.layer == L::Via1) { via = &s; break; }
  d = c;
  for (auto& s : d.shapes)
    if (s.layer == L::Metal2 && s.net == via->net && overlap(s.b, via->b)) {
      s.b.x0 = std::max(s.b.x0, via->b.x0 - 20);
      s.b.x1 = std::min(s.b.x1, via->b.x1 + 20);
      s.b.y0 = std::max(s.b.y0, via->b.y0 - 20);
      s.b.y1 = std::min(s.b.y1, via->b.y1 + 20);
    }
  expect(has(quick(d), "M2.c/M2.c1"), "a strap cut back to 0.02 past its Via1 is caught (M2.c/M2.c1)");

  // Damage 3: the Via1's Metal1 landings shrunk to the via plus 0.005.
  d = c;
  std::vector<Shape> keep;
  for (auto& s : d.shapes) {
    bool landing = s.layer == L::Metal1 && s.net == via->net && s.b.x0 < via->b.x0 && s.b.x1 > via->b.x1 &&
                   s.b.y0 < via->b.y0 && s.b.y1 > via->b.y1;
    if (!landing) keep.push_back(s);
  }
  d.shapes = keep;
  d.shapes.push_back({L::Metal1, {via->b.x0 - 5, via->b.y0 - 5, via->b.x1 + 5, via->b.y1 + 5}, via->net});
  expect(has(quick(d), "V1.c/V1.c1"), "a Via1 whose Metal1 landing encloses it by 0.005 only is caught (V1.c/V1.c1)");

  // Damage 4: a second Via1 0.2 above the first (closer than V1.b), and one of the wrong size.
  d = c;
  d.shapes.push_back({L::Via1, {via->b.x0, via->b.y0 + 200, via->b.x1, via->b.y1 + 200}, via->net});
  d.shapes.push_back({L::Via1, {via->b.x0, via->b.y0, via->b.x1 + 10, via->b.y1}, via->net});
  auto v = quick(d);
  expect(has(v, "V1.b") && has(v, "V1.a"), "a Via1 0.2 from another (V1.b) and one 0.20 wide (V1.a) are caught");

  // Damage 5: a lone Metal2 stub of 0.2 x 0.5 (below M2.d) and a 0.16 wide strap (below M2.a).
  d = c;
  d.shapes.push_back({L::Metal2, {0, 1000, 200, 1500}, via->net});
  d.shapes.push_back({L::Metal2, {c.width - 400, 600, c.width - 240, 2000}, via->net});
  v = quick(d);
  expect(has(v, "M2.d") && has(v, "M2.a"), "a Metal2 piece below M2.d and a strap narrower than M2.a are caught");
  std::cout << (fails ? "metal2 tests FAILED\n" : "metal2 tests passed\n");
  return fails ? 1 : 0;
}
