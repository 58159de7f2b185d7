// test_router TECH STICK: the router on a tiny grid, then a wall that makes a net unroutable.
#include <iostream>

#include "cell.hpp"
#include "router.hpp"

using namespace swarl;

static int fails = 0;
static void expect(bool ok, const std::string& what) {
  std::cout << (ok ? "ok: " : "FAIL: ") << what << "\n";
  if (!ok) ++fails;
}

int main(int argc, char** argv) {
  if (argc != 3) return 2;
  Tech t = Tech::load(argv[1]);
  GridSpec g;
  g.col_x = {0, 500, 1000, 1500, 2000};
  g.lvl_y = {420, 760, 1150, 1630, 2020, 2520};
  g.vss_y = 0;
  g.vdd_y = 2940;
  g.poly_levels = {2, 3};
  {  // a two-terminal net across the grid
    Router r(g);
    RouteNet n{"X", 0, {{{r.m1(0, 0)}, "left"}, {{r.m1(4, 5)}, "right"}}};
    std::string why;
    auto failed = r.route({n}, 5, &why);
    expect(failed.empty(), "net X routed from (0,0) to (4,5)");
    long len = 0;
    for (auto& s : r.shapes()) len += std::max(s.b.w(), s.b.h());
    expect(!r.shapes().empty() && len > 2000 + 2100, "net X has Metal1 covering the distance");
  }
  {  // two nets that must not touch
    Router r(g);
    RouteNet a{"A", 0, {{{r.m1(0, 1)}, "a0"}, {{r.m1(4, 1)}, "a1"}}};
    RouteNet b{"B", 1, {{{r.m1(2, 0)}, "b0"}, {{r.m1(2, 5)}, "b1"}}};
    std::string why;
    auto failed = r.route({a, b}, 50, &why);
    bool apart = true;
    for (auto& x : r.shapes())
      for (auto& y : r.shapes())
        if (x.net != y.net && x.layer == y.layer && x.layer == L::Metal1 && gap(x.b, y.b) < 180) apart = false;
    expect(failed.empty() && apart, "crossing nets A and B routed apart (A detours)");
  }
  {  // a wall across the grid: the net is reported by name, not dropped
    Router r(g);
    for (int l = 0; l < 6; ++l) r.block_vertex(r.m1(2, l));
    for (int l : g.poly_levels) r.block_vertex(r.poly(2, l));
    RouteNet n{"WALLED", 0, {{{r.m1(0, 2)}, "west"}, {{r.m1(4, 2)}, "east side"}}};
    std::string why;
    auto failed = r.route({n}, 5, &why);
    expect(failed.size() == 1 && failed[0] == "WALLED", "blocked net reported as unroutable by name");
    expect(why.find("east side") != std::string::npos, "the message names the terminal it could not reach: " + why);
  }
  {  // the same stick gives the same geometry twice (determinism)
    Stick st = parse_stick(argv[2]);
    CellGeom a = build_cell(st, t), b = build_cell(st, t);
    bool same = a.shapes.size() == b.shapes.size();
    for (size_t i = 0; same && i < a.shapes.size(); ++i)
      same = a.shapes[i].b.x0 == b.shapes[i].b.x0 && a.shapes[i].b.y1 == b.shapes[i].b.y1 && a.shapes[i].layer == b.shapes[i].layer;
    expect(same && !a.shapes.empty(), "build_cell is deterministic");
  }
  std::cout << (fails ? "router tests FAILED\n" : "router tests passed\n");
  return fails ? 1 : 0;
}
