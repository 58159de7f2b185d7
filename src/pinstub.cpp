#include "pinstub.hpp"

#include <algorithm>
#include <limits>
#include <queue>
#include <set>
#include <tuple>
#include <string>

namespace swarl {

namespace {

struct Via {
  long hx, hy;  // Via1 Metal1 patch half sizes, one orientation
};

std::vector<Via> via_patches(const Tech& t) {
  const Via1Sizes v = via1_sizes(t);
  return {{v.m1_long, v.m1_short}, {v.m1_short, v.m1_long}};
}

// Square (not Euclidean) clearance: stricter than M1.b, so every landing found here also passes
// a Euclidean or octagonal check.
bool clear(const Box& a, const Box& b, long space) { return sep_x(a, b) >= space || sep_y(a, b) >= space; }

// The cell's own Metal2 (a stick's 'metal2' line; all of it is OBS in the LEF, whatever net it
// carries). A Via1 on a track also needs its Metal2 pad (the kit's Via1_XX / Via1_YY, turned with
// the Metal1 patch) M2.b clear of it, and the track's Metal2 wire (M2.a wide) from the via to the
// cell's top or bottom edge, where the block's router comes in, M2.b clear too; as in
// flow/pinaccess.py. A cell without Metal2 passes at once.
struct M2Env {
  std::vector<Box> m2;
  long pad_lng = 0, pad_sht = 0, wire_half = 0, space = 0, height = 0;
};

M2Env m2_env(const CellGeom& c, const Tech& t) {
  M2Env e;
  for (const Shape& s : c.shapes)
    if (s.layer == L::Metal2) e.m2.push_back(s.b);
  if (e.m2.empty()) return e;
  const Via1Sizes v = via1_sizes(t);
  e.pad_lng = v.m2_long;
  e.pad_sht = v.m2_short;
  e.wire_half = v.wire_half;
  e.space = t.v("rule.M2_b");
  e.height = c.height;
  return e;
}

// Via k of via_patches (0: long along x, 1: long along y) centred at (x, y).
bool m2_clear(const M2Env& e, long x, long y, int k) {
  if (e.m2.empty()) return true;
  const Box pad = k == 0 ? box_c(x, y, e.pad_lng, e.pad_sht) : box_c(x, y, e.pad_sht, e.pad_lng);
  const Box up{x - e.wire_half, y, x + e.wire_half, e.height}, down{x - e.wire_half, 0, x + e.wire_half, y};
  bool u = true, d = true;
  for (const Box& o : e.m2) {
    if (!clear(pad, o, e.space)) return false;
    u = u && clear(up, o, e.space);
    d = d && clear(down, o, e.space);
  }
  return u || d;
}

// A Via1 of patch k centred at (x, y): inside the cell, M1.b from every other net's Metal1, and
// clear of the cell's Metal2 (m2_clear).
bool via_fits(long x, long y, int k, const std::vector<Via>& vias, const std::vector<Box>& others,
              const CellGeom& c, const M2Env& e, long space) {
  const Via& v = vias[size_t(k)];
  if (x - v.hx < 0 || x + v.hx > c.width) return false;
  const Box p = box_c(x, y, v.hx, v.hy);
  for (const Box& o : others)
    if (!clear(p, o, space)) return false;
  return m2_clear(e, x, y, k);
}

bool lands(long x, const std::vector<Box>& mine, const std::vector<Box>& others, const CellGeom& c,
           const std::vector<Via>& vias, const M2Env& e, long space, long grid) {
  for (int k = 0; k < int(vias.size()); ++k)
    for (const Box& b : mine) {
      if (b.x0 > x || b.x1 < x) continue;
      for (long y = b.y0; y <= b.y1; y += grid)
        if (via_fits(x, y, k, vias, others, c, e, space)) return true;
    }
  return false;
}

void split(const CellGeom& c, int net, std::vector<Box>& mine, std::vector<Box>& others) {
  mine.clear();
  others.clear();
  for (const Shape& s : c.shapes) {
    if (s.layer != L::Metal1) continue;
    (s.net == net ? mine : others).push_back(s.b);
  }
}

}  // namespace

std::vector<long> pin_tracks(const CellGeom& c, const Tech& t, int net) {
  std::vector<Box> mine, others;
  split(c, net, mine, others);
  const auto vias = via_patches(t);
  const M2Env e = m2_env(c, t);
  const long site = t.v("row.site_width"), space = t.v("rule.M1_b"), grid = t.v("rule.grid");
  std::vector<long> out;
  for (long x = site; x < c.width; x += site)
    if (lands(x, mine, others, c, vias, e, space, grid)) out.push_back(x);
  return out;
}

namespace {

// A shortest Metal1 path (M1.a wide, straight runs with as few bends as it can) from a pin's
// Metal1 to a point on a Metal2 track where a Via1 lands; found on the manufacturing grid by
// Dijkstra over wire centre points that keep M1.b (square measure) from every other net.
struct Maze {
  long W, H, g, nx, ny;
  std::vector<unsigned char> blocked;  // wire centre forbidden
  size_t id(long i, long j) const { return size_t(j) * size_t(nx) + size_t(i); }
};

Maze make_maze(const CellGeom& c, const std::vector<Box>& others, long hw, long space, long edge, long g) {
  Maze m;
  m.W = c.width;
  m.H = c.height;
  m.g = g;
  m.nx = c.width / g + 1;
  m.ny = c.height / g + 1;
  // 2D difference array of forbidden centres: (o.x0 - hw - space, o.x1 + hw + space) open.
  std::vector<int> d(size_t(m.nx + 1) * size_t(m.ny + 1), 0);
  auto paint = [&](long x0, long y0, long x1, long y1) {  // closed index range
    x0 = std::max(0L, x0); y0 = std::max(0L, y0); x1 = std::min(m.nx - 1, x1); y1 = std::min(m.ny - 1, y1);
    if (x0 > x1 || y0 > y1) return;
    const size_t w = size_t(m.nx + 1);
    d[size_t(y0) * w + size_t(x0)]++;
    d[size_t(y0) * w + size_t(x1 + 1)]--;
    d[size_t(y1 + 1) * w + size_t(x0)]--;
    d[size_t(y1 + 1) * w + size_t(x1 + 1)]++;
  };
  const long r = hw + space;
  for (const Box& o : others) {
    // centres strictly closer than r to o in both axes (square measure)
    long x0 = (o.x0 - r) / g + 1, x1 = (o.x1 + r - 1) / g, y0 = (o.y0 - r) / g + 1, y1 = (o.y1 + r - 1) / g;
    if (o.x0 - r < 0) x0 = 0;
    if (o.y0 - r < 0) y0 = 0;
    paint(x0, y0, x1, y1);
  }
  paint(0, 0, (edge + hw) / g - 1, m.ny - 1);                        // the wire keeps M1.b / 2 from the
  paint((c.width - edge - hw) / g + 1, 0, m.nx - 1, m.ny - 1);       // cell's left and right edges
  m.blocked.assign(size_t(m.nx) * size_t(m.ny), 0);
  const size_t w = size_t(m.nx + 1);
  std::vector<int> row(size_t(m.nx + 1), 0);
  for (long j = 0; j < m.ny; ++j) {
    int acc = 0;
    for (long i = 0; i < m.nx; ++i) {
      acc += d[size_t(j) * w + size_t(i)];
      row[size_t(i)] += acc;  // running column sums of the row prefix
      m.blocked[m.id(i, j)] = row[size_t(i)] > 0;
    }
  }
  return m;
}

}  // namespace

std::vector<std::string> add_pin_stubs(CellGeom& c, const Tech& t, int want) {
  const long site = t.v("row.site_width"), space = t.v("rule.M1_b"), g = t.v("rule.grid");
  const long hw = t.v("rule.M1_a") / 2, edge = space / 2;
  const long bend = 40;  // grid steps a bend costs: prefer straight stubs
  const auto vias = via_patches(t);
  const M2Env m2e = m2_env(c, t);  // stubs are Metal1: the cell's Metal2 stays as it is
  const double m1d = double(t.v("rule.M1_d"));
  const size_t base_viol = check_layer(c, L::Metal1, space, m1d, "M1.b", "M1.d").size();
  std::vector<std::string> pins = c.inputs, short_pins;
  pins.insert(pins.end(), c.outputs.begin(), c.outputs.end());
  for (const std::string& pn : pins) {
    int net = -1;
    for (size_t i = 0; i < c.nets.size(); ++i)
      if (c.nets[i] == pn) net = int(i);
    if (net < 0) continue;
    std::set<std::pair<long, long>> refused;  // target points whose path broke a Metal1 rule
    for (;;) {
      std::vector<long> have = pin_tracks(c, t, net);
      if (int(have.size()) >= want) break;
      std::vector<Box> mine, others;
      split(c, net, mine, others);
      const Maze m = make_maze(c, others, hw, space, edge, g);
      // Dijkstra over (centre, direction); sources: centres whose M1.a square lies inside the pin.
      const size_t N = size_t(m.nx) * size_t(m.ny);
      const long INF = std::numeric_limits<long>::max();
      std::vector<long> dist(N * 4, INF);
      std::vector<long> from(N * 4, -1);
      using Q = std::pair<long, long>;  // cost, state
      std::priority_queue<Q, std::vector<Q>, std::greater<Q>> pq;
      for (const Box& b : mine)
        for (long j = (b.y0 + hw + g - 1) / g; j * g <= b.y1 - hw; ++j)
          for (long i = (b.x0 + hw + g - 1) / g; i * g <= b.x1 - hw; ++i)
            for (int dir = 0; dir < 4; ++dir) {
              long s = long(m.id(i, j)) * 4 + dir;
              if (dist[size_t(s)] != 0) { dist[size_t(s)] = 0; pq.push({0, s}); }
            }
      const int DX[4] = {1, -1, 0, 0}, DY[4] = {0, 0, 1, -1};
      while (!pq.empty()) {
        auto [cst, s] = pq.top();
        pq.pop();
        if (cst != dist[size_t(s)]) continue;
        const long cell = s / 4, i = cell % m.nx, j = cell / m.nx;
        const int dir = int(s % 4);
        for (int nd = 0; nd < 4; ++nd) {
          long ni = i + DX[nd], nj = j + DY[nd];
          if (ni < 0 || nj < 0 || ni >= m.nx || nj >= m.ny || m.blocked[m.id(ni, nj)]) continue;
          long ns = long(m.id(ni, nj)) * 4 + nd, nc = cst + 1 + (nd == dir ? 0 : bend);
          if (nc < dist[size_t(ns)]) { dist[size_t(ns)] = nc; from[size_t(ns)] = s; pq.push({nc, ns}); }
        }
      }
      // Targets: a reachable centre on a track not yet reached where a Via1 patch clears the others.
      struct Target { long cost, x, y, state; };
      std::vector<Target> targets;
      for (long x = site; x < c.width; x += site) {
        if (std::find(have.begin(), have.end(), x) != have.end() || x % g) continue;
        for (long j = 0; j < m.ny; ++j) {
          long best = INF, bs = -1;
          for (int dir = 0; dir < 4; ++dir) {
            long s = long(m.id(x / g, j)) * 4 + dir;
            if (dist[size_t(s)] < best) { best = dist[size_t(s)]; bs = s; }
          }
          if (bs < 0 || refused.count({x, j * g})) continue;
          bool ok = false;
          for (int k = 0; k < int(vias.size()) && !ok; ++k) ok = via_fits(x, j * g, k, vias, others, c, m2e, space);
          if (ok) targets.push_back({best, x, j * g, bs});
        }
      }
      std::sort(targets.begin(), targets.end(), [](const Target& a, const Target& b) {
        return std::tie(a.cost, a.x, a.y) < std::tie(b.cost, b.x, b.y);
      });
      bool added = false;
      for (const Target& tg : targets) {
        // Trace back and cut the path into straight runs, one Metal1 box each.
        std::vector<std::pair<long, long>> pts;
        for (long s = tg.state; s >= 0; s = from[size_t(s)]) {
          long cell = s / 4;
          pts.push_back({(cell % m.nx) * g, (cell / m.nx) * g});
        }
        std::vector<Box> stub;
        size_t a = 0;
        while (a + 1 < pts.size()) {
          size_t b = a + 1;
          const bool horiz = pts[b].second == pts[a].second;
          while (b + 1 < pts.size() && (horiz ? pts[b + 1].second == pts[a].second : pts[b + 1].first == pts[a].first)) ++b;
          stub.push_back({std::min(pts[a].first, pts[b].first) - hw, std::min(pts[a].second, pts[b].second) - hw,
                          std::max(pts[a].first, pts[b].first) + hw, std::max(pts[a].second, pts[b].second) + hw});
          a = b;
        }
        if (stub.empty()) stub.push_back(box_c(pts[0].first, pts[0].second, hw, hw));
        CellGeom trial = c;
        for (const Box& b : stub) trial.shapes.push_back({L::Metal1, b, net});
        if (check_layer(trial, L::Metal1, space, m1d, "M1.b", "M1.d").size() > base_viol ||
            int(pin_tracks(trial, t, net).size()) <= int(have.size())) {
          refused.insert({tg.x, tg.y});
          continue;
        }
        for (const Box& b : stub) {
          c.shapes.push_back({L::Metal1, b, net});
          c.shapes.push_back({L::Metal1_pin, b, net});
        }
        added = true;
        break;
      }
      if (!added) { short_pins.push_back(pn); break; }
    }
  }
  return short_pins;
}

}  // namespace swarl
