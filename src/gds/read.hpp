#pragma once

#include <filesystem>
#include <istream>
#include <string>
#include <vector>

#include "gds/gds.hpp"

namespace weftpad::gds {

struct ReadStructure {
    std::string name;
    std::vector<Boundary> boundaries;    // BOUNDARY as given; BOX as its 4 corners; PATH turned into its outline
    std::vector<Text> texts;
    std::vector<Reference> references;   // SREF; an AREF expands into one Reference per place
    std::string records;                 // the raw bytes from BGNSTR to ENDSTR inclusive, for copying unchanged
};

struct ReadLibrary {
    std::string name;
    std::vector<ReadStructure> structures;   // in file order
    const ReadStructure* find(const std::string& name) const;   // nullptr when absent
};

// Every failure throws std::runtime_error with a text that begins "gds: " and names the source and the byte
// offset of the record. The database unit must be 1 nm, and references must have no magnification and an
// angle that is a multiple of 90. A PATH must run horizontally and vertically, with PATHTYPE 0, 2 or 4.
ReadLibrary read(const std::filesystem::path& path);
ReadLibrary read(std::istream& in, const std::string& source_name);

}  // namespace weftpad::gds
