// swarl: stick -> layout geometry.  Usage: swarl --tech T.tech STICK -o OUT.geo [--check]
#include <algorithm>
#include <cstdlib>
#include <cstring>
#include <iostream>

#include "cell.hpp"

using namespace swarl;

static int usage() {
  std::cerr << "usage: swarl --tech FILE.tech STICK.stick -o OUT.geo [--stick-view VIEW.geo] [--debug] [--rounds N]\n"
               "       --debug: when the cell does not route, OUT.geo gets the best partial routing\n"
               "       --rounds N: router rounds (default 150; the one-track fallback gets 2N); fewer to screen sticks fast\n"
               "       swarl --tech FILE.tech --check-tech\n";
  return 2;
}

int main(int argc, char** argv) {
  std::string tech, stick, out, view;
  bool check_tech = false, debug = false;
  int rounds = 150;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--tech" && i + 1 < argc) tech = argv[++i];
    else if (a == "-o" && i + 1 < argc) out = argv[++i];
    else if (a == "--check-tech") check_tech = true;
    else if (a == "--debug") debug = true;
    else if (a == "--rounds" && i + 1 < argc) {
      rounds = std::atoi(argv[++i]);
      if (rounds < 1) return usage();
    }
    else if (a == "--stick-view" && i + 1 < argc) view = argv[++i];
    else if (!a.empty() && a[0] != '-' && stick.empty()) stick = a;
    else return usage();
  }
  if (tech.empty() || (!check_tech && (stick.empty() || out.empty()))) return usage();
  try {
    Tech t = Tech::load(tech);
    if (check_tech) { std::cout << tech << ": the row obeys every rule the engine checks\n"; return 0; }
    Stick st = parse_stick(stick);
    if (!view.empty() && st.special.empty()) write_geom(stick_view(st, t), t, view);
    CellGeom c = build_cell(st, t, debug ? out : std::string(), rounds);
    // The engine's own quick checks, before anything goes to the kit's decks.
    auto v = check_layer(c, L::Metal1, t.v("rule.M1_b"), double(t.v("rule.M1_d")), "M1.b", "M1.d");
    auto vp = check_layer(c, L::GatPoly, t.v("rule.Gat_b"), double(t.v("rule.Gat_e")), "Gat.b", "Gat.e");
    v.insert(v.end(), vp.begin(), vp.end());
    auto vc = check_cont(c, t.v("rule.Cnt_a"), t.v("rule.Cnt_b"), "Cnt.a", "Cnt.b");
    v.insert(v.end(), vc.begin(), vc.end());
    if (!st.metal2.empty()) {  // Via1 and Metal2 (a cell without them has nothing to check here)
      for (auto& x : check_layer(c, L::Metal2, t.v("rule.M2_b"), double(t.v("rule.M2_d")), "M2.b", "M2.d")) v.push_back(x);
      for (auto& x : check_cut(c, L::Via1, t.v("rule.V1_a"), t.v("rule.V1_b"), "V1.a", "V1.b")) v.push_back(x);
      for (auto& x : check_enclosure(c, L::Via1, L::Metal1, t.v("rule.V1_c"), t.v("rule.V1_c1"), "V1.c/V1.c1")) v.push_back(x);
      for (auto& x : check_enclosure(c, L::Via1, L::Metal2, t.v("rule.M2_c"), t.v("rule.M2_c1"), "M2.c/M2.c1")) v.push_back(x);
      for (auto& s : c.shapes)
        if (s.layer == L::Metal2 && std::min(s.b.w(), s.b.h()) < t.v("rule.M2_a"))
          v.push_back({"M2.a", "Metal2 of net " + c.nets[s.net] + " narrower than M2.a", s.b});
    }
    if (!v.empty()) {
      for (auto& x : v)
        std::cerr << stick << ": quick check " << x.rule << ": " << x.what << " at (" << x.where.x0 / 1000.0 << ","
                  << x.where.y0 / 1000.0 << ")-(" << x.where.x1 / 1000.0 << "," << x.where.y1 / 1000.0 << ") um\n";
      return 1;
    }
    write_geom(c, t, out);
    std::cout << c.name << ": " << c.width / 1000.0 << " x " << c.height / 1000.0 << " um, " << c.transistors
              << " transistors\n";
  } catch (const std::exception& e) {
    std::cerr << e.what() << "\n";
    return 1;
  }
  return 0;
}
