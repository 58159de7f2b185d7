#include "router.hpp"

#include <algorithm>
#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/dijkstra_shortest_paths.hpp>
#include <boost/graph/filtered_graph.hpp>
#include <limits>
#include <map>
#include <random>
#include <set>

namespace swarl {

namespace {
// A Via1 costs as much as this much Metal1 (nm): Metal2 is taken only where Metal1 does not do.
constexpr double kVia1Cost = 1500.0;
struct EProp {
  int id = 0;
  double w = 0;
};
using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property, EProp>;
using Edge = boost::graph_traits<Graph>::edge_descriptor;

enum class EK { M1, Poly, Rail, Via, Land, Source, V1, M2 };
struct EInfo {
  EK kind;
  int a, b;       // vertices
  int owner = -1; // rail edges: the only net allowed
  int var = 0;    // V1: 0 Metal2 pad along y, 1 along x; Land: 0 the track kept free upwards, 1 downwards
};
}  // namespace

struct Router::Impl {
  GridSpec g;
  Graph G;
  int NC = 0, NL = 0, first_poly = 0, vss = 0, vdd = 0, S = 0;
  std::vector<int> poly_id;             // (col*NL+lvl) -> vertex or -1
  std::vector<int> land_id;             // (col*NL+lvl) -> Via1 landing vertex or -1
  std::vector<int> m2_id;               // (col*NL+lvl) -> Metal2 node or -1 (only with g.metal2)
  std::vector<bool> is_m2;              // vertex -> a Metal2 node
  std::vector<int> diff_net;            // vertex -> net whose Cont may sit there
  std::vector<long> vx, vy;             // vertex positions
  std::vector<bool> is_poly;
  std::vector<EInfo> einfo;
  std::vector<Edge> edesc;              // edge id -> descriptor (parallel edges: Land and V1 variants)
  std::vector<Shape> fixed;
  std::vector<bool> hard_block;
  double min_area = 0;  // Metal1 minimum area (nm^2), 0: not enforced
  // state of one routing attempt
  std::vector<Shape> placed;
  std::vector<int> v_owner, e_owner;    // net using a vertex / edge (-1 free)

  std::vector<Shape> vshapes(int v, int net) const {
    std::vector<Shape> s;
    if (v >= first_poly) return s;  // GatPoly nodes, rails, the source: shapes come with their edges
    if (diff_net[v] == net) {
      s.push_back({L::Cont, box_c(vx[v], vy[v], g.cont_half, g.cont_half), net});
      s.push_back({L::Metal1, box_c(vx[v], vy[v], g.cont_half + g.m1_endcap, g.m1_half), net});
    } else {
      s.push_back({L::Metal1, box_c(vx[v], vy[v], g.m1_half, g.m1_half), net});
    }
    return s;
  }
  std::vector<Shape> eshapes(int e, int net) const {
    const EInfo& i = einfo[e];
    std::vector<Shape> s;
    if (i.kind == EK::M1) {
      Box b{std::min(vx[i.a], vx[i.b]) - g.m1_half, std::min(vy[i.a], vy[i.b]) - g.m1_half,
            std::max(vx[i.a], vx[i.b]) + g.m1_half, std::max(vy[i.a], vy[i.b]) + g.m1_half};
      s.push_back({L::Metal1, b, net});
    } else if (i.kind == EK::Poly) {
      s.push_back({L::GatPoly, {std::min(vx[i.a], vx[i.b]), vy[i.a] - g.pad_half, std::max(vx[i.a], vx[i.b]), vy[i.a] + g.pad_half}, net});
    } else if (i.kind == EK::Via) {
      int v = std::max(i.a, i.b);  // the GatPoly end
      s.push_back({L::GatPoly, box_c(vx[v], vy[v], g.pad_half, g.pad_half), net});
      s.push_back({L::Cont, box_c(vx[v], vy[v], g.cont_half, g.cont_half), net});
      s.push_back({L::Metal1, box_c(vx[v], vy[v], g.m1_half, g.cont_half + g.m1_endcap), net});  // end caps up and down
    } else if (i.kind == EK::Land) {
      int v = std::max(i.a, i.b);  // the landing end
      s.push_back({L::Metal1, box_c(vx[v], vy[v], g.via_hx, g.via_hy), net});
      // the block's router drops its Via1 here and runs Metal2 along the track: keep the cell's own
      // Metal2 off that track (only in a cell that has Metal2 at all)
      // (towards the top or the bottom of the cell: the block's router comes in from one side)
      if (g.metal2) {
        // (the block's Via1_XX: its Metal2 pad, and the track's wire from it to the edge)
        s.push_back({L::M2Keep, box_c(vx[v], vy[v], g.m2_endcap, g.m2_half), net});
        if (i.var == 0) s.push_back({L::M2Keep, {vx[v] - g.m2_half, vy[v], vx[v] + g.m2_half, g.m2_keep_y1}, net});
        else s.push_back({L::M2Keep, {vx[v] - g.m2_half, g.m2_keep_y0, vx[v] + g.m2_half, vy[v]}, net});
      }
    } else if (i.kind == EK::V1) {
      int v = std::max(i.a, i.b);  // the Metal2 end
      s.push_back({L::Metal1, box_c(vx[v], vy[v], g.via_hx, g.via_hy), net});
      s.push_back({L::Via1, box_c(vx[v], vy[v], g.via1_half, g.via1_half), net});
      if (i.var == 0) s.push_back({L::Metal2, box_c(vx[v], vy[v], g.m2_half, g.m2_endcap), net});
      else s.push_back({L::Metal2, box_c(vx[v], vy[v], g.m2_endcap, g.m2_half), net});
    } else if (i.kind == EK::M2) {
      // a wire between two Metal2 nodes (vertical on a column, horizontal on a level); its ends go
      // M2.a/2 past the nodes, so bends are filled; the Via1's own Metal2 pad gives the end cap
      s.push_back({L::Metal2, {std::min(vx[i.a], vx[i.b]) - g.m2_half, std::min(vy[i.a], vy[i.b]) - g.m2_half,
                               std::max(vx[i.a], vx[i.b]) + g.m2_half, std::max(vy[i.a], vy[i.b]) + g.m2_half}, net});
    } else if (i.kind == EK::Rail) {
      int m = i.a == vss || i.a == vdd ? i.b : i.a;
      long ry = (i.a == vss || i.b == vss) ? g.vss_y : g.vdd_y;
      s.push_back({L::Metal1, {vx[m] - g.m1_half, std::min(ry, vy[m]), vx[m] + g.m1_half, std::max(ry, vy[m])}, net});
    }
    return s;
  }
  long space(L l) const {
    if (l == L::Metal2 || l == L::M2Keep) return g.m2_space;
    if (l == L::Via1) return g.via1_space;
    return l == L::GatPoly ? g.poly_space : g.m1_space;
  }
  // Two shapes of different nets too close: same layer (Cont never: it lies inside its Metal1 or
  // GatPoly), or a pin's Metal2 keep-out against Metal2.
  bool conflict(const Shape& a, const Shape& b) const {
    if (a.layer == L::Cont || b.layer == L::Cont) return false;
    if (a.layer == L::M2Keep && b.layer == L::M2Keep) return false;
    const L la = a.layer == L::M2Keep ? L::Metal2 : a.layer, lb = b.layer == L::M2Keep ? L::Metal2 : b.layer;
    return la == lb && bad_pair(a.b, b.b, false, space(la), {});
  }
  bool clashes_other(const std::vector<Shape>& cand, int net) const {
    for (const auto& c : cand) {
      if (c.layer == L::Cont) continue;  // always inside its Metal1 and GatPoly
      for (const auto* list : {&placed, &fixed})
        for (const auto& p : *list)
          if (p.layer == c.layer && p.net != net && bad_pair(c.b, p.b, false, space(c.layer), {})) return true;
    }
    return false;
  }
};

Router::Router(const GridSpec& gs) : d_(new Impl) {
  Impl& I = *d_;
  I.g = gs;
  I.NC = int(gs.col_x.size());
  I.NL = int(gs.lvl_y.size());
  int nv = I.NC * I.NL;
  I.poly_id.assign(nv, -1);
  I.first_poly = nv;
  for (int c = 0; c < I.NC; ++c)
    for (int l : gs.poly_levels) I.poly_id[c * I.NL + l] = nv++;
  I.land_id.assign(I.NC * I.NL, -1);
  for (int c = 0; c < I.NC; ++c)
    if (c < int(gs.col_is_track.size()) && gs.col_is_track[c])
      for (int l = 0; l < I.NL; ++l) I.land_id[c * I.NL + l] = nv++;
  I.m2_id.assign(I.NC * I.NL, -1);
  if (gs.metal2)
    for (int c = 0; c < I.NC; ++c)
      if (c < int(gs.col_m2.size()) && gs.col_m2[c])
        for (int l : gs.m2_levels) I.m2_id[c * I.NL + l] = nv++;
  I.vss = nv++;
  I.vdd = nv++;
  I.S = nv++;
  I.G = Graph(nv);
  I.vx.assign(nv, 0);
  I.vy.assign(nv, 0);
  I.is_poly.assign(nv, false);
  I.is_m2.assign(nv, false);
  I.diff_net.assign(nv, -1);
  I.hard_block.assign(nv, false);
  for (int c = 0; c < I.NC; ++c)
    for (int l = 0; l < I.NL; ++l) {
      int v = c * I.NL + l;
      I.vx[v] = gs.col_x[c];
      I.vy[v] = gs.lvl_y[l];
      if (I.land_id[v] >= 0) {
        I.vx[I.land_id[v]] = gs.col_x[c];
        I.vy[I.land_id[v]] = gs.lvl_y[l];
      }
      if (I.m2_id[v] >= 0) {
        I.vx[I.m2_id[v]] = gs.col_x[c];
        I.vy[I.m2_id[v]] = l < int(gs.m2_y.size()) ? gs.m2_y[l] : gs.lvl_y[l];
        I.is_m2[I.m2_id[v]] = true;
      }
      if (I.poly_id[v] >= 0) {
        I.vx[I.poly_id[v]] = gs.col_x[c];
        I.vy[I.poly_id[v]] = gs.lvl_y[l];
        I.is_poly[I.poly_id[v]] = true;
      }
    }
  auto add = [&](int a, int b, EK k, double w, int owner = -1, int var = 0) {
    int id = int(I.einfo.size());
    I.einfo.push_back({k, a, b, owner, var});
    I.edesc.push_back(boost::add_edge(a, b, EProp{id, w}, I.G).first);
  };
  for (int c = 0; c < I.NC; ++c)
    for (int l = 0; l < I.NL; ++l) {
      int v = c * I.NL + l;
      if (c + 1 < I.NC) add(v, v + I.NL, EK::M1, double(gs.col_x[c + 1] - gs.col_x[c]));
      if (l + 1 < I.NL) add(v, v + 1, EK::M1, 1.2 * double(gs.lvl_y[l + 1] - gs.lvl_y[l]));
      if (I.land_id[v] >= 0) {
        add(v, I.land_id[v], EK::Land, 100.0);
        if (gs.metal2) add(v, I.land_id[v], EK::Land, 100.0, -1, 1);
      }
      if (I.m2_id[v] >= 0) {
        add(v, I.m2_id[v], EK::V1, kVia1Cost);
        add(v, I.m2_id[v], EK::V1, kVia1Cost, -1, 1);
      }
      if (I.poly_id[v] >= 0) {
        add(v, I.poly_id[v], EK::Via, 400.0);
        if (c + 1 < I.NC) add(I.poly_id[v], I.poly_id[v + I.NL], EK::Poly, 3.0 * double(gs.col_x[c + 1] - gs.col_x[c]));
      }
    }
  for (int c = 0; c < I.NC; ++c) {
    add(c * I.NL, I.vss, EK::Rail, double(gs.lvl_y[0] - gs.vss_y), -2);
    add(c * I.NL + I.NL - 1, I.vdd, EK::Rail, double(gs.vdd_y - gs.lvl_y[I.NL - 1]), -3);
  }
  // Metal2: vertical between neighbouring Via1 levels of one column, horizontal between
  // neighbouring Metal2 columns on one level
  for (int c = 0; c < I.NC; ++c)
    for (size_t k = 0; k + 1 < gs.m2_levels.size(); ++k) {
      int a = I.m2_id[c * I.NL + gs.m2_levels[k]], b = I.m2_id[c * I.NL + gs.m2_levels[k + 1]];
      if (a >= 0 && b >= 0) add(a, b, EK::M2, double(I.vy[b] - I.vy[a]));
    }
  for (int l : gs.m2_levels) {
    int prev = -1;
    for (int c = 0; c < I.NC; ++c) {
      int a = I.m2_id[c * I.NL + l];
      if (a < 0) continue;
      if (prev >= 0) add(prev, a, EK::M2, double(I.vx[a] - I.vx[prev]));
      prev = a;
    }
  }
  for (int v = 0; v < I.S; ++v) add(I.S, v, EK::Source, 0.0);
}

Router::~Router() { delete d_; }
int Router::m1(int col, int lvl) const { return col * d_->NL + lvl; }
int Router::poly(int col, int lvl) const { return d_->poly_id[col * d_->NL + lvl]; }
int Router::rail(bool vdd) const { return vdd ? d_->vdd : d_->vss; }
int Router::landing(int col, int lvl) const { return d_->land_id[col * d_->NL + lvl]; }
int Router::metal2(int col, int lvl) const { return d_->m2_id[col * d_->NL + lvl]; }
void Router::set_diff_access(int v, int net) { d_->diff_net[v] = net; }
void Router::add_fixed(const Shape& s) { d_->fixed.push_back(s); }
void Router::block_vertex(int v) { d_->hard_block[v] = true; }
int Router::vertex_count() const { return d_->S; }
std::vector<Shape> Router::shapes() const {
  std::vector<Shape> out;
  for (auto& s : d_->placed)
    if (s.layer != L::M2Keep) out.push_back(s);  // the router's own keep-out is never drawn
  return out;
}

namespace {
struct EdgeOk {
  const std::vector<char>* ok = nullptr;
  const Graph* G = nullptr;
  bool operator()(const Edge& e) const { return (*ok)[(*G)[e].id]; }
};
struct VertOk {
  const std::vector<char>* ok = nullptr;
  bool operator()(std::size_t v) const { return (*ok)[v]; }
};
}  // namespace

// Negotiated congestion (PathFinder): every net is routed as a Steiner tree by
// Dijkstra; an element that would clash with another net's shapes costs more each
// round (present and history costs) until no two nets clash. Clashes with fixed
// geometry of other nets (gate lines, rails) are never allowed.
std::vector<std::string> Router::route(const std::vector<RouteNet>& nets, int rounds, std::string* detail) {
  Impl& I = *d_;
  const int NV = int(boost::num_vertices(I.G)), NE = int(I.einfo.size());
  const long BIN = 1000;
  std::vector<double> vhist(NV, 0), ehist(NE, 0);
  std::vector<std::vector<Shape>> mine(nets.size());
  std::vector<std::vector<int>> vused(nets.size()), eused(nets.size());
  std::vector<bool> routed(nets.size(), false);
  std::vector<std::string> why(nets.size());
  // fixed clashes never change: compute once per net
  std::map<int, std::pair<std::vector<char>, std::vector<char>>> hard;
  for (size_t k = 0; k < nets.size(); ++k) {
    const int N = nets[k].id;
    std::vector<char> v_ok(NV, 1), e_ok(NE, 0);
    for (int v = 0; v < I.S; ++v) {
      if (I.hard_block[v]) { v_ok[v] = 0; continue; }
      for (auto& sh : I.vshapes(v, N))
        for (auto& f : I.fixed)
          if (sh.layer != L::Cont && f.layer == sh.layer && f.net != N && bad_pair(sh.b, f.b, false, I.space(sh.layer), {})) v_ok[v] = 0;
    }
    for (int e = 0; e < NE; ++e) {
      const EInfo& ei = I.einfo[e];
      if (ei.kind == EK::Source) continue;
      if (ei.kind == EK::Rail && !((ei.owner == -2 && nets[k].name == "VSS") || (ei.owner == -3 && nets[k].name == "VDD"))) continue;
      bool ok = v_ok[ei.a] || ei.a >= I.first_poly;
      if ((ei.kind == EK::V1 || ei.kind == EK::M2) && !nets[k].metal2) ok = false;
      for (auto& sh : I.eshapes(e, N))
        for (auto& f : I.fixed)
          if (sh.layer != L::Cont && f.layer == sh.layer && f.net != N && bad_pair(sh.b, f.b, false, I.space(sh.layer), {})) ok = false;
      e_ok[e] = ok;
    }
    hard[N] = {v_ok, e_ok};
  }
  double pres = 0.5;
  for (int round = 0; round < rounds; ++round) {
    for (size_t k = 0; k < nets.size(); ++k) {
      const RouteNet& net = nets[k];
      const int N = net.id;
      // Rip up this net; index the other nets' shapes by x bins.
      mine[k].clear();
      vused[k].clear();
      eused[k].clear();
      std::map<long, std::vector<const Shape*>> bins;
      for (size_t o = 0; o < nets.size(); ++o)
        if (o != k)
          for (auto& sh : mine[o])
            for (long b = (sh.b.x0 - 200) / BIN - 1; b <= (sh.b.x1 + 200) / BIN + 1; ++b) bins[b].push_back(&sh);
      auto clashes = [&](const std::vector<Shape>& cand) {
        int n = 0;
        for (auto& c : cand) {
          if (c.layer == L::Cont) continue;
          auto it = bins.find((c.b.x0 + c.b.x1) / 2 / BIN);
          if (it == bins.end()) continue;
          for (auto* p : it->second)
            if (I.conflict(c, *p)) ++n;
        }
        return n;
      };
      const auto& [v_ok, e_ok] = hard[N];
      std::vector<double> vcost(NV, 0);
      for (int v = 0; v < I.S; ++v)
        if (v_ok[v]) vcost[v] = (100.0 + vhist[v] * 200.0) * (1.0 + pres * clashes(I.vshapes(v, N))) - 100.0;
      for (int e = 0; e < NE; ++e) {
        const EInfo& ei = I.einfo[e];
        if (ei.kind == EK::Source) { I.G[I.edesc[e]].w = 0; continue; }
        double base = ei.kind == EK::Via ? 400.0 : ei.kind == EK::Land ? 100.0 : ei.kind == EK::V1 ? kVia1Cost
                    : ei.kind == EK::M2 ? std::abs(double(I.vy[ei.a] - I.vy[ei.b])) + std::abs(double(I.vx[ei.a] - I.vx[ei.b]))
                    : std::abs(double(I.vx[ei.a] - I.vx[ei.b])) + 1.2 * std::abs(double(I.vy[ei.a] - I.vy[ei.b]));
        if (ei.kind == EK::Poly) base *= 3;
        double c = (base + ehist[e] * 200.0) * (1.0 + pres * clashes(I.eshapes(e, N)));
        c += 0.5 * (vcost[ei.a] + vcost[ei.b]);
        I.G[I.edesc[e]].w = c;
      }
      std::vector<char> in_tree(NV, 0);
      std::vector<bool> joined(net.terms.size(), false);
      for (int v : net.terms[0].vertices) in_tree[v] = 1;
      joined[0] = true;
      std::vector<char> vmine(NV, 0), emine(NE, 0);
      size_t left = net.terms.size() - 1;
      bool ok = true;
      while (left > 0 && ok) {
        std::vector<char> v_ban(NV, 0), e_ban(NE, 0);
        bool done = false;
        for (int iter = 0; iter < 60 && !done; ++iter) {
          std::vector<char> eok(NE), vok(NV);
          for (int v = 0; v < NV; ++v) vok[v] = (v >= I.S || v_ok[v] || v == I.vss || v == I.vdd) && !v_ban[v];
          for (int e = 0; e < NE; ++e) {
            const EInfo& ei = I.einfo[e];
            eok[e] = ei.kind == EK::Source ? (in_tree[ei.b] && vok[ei.b]) : (e_ok[e] && !e_ban[e]);
          }
          vok[I.S] = 1;
          EdgeOk ep{&eok, &I.G};
          VertOk vp{&vok};
          boost::filtered_graph<Graph, EdgeOk, VertOk> fg(I.G, ep, vp);
          std::vector<std::size_t> pred(NV);
          std::vector<double> dist(NV, std::numeric_limits<double>::infinity());
          boost::dijkstra_shortest_paths(
              fg, std::size_t(I.S),
              boost::predecessor_map(boost::make_iterator_property_map(pred.begin(), boost::get(boost::vertex_index, fg)))
                  .distance_map(boost::make_iterator_property_map(dist.begin(), boost::get(boost::vertex_index, fg)))
                  .weight_map(boost::get(&EProp::w, fg)));
          int best_t = -1, best_v = -1;
          double bd = 1e300;  // Dijkstra leaves unreached vertices at the largest double
          for (size_t t = 0; t < net.terms.size(); ++t) {
            if (joined[t]) continue;
            for (int v : net.terms[t].vertices)
              if (vok[v] && dist[v] < bd) { bd = dist[v]; best_t = int(t); best_v = v; }
          }
          if (best_t < 0) break;
          std::vector<int> pv, pe;
          for (int v = best_v; v != I.S; v = int(pred[v])) {
            pv.push_back(v);
            int u = int(pred[v]);
            if (u != I.S) {  // the cheapest allowed edge u-v (Land and V1 come as parallel variants)
              int be = -1;
              double bw = 0;
              for (auto ep = boost::out_edges(u, I.G); ep.first != ep.second; ++ep.first)
                if (int(boost::target(*ep.first, I.G)) == v && eok[I.G[*ep.first].id] && (be < 0 || I.G[*ep.first].w < bw)) {
                  be = I.G[*ep.first].id;
                  bw = I.G[*ep.first].w;
                }
              pe.push_back(be);
            }
          }
          std::vector<std::pair<int, Shape>> ps;  // element key (vertex >= 0, edge -1-e) and its shape
          for (int v : pv)
            if (!vmine[v]) for (auto& sh : I.vshapes(v, N)) ps.push_back({v, sh});
          for (int e : pe)
            if (!emine[e]) for (auto& sh : I.eshapes(e, N)) ps.push_back({-1 - e, sh});
          // Same-net notches: a gap narrower than the spacing rule that metal does not fill.
          // (Cont goes with Metal1, where it always lies; Via1 and the keep-out are no metal.)
          std::vector<Box> fill_m1, fill_po, fill_m2;
          auto fill_of = [&](L l) -> std::vector<Box>* {
            if (l == L::Via1 || l == L::M2Keep) return nullptr;
            return l == L::GatPoly ? &fill_po : l == L::Metal2 ? &fill_m2 : &fill_m1;
          };
          for (auto& sh : mine[k]) if (auto* f = fill_of(sh.layer)) f->push_back(sh.b);
          for (auto& [key, sh] : ps) if (auto* f = fill_of(sh.layer)) f->push_back(sh.b);
          for (auto& sh : I.fixed)
            if (sh.net == N) if (auto* f = fill_of(sh.layer)) f->push_back(sh.b);
          int bad = 0;
          bool found = false;
          for (size_t i = 0; i < ps.size() && !found; ++i) {
            const Shape& a = ps[i].second;
            if (a.layer == L::Cont || a.layer == L::Via1 || a.layer == L::M2Keep) continue;
            auto& fill = *fill_of(a.layer);
            for (const Box& b : fill)
              if (bad_pair(a.b, b, true, I.space(a.layer), fill)) { bad = ps[i].first; found = true; break; }
          }
          // Same-net cuts of one layer (Cont, Via1): identical or `space` apart.
          auto same_net_cuts = [&](L layer, long space) {
            std::vector<Box> cuts;
            for (auto& sh : mine[k]) if (sh.layer == layer) cuts.push_back(sh.b);
            for (auto& [key, sh] : ps) if (sh.layer == layer) cuts.push_back(sh.b);
            for (size_t i = 0; i < ps.size() && !found; ++i) {
              const Shape& a = ps[i].second;
              if (a.layer != layer) continue;
              for (const Box& b : cuts) {
                bool same = a.b.x0 == b.x0 && a.b.y0 == b.y0 && a.b.x1 == b.x1 && a.b.y1 == b.y1;
                if (!same && (touch(a.b, b) || gap(a.b, b) < space)) { bad = ps[i].first; found = true; break; }
              }
            }
          };
          // Same-net Conts: two contacts at neighbouring routing columns (a gate and its pad offset)
          // would merge into one bar (the kit's CntB rules); only identical or Cnt.b apart.
          same_net_cuts(L::Cont, I.g.cont_space);
          // A pin's landing track stays free of the cell's Metal2, its own included (all of it is an
          // obstruction to the block's router).
          if (!found && I.g.metal2) {
            for (auto& [key, sh] : ps) {
              if (found) break;
              if (sh.layer != L::M2Keep && sh.layer != L::Metal2) continue;
              const L want = sh.layer == L::M2Keep ? L::Metal2 : L::M2Keep;
              for (auto& sh2 : mine[k])
                if (sh2.layer == want && bad_pair(sh.b, sh2.b, false, I.g.m2_space, {})) { bad = key; found = true; break; }
              for (auto& [key2, sh2] : ps)
                if (!found && sh2.layer == want && bad_pair(sh.b, sh2.b, false, I.g.m2_space, {})) {
                  bad = sh.layer == L::M2Keep ? key : key2;
                  found = true;
                }
            }
          }
          // Same-net Via1s: identical or V1.b apart.
          same_net_cuts(L::Via1, I.g.via1_space);
          if (found) {
            if (bad >= 0) v_ban[bad] = 1; else e_ban[-1 - bad] = 1;
            continue;
          }
          for (int v : pv) if (!vmine[v]) { vmine[v] = 1; vused[k].push_back(v); }
          for (int e : pe) if (!emine[e]) { emine[e] = 1; eused[k].push_back(e); }
          for (auto& [key, sh] : ps) mine[k].push_back(sh);
          for (int v : pv) in_tree[v] = 1;
          if (net.terms[best_t].joined)
            for (int v : net.terms[best_t].vertices) in_tree[v] = 1;
          joined[best_t] = true;
          --left;
          done = true;
        }
        if (!done) {
          ok = false;
          for (size_t t = 0; t < net.terms.size(); ++t)
            if (!joined[t]) { why[k] = "net " + net.name + ": cannot reach " + net.terms[t].what + "\n"; break; }
        }
      }
      // Pieces of Metal1 below the minimum area grow along the cheapest free neighbour edges.
      for (int step = 0; ok && I.min_area > 0 && step < 24; ++step) {
        std::vector<Box> m1;
        for (auto& sh : mine[k]) if (sh.layer == L::Metal1) m1.push_back(sh.b);
        for (auto& sh : I.fixed) if (sh.net == N && sh.layer == L::Metal1) m1.push_back(sh.b);
        std::vector<Box> piece;
        for (auto& comp : components(m1)) {
          std::vector<Box> b;
          for (int i : comp) b.push_back(m1[i]);
          if (union_area(b) < I.min_area) { piece = b; break; }
        }
        if (piece.empty()) break;
        int best_e = -1, best_u = -1;
        double best_w = 1e300;
        for (int v : vused[k]) {
          if (v >= I.first_poly) continue;
          Box vb = box_c(I.vx[v], I.vy[v], I.g.m1_half, I.g.m1_half);
          if (!std::any_of(piece.begin(), piece.end(), [&](const Box& b) { return overlap(b, vb); })) continue;
          for (auto ep = boost::out_edges(v, I.G); ep.first != ep.second; ++ep.first) {
            int e = I.G[*ep.first].id;
            const EInfo& ei = I.einfo[e];
            int u = ei.a == v ? ei.b : ei.a;
            if (ei.kind != EK::M1 || emine[e] || !e_ok[e] || !v_ok[u] || vmine[u]) continue;
            std::vector<Shape> add = I.eshapes(e, N);
            for (auto& sh : I.vshapes(u, N)) add.push_back(sh);
            std::vector<Box> fill = m1;
            for (auto& a : add) fill.push_back(a.b);
            bool notch = false;
            for (auto& a : add)
              for (auto& b : fill)
                if (!notch && a.layer == L::Metal1 && bad_pair(a.b, b, true, I.g.m1_space, fill)) notch = true;
            double w = I.G[*ep.first].w;
            if (!notch && w < best_w) { best_w = w; best_e = e; best_u = u; }
          }
        }
        if (best_e < 0) { ok = false; why[k] = "net " + net.name + ": no room to grow a piece of Metal1 to the minimum area\n"; break; }
        emine[best_e] = vmine[best_u] = 1;
        eused[k].push_back(best_e);
        vused[k].push_back(best_u);
        for (auto& sh : I.eshapes(best_e, N)) mine[k].push_back(sh);
        for (auto& sh : I.vshapes(best_u, N)) mine[k].push_back(sh);
      }
      // Pieces of Metal2 below M2.d grow the same way, along the free Metal2 straps of their track.
      for (int step = 0; ok && net.metal2 && I.g.m2_min_area > 0 && step < 24; ++step) {
        std::vector<Box> m2;
        for (auto& sh : mine[k]) if (sh.layer == L::Metal2) m2.push_back(sh.b);
        std::vector<Box> piece;
        for (auto& comp : components(m2)) {
          std::vector<Box> b;
          for (int i : comp) b.push_back(m2[i]);
          if (union_area(b) < I.g.m2_min_area) { piece = b; break; }
        }
        if (piece.empty()) break;
        int best_e = -1, best_u = -1;
        double best_w = 1e300;
        for (int v : vused[k]) {
          if (!I.is_m2[v]) continue;
          Box vb = box_c(I.vx[v], I.vy[v], 1, 1);
          if (!std::any_of(piece.begin(), piece.end(), [&](const Box& b) { return overlap(b, vb); })) continue;
          for (auto ep = boost::out_edges(v, I.G); ep.first != ep.second; ++ep.first) {
            int e = I.G[*ep.first].id;
            const EInfo& ei = I.einfo[e];
            int u = ei.a == v ? ei.b : ei.a;
            if (ei.kind != EK::M2 || emine[e] || !e_ok[e] || vmine[u]) continue;
            std::vector<Shape> add = I.eshapes(e, N);
            std::vector<Box> fill = m2;
            for (auto& a : add) fill.push_back(a.b);
            bool notch = false;
            for (auto& a : add)
              for (auto& b : fill)
                if (!notch && bad_pair(a.b, b, true, I.g.m2_space, fill)) notch = true;
            for (auto& a : add)  // nor onto the net's own pin landing track
              for (auto& sh : mine[k])
                if (sh.layer == L::M2Keep && bad_pair(a.b, sh.b, false, I.g.m2_space, {})) notch = true;
            double w = I.G[*ep.first].w;
            if (!notch && w < best_w) { best_w = w; best_e = e; best_u = u; }
          }
        }
        if (best_e < 0) { ok = false; why[k] = "net " + net.name + ": no room to grow a piece of Metal2 to the minimum area\n"; break; }
        emine[best_e] = vmine[best_u] = 1;
        eused[k].push_back(best_e);
        vused[k].push_back(best_u);
        for (auto& sh : I.eshapes(best_e, N)) mine[k].push_back(sh);
      }
      routed[k] = ok;
    }
    // Which elements clash with another net?
    bool any = false;
    for (size_t k = 0; k < nets.size(); ++k)
      for (size_t o = k + 1; o < nets.size(); ++o)
        for (auto& a : mine[k])
          for (auto& b : mine[o])
            if (I.conflict(a, b)) { any = true; goto counted; }
  counted:
    bool all = std::all_of(routed.begin(), routed.end(), [](bool b) { return b; });
    if (!any && all) {
      I.placed.clear();
      for (auto& m : mine) I.placed.insert(I.placed.end(), m.begin(), m.end());
      return {};
    }
    // History: every element of a net that clashes with another net gets dearer.
    for (size_t k = 0; k < nets.size(); ++k) {
      std::vector<Shape> others;
      for (size_t o = 0; o < nets.size(); ++o) if (o != k) others.insert(others.end(), mine[o].begin(), mine[o].end());
      auto hit = [&](const std::vector<Shape>& sh) {
        for (auto& a : sh)
          for (auto& b : others)
            if (I.conflict(a, b)) return true;
        return false;
      };
      for (int v : vused[k]) if (hit(I.vshapes(v, nets[k].id))) vhist[v] += 1;
      for (int e : eused[k]) if (hit(I.eshapes(e, nets[k].id))) ehist[e] += 1;
    }
    pres *= 1.6;
  }
  // Failed: report the nets that are unrouted or still clash.
  std::vector<std::string> failed;
  std::string d;
  for (size_t k = 0; k < nets.size(); ++k) {
    bool clash = false;
    for (size_t o = 0; o < nets.size() && !clash; ++o)
      if (o != k)
        for (auto& a : mine[k]) {
          for (auto& b : mine[o])
            if (I.conflict(a, b)) {
              clash = true;
              d += "net " + nets[k].name + ": too close to net " + nets[o].name + " near (" + std::to_string(a.b.x0 / 1000.0) + ", " +
                   std::to_string(a.b.y0 / 1000.0) + ") um\n";
              break;
            }
          if (clash) break;
        }
    if (!routed[k]) d += why[k];
    if (clash || !routed[k]) failed.push_back(nets[k].name);
  }
  {
    std::set<std::pair<int, int>> pairs;
    for (size_t k = 0; k < nets.size(); ++k)
      for (size_t o = k + 1; o < nets.size(); ++o)
        for (auto& a : mine[k]) {
          bool hit = false;
          for (auto& b : mine[o])
            if (I.conflict(a, b)) { hit = true; break; }
          if (hit) { pairs.insert({int(k), int(o)}); break; }
        }
    int unrouted = int(std::count(routed.begin(), routed.end(), false));
    d += "(" + std::to_string(pairs.size()) + " pairs of nets too close, " + std::to_string(unrouted) + " nets not joined)\n";
  }
  if (detail) *detail = d;
  I.placed.clear();
  for (auto& m : mine) I.placed.insert(I.placed.end(), m.begin(), m.end());
  return failed;
}

void Router::set_min_area(double nm2) { d_->min_area = nm2; }

}  // namespace swarl
