#pragma once

#include <filesystem>
#include <stdexcept>

#include "geometry/layout.hpp"

namespace weftpad::compact {

class TemplateError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// well, implant, tap and rail edges of the kit's cells, as scripts/row_template.py measures them
struct RowTemplate {
    Coord nwell_bottom = 0, nwell_top = 0, nwell_beyond_side = 0;
    Coord pmos_implant_bottom = 0, pmos_implant_top = 0, pmos_implant_beyond_side = 0;
    Coord tap_implant_bottom = 0, tap_implant_top = 0, tap_implant_beyond_side = 0;
    Coord substrate_tap_bottom = 0, substrate_tap_top = 0;
    Coord well_tap_bottom = 0, well_tap_top = 0;
    Coord vss_rail_bottom = 0, vss_rail_top = 0;
    Coord vdd_rail_bottom = 0, vdd_rail_top = 0;
    Coord boundary_height = 0;

    static RowTemplate read(const std::filesystem::path& path);
};

}  // namespace weftpad::compact
