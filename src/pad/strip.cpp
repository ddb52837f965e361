#include "pad/strip.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

#include "pad/pad.hpp"
#include "stick/stick.hpp"

namespace weftpad::pad {

namespace {

const std::vector<std::string> labelled_layers = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
                                                  "TopMetal2"};

bool same(const LayerNumber& a, int layer, int datatype) { return a.layer == layer && a.datatype == datatype; }

}  // namespace

Strip Strip::parse(const std::filesystem::path& path) {
    std::ifstream in(path);
    if (!in) throw PadError(path.string() + ": cannot open the strip");
    return parse(in, path.string());
}

Strip Strip::parse(std::istream& in, const std::string& file) {
    Strip strip;
    strip.file = file;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::string key, name, extra;
        if (!(words >> key)) continue;
        const std::string where = file + ":" + std::to_string(number);
        if (!(words >> name) || (words >> extra) || !stick::is_name(name))
            throw PadError(where + ": expected 'strip NAME' or 'place CELL'");
        if (key == "strip") {
            if (!strip.name.empty()) throw PadError(where + ": a second strip line");
            strip.name = name;
        } else if (key == "place") {
            strip.cells.push_back(name);
        } else {
            throw PadError(where + ": unknown statement '" + key + "'");
        }
    }
    if (strip.name.empty()) throw PadError(file + ": no strip line");
    if (strip.cells.empty()) throw PadError(file + ": no cell is placed");
    return strip;
}

gds::Library place(const Strip& strip, const std::vector<gds::ReadLibrary>& libraries, const Rules& rules) {
    const LayerNumber boundary = rules.layer("prBoundary.boundary");
    std::vector<LayerNumber> texts;
    for (const std::string& layer : labelled_layers) texts.push_back(rules.layer(layer + ".text"));

    gds::Library out;
    out.name = strip.name;
    gds::Structure top;
    top.name = strip.name;
    std::map<std::string, const gds::ReadLibrary*> copied;

    // a cell and everything below it, from one library
    std::function<void(const gds::ReadLibrary&, const gds::ReadStructure&)> copy =
        [&](const gds::ReadLibrary& library, const gds::ReadStructure& structure) {
            auto [known, fresh] = copied.emplace(structure.name, &library);
            if (!fresh) {
                if (known->second != &library)
                    throw PadError(strip.file + ": two libraries define " + structure.name);
                return;
            }
            for (const gds::Reference& reference : structure.references) {
                const gds::ReadStructure* below = library.find(reference.structure);
                if (below == nullptr)
                    throw PadError(strip.file + ": " + structure.name + " places " + reference.structure +
                                   ", which its library lacks");
                copy(library, *below);
            }
            out.copied.push_back({structure.name, structure.records});
        };

    Coord x = 0;
    for (const std::string& name : strip.cells) {
        const gds::ReadLibrary* home = nullptr;
        const gds::ReadStructure* cell = nullptr;
        for (const gds::ReadLibrary& library : libraries) {
            const gds::ReadStructure* found = library.find(name);
            if (found == nullptr) continue;
            if (cell != nullptr) throw PadError(strip.file + ": " + name + " is in two libraries");
            home = &library;
            cell = found;
        }
        if (cell == nullptr) throw PadError(strip.file + ": no library holds " + name);
        if (name == strip.name) throw PadError(strip.file + ": the strip places itself");

        // width from the placement boundary
        Coord left = 0, right = 0, bottom = 0;
        bool bounded = false;
        for (const gds::Boundary& b : cell->boundaries) {
            if (!same(boundary, b.layer, b.datatype)) continue;
            for (const Point& p : b.points) {
                left = bounded ? std::min(left, p.x) : p.x;
                right = bounded ? std::max(right, p.x) : p.x;
                bottom = bounded ? std::min(bottom, p.y) : p.y;
                bounded = true;
            }
        }
        if (!bounded || right <= left) throw PadError(strip.file + ": " + name + " has no prBoundary");

        copy(*home, *cell);
        top.references.push_back({name, {x - left, -bottom}, false, 0});
        for (const gds::Text& text : cell->texts)
            for (const LayerNumber& layer : texts)
                if (same(layer, text.layer, text.texttype))
                    top.texts.push_back({text.layer, text.texttype, text.string, {text.at.x + x - left, text.at.y - bottom}});
        x += right - left;
    }
    if (copied.count(strip.name)) throw PadError(strip.file + ": a placed cell holds a structure named " + strip.name);
    out.structures.push_back(top);
    return out;
}

}  // namespace weftpad::pad
