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
  {  // Metal2: H must run along level 2 and V must cross it at column 2. In Metal1 alone they cannot
     // both route; when V may use Metal2 it hops over H through two Via1 and a strap on the track.
    GridSpec m = g;
    m.col_x = {0, 480, 960, 1440, 1920};
    m.col_is_track = {false, true, true, true, false};
    m.col_m2 = m.col_is_track;
    m.metal2 = true;
    m.m2_levels = {1, 2, 3, 4};
    m.m2_min_area = double(t.v("rule.M2_d"));
    m.m2_keep_y0 = 0;
    m.m2_keep_y1 = 2940;
    auto walls = [&](Router& r) {
      for (int c = 0; c < 5; ++c)
        for (int l = 0; l < 6; ++l)
          if (l == 0 || l == 3 || l == 5 || ((l == 1 || l == 4) && c != 2)) r.block_vertex(r.m1(c, l));
      for (int c = 0; c < 5; ++c)
        for (int l : m.poly_levels) r.block_vertex(r.poly(c, l));
    };
    for (bool may : {false, true}) {
      Router r(m);
      walls(r);
      RouteNet h{"H", 0, {{{r.m1(0, 2)}, "west"}, {{r.m1(4, 2)}, "east"}}};
      RouteNet v{"V", 1, {{{r.m1(2, 1)}, "below"}, {{r.m1(2, 4)}, "above"}}, may};
      std::string why;
      auto failed = r.route({h, v}, 30, &why);
      int vias = 0, m2 = 0;
      double m2area = 0;
      for (auto& s : r.shapes()) {
        if (s.layer == L::Via1) ++vias;
        if (s.layer == L::Metal2) { ++m2; m2area += double(s.b.w()) * s.b.h(); }
        if (s.layer == L::M2Keep) ++m2;  // never drawn
      }
      if (!may) expect(!failed.empty(), "crossing nets without Metal2 are unroutable");
      else {
        expect(failed.empty(), "V hops over H on Metal2: " + why);
        expect(vias == 2 && m2 > 0, "two Via1 and a Metal2 strap (" + std::to_string(vias) + " Via1)");
        bool on_track = true;
        for (auto& s : r.shapes())
          if (s.layer == L::Metal2 || s.layer == L::Via1) on_track = on_track && (s.b.x0 + s.b.x1) / 2 == 960;
        expect(on_track, "Via1 and Metal2 sit on the Metal2 track x = 0.96");
        expect(m2area >= m.m2_min_area, "the strap covers M2.d");
      }
    }
  }
  {  // Metal2 along x: a wall of Metal1 (every level) and GatPoly across column 2; net X crosses it
     // only on a horizontal Metal2 line between two Via1 on the columns beside the wall.
    GridSpec m = g;
    m.col_x = {0, 480, 960, 1440, 1920};
    m.col_is_track = {false, false, false, false, false};
    m.col_m2 = {true, true, true, true, true};
    m.metal2 = true;
    m.m2_levels = {2};
    m.m2_min_area = double(t.v("rule.M2_d"));
    for (bool may : {false, true}) {
      Router r(m);
      for (int l = 0; l < 6; ++l) r.block_vertex(r.m1(2, l));
      for (int l : m.poly_levels) r.block_vertex(r.poly(2, l));
      RouteNet x{"X", 0, {{{r.m1(0, 2)}, "west"}, {{r.m1(4, 2)}, "east"}}, may};
      std::string why;
      auto failed = r.route({x}, 10, &why);
      int vias = 0;
      bool across = false;
      for (auto& s : r.shapes()) {
        if (s.layer == L::Via1) ++vias;
        if (s.layer == L::Metal2 && s.b.x0 < 960 && s.b.x1 > 960 && s.b.w() > s.b.h()) across = true;
      }
      if (!may) expect(!failed.empty(), "a wall of Metal1 and GatPoly stops a net without Metal2");
      else expect(failed.empty() && vias == 2 && across, "the net crosses the wall on a horizontal Metal2 line (" +
                                                          std::to_string(vias) + " Via1)" + why);
    }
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
