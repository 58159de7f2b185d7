// Cell: places a stick's columns on the row, routes it and emits its geometry.
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

#include "geom.hpp"
#include "stick.hpp"
#include "tech.hpp"

namespace swarl {

struct RouteError : std::runtime_error {
  using std::runtime_error::runtime_error;
};
// The engine's own geometry does not connect the stick's nets (an engine defect, never the user's).
struct ConnectivityError : RouteError {
  using RouteError::RouteError;
};

// debug_geo: where to write the best partial routing when the cell does not route ("" = nowhere).
// rounds: negotiated-congestion rounds of the first pass (two Metal2 tracks per pin); the fallback
// pass (one track per pin) gets twice as many.
CellGeom build_cell(const Stick& st, const Tech& t, const std::string& debug_geo = "", int rounds = 150);

// Self-check: every net's diffusion nodes, gate lines (and the rails) must form one piece through
// Metal1, Cont and GatPoly, and no two nets may share a piece.  Returns the problems (empty: ok).
std::vector<std::string> check_connectivity(const Stick& st, const Tech& t, const CellGeom& c);

// A symbolic picture of the stick itself (rows, gates, net names), for the handouts.
CellGeom stick_view(const Stick& st, const Tech& t);

}  // namespace swarl
