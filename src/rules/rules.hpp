#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>

#include "geometry/layout.hpp"

namespace weftpad {

// a missing or garbled kit file, or a name that the files lack; what() names the file and the name
class RuleError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct LayerNumber {
    int layer = 0;
    int datatype = 0;
};

struct KitFiles {
    std::filesystem::path rule_table;      // libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
    std::filesystem::path layer_table;     // libs.tech/klayout/tech/sg13g2.lyp
    std::filesystem::path technology_lef;  // libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    std::filesystem::path cell_lef;        // libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

    static KitFiles under(const std::filesystem::path& kit_root);  // $PDK_ROOT/ihp-sg13g2
};

// the row facts that the kit's LEF files state
struct RowFacts {
    std::string site;            // CoreSite
    Coord site_width = 0;        // 480
    Coord row_height = 0;        // 3780
    Coord rail_width = 0;        // full width of the VDD and VSS rails, centred on the cell's edges
    Coord metal1_pitch = 0;      // horizontal Metal1 tracks
    Coord metal2_pitch = 0;      // vertical Metal2 tracks
    Coord metal2_offset = 0;
};

class Rules {
public:
    static Rules load(const KitFiles& files);

    // a rule of the kit's rule table by its name there ("Gat_a"), in nanometres, rounded to the nearest nm
    Coord length(const std::string& name) const;
    // the same for an area rule ("M1_d"), in square nanometres
    double area(const std::string& name) const;
    bool has(const std::string& name) const;

    // a layer by its name in the layer properties ("Metal1.pin")
    LayerNumber layer(const std::string& name) const;
    const std::map<std::string, LayerNumber>& layers() const { return layers_; }

    const RowFacts& row() const { return row_; }
    const KitFiles& files() const { return files_; }

private:
    KitFiles files_;
    std::map<std::string, double> values_;  // in um or um2, as the table gives them
    std::map<std::string, std::string> unvalued_;  // rules whose value is no number ("LBE_h": "No value")

    double value(const std::string& name) const;  // values_[name], or RuleError naming the file
    std::map<std::string, LayerNumber> layers_;
    RowFacts row_;
};

}  // namespace weftpad
