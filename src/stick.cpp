#include "stick.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace swarl {

StickError::StickError(const std::string& file, int line, int col, const std::string& msg, const std::string& hint)
    : std::runtime_error(file + ":" + std::to_string(line) + ":" + std::to_string(col) + ": error: " + msg +
                         (hint.empty() ? "" : "\n  hint: " + hint)) {}

bool Stick::is_pin(const std::string& net) const {
  return std::count(inputs.begin(), inputs.end(), net) || std::count(outputs.begin(), outputs.end(), net);
}

bool Stick::uses_metal2(const std::string& net) const {
  return std::any_of(metal2.begin(), metal2.end(), [&](const Token& t) { return t.text == net; });
}

namespace {

bool is_name(const std::string& s) {
  if (s.empty() || !(std::isalpha((unsigned char)s[0]) || s[0] == '_')) return false;
  return std::all_of(s.begin(), s.end(), [](char c) { return std::isalnum((unsigned char)c) || c == '_'; });
}

std::vector<Token> split(const std::string& line, int lineno) {
  std::vector<Token> out;
  size_t i = 0;
  while (i < line.size()) {
    if (std::isspace((unsigned char)line[i])) { ++i; continue; }
    if (line[i] == '#') break;
    size_t j = i;
    if (line[i] == '|' || line[i] == '=') j = i + 1;
    else while (j < line.size() && !std::isspace((unsigned char)line[j]) && line[j] != '#' && line[j] != '|' && line[j] != '=') ++j;
    out.push_back({line.substr(i, j - i), lineno, int(i) + 1});
    i = j;
  }
  return out;
}

struct Row {
  std::vector<Token> items;  // names and separators, in order
  Token head;
  bool seen = false;
};

}  // namespace

Stick parse_stick_text(const std::string& text, const std::string& file) {
  Stick st;
  st.file = file;
  Row rowp, rown;
  Token cell_tok;
  std::map<std::string, Token> declared;
  std::istringstream in(text);
  std::string line;
  int lineno = 0;
  auto err = [&](const Token& t, const std::string& m, const std::string& h = "") { return StickError(file, t.line, t.col, m, h); };
  while (std::getline(in, line)) {
    ++lineno;
    auto toks = split(line, lineno);
    if (toks.empty()) continue;
    const Token kw = toks[0];
    if (kw.text == "cell") {
      if (!st.name.empty()) throw err(kw, "a second 'cell' line", "one stick describes one cell");
      if (toks.size() != 2 || !is_name(toks[1].text)) throw err(kw, "'cell' needs exactly one name", "e.g.  cell swarl_inv_x1");
      st.name = toks[1].text;
      cell_tok = kw;
    } else if (kw.text == "input" || kw.text == "output") {
      if (toks.size() < 2) throw err(kw, "'" + kw.text + "' with no pin name", "a pin with no name: write e.g.  input A B");
      for (size_t i = 1; i < toks.size(); ++i) {
        const auto& t = toks[i];
        if (!is_name(t.text)) throw err(t, "'" + t.text + "' is not a pin name", "names are letters, digits and _, starting with a letter");
        if (st.is_rail(t.text)) throw err(t, "the rail " + t.text + " cannot be declared as a pin", "VDD and VSS are always there");
        if (declared.count(t.text)) throw err(t, "pin " + t.text + " declared twice", "first declared at line " + std::to_string(declared[t.text].line));
        declared[t.text] = t;
        (kw.text == "input" ? st.inputs : st.outputs).push_back(t.text);
      }
    } else if (kw.text == "p:" || kw.text == "n:" || kw.text == "p" || kw.text == "n") {
      Row& r = (kw.text[0] == 'p') ? rowp : rown;
      if (r.seen) throw err(kw, "a second '" + std::string(1, kw.text[0]) + ":' row", "each row is written on one line");
      r.seen = true;
      r.head = kw;
      size_t start = 1;
      if (kw.text.size() == 1) {
        if (toks.size() < 2 || toks[1].text != ":") throw err(kw, "expected ':' after '" + kw.text + "'", "write  p: VDD A Y");
        start = 2;
      }
      r.items.assign(toks.begin() + start, toks.end());
      if (r.items.empty()) throw err(kw, "empty row", "a row is  diffusion gate diffusion ...");
    } else if (kw.text == "metal2") {
      if (toks.size() < 2) throw err(kw, "'metal2' with no net name", "name the internal nets that may use Metal2, e.g.  metal2 n1 n2");
      for (size_t i = 1; i < toks.size(); ++i) {
        const auto& t = toks[i];
        if (!is_name(t.text)) throw err(t, "'" + t.text + "' is not a net name", "names are letters, digits and _, starting with a letter");
        if (st.is_rail(t.text)) throw err(t, "the rail " + t.text + " cannot use Metal2 inside a cell", "the rails stay Metal1; name internal nets only");
        for (const auto& m : st.metal2)
          if (m.text == t.text) throw err(t, "net " + t.text + " given to 'metal2' twice", "first given at line " + std::to_string(m.line));
        st.metal2.push_back(t);
      }
    } else if (kw.text == "tap" || kw.text == "fill") {
      if (!st.special.empty()) throw err(kw, "a second '" + kw.text + "' line", "a cell is one tap or one fill");
      st.special = kw.text;
      if (kw.text == "fill") {
        if (toks.size() != 2 || toks[1].text.find_first_not_of("0123456789") != std::string::npos || toks[1].text.size() > 3 || std::stoi(toks[1].text) < 1)
          throw err(kw, "'fill' needs a width in sites (1..999)", "e.g.  fill 2");
        st.fill_sites = std::stoi(toks[1].text);
      } else if (toks.size() != 1) {
        throw err(toks[1], "'tap' takes no arguments", "write just  tap");
      }
    } else {
      throw err(kw, "unknown statement '" + kw.text + "'", "a line starts with cell, input, output, metal2, p:, n:, tap or fill");
    }
  }
  Token eof{"", lineno + 1, 1};
  if (st.name.empty()) throw err(eof, "no 'cell' line", "add  cell <name>");
  if (!st.special.empty()) {
    if (!st.metal2.empty())
      throw err(st.metal2[0], "a " + st.special + " cell has no wires: 'metal2' does not apply", "remove the 'metal2' line");
    if (rowp.seen || rown.seen || !declared.empty())
      throw err(rowp.seen ? rowp.head : rown.seen ? rown.head : declared.begin()->second,
                "a " + st.special + " cell has no rows and no pins", "remove the rows, or remove the '" + st.special + "' line");
    return st;
  }
  if (!rowp.seen) throw err(eof, "no 'p:' row", "add the P row, e.g.  p: VDD A Y");
  if (!rown.seen) throw err(eof, "no 'n:' row", "add the N row, e.g.  n: VSS A Y");

  // Turn each row into slots: D, G, D, ... with separators attached to D slots.
  struct Slot { Token t; bool gate; char sep; };
  auto slots_of = [&](const Row& r) {
    std::vector<Slot> s;
    bool want_gate = false;  // after a D we expect a gate or a separator
    for (size_t i = 0; i < r.items.size(); ++i) {
      const Token& t = r.items[i];
      if (t.text == "|" || t.text == "=") {
        if (s.empty()) throw err(t, "'" + t.text + "' at the start of a row", "a row starts with a diffusion net");
        if (s.back().gate) throw err(t, "a gate on a break: '" + t.text + "' right after gate " + s.back().t.text,
                                     "a break sits between two diffusion nets: ... A Y | Z B ...");
        if (s.back().sep) throw err(t, "two separators in a row", "write one '|' or '=' between two diffusion nets");
        if (i + 1 == r.items.size()) throw err(t, "'" + t.text + "' at the end of a row", "a row ends with a diffusion net");
        s.back().sep = t.text[0];
        want_gate = false;
        continue;
      }
      if (!is_name(t.text)) throw err(t, "'" + t.text + "' is not a net name", "names are letters, digits and _, starting with a letter");
      if (!s.empty() && s.back().sep) { s.push_back({t, false, 0}); want_gate = true; continue; }
      s.push_back({t, want_gate, 0});
      want_gate = !want_gate;
    }
    if (s.back().gate) throw err(s.back().t, "the row ends with gate " + s.back().t.text,
                                      "a row ends with a diffusion net; where the other row breaks with '|', this row needs '|' or '=' too");
    return s;
  };
  auto sp = slots_of(rowp), sn = slots_of(rown);
  if (sp.size() != sn.size()) {
    const Row& longer = sp.size() > sn.size() ? rowp : rown;
    throw err(longer.head, "p and n rows have different lengths (p: " + std::to_string(sp.size()) + " columns at line " +
                               std::to_string(rowp.head.line) + ", n: " + std::to_string(sn.size()) + " at line " +
                               std::to_string(rown.head.line) + ")",
              "every gate column is shared by P and N; pad a row with a break '|' or a joined '=' where the other breaks");
  }
  for (size_t i = 0; i < sp.size(); ++i) {
    if (sp[i].gate != sn[i].gate || (sp[i].sep != 0) != (sn[i].sep != 0)) {
      size_t k = i + 1;  // a separator in one row only shows up at or before the first misaligned column
      while (k > 0 && !sp[k - 1].sep && !sn[k - 1].sep) --k;
      if (k > 0 && (sp[k - 1].sep != 0) != (sn[k - 1].sep != 0))
        throw err(sp[k - 1].sep ? sn[k - 1].t : sp[k - 1].t, "a break in one row only, after column " + std::to_string(k),
                  "write '=' in the other row to keep its diffusion joined: Y = Y");
      throw err(sp[i].t, "column " + std::to_string(i + 1) + " is a gate in one row and a diffusion in the other (p: " + sp[i].t.text + ", n: " + sn[i].t.text + ")",
                "align the rows: both have a gate in every gate column");
    }
    for (const Slot* x : {&sp[i], &sn[i]})
      if (x->sep == '=') {
        const auto& next = (x == &sp[i] ? sp : sn)[i + 1];
        if (next.t.text != x->t.text)
          throw err(next.t, "'=' joins one diffusion, but the nets differ: " + x->t.text + " = " + next.t.text,
                    "use '|' to separate two nets, or name both sides alike");
      }
    Column c;
    c.gate = sp[i].gate;
    c.p = sp[i].t;
    c.n = sn[i].t;
    c.sep_p = sp[i].sep;
    c.sep_n = sn[i].sep;
    st.cols.push_back(c);
  }

  // Net checks.
  struct Use { int gates = 0, diffs = 0, edge_diffs = 0; Token first; };
  std::map<std::string, Use> use;
  const size_t N = st.cols.size();
  for (size_t i = 0; i < N; ++i) {
    const Column& c = st.cols[i];
    for (int r = 0; r < 2; ++r) {
      const Token& t = r ? c.n : c.p;
      const char sep = r ? c.sep_n : c.sep_p;
      auto& u = use[t.text];
      if (u.gates + u.diffs == 0) u.first = t;
      if (c.gate) {
        if (st.is_rail(t.text)) throw err(t, "the rail " + t.text + " is used as a gate", "tie a gate through a tie cell, not to a rail");
        ++u.gates;
        continue;
      }
      if (t.text == "VDD" && r == 1) throw err(t, "VDD on the N row", "NMOS sources go to VSS; VDD belongs on the P row");
      if (t.text == "VSS" && r == 0) throw err(t, "VSS on the P row", "PMOS sources go to VDD; VSS belongs on the N row");
      bool joined_to_prev = i > 0 && (r ? st.cols[i - 1].sep_n : st.cols[i - 1].sep_p) == '=';
      if (joined_to_prev) continue;  // same diffusion as the previous slot
      ++u.diffs;
      bool left_gate = i > 0 && st.cols[i - 1].gate;
      bool right_gate = i + 1 < N && st.cols[i + 1].gate && sep == 0;
      if (sep == '=') right_gate = i + 2 < N && st.cols[i + 2].gate;
      if (!(left_gate && right_gate)) ++u.edge_diffs;
    }
  }
  for (auto& [net, d] : declared) {
    if (!use.count(net)) throw err(d, "pin " + net + " is declared but in no row", "use it in a row or remove it");
  }
  for (const auto& in : st.inputs)
    if (use[in].gates == 0) throw err(declared[in], "input " + in + " drives no gate", "an input must be the gate of at least one column");
  for (const auto& o : st.outputs)
    if (use[o].diffs == 0) throw err(declared[o], "output " + o + " is on no diffusion", "an output is driven from a P or N diffusion");
  for (auto& [net, u] : use) {
    if (st.is_rail(net) || st.is_pin(net)) continue;
    if (u.diffs == 0) throw err(u.first, "net " + net + " drives a gate but nothing drives it", "declare it as an input, or put it on a diffusion");
    bool single = u.diffs + u.gates == 1;
    if (single && u.edge_diffs == 1)
      throw err(u.first, "net " + net + " has one terminal: it touches one transistor only",
                "a net must connect at least two things; check the spelling of " + net);
  }
  for (const auto& m : st.metal2) {
    auto it = use.find(m.text);
    if (it == use.end()) throw err(m, "net " + m.text + " given to 'metal2' is in no row", "check the spelling, or remove it from the 'metal2' line");
    if (it->second.diffs + it->second.gates == 1)
      throw err(m, "net " + m.text + " is an uncontacted series node: it has no wire to put on Metal2", "remove it from the 'metal2' line");
  }
  return st;
}

Stick parse_stick(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw StickError(path, 0, 0, "cannot open the stick file", "check the path");
  std::stringstream ss;
  ss << in.rdbuf();
  return parse_stick_text(ss.str(), path);
}

}  // namespace swarl
