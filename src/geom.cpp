#include "geom.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <map>
#include <numeric>
#include <set>
#include <sstream>
#include <stdexcept>

namespace swarl {

const char* layer_name(L l) {
  switch (l) {
    case L::Activ: return "Activ";
    case L::GatPoly: return "GatPoly";
    case L::Cont: return "Cont";
    case L::Metal1: return "Metal1";
    case L::Metal1_pin: return "Metal1_pin";
    case L::NWell: return "NWell";
    case L::pSD: return "pSD";
    case L::prBoundary: return "prBoundary";
    case L::Metal2: return "Metal2";
    case L::Via1: return "Via1";
    case L::M2Keep: return "M2Keep";
    default: return "?";
  }
}

Box box_c(long cx, long cy, long hw, long hh) { return {cx - hw, cy - hh, cx + hw, cy + hh}; }
long sep_x(const Box& a, const Box& b) { return std::max(0L, std::max(a.x0, b.x0) - std::min(a.x1, b.x1)); }
long sep_y(const Box& a, const Box& b) { return std::max(0L, std::max(a.y0, b.y0) - std::min(a.y1, b.y1)); }
bool touch(const Box& a, const Box& b) { return sep_x(a, b) == 0 && sep_y(a, b) == 0; }
double gap(const Box& a, const Box& b) { return std::hypot(double(sep_x(a, b)), double(sep_y(a, b))); }
bool overlap(const Box& a, const Box& b) {
  return std::min(a.x1, b.x1) > std::max(a.x0, b.x0) && std::min(a.y1, b.y1) > std::max(a.y0, b.y0);
}

bool covered(const Box& r, const std::vector<Box>& cover) {
  if (r.w() <= 0 || r.h() <= 0) return true;
  std::vector<long> xs{r.x0, r.x1}, ys{r.y0, r.y1};
  for (const auto& c : cover) {
    if (c.x0 > r.x0 && c.x0 < r.x1) xs.push_back(c.x0);
    if (c.x1 > r.x0 && c.x1 < r.x1) xs.push_back(c.x1);
    if (c.y0 > r.y0 && c.y0 < r.y1) ys.push_back(c.y0);
    if (c.y1 > r.y0 && c.y1 < r.y1) ys.push_back(c.y1);
  }
  std::sort(xs.begin(), xs.end());
  std::sort(ys.begin(), ys.end());
  for (size_t i = 0; i + 1 < xs.size(); ++i)
    for (size_t j = 0; j + 1 < ys.size(); ++j) {
      if (xs[i] == xs[i + 1] || ys[j] == ys[j + 1]) continue;
      long mx = (xs[i] + xs[i + 1]), my = (ys[j] + ys[j + 1]);  // doubled centre
      bool in = std::any_of(cover.begin(), cover.end(), [&](const Box& c) {
        return 2 * c.x0 <= mx && mx <= 2 * c.x1 && 2 * c.y0 <= my && my <= 2 * c.y1;
      });
      if (!in) return false;
    }
  return true;
}

bool bad_pair(const Box& a, const Box& b, bool same_net, long space, const std::vector<Box>& fill) {
  if (!same_net) return touch(a, b) || gap(a, b) < space;
  if (touch(a, b) || gap(a, b) >= space) return false;
  // The region between the two facing sides (or corners): a notch unless metal fills it.
  Box g{std::min(a.x1, b.x1), std::min(a.y1, b.y1), std::max(a.x0, b.x0), std::max(a.y0, b.y0)};
  if (sep_x(a, b) == 0) { g.x0 = std::max(a.x0, b.x0); g.x1 = std::min(a.x1, b.x1); }
  if (sep_y(a, b) == 0) { g.y0 = std::max(a.y0, b.y0); g.y1 = std::min(a.y1, b.y1); }
  if (g.x0 > g.x1) std::swap(g.x0, g.x1);
  if (g.y0 > g.y1) std::swap(g.y0, g.y1);
  return !covered(g, fill);
}

std::vector<std::vector<int>> components(const std::vector<Box>& b) {
  std::vector<int> parent(b.size());
  std::iota(parent.begin(), parent.end(), 0);
  std::function<int(int)> find = [&](int x) { return parent[x] == x ? x : parent[x] = find(parent[x]); };
  for (size_t i = 0; i < b.size(); ++i)
    for (size_t j = i + 1; j < b.size(); ++j) {
      bool joined = touch(b[i], b[j]) && (std::min(b[i].x1, b[j].x1) > std::max(b[i].x0, b[j].x0) ||
                                          std::min(b[i].y1, b[j].y1) > std::max(b[i].y0, b[j].y0));
      if (joined) parent[find(int(i))] = find(int(j));
    }
  std::map<int, std::vector<int>> g;
  for (size_t i = 0; i < b.size(); ++i) g[find(int(i))].push_back(int(i));
  std::vector<std::vector<int>> out;
  for (auto& [r, v] : g) out.push_back(v);
  return out;
}

double union_area(const std::vector<Box>& bs) {
  std::vector<long> xs, ys;
  for (auto& b : bs) { xs.push_back(b.x0); xs.push_back(b.x1); ys.push_back(b.y0); ys.push_back(b.y1); }
  std::sort(xs.begin(), xs.end()); xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
  std::sort(ys.begin(), ys.end()); ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
  double a = 0;
  for (size_t i = 0; i + 1 < xs.size(); ++i)
    for (size_t j = 0; j + 1 < ys.size(); ++j) {
      long mx = xs[i] + xs[i + 1], my = ys[j] + ys[j + 1];
      for (auto& b : bs)
        if (2 * b.x0 <= mx && mx <= 2 * b.x1 && 2 * b.y0 <= my && my <= 2 * b.y1) {
          a += double(xs[i + 1] - xs[i]) * double(ys[j + 1] - ys[j]);
          break;
        }
    }
  return a;
}

std::vector<Violation> check_layer(const CellGeom& c, L layer, long space, double min_area,
                                   const std::string& rule_space, const std::string& rule_area) {
  std::vector<const Shape*> s;
  for (auto& x : c.shapes) if (x.layer == layer) s.push_back(&x);
  std::vector<Violation> out;
  auto netname = [&](int n) { return n < 0 ? std::string("-") : c.nets[n]; };
  for (size_t i = 0; i < s.size(); ++i)
    for (size_t j = i + 1; j < s.size(); ++j) {
      const Shape &a = *s[i], &b = *s[j];
      bool same = a.net == b.net;
      if (gap(a.b, b.b) >= space) continue;
      std::vector<Box> fill;
      for (auto* x : s) if (x->net == a.net) fill.push_back(x->b);
      if (!bad_pair(a.b, b.b, same, space, fill)) continue;
      Box w{std::min(a.b.x0, b.b.x0), std::min(a.b.y0, b.b.y0), std::max(a.b.x1, b.b.x1), std::max(a.b.y1, b.b.y1)};
      out.push_back({same ? rule_space : (touch(a.b, b.b) ? "short" : rule_space),
                     std::string(layer_name(layer)) + " " + netname(a.net) + " / " + netname(b.net), w});
    }
  // Min area of each connected piece.
  std::vector<Box> all;
  for (auto* x : s) all.push_back(x->b);
  std::map<int, std::vector<Box>> groups;
  for (auto& comp : components(all))
    for (int i : comp) groups[comp[0]].push_back(all[i]);
  for (auto& [root, bs] : groups) {
    double a = union_area(bs);
    if (a < min_area) {
      Box w = bs[0];
      for (auto& b : bs) w = {std::min(w.x0, b.x0), std::min(w.y0, b.y0), std::max(w.x1, b.x1), std::max(w.y1, b.y1)};
      out.push_back({rule_area, std::string(layer_name(layer)) + " piece of net " + netname(s[root]->net) + " has area " +
                                    std::to_string(a / 1e6) + " um2", w});
    }
  }
  return out;
}

std::vector<Violation> check_cont(const CellGeom& c, long size, long space, const std::string& rule_size,
                                  const std::string& rule_space) {
  return check_cut(c, L::Cont, size, space, rule_size, rule_space);
}

std::vector<Violation> check_cut(const CellGeom& c, L cut, long size, long space, const std::string& rule_size,
                                 const std::string& rule_space) {
  std::vector<const Shape*> s;
  for (auto& x : c.shapes) if (x.layer == cut) s.push_back(&x);
  std::vector<Violation> out;
  const std::string ln = layer_name(cut);
  auto netname = [&](int n) { return n < 0 ? std::string("-") : c.nets[n]; };
  for (size_t i = 0; i < s.size(); ++i) {
    const Box& a = s[i]->b;
    if (a.w() != size || a.h() != size) out.push_back({rule_size, ln + " of net " + netname(s[i]->net) + " is not a square of the " + ln + " size", a});
    for (size_t j = i + 1; j < s.size(); ++j) {
      const Box& b = s[j]->b;
      if (a.x0 == b.x0 && a.y0 == b.y0 && a.x1 == b.x1 && a.y1 == b.y1) continue;  // the same cut twice
      if (touch(a, b) || gap(a, b) < space) {
        Box w{std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
        out.push_back({rule_space, ln + " " + netname(s[i]->net) + " / " + netname(s[j]->net), w});
      }
    }
  }
  return out;
}

std::vector<Violation> check_enclosure(const CellGeom& c, L cut, L metal, long side, long endcap,
                                       const std::string& rule) {
  std::vector<Violation> out;
  for (auto& x : c.shapes) {
    if (x.layer != cut) continue;
    std::vector<Box> m;
    for (auto& y : c.shapes)
      if (y.layer == metal && y.net == x.net) m.push_back(y.b);
    const Box& b = x.b;
    Box h{b.x0 - endcap, b.y0 - side, b.x1 + endcap, b.y1 + side};  // end caps left and right
    Box v{b.x0 - side, b.y0 - endcap, b.x1 + side, b.y1 + endcap};  // end caps up and down
    if (!covered(h, m) && !covered(v, m))
      out.push_back({rule, std::string(layer_name(cut)) + " of net " + (x.net < 0 ? std::string("-") : c.nets[x.net]) +
                               " not enclosed by " + layer_name(metal), b});
  }
  return out;
}

std::vector<Violation> quick_check(const CellGeom& c, const Tech& t, bool metal2) {
  auto v = check_layer(c, L::Metal1, t.v("rule.M1_b"), double(t.v("rule.M1_d")), "M1.b", "M1.d");
  auto vp = check_layer(c, L::GatPoly, t.v("rule.Gat_b"), double(t.v("rule.Gat_e")), "Gat.b", "Gat.e");
  v.insert(v.end(), vp.begin(), vp.end());
  auto vc = check_cont(c, t.v("rule.Cnt_a"), t.v("rule.Cnt_b"), "Cnt.a", "Cnt.b");
  v.insert(v.end(), vc.begin(), vc.end());
  if (metal2) {  // Via1 and Metal2 (a cell without them has nothing to check here)
    for (auto& x : check_layer(c, L::Metal2, t.v("rule.M2_b"), double(t.v("rule.M2_d")), "M2.b", "M2.d")) v.push_back(x);
    for (auto& x : check_cut(c, L::Via1, t.v("rule.V1_a"), t.v("rule.V1_b"), "V1.a", "V1.b")) v.push_back(x);
    for (auto& x : check_enclosure(c, L::Via1, L::Metal1, t.v("rule.V1_c"), t.v("rule.V1_c1"), "V1.c/V1.c1")) v.push_back(x);
    for (auto& x : check_enclosure(c, L::Via1, L::Metal2, t.v("rule.M2_c"), t.v("rule.M2_c1"), "M2.c/M2.c1")) v.push_back(x);
    for (auto& s : c.shapes)
      if (s.layer == L::Metal2 && std::min(s.b.w(), s.b.h()) < t.v("rule.M2_a"))
        v.push_back({"M2.a", "Metal2 of net " + c.nets[s.net] + " narrower than M2.a", s.b});
  }
  return v;
}

CellGeom read_geom(const Tech& t, const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot open the geometry file");
  std::map<std::pair<int, int>, L> by_gds;  // every layer write_geom writes (M2Keep never is)
  for (int i = 0; i < int(L::Count); ++i) {
    L l = L(i);
    if (l == L::M2Keep) continue;
    Layer g = t.layer(layer_name(l));
    by_gds[{g.layer, g.datatype}] = l;
  }
  const Layer txt = t.layer("Metal1_txt");
  CellGeom c;
  std::map<std::string, int> net_id;
  std::string line;
  int n = 0;
  bool have_cell = false;
  while (std::getline(in, line)) {
    ++n;
    std::istringstream ss(line);
    std::string w;
    if (!(ss >> w) || w[0] == '#') continue;
    auto bad = [&](const std::string& why) {
      return std::runtime_error(path + ":" + std::to_string(n) + ": " + why + ": " + line);
    };
    if (w == "cell") {
      if (!(ss >> c.name >> c.width >> c.height)) throw bad("bad cell line");
      have_cell = true;
    } else if (w == "transistors") {
      if (!(ss >> c.transistors)) throw bad("bad transistors line");
    } else if (w == "pin") {
      std::string dir, name;
      if (!(ss >> dir >> name) || (dir != "input" && dir != "output")) throw bad("bad pin line");
      (dir == "input" ? c.inputs : c.outputs).push_back(name);
    } else if (w == "rect") {
      int gl = 0, gd = 0;
      Box b;
      std::string net;
      if (!(ss >> gl >> gd >> b.x0 >> b.y0 >> b.x1 >> b.y1 >> net)) throw bad("bad rect line");
      if (b.x1 <= b.x0 || b.y1 <= b.y0) throw bad("empty or inverted rect");
      auto it = by_gds.find({gl, gd});
      if (it == by_gds.end()) throw bad("a layer the engine does not draw");
      int id = -1;
      if (net != "-") {
        auto [j, fresh] = net_id.emplace(net, int(c.nets.size()));
        if (fresh) c.nets.push_back(net);
        id = j->second;
      }
      c.shapes.push_back({it->second, b, id});
    } else if (w == "text") {
      int gl = 0, gd = 0;
      Label l;
      if (!(ss >> gl >> gd >> l.x >> l.y >> l.text) || gl != txt.layer || gd != txt.datatype) throw bad("bad text line");
      c.labels.push_back(l);
    } else {
      throw bad("unknown statement '" + w + "'");
    }
    std::string more;
    if (ss >> more) throw bad("more fields than expected");
  }
  if (!have_cell) throw std::runtime_error(path + ": no cell line");
  return c;
}

void write_geom(const CellGeom& c, const Tech& t, const std::string& path) {
  std::ofstream o(path);
  if (!o) throw std::runtime_error(path + ": cannot write");
  o << "# swarl geometry, nm; written by build/swarl from a stick\n";
  o << "cell " << c.name << " " << c.width << " " << c.height << "\n";
  o << "transistors " << c.transistors << "\n";
  for (auto& i : c.inputs) o << "pin input " << i << "\n";
  for (auto& i : c.outputs) o << "pin output " << i << "\n";
  for (auto& s : c.shapes) {
    Layer l = t.layer(layer_name(s.layer));
    o << "rect " << l.layer << " " << l.datatype << " " << s.b.x0 << " " << s.b.y0 << " " << s.b.x1 << " " << s.b.y1 << " "
      << (s.net < 0 ? std::string("-") : c.nets[s.net]) << "\n";
  }
  Layer lt = t.layer("Metal1_txt");
  for (auto& l : c.labels) o << "text " << lt.layer << " " << lt.datatype << " " << l.x << " " << l.y << " " << l.text << "\n";
}

}  // namespace swarl
