// Geometry: rectangles on named layers, owned by nets; the cell that the engine emits.
#pragma once
#include <string>
#include <vector>

#include "tech.hpp"

namespace swarl {

// Metal2 and Via1 appear only in cells whose stick asks for Metal2. M2Keep is the router's own
// keep-out (a pin's Metal2 track must stay free); it is never written.
enum class L { Activ, GatPoly, Cont, Metal1, Metal1_pin, NWell, pSD, prBoundary, Metal2, Via1, M2Keep, Count };
const char* layer_name(L l);

struct Box {
  long x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  long w() const { return x1 - x0; }
  long h() const { return y1 - y0; }
};
Box box_c(long cx, long cy, long hw, long hh);  // centre and half sizes
// Separation along x and y (0 where the projections overlap or touch).
long sep_x(const Box& a, const Box& b);
long sep_y(const Box& a, const Box& b);
bool touch(const Box& a, const Box& b);        // overlap or share an edge/corner
double gap(const Box& a, const Box& b);        // Euclidean distance, 0 when touching
bool overlap(const Box& a, const Box& b);      // positive-area overlap

struct Shape {
  L layer;
  Box b;
  int net = -1;  // -1: no net (implants, wells, boundary)
};

struct Label {
  std::string text;
  long x = 0, y = 0;
};

struct CellGeom {
  std::string name;
  long width = 0, height = 0;
  std::vector<std::string> nets;   // net names by id
  std::vector<Shape> shapes;
  std::vector<Label> labels;       // Metal1 text labels (pins and rails)
  std::vector<std::string> inputs, outputs;
  int transistors = 0;
};

// Writes the plain-text geometry that flow/write_gds.py turns into GDS.
void write_geom(const CellGeom& c, const Tech& t, const std::string& path);
// Reads it back (swarl --quick-check): every rect on a layer the engine draws, with its net ("-": none),
// the pins, the Metal1 labels and the transistor count. Throws std::runtime_error naming file:line.
CellGeom read_geom(const Tech& t, const std::string& path);

// Spacing problem between shapes of one layer (the engine's own quick check).
struct Violation {
  std::string rule, what;
  Box where;
};
// Space/short/notch (rule_space) and min-area (rule_area) on one layer.
std::vector<Violation> check_layer(const CellGeom& c, L layer, long space, double min_area_nm2,
                                   const std::string& rule_space, const std::string& rule_area);
// Cont: every contact exactly size x size, and two different contacts at least `space` apart
// (overlapping ones would merge into a bar).
std::vector<Violation> check_cont(const CellGeom& c, long size, long space, const std::string& rule_size,
                                  const std::string& rule_space);
// The same for any cut layer (Cont, Via1).
std::vector<Violation> check_cut(const CellGeom& c, L cut, long size, long space, const std::string& rule_size,
                                 const std::string& rule_space);
// Every `cut` shape enclosed by `metal` of its own net: by `side` on two opposite sides and by
// `endcap` on the other two (either way round), as the kit's V1.c/V1.c1 and M2.c/M2.c1 say.
std::vector<Violation> check_enclosure(const CellGeom& c, L cut, L metal, long side, long endcap,
                                       const std::string& rule);
// The engine's quick checks before a cell is written (src/main.cpp), also run on a .geo read back by
// `swarl --quick-check`: Metal1 (M1.b, M1.d), GatPoly (Gat.b, Gat.e), Cont (Cnt.a, Cnt.b), and with
// `metal2` (a stick that asks for Metal2) Metal2 (M2.b, M2.d, M2.a), Via1 (V1.a, V1.b) and the Via1
// enclosures by Metal1 (V1.c/V1.c1) and Metal2 (M2.c/M2.c1).
std::vector<Violation> quick_check(const CellGeom& c, const Tech& t, bool metal2);
double union_area(const std::vector<Box>& boxes);  // nm^2
// Groups of boxes joined by overlap or a shared edge (a corner alone does not join).
std::vector<std::vector<int>> components(const std::vector<Box>& boxes);
// True when the union of `cover` contains `r` completely.
bool covered(const Box& r, const std::vector<Box>& cover);
// Same-net pair a, b closer than `space` whose gap is not filled by `fill`.
bool bad_pair(const Box& a, const Box& b, bool same_net, long space, const std::vector<Box>& fill);

}  // namespace swarl
