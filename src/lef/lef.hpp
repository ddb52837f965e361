#pragma once

#include <filesystem>
#include <ostream>
#include <string>

#include "geometry/layout.hpp"
#include "rules/rules.hpp"

namespace weftpad::lef {

// one MACRO of CLASS CORE on the kit's site: SIZE, SYMMETRY X Y, signal pins, VDD and VSS with
// SHAPE ABUTMENT, and all other Metal1 and Metal2 as OBS
//
// The file: VERSION 5.8, BUSBITCHARS, DIVIDERCHAR, the MACRO, END LIBRARY. Pins in the cell's order, each with
// its rectangles on its layer (Pin::layer, "Metal1" when empty) sorted; VDD and VSS get USE POWER and GROUND.
// OBS: the polygons on "Metal1.drawing" and "Metal2.drawing" less the pin rectangles of that layer, cut into
// rectangles, sorted. Throws std::runtime_error for a pin without shapes or with an empty rectangle, a pin
// without a direction (VDD and VSS default to INOUT), a polygon on those layers that is not rectilinear, a
// width that is not a whole number of row.site_width or a height other than row.row_height (each checked
// when not 0), or an empty cell or site name.
void write(const CellLayout& cell, const RowFacts& row, std::ostream& out);
void write(const CellLayout& cell, const RowFacts& row, const std::filesystem::path& path);

// nanometres as LEF microns in their shortest form: 960 -> "0.96", 4000 -> "4", -220 -> "-0.22"
std::string microns(Coord nm);

}  // namespace weftpad::lef
