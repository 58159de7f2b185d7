// Router: a grid graph (Boost Graph) of Metal1 and GatPoly-contact nodes over the
// placed columns; nets are routed one by one as Steiner trees by Dijkstra, with
// spacing to other nets enforced as blocked nodes and edges.
#pragma once
#include <string>
#include <vector>

#include "geom.hpp"

namespace swarl {

struct Element;  // a node or an edge of the grid; see router.cpp

// Terminal: a set of grid vertices that are already joined (a diffusion column's
// access points, the contact points of one gate line, a rail).
struct Terminal {
  std::vector<int> vertices;
  std::string what;  // for messages, e.g. "P diffusion at column 3"
  bool joined = true;  // false: any one of the vertices will do, but they are not connected to each other
};

struct RouteNet {
  std::string name;
  int id = 0;
  std::vector<Terminal> terms;
  bool metal2 = false;  // may use Via1 and Metal2 straps (the stick's 'metal2' line)
};

struct GridSpec {
  std::vector<long> col_x;          // x of each column
  std::vector<long> lvl_y;          // y of each Metal1 level (bottom to top)
  long vss_y = 0, vdd_y = 0;        // rail centre lines
  long rail_half = 150;
  long m1_half = 80, cont_half = 80, m1_endcap = 50, pad_half = 150;
  long m1_space = 180, poly_space = 180, cont_space = 180;
  std::vector<int> poly_levels;     // level indices where GatPoly contacts may sit
  std::vector<bool> col_is_track;   // a Metal2 track runs over this column: a Via1 may land here
  long via_hx = 145, via_hy = 105;  // half sizes of the Metal1 of a Via1 (the kit's Via1_XX)
  // Metal2 inside the cell (only when some net may use it; otherwise the grid is Metal1 and GatPoly
  // alone). Vertical straps on the Metal2 tracks (col_is_track), joined to Metal1 by a Via1 at the
  // levels in m2_levels.
  bool metal2 = false;
  std::vector<int> m2_levels;       // level indices where a Via1 may sit (and Metal2 may run along)
  std::vector<long> m2_y;           // by level index: y of the Metal2 line (and its Via1) that serves that level
  std::vector<bool> col_m2;         // columns where a Via1 may sit (and Metal2 may run along)
  long via1_half = 95, m2_half = 100, m2_endcap = 145;  // Via1 and Metal2 half sizes (V1.a, M2.c, M2.c1)
  long m2_space = 210, via1_space = 220;                 // M2.b, V1.b
  double m2_min_area = 0;                                // M2.d (nm^2)
  long m2_keep_y0 = 0, m2_keep_y1 = 0;  // a pin's Via1 track: Metal2 of the cell keeps M2.b from this span
};

class Router {
 public:
  explicit Router(const GridSpec& g);
  ~Router();
  Router(const Router&) = delete;
  Router& operator=(const Router&) = delete;

  int m1(int col, int lvl) const;     // vertex id of a Metal1 node
  int poly(int col, int lvl) const;   // vertex id of a GatPoly node in the gap (-1 if none)
  int rail(bool vdd) const;
  int landing(int col, int lvl) const;  // a Via1 landing on a Metal2 track (-1 if none)
  int metal2(int col, int lvl) const;   // a Metal2 node above a track's Metal1 node (-1 if none)
  // Marks vertex v as a diffusion access point of net `net` (a Cont goes there when used).
  void set_diff_access(int v, int net);
  // Fixed geometry that every route must respect (rails, gate lines).
  void add_fixed(const Shape& s);
  // Keep a vertex or an edge out of use (tests: a wall across the grid).
  void block_vertex(int v);
  // Routes all nets; returns the names of nets that could not be routed (empty: success).
  std::vector<std::string> route(const std::vector<RouteNet>& nets, int rounds, std::string* detail);
  // Every piece of Metal1 a net gets must cover this area (nm^2); short pieces grow while routing.
  void set_min_area(double nm2);
  // The routed shapes (Metal1, Cont, GatPoly pads; Via1 and Metal2 where allowed) of every net.
  std::vector<Shape> shapes() const;
  int vertex_count() const;

 private:
  struct Impl;
  Impl* d_;
};

}  // namespace swarl
