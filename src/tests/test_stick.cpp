// test_stick CASE.stick: the first line "# expect: ok" or "# expect: <text>" says whether the
// stick must parse or which error text (with file:line:column) it must produce.
#include <fstream>
#include <iostream>
#include <string>

#include "stick.hpp"

int main(int argc, char** argv) {
  if (argc != 2) return 2;
  std::ifstream in(argv[1]);
  std::string first;
  std::getline(in, first);
  const std::string tag = "# expect: ";
  if (first.rfind(tag, 0) != 0) {
    std::cerr << argv[1] << ": first line must be '# expect: ...'\n";
    return 2;
  }
  std::string want = first.substr(tag.size());
  bool want_ok = want.rfind("ok", 0) == 0;
  try {
    swarl::Stick st = swarl::parse_stick(argv[1]);
    if (!want_ok) {
      std::cerr << "FAIL: parsed, but expected error: " << want << "\n";
      return 1;
    }
    if (st.name.empty() || st.cols.empty()) {
      std::cerr << "FAIL: parsed to an empty cell\n";
      return 1;
    }
    std::cout << "ok: " << st.name << " with " << st.cols.size() << " columns\n";
    return 0;
  } catch (const swarl::StickError& e) {
    std::string msg = e.what();
    if (want_ok) {
      std::cerr << "FAIL: unexpected error: " << msg << "\n";
      return 1;
    }
    if (msg.find(want) == std::string::npos || msg.find("hint:") == std::string::npos ||
        msg.rfind(std::string(argv[1]) + ":", 0) != 0) {
      std::cerr << "FAIL: got\n" << msg << "\nexpected to contain: " << want << " (and file:line:col and a hint)\n";
      return 1;
    }
    std::cout << "ok: " << msg << "\n";
    return 0;
  }
}
