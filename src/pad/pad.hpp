#pragma once

#include <filesystem>
#include <map>
#include <ostream>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "geometry/layout.hpp"
#include "rules/rules.hpp"

namespace weftpad::pad {

// what() names the file and, where there is one, the line and column
class PadError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A band runs across the whole cell. left and right say how far it reaches past the cell's sides, and are
// negative where it stops short of them. net is the supply that the kit's pads tie it to, or "-".
struct Band {
    std::string layer;  // layer properties name, "NWell.drawing"
    Coord bottom = 0;
    Coord top = 0;
    Coord left = 0;
    Coord right = 0;
    std::string net;
};

struct Template {
    std::string site;
    Coord site_width = 0;
    Coord height = 0;
    Coord contact_margin = 0;  // least distance of a contact from a side in the kit's fillers
    std::vector<Band> bands;

    static Template read(const std::filesystem::path& path);
};

struct Description {
    std::string file;
    std::string name;
    int sites = 0;
    std::string lef_class;                            // SPACER, POWER ...; empty for a cell without LEF
    std::map<std::string, std::set<std::string>> cuts;  // net to routing or drawing layer names, "Metal3", "NWell"
    std::map<std::string, std::string> renames;       // the kit's supply name to this cell's

    static Description parse(const std::filesystem::path& path);
    static Description parse(std::istream& in, const std::string& file);
};

// the supply that a band carries in this cell, or "-"
std::string net_of(const Band& band, const Description& description);
bool is_cut(const Band& band, const Description& description);

CellLayout draw(const Description& description, const Template& pad, const Rules& rules);

// CLASS PAD with the description's class; pins on the rail bands of Metal3 and above, the rest as OBS
void write_lef(const CellLayout& cell, const Description& description, const Template& pad, std::ostream& out);
void write_lef(const CellLayout& cell, const Description& description, const Template& pad,
               const std::filesystem::path& path, const std::string& comment);

}  // namespace weftpad::pad
