// Pin access after routing: Metal1 stubs that let a pin reach more Metal2 tracks.
#pragma once
#include <vector>

#include "geom.hpp"
#include "tech.hpp"

namespace swarl {

// The Metal2 tracks (x = k * site width, strictly inside the cell) from which a Via1 can land on
// pin net `net`: a Via1 Metal1 patch (V1.a + 2 V1.c1 by V1.a + 2 V1.c, either orientation) centred
// on the track with its centre on the net's Metal1, inside the cell, at least M1.b from every other
// net's Metal1, and, in a cell with Metal2 of its own, the Via1's Metal2 pad and the track's Metal2
// from it to the cell's top or bottom edge M2.b clear of the cell's Metal2 (flow/pinaccess.py counts
// the same way).
std::vector<long> pin_tracks(const CellGeom& c, const Tech& t, int net);

// For every signal pin that reaches fewer than `want` tracks, adds the shortest Metal1 path
// (M1.a wide, straight runs, few bends; Dijkstra on the manufacturing grid) from the pin's Metal1 to
// a track point where a Via1 lands, keeping M1.b (square measure) from every other net and M1.b / 2
// inside the cell's left and right edges; a path that adds an M1.b notch or M1.d piece is refused.
// Repeats until the pin has `want` tracks or no path is left.  Stubs go on Metal1 and Metal1_pin.
// Returns the pins still short of `want`.
std::vector<std::string> add_pin_stubs(CellGeom& c, const Tech& t, int want);

}  // namespace swarl
