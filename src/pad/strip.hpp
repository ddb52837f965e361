#pragma once

#include <filesystem>
#include <istream>
#include <string>
#include <vector>

#include "gds/gds.hpp"
#include "gds/read.hpp"
#include "rules/rules.hpp"

namespace weftpad::pad {

// pad-ring cells in a row, abutted from left to right in the order given
struct Strip {
    std::string file;
    std::string name;
    std::vector<std::string> cells;

    static Strip parse(const std::filesystem::path& path);
    static Strip parse(std::istream& in, const std::string& file);
};

// Each cell comes from the one library that defines it, and is copied unchanged with every structure below it.
// The cells' own labels on the metal text layers are repeated in the strip's top structure.
gds::Library place(const Strip& strip, const std::vector<gds::ReadLibrary>& libraries, const Rules& rules);

}  // namespace weftpad::pad
