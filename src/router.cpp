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
struct EProp {
  int id = 0;
  double w = 0;
};
using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property, EProp>;
using Edge = boost::graph_traits<Graph>::edge_descriptor;

enum class EK { M1, Poly, Rail, Via, Source };
struct EInfo {
  EK kind;
  int a, b;       // vertices
  int owner = -1; // rail edges: the only net allowed
};
}  // namespace

struct Router::Impl {
  GridSpec g;
  Graph G;
  int NC = 0, NL = 0, first_poly = 0, vss = 0, vdd = 0, S = 0;
  std::vector<int> poly_id;             // (col*NL+lvl) -> vertex or -1
  std::vector<int> diff_net;            // vertex -> net whose Cont may sit there
  std::vector<long> vx, vy;             // vertex positions
  std::vector<bool> is_poly;
  std::vector<EInfo> einfo;
  std::vector<Shape> fixed;
  std::vector<bool> hard_block;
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
      s.push_back({L::Metal1, box_c(vx[v], vy[v], g.cont_half + g.m1_endcap, g.m1_half), net});
    } else if (i.kind == EK::Rail) {
      int m = i.a == vss || i.a == vdd ? i.b : i.a;
      long ry = (i.a == vss || i.b == vss) ? g.vss_y : g.vdd_y;
      s.push_back({L::Metal1, {vx[m] - g.m1_half, std::min(ry, vy[m]), vx[m] + g.m1_half, std::max(ry, vy[m])}, net});
    }
    return s;
  }
  long space(L l) const { return l == L::GatPoly ? g.poly_space : g.m1_space; }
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
  I.vss = nv++;
  I.vdd = nv++;
  I.S = nv++;
  I.G = Graph(nv);
  I.vx.assign(nv, 0);
  I.vy.assign(nv, 0);
  I.is_poly.assign(nv, false);
  I.diff_net.assign(nv, -1);
  I.hard_block.assign(nv, false);
  for (int c = 0; c < I.NC; ++c)
    for (int l = 0; l < I.NL; ++l) {
      int v = c * I.NL + l;
      I.vx[v] = gs.col_x[c];
      I.vy[v] = gs.lvl_y[l];
      if (I.poly_id[v] >= 0) {
        I.vx[I.poly_id[v]] = gs.col_x[c];
        I.vy[I.poly_id[v]] = gs.lvl_y[l];
        I.is_poly[I.poly_id[v]] = true;
      }
    }
  auto add = [&](int a, int b, EK k, double w, int owner = -1) {
    int id = int(I.einfo.size());
    I.einfo.push_back({k, a, b, owner});
    boost::add_edge(a, b, EProp{id, w}, I.G);
  };
  for (int c = 0; c < I.NC; ++c)
    for (int l = 0; l < I.NL; ++l) {
      int v = c * I.NL + l;
      if (c + 1 < I.NC) add(v, v + I.NL, EK::M1, double(gs.col_x[c + 1] - gs.col_x[c]));
      if (l + 1 < I.NL) add(v, v + 1, EK::M1, 1.2 * double(gs.lvl_y[l + 1] - gs.lvl_y[l]));
      if (I.poly_id[v] >= 0) {
        add(v, I.poly_id[v], EK::Via, 400.0);
        if (c + 1 < I.NC) add(I.poly_id[v], I.poly_id[v + I.NL], EK::Poly, 3.0 * double(gs.col_x[c + 1] - gs.col_x[c]));
      }
    }
  for (int c = 0; c < I.NC; ++c) {
    add(c * I.NL, I.vss, EK::Rail, double(gs.lvl_y[0] - gs.vss_y), -2);
    add(c * I.NL + I.NL - 1, I.vdd, EK::Rail, double(gs.vdd_y - gs.lvl_y[I.NL - 1]), -3);
  }
  for (int v = 0; v < I.S; ++v) add(I.S, v, EK::Source, 0.0);
}

Router::~Router() { delete d_; }
int Router::m1(int col, int lvl) const { return col * d_->NL + lvl; }
int Router::poly(int col, int lvl) const { return d_->poly_id[col * d_->NL + lvl]; }
int Router::rail(bool vdd) const { return vdd ? d_->vdd : d_->vss; }
void Router::set_diff_access(int v, int net) { d_->diff_net[v] = net; }
void Router::add_fixed(const Shape& s) { d_->fixed.push_back(s); }
void Router::block_vertex(int v) { d_->hard_block[v] = true; }
int Router::vertex_count() const { return d_->S; }
std::vector<Shape> Router::shapes() const { return d_->placed; }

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

std::vector<std::string> Router::route(const std::vector<RouteNet>& nets_in, int tries, std::string* detail) {
  Impl& I = *d_;
  const int NV = int(boost::num_vertices(I.G)), NE = int(I.einfo.size());
  std::vector<std::string> best_failed;
  std::string best_detail;
  std::vector<RouteNet> nets = nets_in;
  std::mt19937 rng(12345);
  for (int attempt = 0; attempt < tries; ++attempt) {
    if (attempt > 0) std::shuffle(nets.begin(), nets.end(), rng);
    I.placed.clear();
    I.v_owner.assign(NV, -1);
    I.e_owner.assign(NE, -1);
    std::vector<std::string> failed;
    std::string why;
    for (const RouteNet& net : nets) {
      const int N = net.id;
      // Elements that would clash with other nets: computed once per net.
      std::vector<char> v_ok(NV, 1), e_ok(NE, 1);
      for (int v = 0; v < I.S; ++v) {
        if (I.hard_block[v] || (I.v_owner[v] >= 0 && I.v_owner[v] != N)) { v_ok[v] = 0; continue; }
        if (I.v_owner[v] == N) continue;
        if (I.clashes_other(I.vshapes(v, N), N)) v_ok[v] = 0;
      }
      for (int e = 0; e < NE; ++e) {
        const EInfo& ei = I.einfo[e];
        if (ei.kind == EK::Source) { e_ok[e] = 0; continue; }
        if (ei.kind == EK::Rail) {
          bool mine = (ei.owner == -2 && net.name == "VSS") || (ei.owner == -3 && net.name == "VDD");
          if (!mine) { e_ok[e] = 0; continue; }
        }
        if (I.e_owner[e] >= 0 && I.e_owner[e] != N) { e_ok[e] = 0; continue; }
        if (I.e_owner[e] == N) continue;
        if (I.clashes_other(I.eshapes(e, N), N)) e_ok[e] = 0;
      }
      std::vector<char> in_tree(NV, 0);
      std::vector<bool> joined(net.terms.size(), false);
      for (int v : net.terms[0].vertices) in_tree[v] = 1;
      joined[0] = true;
      std::vector<Shape> mine;  // shapes of this net so far
      size_t left = net.terms.size() - 1;
      bool ok = true;
      while (left > 0 && ok) {
        std::vector<char> v_ban(NV, 0), e_ban(NE, 0);
        bool done = false;
        for (int iter = 0; iter < 60 && !done; ++iter) {
          std::vector<char> eok(e_ok), vok(v_ok);
          for (int e = 0; e < NE; ++e) {
            if (e_ban[e]) eok[e] = 0;
            const EInfo& ei = I.einfo[e];
            if (ei.kind == EK::Source) eok[e] = in_tree[ei.b] && v_ok[ei.b];
          }
          for (int v = 0; v < NV; ++v) if (v_ban[v]) vok[v] = 0;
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
          // Nearest unjoined terminal.
          int best_t = -1, best_v = -1;
          double bd = 1e300;  // Dijkstra leaves unreached vertices at the largest double
          for (size_t t = 0; t < net.terms.size(); ++t) {
            if (joined[t]) continue;
            for (int v : net.terms[t].vertices)
              if (vok[v] && dist[v] < bd) { bd = dist[v]; best_t = int(t); best_v = v; }
          }
          if (best_t < 0) break;
          // Path back to the tree.
          std::vector<int> pv, pe;
          for (int v = best_v; v != I.S; v = int(pred[v])) {
            pv.push_back(v);
            int u = int(pred[v]);
            if (u != I.S) {
              auto er = boost::edge(u, v, I.G);
              pe.push_back(I.G[er.first].id);
            }
          }
          // Shapes of the path; check it against itself and the net's shapes.
          std::vector<std::pair<int, Shape>> ps;  // element key (v: >=0, e: -1-e) and shape
          for (int v : pv)
            if (I.v_owner[v] != N) for (auto& s : I.vshapes(v, N)) ps.push_back({v, s});
          for (int e : pe)
            if (I.e_owner[e] != N) for (auto& s : I.eshapes(e, N)) ps.push_back({-1 - e, s});
          std::vector<Box> fill_m1, fill_po;
          for (auto* src : {&mine})
            for (auto& s : *src) (s.layer == L::GatPoly ? fill_po : fill_m1).push_back(s.b);
          for (auto& [k, s] : ps) (s.layer == L::GatPoly ? fill_po : fill_m1).push_back(s.b);
          for (auto& s : I.fixed) if (s.net == N && s.layer == L::Metal1) fill_m1.push_back(s.b);
          for (auto& s : I.fixed) if (s.net == N && s.layer == L::GatPoly) fill_po.push_back(s.b);
          int bad = 0;
          bool found = false;
          for (size_t i = 0; i < ps.size() && !found; ++i) {
            const Shape& a = ps[i].second;
            if (a.layer == L::Cont) continue;
            auto& fill = a.layer == L::GatPoly ? fill_po : fill_m1;
            for (const Box& b : fill) {
              if (bad_pair(a.b, b, true, I.space(a.layer), fill)) { bad = ps[i].first; found = true; break; }
            }
          }
          if (found) {
            if (bad >= 0) v_ban[bad] = 1; else e_ban[-1 - bad] = 1;
            continue;
          }
          for (int v : pv) { I.v_owner[v] = N; }
          for (int e : pe) I.e_owner[e] = N;
          for (auto& [k, s] : ps) { mine.push_back(s); I.placed.push_back(s); }
          for (int v : pv) in_tree[v] = 1;
          for (int v : net.terms[best_t].vertices) in_tree[v] = 1;
          joined[best_t] = true;
          --left;
          done = true;
        }
        if (!done) {
          ok = false;
          failed.push_back(net.name);
          for (size_t t = 0; t < net.terms.size(); ++t)
            if (!joined[t]) { why += "net " + net.name + ": cannot reach " + net.terms[t].what + "\n"; break; }
        }
      }
    }
    if (failed.empty()) return {};
    if (best_failed.empty() || failed.size() < best_failed.size()) { best_failed = failed; best_detail = why; }
  }
  if (detail) *detail = best_detail;
  return best_failed;
}

}  // namespace swarl
