#pragma once

#include <filesystem>
#include <ostream>
#include <string>

#include "geometry/layout.hpp"
#include "rules/rules.hpp"

namespace weftpad::lef {

// OBS is the Metal1 and Metal2 drawing less the pin rectangles on that layer, and that drawing must be
// rectilinear. A pin without a layer goes on Metal1. VDD and VSS default to INOUT, and other pins need a direction.
void write(const CellLayout& cell, const RowFacts& row, std::ostream& out);
// the file form may open with a comment line, such as the name of the program that wrote it
void write(const CellLayout& cell, const RowFacts& row, const std::filesystem::path& path,
           const std::string& comment = "");

// shortest micron text, such as "0.96" or "4"
std::string microns(Coord nm);

}  // namespace weftpad::lef
