// Stick: the parsed form of a .stick file (grammar in docs/stick.md).
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

namespace swarl {

// An error in the user's stick: file:line:column, message and hint.
struct StickError : std::runtime_error {
  StickError(const std::string& file, int line, int col, const std::string& msg, const std::string& hint);
};

struct Token {
  std::string text;
  int line = 0, col = 0;
};

// One column of the grid: a diffusion (D) or a gate (G); a break splits a
// diffusion slot into two D columns with sep '|' (separate Activ) or '=' (joined).
struct Column {
  bool gate = false;
  Token p, n;             // net on the P and the N row
  char sep_p = 0, sep_n = 0;  // separator that follows this D column ('|', '=', or 0)
};

struct Stick {
  std::string file, name;
  std::vector<std::string> inputs, outputs;
  std::vector<Column> cols;
  std::vector<Token> metal2;  // nets that may use Metal2 inside the cell ('metal2' lines)
  std::string special;  // "" for a logic cell, "tap" or "fill"
  int fill_sites = 0;
  bool is_pin(const std::string& net) const;
  bool is_rail(const std::string& net) const { return net == "VDD" || net == "VSS"; }
  bool uses_metal2(const std::string& net) const;
};

Stick parse_stick(const std::string& path);                             // reads the file
Stick parse_stick_text(const std::string& text, const std::string& file);  // for tests

}  // namespace swarl
