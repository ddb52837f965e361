#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "compact/compact.hpp"
#include "gds/gds.hpp"
#include "lef/lef.hpp"
#include "rules/rules.hpp"
#include "stick/stick.hpp"

namespace {

using namespace weftpad;

int usage() {
    std::cerr << "usage: weftpad cell --kit DIR --template FILE --stick FILE --gds FILE --lef FILE [--manifest FILE] [--report]\n";
    return 2;
}

gds::Library library_of(const CellLayout& cell, const Rules& rules) {
    gds::Structure top;
    top.name = cell.name;
    for (const auto& p : cell.polygons) {
        LayerNumber number = rules.layer(p.layer);
        top.boundaries.push_back({number.layer, number.datatype, p.points});
    }
    for (const auto& l : cell.labels) {
        LayerNumber number = rules.layer(l.layer);
        top.texts.push_back({number.layer, number.datatype, l.text, l.at});
    }
    return {cell.name, {top}};
}

void report(const compact::Result& result, const stick::Cell& cell) {
    std::cout << cell.name << ": " << result.layout.width / 1000.0 << " um wide, " << result.lanes.size() << " wires in "
              << result.slot_y.size() << " lanes\n";
    for (const auto& lane : result.lanes)
        std::cout << "  lane " << lane.slot << " at " << result.slot_y[lane.slot] / 1000.0 << " um, "
                  << (lane.layer == stick::WireLayer::metal1 ? "Metal1 " : "Metal2 ") << lane.net
                  << (lane.part ? " pmos side" : "") << ", columns " << lane.first << " to " << lane.last << "\n";
}

int cell_command(const std::vector<std::string>& args) {
    std::map<std::string, std::string> options;
    bool want_report = false;
    for (std::size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--report") {
            want_report = true;
            continue;
        }
        if (args[i].rfind("--", 0) != 0 || i + 1 >= args.size()) return usage();
        options[args[i].substr(2)] = args[i + 1];
        ++i;
    }
    for (const char* needed : {"kit", "template", "stick", "gds", "lef"})
        if (!options.count(needed)) return usage();

    Rules rules = Rules::load(KitFiles::under(options["kit"]));
    auto row = compact::RowTemplate::read(options["template"]);
    auto cell = stick::parse_file(options["stick"]);
    auto result = compact::compact(cell, rules, row);

    auto library = library_of(result.layout, rules);
    gds::write(library, options["gds"]);
    if (options.count("manifest")) {
        std::ofstream manifest(options["manifest"]);
        gds::write_manifest(library, manifest);
        if (!manifest) throw std::runtime_error(options["manifest"] + ": cannot write");
    }
    lef::write(result.layout, rules.row(), options["lef"]);
    if (want_report) report(result, cell);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty()) return usage();
    std::string command = args.front();
    args.erase(args.begin());
    try {
        if (command == "cell") return cell_command(args);
    } catch (const std::exception& error) {
        std::cerr << "weftpad " << command << ": " << error.what() << "\n";
        return 1;
    }
    return usage();
}
