// test_pinstub TECH: pin_tracks counts a Metal2 track for a pin only where a Via1 fits on the pin's
// Metal1 and, in a cell with Metal2 of its own, where the Via1's Metal2 pad and the track's Metal2
// from it up to the cell's top or down to its bottom keep M2.b from the cell's Metal2 (as
// flow/pinaccess.py does). A synthetic cell: pin A is one horizontal Metal1 bar across three
// tracks; Metal2 of another net is added piece by piece and the tracks must disappear one by one.
#include <algorithm>
#include <iostream>

#include "pinstub.hpp"

using namespace swarl;

static int fails = 0;
static void expect(bool ok, const std::string& what) {
  std::cout << (ok ? "ok: " : "FAIL: ") << what << "\n";
  if (!ok) ++fails;
}

static std::string str(const std::vector<long>& v) {
  std::string s;
  for (long x : v) s += " " + std::to_string(x);
  return s;
}

int main(int argc, char** argv) {
  if (argc != 2) return 2;
  Tech t = Tech::load(argv[1]);
  const long site = t.v("row.site_width"), H = t.v("row.height");
  CellGeom c;
  c.name = "t_pin";
  c.width = 4 * site;  // tracks at 1, 2 and 3 sites
  c.height = H;
  c.nets = {"VSS", "VDD", "A", "X"};
  c.inputs = {"A"};
  const int A = 2, X = 3;
  const long y0 = 1400, y1 = y0 + t.v("rule.M1_a");
  c.shapes.push_back({L::Metal1, {300, y0, 4 * site - 300, y1}, A});
  const std::vector<long> all = {site, 2 * site, 3 * site};
  auto got = pin_tracks(c, t, A);
  expect(got == all, "a bar across three tracks reaches all three:" + str(got));

  // Metal2 above the middle track only: the router still comes in from the bottom edge.
  const long m2a = t.v("rule.M2_a"), xm = 2 * site;
  c.shapes.push_back({L::Metal2, {xm - 150, 2200, xm + 150, 2200 + m2a}, X});
  got = pin_tracks(c, t, A);
  expect(got == all, "Metal2 above a track leaves the way down:" + str(got));

  // ... and below it too: the middle track has no way to either edge.
  c.shapes.push_back({L::Metal2, {xm - 150, 500, xm + 150, 500 + m2a}, X});
  got = pin_tracks(c, t, A);
  expect(got == std::vector<long>{site, 3 * site}, "Metal2 above and below a track takes it away:" + str(got));

  // Metal2 on the first track over the whole bar: no Via1 pad fits there.
  c.shapes.push_back({L::Metal2, {site - 100, y0 - 400, site + 100, y1 + 400}, X});
  got = pin_tracks(c, t, A);
  expect(got == std::vector<long>{3 * site}, "Metal2 where the Via1 pad would go takes the track away:" + str(got));

  // The same cell without its Metal2: all three again (Metal1 alone never changes the count).
  CellGeom m1 = c;
  m1.shapes.erase(std::remove_if(m1.shapes.begin(), m1.shapes.end(), [](const Shape& s) { return s.layer == L::Metal2; }),
                  m1.shapes.end());
  got = pin_tracks(m1, t, A);
  expect(got == all, "without the Metal2 every track is back:" + str(got));
  return fails ? 1 : 0;
}
