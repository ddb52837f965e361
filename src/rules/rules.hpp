#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>

#include "geometry/layout.hpp"

namespace weftpad {

// what() names the kit file and, where one was asked for, the missing name
class RuleError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct LayerNumber {
    int layer = 0;
    int datatype = 0;
};

struct KitFiles {
    std::filesystem::path rule_table;
    std::filesystem::path layer_table;
    std::filesystem::path technology_lef;
    std::filesystem::path cell_lef;

    static KitFiles under(const std::filesystem::path& kit_root);  // $PDK_ROOT/ihp-sg13g2
};

// row facts from the LEF
struct RowFacts {
    std::string site;
    Coord site_width = 0;
    Coord row_height = 0;
    Coord rail_width = 0;        // full width of a rail centred on the cell edge
    Coord metal1_pitch = 0;      // horizontal Metal1 tracks
    Coord metal2_pitch = 0;      // vertical Metal2 tracks
    Coord metal2_offset = 0;
};

class Rules {
public:
    static Rules load(const KitFiles& files);

    // rules by table name, rounded to whole nm or nm2
    Coord length(const std::string& name) const;
    double area(const std::string& name) const;
    bool has(const std::string& name) const;

    // by layer properties name, such as Metal1.pin
    LayerNumber layer(const std::string& name) const;
    const std::map<std::string, LayerNumber>& layers() const { return layers_; }

    const RowFacts& row() const { return row_; }
    const KitFiles& files() const { return files_; }

private:
    KitFiles files_;
    std::map<std::string, double> values_;  // um or um2, as in the table
    std::map<std::string, std::string> unvalued_;  // the table also holds rules without a number

    double value(const std::string& name) const;
    std::map<std::string, LayerNumber> layers_;
    RowFacts row_;
};

}  // namespace weftpad
