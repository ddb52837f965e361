#include "compact/row_template.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace weftpad::compact {

RowTemplate RowTemplate::read(const std::filesystem::path& path) {
    std::ifstream in(path);
    if (!in) throw TemplateError(path.string() + ": cannot open the row template");

    std::map<std::string, Coord> values;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string name, extra;
        double value = 0;
        if (!(fields >> name >> value) || (fields >> extra))
            throw TemplateError(path.string() + ":" + std::to_string(number) + ": expected 'name value'");
        values[name] = static_cast<Coord>(std::llround(value * 1000.0));
    }

    RowTemplate t;
    auto take = [&](const char* name, Coord& into) {
        auto found = values.find(name);
        if (found == values.end()) throw TemplateError(path.string() + ": no figure " + name);
        into = found->second;
    };
    take("nwell_bottom", t.nwell_bottom);
    take("nwell_top", t.nwell_top);
    take("nwell_beyond_side", t.nwell_beyond_side);
    take("pmos_implant_bottom", t.pmos_implant_bottom);
    take("pmos_implant_top", t.pmos_implant_top);
    take("pmos_implant_beyond_side", t.pmos_implant_beyond_side);
    take("tap_implant_bottom", t.tap_implant_bottom);
    take("tap_implant_top", t.tap_implant_top);
    take("tap_implant_beyond_side", t.tap_implant_beyond_side);
    take("substrate_tap_bottom", t.substrate_tap_bottom);
    take("substrate_tap_top", t.substrate_tap_top);
    take("well_tap_bottom", t.well_tap_bottom);
    take("well_tap_top", t.well_tap_top);
    take("vss_rail_bottom", t.vss_rail_bottom);
    take("vss_rail_top", t.vss_rail_top);
    take("vdd_rail_bottom", t.vdd_rail_bottom);
    take("vdd_rail_top", t.vdd_rail_top);
    take("boundary_height", t.boundary_height);
    return t;
}

}  // namespace weftpad::compact
