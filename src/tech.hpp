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

}  // namespace swarl
