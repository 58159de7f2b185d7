// Pin access after routing: Metal1 stubs that let a pin reach more Metal2 tracks.
#pragma once
#include <vector>

#include "geom.hpp"
#include "tech.hpp"

namespace swarl {

// The Metal2 tracks (x = k * site width, strictly inside the cell) from which a Via1 can land on
// pin net `net`: a Via1 Metal1 patch (V1.a + 2 V1.c1 by V1.a + 2 V1.c, either orientation) centred
// on the track with its centre on the net's Metal1, inside the cell, at least M1.b from every other
// net's Metal1 (flow/pinaccess.py counts the same way).
std::vector<long> pin_tracks(const CellGeom& c, const Tech& t, int net);

// For every signal pin that reaches fewer than `want` tracks, adds the smallest straight Metal1
// stub (M1.a wide, horizontal or vertical, off one of the pin's Metal1 boxes) that makes one more
// track reachable while the cell's Metal1 keeps M1.b (space and notch) and M1.d, and stays
// M1.b / 2 inside the cell's left and right edges; repeats until the pin has `want` tracks or no
// stub fits.  Stubs go on Metal1 and Metal1_pin.  Returns the pins still short of `want`.
std::vector<std::string> add_pin_stubs(CellGeom& c, const Tech& t, int want);

}  // namespace swarl
