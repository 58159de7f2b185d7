// Cell: places a stick's columns on the row, routes it and emits its geometry.
#pragma once
#include <stdexcept>
#include <string>

#include "geom.hpp"
#include "stick.hpp"
#include "tech.hpp"

namespace swarl {

struct RouteError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// debug_geo: where to write the best partial routing when the cell does not route ("" = nowhere).
CellGeom build_cell(const Stick& st, const Tech& t, const std::string& debug_geo = "");

// A symbolic picture of the stick itself (rows, gates, net names), for the handouts.
CellGeom stick_view(const Stick& st, const Tech& t);

}  // namespace swarl
