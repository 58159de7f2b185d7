#include "tech.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace swarl {

Tech Tech::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot open tech file");
  Tech t;
  t.path = path;
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    auto h = line.find('#');
    if (h != std::string::npos) line.resize(h);
    std::istringstream ss(line);
    std::string key, val, rest;
    if (!(ss >> key)) continue;
    if (!(ss >> val)) throw std::runtime_error(path + ":" + std::to_string(n) + ": key '" + key + "' has no value");
    std::string more;
    while (ss >> more) val += " " + more;
    if (t.kv_.count(key)) throw std::runtime_error(path + ":" + std::to_string(n) + ": key '" + key + "' given twice");
    t.kv_[key] = val;
  }
  auto bad = t.validate();
  if (!bad.empty()) {
    std::string msg = path + ": the row breaks the rules:";
    for (auto& b : bad) msg += "\n  " + b;
    throw std::runtime_error(msg);
  }
  return t;
}

std::string Tech::s(const std::string& key) const {
  auto it = kv_.find(key);
  if (it == kv_.end()) throw std::runtime_error(path + ": missing key '" + key + "'");
  return it->second;
}

long Tech::v(const std::string& key) const {
  std::string x = s(key);
  try {
    size_t pos = 0;
    long r = std::stol(x, &pos);
    if (pos != x.size()) throw std::invalid_argument(x);
    return r;
  } catch (const std::exception&) {
    throw std::runtime_error(path + ": key '" + key + "' is not a number: " + x);
  }
}

Layer Tech::layer(const std::string& name) const {
  std::istringstream ss(s("layer." + name));
  Layer l;
  if (!(ss >> l.layer >> l.datatype)) throw std::runtime_error(path + ": bad layer." + name);
  return l;
}

std::vector<std::string> Tech::validate() const {
  std::vector<std::string> bad;
  auto need = [&](bool ok, const std::string& what) { if (!ok) bad.push_back(what); };
  long grid = v("rule.grid");
  const long H = v("row.height"), rail2 = v("row.rail_width") / 2;
  const long m1w = v("rule.M1_a"), m1s = v("rule.M1_b"), cnt = v("rule.Cnt_a");
  const long n1 = v("row.lvl_n1"), n2 = v("row.lvl_n2"), g1 = v("row.lvl_g1"), g2 = v("row.lvl_g2");
  const long p1 = v("row.lvl_p1"), p2 = v("row.lvl_p2");
  const long ny0 = v("row.nact_y0"), ny1 = v("row.nact_y1"), py0 = v("row.pact_y0"), py1 = v("row.pact_y1");
  const long pad = cnt + 2 * v("rule.Cnt_d");
  const long gl = v("rule.Gat_a");
  need(H == v("row.tracks") * v("row.track_pitch"), "row.height != tracks x track_pitch");
  need(v("row.rail_width") <= v("rule.M1_e_w"), "rail wider than M1.e width: M1.e would apply");
  need(v("row.rail_width") >= m1w, "rail narrower than M1.a");
  // Metal1 levels: each pair of neighbours at M1.a + M1.b, rails at M1.b
  need(n1 - m1w / 2 - rail2 >= m1s, "lvl_n1 too close to the VSS rail (M1.b)");
  need(n2 - n1 >= m1w + m1s, "lvl_n2 - lvl_n1 < M1.a + M1.b");
  const long vpad = cnt / 2 + v("rule.M1_c1");  // half height of a gate contact's Metal1 (end caps up and down)
  need(g1 - vpad - (n2 + m1w / 2) >= m1s, "gate contact Metal1 at lvl_g1 too close to lvl_n2 (M1.b)");
  need(p1 - m1w / 2 - (g2 + vpad) >= m1s, "gate contact Metal1 at lvl_g2 too close to lvl_p1 (M1.b)");
  need(2 * v("row.half_pitch_contacted") - gl / 2 - v("rule.Gat_b") - pad / 2 >= v("row.pad_offset"),
       "pad_offset puts a gate pad closer than Gat.b to the next gate line");
  need(g2 - g1 >= pad + v("rule.Gat_b"), "GatPoly pads at g1 and g2 closer than Gat.b");
  need(p2 - p1 >= m1w + m1s, "lvl_p2 - lvl_p1 < M1.a + M1.b");
  need(H - rail2 - (p2 + m1w / 2) >= m1s, "lvl_p2 too close to the VDD rail (M1.b)");
  // Contacts inside Activ (Cnt.c), gate contacts away from Activ (Cnt.e), pads from Activ (Gat.d)
  need(n1 - cnt / 2 - ny0 >= v("rule.Cnt_c"), "Cont at lvl_n1 not enclosed by N Activ (Cnt.c)");
  need(ny1 - (n2 + cnt / 2) >= v("rule.Cnt_c"), "Cont at lvl_n2 not enclosed by N Activ (Cnt.c)");
  need(py1 - (p2 + cnt / 2) >= v("rule.Cnt_c"), "Cont at lvl_p2 not enclosed by P Activ (Cnt.c)");
  need(p1 - cnt / 2 - py0 >= v("rule.Cnt_c"), "Cont at lvl_p1 not enclosed by P Activ (Cnt.c)");
  need(g1 - cnt / 2 - ny1 >= v("rule.Cnt_e"), "gate Cont at lvl_g1 too close to N Activ (Cnt.e)");
  need(py0 - (g2 + cnt / 2) >= v("rule.Cnt_e"), "gate Cont at lvl_g2 too close to P Activ (Cnt.e)");
  need(g1 - pad / 2 - ny1 >= v("rule.Gat_d"), "GatPoly pad at g1 too close to N Activ (Gat.d)");
  need(py0 - (g2 + pad / 2) >= v("rule.Gat_d"), "GatPoly pad at g2 too close to P Activ (Gat.d)");
  // Poly end caps and the mirrored neighbour row
  need(2 * (ny0 - v("rule.Gat_c")) >= v("rule.Gat_b"), "N gate end caps of mirrored rows closer than Gat.b");
  need(2 * (H - py1 - v("rule.Gat_c")) >= v("rule.Gat_b"), "P gate end caps of mirrored rows closer than Gat.b");
  // Wells and implants
  const long nw = v("row.nwell_y0");
  need(nw - ny1 >= v("rule.NW_d"), "NWell edge too close to N Activ (NW.d)");
  need(py0 - nw >= v("rule.NW_c"), "NWell does not enclose P Activ (NW.c)");
  need(v("row.nwell_y1") - py1 >= v("rule.NW_c"), "NWell top does not enclose P Activ (NW.c)");
  need(py0 - v("row.psd_y0") >= v("rule.pSD_i"), "pSD does not enclose PFET gates (pSD.i)");
  need(v("row.psd_y1") - py1 >= v("rule.pSD_i"), "pSD top does not enclose PFET gates (pSD.i)");
  need(v("row.psd_y0") - ny1 >= v("rule.pSD_j"), "pSD too close to NFET gates (pSD.j)");
  // Column pitches
  need(v("row.half_pitch_contacted") >= gl / 2 + v("rule.Cnt_f") + cnt / 2, "half_pitch_contacted < Gat.a/2 + Cnt.f + Cnt.a/2");
  need(v("row.half_pitch_uncontacted") * 2 >= gl + v("rule.Gat_b"), "uncontacted gate pitch < Gat.a + Gat.b");
  need(v("row.half_pitch_uncontacted") * 2 >= gl / 2 + v("rule.Gat_b") + pad / 2, "uncontacted pitch leaves no room for a gate pad");
  need(v("row.break_pitch") >= cnt + 2 * v("rule.Cnt_c") + v("rule.Act_b"), "break_pitch < contact Activ + Act.b");
  need(2 * (v("row.edge_margin") - cnt / 2 - v("rule.Cnt_c")) >= v("rule.Act_b"), "edge_margin: Activ of abutted cells closer than Act.b");
  need(v("row.edge_margin") - cnt / 2 - v("rule.Cnt_c") + v("row.psd_x_ext") >= v("rule.pSD_c"), "pSD does not enclose P Activ at the cell edge (pSD.c)");
  need(v("rule.NW_e") - v("row.psd_x_ext") >= v("rule.pSD_d1"), "a neighbour's pSD reaches the tap's NWell tie (pSD.d1)");
  need(v("tap.width") - 2 * v("tap.psd_half") >= v("rule.pSD_b"), "substrate-tie pSD of abutted taps closer than pSD.b");
  // The tap against any neighbour across a shared rail (docs/row.md, tap policy)
  const long sp0 = v("tap.sub_psd_y0"), sah = v("tap.sub_act_h"), band = v("tap.band_y0"), nah = v("tap.nw_act_h");
  need(2 * sp0 >= v("rule.pSD_b"), "substrate-tie pSD of taps facing across VSS closer than pSD.b");
  need(sp0 + ny0 >= v("rule.pSD_j"), "substrate-tie pSD too close to a mirrored row's NFET gates (pSD.j)");
  need(sp0 + ny0 >= v("rule.pSD_d"), "substrate-tie pSD too close to a mirrored row's N Activ (pSD.d)");
  need(sah >= cnt + 2 * v("rule.Cnt_c"), "substrate-tie Activ cannot hold a Cont (Cnt.c)");
  need(2 * v("tap.psd_half") * (sah + 2 * v("rule.pSD_c1")) >= v("rule.pSD_k"), "substrate-tie pSD smaller than pSD.k");
  need(v("row.psd_y1") - band >= v("rule.pSD_a"), "the tap's pSD band under VDD narrower than pSD.a");
  need(nah >= cnt + 2 * v("rule.Cnt_c"), "NWell-tie Activ cannot hold a Cont (Cnt.c)");
  need(band - v("rule.pSD_d1") - nah - v("row.nwell_y0") >= v("rule.NW_e"), "NWell does not enclose the NWell tie (NW.e)");
  need(ny1 - ny0 >= v("rule.Act_a") && py1 - py0 >= v("rule.Act_a"), "Activ narrower than Act.a");
  // Latch-up (docs/row.md, tap policy): logic cells carry no ties, so taps at most tap.pitch apart must
  // leave no Activ farther than LU.a (P+ Activ in NWell to an NWell tie) or LU.b (N+ Activ in PWell to a
  // substrate tie). The farthest point is half a pitch from a tap; counting the whole tap width on top
  // holds whether the pitch is read centre to centre (block/check_def.py) or between the taps' edges
  // (OpenROAD's tapcell -distance), the tie Activ sitting NW.e inside the tap. In doubled nm: no halving.
  const long tp = v("tap.pitch") + 2 * v("tap.width");
  need(tp <= 2 * v("rule.LU_a"), "tap.pitch/2 + tap.width beyond LU.a: P+ Activ farther than LU.a from an NWell tie");
  need(tp <= 2 * v("rule.LU_b"), "tap.pitch/2 + tap.width beyond LU.b: N+ Activ farther than LU.b from a substrate tie");
  // Via1 and Metal2 inside a cell (only for sticks that ask for Metal2): straps on the site's Metal2
  // tracks, a Via1 landing of the kit's Via1 size on a Metal1 level.
  const long v1 = v("rule.V1_a");
  const long m2w = std::max(v("rule.M2_a"), v1 + 2 * v("rule.M2_c"));  // strap width
  need(v("row.site_width") - m2w >= v("rule.M2_b"), "Metal2 straps on neighbouring tracks closer than M2.b");
  need(m2w <= v("rule.M2_e_w"), "Metal2 strap wider than the M2.e width: M2.e would apply");
  need(v1 + 2 * v("rule.V1_c") >= m1w, "Via1 landing narrower than M1.a");
  need(v1 % (2 * grid) == 0, "Via1 half width is off the manufacturing grid");
  for (const char* k : {"rule.V1_c", "rule.V1_c1", "rule.M2_c", "rule.M2_c1"}) need(v(k) % grid == 0, std::string(k) + " is off the grid");
  for (const char* k : {"row.lvl_n1", "row.lvl_n2", "row.lvl_g1", "row.lvl_g2", "row.lvl_p1", "row.lvl_p2",
                        "row.nact_y0", "row.nact_y1", "row.pact_y0", "row.pact_y1", "row.site_width",
                        "row.half_pitch_contacted", "row.half_pitch_uncontacted", "row.break_pitch", "row.edge_margin", "row.pad_offset"})
    need(v(k) % grid == 0, std::string(k) + " is off the manufacturing grid");
  return bad;
}

Via1Sizes via1_sizes(const Tech& t) {
  Via1Sizes v;
  v.cut = t.v("rule.V1_a") / 2;
  v.m1_long = v.cut + t.v("rule.V1_c1");
  v.m1_short = v.cut + t.v("rule.V1_c");
  v.m2_long = v.cut + t.v("rule.M2_c1");
  v.m2_short = v.cut + t.v("rule.M2_c");
  v.wire_half = std::max(t.v("rule.M2_a") / 2, v.m2_short);
  return v;
}

}  // namespace swarl
