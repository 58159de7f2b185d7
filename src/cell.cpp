#include "cell.hpp"

#include <algorithm>
#include <iostream>
#include <map>
#include <set>

#include "pinstub.hpp"
#include "router.hpp"

namespace swarl {

namespace {

struct Nets {
  std::vector<std::string> names;
  std::map<std::string, int> id;
  int get(const std::string& n) {
    auto it = id.find(n);
    if (it != id.end()) return it->second;
    names.push_back(n);
    return id[n] = int(names.size()) - 1;
  }
};

long round_up(long v, long q) { return (v + q - 1) / q * q; }

// Column placement shared by build_cell and check_connectivity.
struct Placement {
  std::map<std::string, int> nterm;  // terminals per net: a diffusion node (joined slots count once) or a gate piece
  std::vector<long> x;               // x of every stick column
  bool routed(const Stick& st, const std::string& n) const {
    auto it = nterm.find(n);
    return st.is_rail(n) || st.is_pin(n) || (it != nterm.end() && it->second >= 2);
  }
};

Placement place(const Stick& st, const Tech& t) {
  Placement pl;
  const size_t NC = st.cols.size();
  for (size_t i = 0; i < NC; ++i) {
    const Column& c = st.cols[i];
    if (c.gate) {
      pl.nterm[c.p.text]++;
      if (c.n.text != c.p.text) pl.nterm[c.n.text]++;
      continue;
    }
    if (!(i > 0 && st.cols[i - 1].sep_p == '=')) pl.nterm[c.p.text]++;
    if (!(i > 0 && st.cols[i - 1].sep_n == '=')) pl.nterm[c.n.text]++;
  }
  pl.x.assign(NC, 0);
  if (NC == 0) return pl;
  pl.x[0] = t.v("row.edge_margin");
  for (size_t i = 1; i < NC; ++i) {
    const Column &a = st.cols[i - 1], &b = st.cols[i];
    long step;
    if (!a.gate && !b.gate) step = t.v("row.break_pitch");
    else {
      const Column& d = a.gate ? b : a;
      step = (pl.routed(st, d.p.text) || pl.routed(st, d.n.text)) ? t.v("row.half_pitch_contacted")
                                                                   : t.v("row.half_pitch_uncontacted");
    }
    pl.x[i] = pl.x[i - 1] + step;
  }
  return pl;
}

void frame(CellGeom& c, const Tech& t, bool wells) {
  const long H = t.v("row.height"), W = c.width, r = t.v("row.rail_width") / 2;
  int vss = -1, vdd = -1;
  for (size_t i = 0; i < c.nets.size(); ++i) {
    if (c.nets[i] == "VSS") vss = int(i);
    if (c.nets[i] == "VDD") vdd = int(i);
  }
  if (vss < 0) { c.nets.push_back("VSS"); vss = int(c.nets.size()) - 1; }
  if (vdd < 0) { c.nets.push_back("VDD"); vdd = int(c.nets.size()) - 1; }
  c.shapes.push_back({L::Metal1, {0, -r, W, r}, vss});
  c.shapes.push_back({L::Metal1, {0, H - r, W, H + r}, vdd});
  c.shapes.push_back({L::Metal1_pin, {0, -r, W, r}, vss});
  c.shapes.push_back({L::Metal1_pin, {0, H - r, W, H + r}, vdd});
  c.labels.push_back({"VSS", W / 2, 0});
  c.labels.push_back({"VDD", W / 2, H});
  c.shapes.push_back({L::NWell, {0, t.v("row.nwell_y0"), W, t.v("row.nwell_y1")}, -1});
  const long px = t.v("row.psd_x_ext");
  if (wells) c.shapes.push_back({L::pSD, {-px, t.v("row.psd_y0"), W + px, t.v("row.psd_y1")}, -1});
  c.shapes.push_back({L::prBoundary, {0, 0, W, H}, -1});
}

// Tap cell: a substrate tie above VSS and an NWell tie below VDD, nothing else. It must stand beside,
// above or below any cell at any offset (OpenROAD's tapcell checkerboard), so its implants keep to
// what a logic cell presents across a shared rail: the substrate tie's pSD starts tap.sub_psd_y0 above
// the VSS rail (pSD.b to a facing tap, pSD.j to a mirrored row's NFET gates), and the row's pSD band
// under VDD runs on across the tap from tap.band_y0 (so no pSD neck forms beside it), with the NWell
// tie below it.
CellGeom build_tap(const Stick& st, const Tech& t) {
  CellGeom c;
  c.name = st.name;
  c.width = t.v("tap.width");
  c.height = t.v("row.height");
  frame(c, t, false);
  const long W = c.width, H = c.height, cnt = t.v("rule.Cnt_a") / 2, ec = t.v("rule.M1_c1");
  const long ax0 = t.v("rule.NW_e"), ax1 = W - t.v("rule.NW_e");  // NWell edge at the row end is the cell edge
  int vss = 0, vdd = 0;
  for (size_t i = 0; i < c.nets.size(); ++i) (c.nets[i] == "VSS" ? vss : vdd) = int(i);
  const long cx = W / 2;
  // substrate tie (P+ in the substrate): its pSD from tap.sub_psd_y0, Activ pSD.c1 inside it
  const long s0 = t.v("tap.sub_psd_y0") + t.v("rule.pSD_c1"), s1 = s0 + t.v("tap.sub_act_h");
  const long band = t.v("tap.band_y0");
  // NWell tie (N+ in the NWell): its top pSD.d1 below the band
  const long n1 = band - t.v("rule.pSD_d1"), n0 = n1 - t.v("tap.nw_act_h");
  for (int top = 0; top < 2; ++top) {
    const Box act = top ? Box{ax0, n0, ax1, n1} : Box{ax0, s0, ax1, s1};
    const long cy = (act.y0 + act.y1) / 2;
    const int net = top ? vdd : vss;
    c.shapes.push_back({L::Activ, act, net});
    c.shapes.push_back({L::Cont, box_c(cx, cy, cnt, cnt), net});
    // Metal1 from the Cont to its rail
    c.shapes.push_back({L::Metal1, top ? Box{cx - cnt - ec, cy - cnt - ec, cx + cnt + ec, H}
                                       : Box{cx - cnt - ec, 0, cx + cnt + ec, cy + cnt + ec}, net});
  }
  const long e = t.v("rule.pSD_c1"), hx = t.v("tap.psd_half"), px = t.v("row.psd_x_ext");
  c.shapes.push_back({L::pSD, {cx - hx, s0 - e, cx + hx, s1 + e}, -1});
  c.shapes.push_back({L::pSD, {-px, band, W + px, t.v("row.psd_y1")}, -1});
  return c;
}

}  // namespace

namespace {

// A logic cell from its stick, `extra_sites` sites wider than its columns need; `short_pins` gets
// the pins that reach fewer than two Metal2 tracks.
CellGeom build_logic(const Stick& st, const Tech& t, const std::string& debug_geo, int rounds, int extra_sites,
                     std::vector<std::string>& short_pins);

}  // namespace

CellGeom build_cell(const Stick& st, const Tech& t, const std::string& debug_geo, int rounds) {
  if (st.special == "tap") return build_tap(st, t);
  if (st.special == "fill") {
    CellGeom c;
    c.name = st.name;
    c.width = st.fill_sites * t.v("row.site_width");
    c.height = t.v("row.height");
    // Fill carries the row's pSD band: two logic cells meeting corner to corner across a rail
    // with fill beside them would otherwise leave a pSD pinch narrower than pSD.a.
    frame(c, t, true);
    return c;
  }
  // Pin access (issue 3): when a pin cannot reach two Metal2 tracks in the width its columns need,
  // the cell gets one more site if that lets every pin reach two (the last resort: reports/area.md).
  std::vector<std::string> short_pins;
  CellGeom c;
  bool routed = true;
  std::string first_error;
  try {
    c = build_logic(st, t, debug_geo, rounds, 0, short_pins);
  } catch (const ConnectivityError&) {
    throw;
  } catch (const RouteError& e) {
    routed = false;
    first_error = e.what();
  }
  if (!routed || !short_pins.empty()) {
    std::vector<std::string> wide_short;
    try {
      CellGeom w = build_logic(st, t, "", rounds, 1, wide_short);
      if (wide_short.empty()) return w;
    } catch (const ConnectivityError&) {
      throw;
    } catch (const RouteError&) {
    }
  }
  if (!routed) throw RouteError(first_error);
  return c;
}

namespace {

CellGeom build_logic(const Stick& st, const Tech& t, const std::string& debug_geo, int rounds, int extra_sites,
                     std::vector<std::string>& short_pins) {
  const size_t NC = st.cols.size();
  Nets nets;
  nets.get("VSS");
  nets.get("VDD");
  for (auto& p : st.inputs) nets.get(p);
  for (auto& p : st.outputs) nets.get(p);
  const Placement pl = place(st, t);
  auto routed = [&](const std::string& n) { return pl.routed(st, n); };
  const std::vector<long>& x = pl.x;
  CellGeom c;
  c.name = st.name;
  c.height = t.v("row.height");
  c.width = round_up(x[NC - 1] + t.v("row.edge_margin"), t.v("row.site_width")) + extra_sites * t.v("row.site_width");
  c.inputs = st.inputs;
  c.outputs = st.outputs;
  const long cnt = t.v("rule.Cnt_a") / 2, cc = t.v("rule.Cnt_c");
  // Activ islands per row.
  const long ny0 = t.v("row.nact_y0"), ny1 = t.v("row.nact_y1"), py0 = t.v("row.pact_y0"), py1 = t.v("row.pact_y1");
  for (int r = 0; r < 2; ++r) {
    size_t s = 0;
    for (size_t i = 0; i < NC; ++i) {
      char sep = r ? st.cols[i].sep_n : st.cols[i].sep_p;
      if (i + 1 == NC || sep == '|') {
        c.shapes.push_back({L::Activ, {x[s] - cnt - cc, r ? ny0 : py0, x[i] + cnt + cc, r ? ny1 : py1}, -1});
        s = i + 1;
      }
    }
  }
  // Gate lines.
  const long gl = t.v("rule.Gat_a") / 2, gc = t.v("rule.Gat_c"), pad = cnt + t.v("rule.Cnt_d");
  const long g1 = t.v("row.lvl_g1"), g2 = t.v("row.lvl_g2");
  std::vector<Shape> gates;
  for (size_t i = 0; i < NC; ++i) {
    const Column& col = st.cols[i];
    if (!col.gate) continue;
    if (col.p.text == col.n.text) {
      gates.push_back({L::GatPoly, {x[i] - gl, ny0 - gc, x[i] + gl, py1 + gc}, nets.get(col.p.text)});
      c.transistors += 2;
    } else {
      gates.push_back({L::GatPoly, {x[i] - gl, ny0 - gc, x[i] + gl, g1 + pad}, nets.get(col.n.text)});
      gates.push_back({L::GatPoly, {x[i] - gl, g2 - pad, x[i] + gl, py1 + gc}, nets.get(col.p.text)});
      c.transistors += 2;
    }
  }
  // Routing grid.
  // Routing columns: every stick column, a column pad_offset either side of each gate (where its
  // contact may sit beside the line), and every Metal2 track over the cell (where a Via1 may land).
  GridSpec gs;
  const long site = t.v("row.site_width");
  std::map<long, int> kind;  // x -> 0 plain, 1 track
  for (size_t i = 0; i < NC; ++i) {
    kind[x[i]] |= 0;
    if (st.cols[i].gate) {
      kind[x[i] - t.v("row.pad_offset")] |= 0;
      kind[x[i] + t.v("row.pad_offset")] |= 0;
    }
  }
  for (long tx = site; tx < c.width; tx += site) kind[tx] |= 1;
  std::map<long, int> colof;
  for (auto& [cx, k] : kind) {
    colof[cx] = int(gs.col_x.size());
    gs.col_x.push_back(cx);
    gs.col_is_track.push_back(k == 1);
  }
  std::vector<int> gcol(NC);  // stick column -> routing column
  for (size_t i = 0; i < NC; ++i) gcol[i] = colof[x[i]];
  gs.lvl_y = {t.v("row.lvl_n1"), t.v("row.lvl_n2"), g1, g2, t.v("row.lvl_p1"), t.v("row.lvl_p2")};
  gs.vss_y = 0;
  gs.vdd_y = c.height;
  gs.rail_half = t.v("row.rail_width") / 2;
  gs.m1_half = t.v("rule.M1_a") / 2;
  gs.cont_half = cnt;
  gs.m1_endcap = t.v("rule.M1_c1");
  gs.pad_half = pad;
  gs.m1_space = t.v("rule.M1_b");
  gs.poly_space = t.v("rule.Gat_b");
  gs.cont_space = t.v("rule.Cnt_b");
  gs.poly_levels = {2, 3};
  // A Via1's Metal1 landing: the kit's Via1_XX (end caps V1.c1 left and right, V1.c above and below).
  const Via1Sizes v1 = via1_sizes(t);
  gs.via_hx = v1.m1_long;
  gs.via_hy = v1.m1_short;
  if (!st.metal2.empty()) {
    // Metal2 inside the cell: vertical straps on the site's Metal2 tracks (the cell's inner tracks:
    // a strap on the cell edge would meet the neighbour's). A strap is M2.a wide (and encloses its
    // Via1 by M2.c), ends M2.c1 past its last Via1, and stays M2.b clear of a rail-wide Metal2 pad
    // on either rail (where the block's power vias come down), so a Via1 sits only on the levels
    // between (n2 .. p1 on this row).
    gs.metal2 = true;
    gs.via1_half = v1.cut;
    gs.m2_half = v1.wire_half;
    gs.m2_endcap = v1.m2_long;
    gs.m2_space = t.v("rule.M2_b");
    gs.via1_space = t.v("rule.V1_b");
    gs.m2_min_area = double(t.v("rule.M2_d"));
    const long lo = gs.rail_half + gs.m2_space, hi = c.height - gs.rail_half - gs.m2_space;
    // The Via1 that serves a level sits on the level's Metal1 line, moved up or down (its Metal1 pad
    // still overlaps the line) until the pad keeps M1.b from the gate contacts (Metal1 with end caps)
    // of the GatPoly contact levels above and below it; the Metal2 lines of neighbouring levels then
    // keep M2.b from each other.
    const long gate_hy = gs.cont_half + gs.m1_endcap, step = t.v("rule.grid");
    gs.m2_y = gs.lvl_y;
    for (int l = 0; l < int(gs.lvl_y.size()); ++l)
      for (int p : gs.poly_levels) {
        const long d = gate_hy + gs.m1_space + gs.via_hy;
        if (gs.lvl_y[p] < gs.lvl_y[l]) gs.m2_y[l] = std::max(gs.m2_y[l], round_up(gs.lvl_y[p] + d, step));
        if (gs.lvl_y[p] > gs.lvl_y[l]) gs.m2_y[l] = std::min(gs.m2_y[l], (gs.lvl_y[p] - d) / step * step);
      }
    for (int l = 0; l < int(gs.lvl_y.size()); ++l) {
      if (std::abs(gs.m2_y[l] - gs.lvl_y[l]) >= gs.m1_half + gs.via_hy) continue;  // the pad would not reach the line
      if (gs.m2_y[l] - gs.m2_endcap < lo || gs.m2_y[l] + gs.m2_endcap > hi) continue;
      if (!gs.m2_levels.empty() && gs.m2_y[l] - gs.m2_y[gs.m2_levels.back()] < 2 * gs.m2_half + gs.m2_space) continue;
      gs.m2_levels.push_back(l);
    }
    // Metal2 nodes on every routing column whose Metal2 (M2.a wide, or a Via1 pad M2.c1 past the via)
    // keeps half of M2.b from the cell's left and right edges (a neighbour's Metal2 keeps the other half).
    const long m2_edge = gs.m2_endcap + (gs.m2_space + 1) / 2;
    for (long cx : gs.col_x) gs.col_m2.push_back(cx >= m2_edge && cx <= c.width - m2_edge);
    // A pin's landing track is kept free of the cell's Metal2 from the landing up to the cell's top,
    // or down to its bottom (the router picks).
    gs.m2_keep_y0 = -gs.rail_half;
    gs.m2_keep_y1 = c.height + gs.rail_half;
  }
  Router R(gs);
  for (auto& g : gates) R.add_fixed(g);
  R.add_fixed({L::Metal1, {0, -gs.rail_half, c.width, gs.rail_half}, nets.get("VSS")});
  R.add_fixed({L::Metal1, {0, c.height - gs.rail_half, c.width, c.height + gs.rail_half}, nets.get("VDD")});
  // Terminals.
  std::map<int, RouteNet> rn;
  auto term = [&](const std::string& net, Terminal tm) {
    int id = nets.get(net);
    rn[id].name = net;
    rn[id].id = id;
    rn[id].terms.push_back(tm);
  };
  term("VSS", {{R.rail(false)}, "the VSS rail"});
  term("VDD", {{R.rail(true)}, "the VDD rail"});
  // The terminal of each diffusion slot (row r, column i) -> its index in rn[net].terms, so that a
  // slot joined to the previous one by '=' extends that slot's terminal, not the net's last one
  // (which may be the other row's diffusion in the same column: P and N are not joined there).
  std::map<std::pair<int, size_t>, size_t> slot_term;
  for (size_t i = 0; i < NC; ++i) {
    const Column& col = st.cols[i];
    const std::string where = " at column " + std::to_string(i + 1);
    if (col.gate) {
      const int gc = gcol[i];
      if (col.p.text == col.n.text) term(col.p.text, {{R.poly(gc, 2), R.poly(gc, 3)}, "gate " + col.p.text + where});
      else {
        term(col.n.text, {{R.poly(gc, 2)}, "N gate " + col.n.text + where});
        term(col.p.text, {{R.poly(gc, 3)}, "P gate " + col.p.text + where});
      }
      continue;
    }
    for (int r = 0; r < 2; ++r) {
      const std::string& net = r ? col.n.text : col.p.text;
      if (!routed(net)) continue;
      int id = nets.get(net);
      const int gc = gcol[i];
      std::vector<int> acc = r ? std::vector<int>{R.m1(gc, 0), R.m1(gc, 1)} : std::vector<int>{R.m1(gc, 4), R.m1(gc, 5)};
      for (int v : acc) R.set_diff_access(v, id);
      bool joined_prev = i > 0 && (r ? st.cols[i - 1].sep_n : st.cols[i - 1].sep_p) == '=';
      if (joined_prev) {  // same diffusion as the previous slot of this row: extend its terminal
        const size_t k = slot_term.at({r, i - 1});
        auto& prev = rn[id].terms[k];
        prev.vertices.insert(prev.vertices.end(), acc.begin(), acc.end());
        slot_term[{r, i}] = k;
      } else {
        term(net, {acc, std::string(r ? "N" : "P") + " diffusion " + net + where});
        slot_term[{r, i}] = rn[id].terms.size() - 1;
      }
    }
  }
  std::vector<RouteNet> order;
  for (auto& [id, n] : rn) {
    // Every pin needs Via1 landings on two different Metal2 tracks (even and odd, so never the same one).
    if (st.is_pin(n.name)) {
      Terminal even{{}, "a Via1 landing on an even Metal2 track for pin " + n.name, false};
      Terminal odd{{}, "a Via1 landing on an odd Metal2 track for pin " + n.name, false};
      int k = 0;
      for (size_t gc = 0; gc < gs.col_x.size(); ++gc) {
        if (!gs.col_is_track[gc]) continue;
        for (int l = 0; l < int(gs.lvl_y.size()); ++l) (k % 2 ? odd : even).vertices.push_back(R.landing(int(gc), l));
        ++k;
      }
      if (!even.vertices.empty()) n.terms.push_back(even);
      if (!odd.vertices.empty()) n.terms.push_back(odd);
    }
    n.metal2 = st.uses_metal2(n.name);
    if (n.terms.size() > 1) order.push_back(n);
  }
  std::stable_sort(order.begin(), order.end(), [](const RouteNet& a, const RouteNet& b) { return a.terms.size() > b.terms.size(); });
  const std::vector<RouteNet> order0 = order;  // every pin with two landings
  R.set_min_area(double(t.v("rule.M1_d")));
  std::string detail;
  auto failed = R.route(order, rounds, &detail);
  // Too tight for two Metal2 tracks per pin: settle for one landing (any track) on the pins that
  // failed, keeping two on the others; then, if that fails too, on every pin.  add_pin_stubs
  // below looks for the second track of a relaxed pin after routing.
  auto relax = [](RouteNet& n) {
    auto& tm = n.terms;
    size_t k = tm.size();
    while (k > 0 && !tm[k - 1].joined) --k;
    if (tm.size() - k != 2) return false;
    tm[k].vertices.insert(tm[k].vertices.end(), tm[k + 1].vertices.begin(), tm[k + 1].vertices.end());
    tm[k].what = "a Via1 landing on a Metal2 track for pin " + n.name;
    tm.pop_back();
    return true;
  };
  const bool relaxed = !failed.empty();
  if (!failed.empty()) {
    bool some = false;
    for (auto& n : order)
      if (std::find(failed.begin(), failed.end(), n.name) != failed.end()) some = relax(n) || some;
    if (some) failed = R.route(order, rounds, &detail);
  }
  if (!failed.empty()) {
    for (auto& n : order) relax(n);
    failed = R.route(order, 2 * rounds, &detail);
  }
  auto dump = [&] {  // the best partial result, for a picture of what went wrong
    if (debug_geo.empty()) return;
    CellGeom d = c;
    d.nets = nets.names;
    for (auto& g : gates) d.shapes.push_back(g);
    for (auto& s : R.shapes()) d.shapes.push_back(s);
    frame(d, t, true);
    write_geom(d, t, debug_geo);
  };
  if (!failed.empty()) {
    dump();
    std::string msg = st.file + ": cannot route cell " + st.name + ": unroutable net(s):";
    for (auto& f : failed) msg += " " + f;
    throw RouteError(msg + "\n" + detail + "  hint: reorder the columns so that nets which must cross meet at a shared gate, or add a break");
  }
  // The cell from the router's present result, with its pins and their stubs.
  const CellGeom base = c;  // Activ and the cell's size: everything but the routing
  auto assemble = [&](std::vector<std::string>& shorts) {
    CellGeom g = base;
    g.nets = nets.names;
    for (auto& s : gates) g.shapes.push_back(s);
    for (auto& s : R.shapes()) g.shapes.push_back(s);
    frame(g, t, true);
    // Pins: every Metal1 shape of a pin net is pin shape; the label sits on the first node shape.
    std::vector<Shape> pins;
    for (const std::string& pn : [&] { auto v = st.inputs; v.insert(v.end(), st.outputs.begin(), st.outputs.end()); return v; }()) {
      int id = nets.get(pn);
      const Shape* lab = nullptr;
      for (auto& s : g.shapes)
        if (s.layer == L::Metal1 && s.net == id) {
          pins.push_back({L::Metal1_pin, s.b, id});
          if (!lab || (s.b.w() * s.b.h() > lab->b.w() * lab->b.h())) lab = &s;
        }
      if (!lab) throw RouteError(st.file + ": pin " + pn + " has no Metal1 (it has a single terminal?)");
      g.labels.push_back({pn, (lab->b.x0 + lab->b.x1) / 2, (lab->b.y0 + lab->b.y1) / 2});
    }
    for (auto& p : pins) g.shapes.push_back(p);
    // Pin access: Metal1 stubs towards a second Metal2 track where the routing left a pin one.
    shorts = add_pin_stubs(g, t, 2);
    return g;
  };
  c = assemble(short_pins);
  if (!short_pins.empty() && relaxed) {
    // Some pin is still short after relaxing: route again keeping two landings on exactly those
    // pins (every other pin relaxed) and keep that result if fewer pins end up short.
    std::vector<RouteNet> again = order0;
    for (auto& n : again)
      if (std::find(short_pins.begin(), short_pins.end(), n.name) == short_pins.end()) relax(n);
    if (R.route(again, 2 * rounds, &detail).empty()) {
      std::vector<std::string> s2;
      CellGeom c2 = assemble(s2);
      if (s2.size() < short_pins.size()) { c = c2; short_pins = s2; }
    }
  }
  for (auto& m : st.metal2) {
    bool used = std::any_of(c.shapes.begin(), c.shapes.end(), [&](const Shape& s) { return s.layer == L::Via1 && c.nets[s.net] == m.text; });
    if (!used) std::cerr << st.file << ":" << m.line << ":" << m.col << ": note: net " << m.text << " may use Metal2 but routes without it\n";
  }
  // Self-check: the geometry must connect every net exactly as the stick does.
  auto problems = check_connectivity(st, t, c);
  if (!problems.empty()) {
    if (!debug_geo.empty()) write_geom(c, t, debug_geo);
    std::string msg = st.file + ": engine error in cell " + st.name + ": the routed geometry does not connect the stick's nets:";
    for (auto& p : problems) msg += "\n  " + p;
    throw ConnectivityError(msg);
  }
  return c;
}

}  // namespace

std::vector<std::string> check_connectivity(const Stick& st, const Tech& t, const CellGeom& c) {
  std::vector<std::string> out;
  if (!st.special.empty() || st.cols.empty()) return out;
  const Placement pl = place(st, t);
  const size_t NC = st.cols.size();
  const long cnt = t.v("rule.Cnt_a") / 2, cc = t.v("rule.Cnt_c"), gl = t.v("rule.Gat_a") / 2;
  const long ny0 = t.v("row.nact_y0"), ny1 = t.v("row.nact_y1"), py0 = t.v("row.pact_y0"), py1 = t.v("row.pact_y1");
  // Nodes that must be connected: diffusion nodes (slots joined by '=' are one node, bounded by
  // the gates or the Activ ends beside them), gate lines (at the channel) and the rails.
  enum Kind { Diff, Gate, M1 };
  struct Probe { Box b; Kind k; std::string net, what; };
  std::vector<Probe> probes;
  for (int r = 0; r < 2; ++r) {
    const long y0 = r ? ny0 : py0, y1 = r ? ny1 : py1;
    for (size_t i = 0; i < NC; ++i) {
      if (st.cols[i].gate) continue;
      if (i > 0 && (r ? st.cols[i - 1].sep_n : st.cols[i - 1].sep_p) == '=') continue;  // part of the node before
      size_t j = i;
      while ((r ? st.cols[j].sep_n : st.cols[j].sep_p) == '=') ++j;
      const std::string& net = r ? st.cols[i].n.text : st.cols[i].p.text;
      if (!pl.routed(st, net)) continue;  // an uncontacted series node
      long x0 = (i > 0 && st.cols[i - 1].gate) ? pl.x[i - 1] + gl : pl.x[i] - cnt - cc;
      long x1 = (j + 1 < NC && st.cols[j + 1].gate) ? pl.x[j + 1] - gl : pl.x[j] + cnt + cc;
      probes.push_back({{x0, y0, x1, y1}, Diff, net, std::string(r ? "N" : "P") + " diffusion at column " + std::to_string(i + 1)});
    }
  }
  for (size_t i = 0; i < NC; ++i) {
    const Column& col = st.cols[i];
    if (!col.gate) continue;
    const std::string where = " at column " + std::to_string(i + 1);
    if (col.p.text == col.n.text) {
      probes.push_back({{pl.x[i] - gl, ny0, pl.x[i] + gl, py1}, Gate, col.p.text, "gate" + where});
    } else {
      probes.push_back({{pl.x[i] - gl, ny0, pl.x[i] + gl, ny1}, Gate, col.n.text, "N gate" + where});
      probes.push_back({{pl.x[i] - gl, py0, pl.x[i] + gl, py1}, Gate, col.p.text, "P gate" + where});
    }
  }
  const long rh = t.v("row.rail_width") / 2;
  probes.push_back({{0, -rh, c.width, rh}, M1, "VSS", "the VSS rail"});
  probes.push_back({{0, c.height - rh, c.width, c.height + rh}, M1, "VDD", "the VDD rail"});
  // Union-find over the conducting shapes (nets written on them are not trusted) and the probes.
  std::vector<const Shape*> sh;
  for (auto& s : c.shapes)
    if (s.layer == L::Metal1 || s.layer == L::GatPoly || s.layer == L::Cont || s.layer == L::Metal2 || s.layer == L::Via1) sh.push_back(&s);
  const size_t NS = sh.size(), N = NS + probes.size();
  std::vector<size_t> parent(N);
  for (size_t i = 0; i < N; ++i) parent[i] = i;
  auto find = [&](size_t a) {
    while (parent[a] != a) a = parent[a] = parent[parent[a]];
    return a;
  };
  auto unite = [&](size_t a, size_t b) { parent[find(a)] = find(b); };
  auto joins = [](const Box& a, const Box& b) {  // overlap, or an edge shared over a positive length
    return touch(a, b) && (std::min(a.x1, b.x1) > std::max(a.x0, b.x0) || std::min(a.y1, b.y1) > std::max(a.y0, b.y0));
  };
  for (size_t i = 0; i < NS; ++i)
    for (size_t j = i + 1; j < NS; ++j) {
      const L a = sh[i]->layer, b = sh[j]->layer;
      // a cut joins the two layers it lies in (Cont: Metal1 and GatPoly; Via1: Metal1 and Metal2); metal
      // layers meet only through a cut; two cuts never join
      auto cut_joins = [](L cut, L m) {
        return (cut == L::Cont && (m == L::Metal1 || m == L::GatPoly)) || (cut == L::Via1 && (m == L::Metal1 || m == L::Metal2));
      };
      bool ok;
      if (a == b) {
        if (a == L::Cont || a == L::Via1) continue;
        ok = joins(sh[i]->b, sh[j]->b);
      } else if (cut_joins(a, b) || cut_joins(b, a)) {
        ok = overlap(sh[i]->b, sh[j]->b);
      } else {
        continue;
      }
      if (ok) unite(i, j);
    }
  for (size_t p = 0; p < probes.size(); ++p)
    for (size_t i = 0; i < NS; ++i) {
      const L l = sh[i]->layer;
      bool ok = probes[p].k == Diff ? (l == L::Cont && overlap(sh[i]->b, probes[p].b))
              : probes[p].k == Gate ? (l == L::GatPoly && overlap(sh[i]->b, probes[p].b))
                                    : (l == L::Metal1 && overlap(sh[i]->b, probes[p].b));
      if (ok) unite(NS + p, i);
    }
  std::map<std::string, std::vector<size_t>> by_net;
  for (size_t p = 0; p < probes.size(); ++p) by_net[probes[p].net].push_back(p);
  for (auto& [net, ps] : by_net) {
    for (size_t q : ps)
      if (find(NS + q) != find(NS + ps[0]))
        out.push_back("open net " + net + ": " + probes[q].what + " is not connected to " + probes[ps[0]].what);
    bool has_m1 = false;
    for (size_t i = 0; i < NS && !has_m1; ++i)
      if (sh[i]->layer == L::Metal1)
        for (size_t q : ps) has_m1 = has_m1 || find(i) == find(NS + q);
    if (st.is_pin(net) && !has_m1) out.push_back("pin " + net + " has no Metal1");
  }
  std::map<size_t, std::string> comp_net;
  for (size_t p = 0; p < probes.size(); ++p) {
    auto [it, fresh] = comp_net.emplace(find(NS + p), probes[p].net);
    if (!fresh && it->second != probes[p].net)
      out.push_back("short between nets " + it->second + " and " + probes[p].net + " (at " + probes[p].what + ")");
  }
  return out;
}

}  // namespace swarl

namespace swarl {

CellGeom stick_view(const Stick& st, const Tech& t) {
  // A symbolic drawing: one grid step per stick column, the rows as Activ bands,
  // gates as GatPoly lines (split where P and N differ), names as text.
  CellGeom c;
  c.name = st.name + "_stick";
  const long step = 600, H = t.v("row.height");
  const long ny0 = 600, ny1 = 1000, py0 = 1940, py1 = 2340;
  size_t n = st.cols.size();
  c.height = H;
  long x = step;
  std::vector<long> xs;
  for (size_t i = 0; i < n; ++i) {
    xs.push_back(x);
    x += step;
  }
  c.width = xs.back() + step;
  for (int r = 0; r < 2; ++r) {
    size_t s = 0;
    for (size_t i = 0; i < n; ++i) {
      char sep = r ? st.cols[i].sep_n : st.cols[i].sep_p;
      if (i + 1 == n || sep == '|') {
        c.shapes.push_back({L::Activ, {xs[s] - step / 3, r ? ny0 : py0, xs[i] + step / 3, r ? ny1 : py1}, -1});
        if (!r) c.shapes.push_back({L::pSD, {xs[s] - step / 2, py0 - 150, xs[i] + step / 2, py1 + 150}, -1});
        s = i + 1;
      }
    }
  }
  for (size_t i = 0; i < n; ++i) {
    const Column& col = st.cols[i];
    if (col.gate) {
      if (col.p.text == col.n.text) c.shapes.push_back({L::GatPoly, {xs[i] - 40, ny0 - 250, xs[i] + 40, py1 + 250}, -1});
      else {
        c.shapes.push_back({L::GatPoly, {xs[i] - 40, ny0 - 250, xs[i] + 40, 1350}, -1});
        c.shapes.push_back({L::GatPoly, {xs[i] - 40, 1590, xs[i] + 40, py1 + 250}, -1});
      }
      c.labels.push_back({col.p.text, xs[i], py1 + 420});
      c.labels.push_back({col.n.text, xs[i], ny0 - 420});
    } else {
      c.labels.push_back({col.p.text, xs[i], (py0 + py1) / 2});
      c.labels.push_back({col.n.text, xs[i], (ny0 + ny1) / 2});
    }
  }
  c.shapes.push_back({L::prBoundary, {0, 0, c.width, H}, -1});
  return c;
}

}  // namespace swarl
