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
               "       swarl --tech FILE.tech --check-tech\n"
               "       swarl --tech FILE.tech --quick-check CELL.geo [--metal2]\n"
               "       --quick-check: the quick checks a cell passes before it is written, on a .geo read back;\n"
               "       --metal2 adds the Via1/Metal2 ones (run for a stick that asks for Metal2)\n";
  return 2;
}

// One line per violation, as the engine has always printed them: "SOURCE: quick check RULE: what at (..)-(..) um".
static void report(const std::string& source, const std::vector<Violation>& v) {
  for (auto& x : v)
    std::cerr << source << ": quick check " << x.rule << ": " << x.what << " at (" << x.where.x0 / 1000.0 << ","
              << x.where.y0 / 1000.0 << ")-(" << x.where.x1 / 1000.0 << "," << x.where.y1 / 1000.0 << ") um\n";
}

int main(int argc, char** argv) {
  std::string tech, stick, out, view, quick;
  bool check_tech = false, debug = false, metal2 = false;
  int rounds = 150;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--tech" && i + 1 < argc) tech = argv[++i];
    else if (a == "-o" && i + 1 < argc) out = argv[++i];
    else if (a == "--check-tech") check_tech = true;
    else if (a == "--quick-check" && i + 1 < argc) quick = argv[++i];
    else if (a == "--metal2") metal2 = true;
    else if (a == "--debug") debug = true;
    else if (a == "--rounds" && i + 1 < argc) {
      rounds = std::atoi(argv[++i]);
      if (rounds < 1) return usage();
    }
    else if (a == "--stick-view" && i + 1 < argc) view = argv[++i];
    else if (!a.empty() && a[0] != '-' && stick.empty()) stick = a;
    else return usage();
  }
  if (tech.empty()) return usage();
  if (!quick.empty()) {  // --quick-check takes nothing but the tech and --metal2
    if (check_tech || debug || !stick.empty() || !out.empty() || !view.empty()) return usage();
  } else if (metal2 || (!check_tech && (stick.empty() || out.empty()))) {
    return usage();
  }
  try {
    Tech t = Tech::load(tech);
    if (check_tech) { std::cout << tech << ": the row obeys every rule the engine checks\n"; return 0; }
    if (!quick.empty()) {
      auto v = quick_check(read_geom(t, quick), t, metal2);
      if (!v.empty()) { report(quick, v); return 1; }
      std::cout << quick << ": passes the engine's quick checks ("
                << (metal2 ? "Metal1, GatPoly, Cont, Metal2, Via1" : "Metal1, GatPoly, Cont; not Metal2, Via1") << ")\n";
      return 0;
    }
    Stick st = parse_stick(stick);
    if (!view.empty() && st.special.empty()) write_geom(stick_view(st, t), t, view);
    CellGeom c = build_cell(st, t, debug ? out : std::string(), rounds);
    // The engine's own quick checks, before anything goes to the kit's decks.
    auto v = quick_check(c, t, !st.metal2.empty());
    if (!v.empty()) { report(stick, v); return 1; }
    write_geom(c, t, out);
    std::cout << c.name << ": " << c.width / 1000.0 << " x " << c.height / 1000.0 << " um, " << c.transistors
              << " transistors\n";
  } catch (const std::exception& e) {
    std::cerr << e.what() << "\n";
    return 1;
  }
  return 0;
}
