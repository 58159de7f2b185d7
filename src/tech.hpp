// Tech: the row and rule values, read from tech/swarl7t.tech (the one source of truth).
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace swarl {

struct Layer { int layer = 0, datatype = 0; };

class Tech {
 public:
  // Reads the file; throws std::runtime_error with file:line on bad input.
  static Tech load(const std::string& path);
  long v(const std::string& key) const;            // numeric value, throws if missing
  std::string s(const std::string& key) const;     // string value
  Layer layer(const std::string& name) const;      // layer.<name>
  // Re-derives the row from the rules; returns a list of broken constraints (empty = ok).
  std::vector<std::string> validate() const;
  std::string path;
 private:
  std::map<std::string, std::string> kv_;
};

// The kit's Via1 (Via1_XX; Via1_YY is the same turned) in half sizes, from V1.*, M2.* and Mn rules:
// its cut, its Metal1 landing (V1.c1 end caps along x, V1.c along y), its Metal2 pad (M2.c1 along x,
// M2.c along y) and the half width of a Metal2 wire that carries it (M2.a, or the pad's short side).
// One derivation for the router's grid (src/cell.cpp) and the pin-access count (src/pinstub.cpp).
struct Via1Sizes {
  long cut = 0, m1_long = 0, m1_short = 0, m2_long = 0, m2_short = 0, wire_half = 0;
};
Via1Sizes via1_sizes(const Tech& t);

}  // namespace swarl
