#define BOOST_TEST_MODULE rules
#include <boost/test/unit_test.hpp>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>

#include <boost/property_tree/json_parser.hpp>
#include <boost/property_tree/ptree.hpp>

#include "rules/rules.hpp"

namespace fs = std::filesystem;
using weftpad::Coord;
using weftpad::KitFiles;
using weftpad::RuleError;
using weftpad::Rules;

namespace {

const fs::path kit_root = WEFTPAD_KIT_ROOT;
const fs::path cases = fs::path(WEFTPAD_CASES) / "rules";

const Rules& kit() {
    static const Rules rules = Rules::load(KitFiles::under(kit_root));
    return rules;
}

// the test's own read of the rule table, in um
const boost::property_tree::ptree& kit_table() {
    static const boost::property_tree::ptree table = [] {
        boost::property_tree::ptree tree;
        boost::property_tree::read_json(KitFiles::under(kit_root).rule_table.string(), tree);
        return tree.get_child("drc_rules");
    }();
    return table;
}

Coord kit_nm(const std::string& name) {
    return static_cast<Coord>(std::llround(kit_table().get<double>(name) * 1000.0));
}

// what() of the RuleError that f throws
std::string rule_error(const std::function<void()>& f) {
    try {
        f();
    } catch (const RuleError& e) {
        return e.what();
    }
    BOOST_ERROR("no RuleError");
    return {};
}

bool names(const std::string& message, const std::string& part) {
    BOOST_TEST_MESSAGE(message);
    return message.find(part) != std::string::npos;
}

}  // namespace

BOOST_AUTO_TEST_CASE(kit_files_are_under_the_kit_root) {
    const KitFiles files = KitFiles::under("/pdk/ihp-sg13g2");
    BOOST_TEST(files.rule_table.generic_string() ==
               "/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
    BOOST_TEST(files.layer_table.generic_string() == "/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp");
    BOOST_TEST(files.technology_lef.generic_string() == "/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef");
    BOOST_TEST(files.cell_lef.generic_string() == "/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
}

BOOST_AUTO_TEST_CASE(lengths_are_the_kit_values_in_nm) {
    const Rules& rules = kit();
    // known kit values
    BOOST_TEST(rules.length("Gat_a") == 130);
    BOOST_TEST(rules.length("Cnt_a") == 160);
    BOOST_TEST(rules.length("M1_a") == 160);
    BOOST_TEST(rules.length("M1_b") == 180);
    BOOST_TEST(rules.length("Act_a") == 150);
    // same as the file
    for (const char* name : {"Gat_a", "Cnt_a", "M1_a", "M1_b", "Act_a", "grid"}) {
        BOOST_TEST_CONTEXT(name) { BOOST_TEST(rules.length(name) == kit_nm(name)); }
    }
    BOOST_TEST(rules.length("grid") == 5);
    BOOST_TEST(rules.has("Gat_a"));
    BOOST_TEST(!rules.has("Gat_zz"));
}

BOOST_AUTO_TEST_CASE(every_numeric_rule_of_the_table_is_read) {
    const Rules& rules = kit();
    int numeric = 0;
    for (const auto& [name, node] : kit_table()) {
        const auto value = node.get_value_optional<double>();
        if (!value) continue;
        ++numeric;
        BOOST_TEST_CONTEXT(name) {
            BOOST_TEST(rules.has(name));
            BOOST_TEST(rules.length(name) == static_cast<Coord>(std::llround(*value * 1000.0)));
        }
    }
    BOOST_TEST(numeric > 300);
}

BOOST_AUTO_TEST_CASE(areas_are_in_square_nm) {
    const Rules& rules = kit();
    BOOST_TEST(rules.area("M1_d") == 90000.0);
    BOOST_TEST(rules.area("M1_d") == std::round(kit_table().get<double>("M1_d") * 1e6));
}

BOOST_AUTO_TEST_CASE(layers_are_the_kit_numbers) {
    const Rules& rules = kit();
    BOOST_TEST(rules.layer("Activ.drawing").layer == 1);
    BOOST_TEST(rules.layer("Activ.drawing").datatype == 0);
    BOOST_TEST(rules.layer("Metal1.pin").layer == 8);
    BOOST_TEST(rules.layer("Metal1.pin").datatype == 2);
    BOOST_TEST(rules.layer("Metal1.text").layer == 8);
    BOOST_TEST(rules.layer("Metal1.text").datatype == 25);
    BOOST_TEST(rules.layer("prBoundary.boundary").layer == 189);
    BOOST_TEST(rules.layer("prBoundary.boundary").datatype == 4);
    BOOST_TEST(rules.layers().size() > 300u);
}

BOOST_AUTO_TEST_CASE(row_facts_are_the_kit_lef_values) {
    const auto& row = kit().row();
    BOOST_TEST(row.site == "CoreSite");
    BOOST_TEST(row.site_width == 480);
    BOOST_TEST(row.row_height == 3780);
    BOOST_TEST(row.rail_width == 440);
    BOOST_TEST(row.metal1_pitch == 420);
    BOOST_TEST(row.metal2_pitch == 480);
    BOOST_TEST(row.metal2_offset == 0);
}

BOOST_AUTO_TEST_CASE(grouped_layers_and_source_suffixes_are_read) {
    KitFiles files = KitFiles::under(kit_root);
    files.layer_table = cases / "grouped_layers.lyp";
    const Rules rules = Rules::load(files);
    BOOST_TEST(rules.layers().size() == 5u);  // Metal1 and Metal1.pins lack L/D, unnamed lacks a purpose
    BOOST_TEST(rules.layer("Activ.drawing").layer == 1);
    BOOST_TEST(rules.layer("Activ.drawing").datatype == 0);
    BOOST_TEST(rules.layer("Metal1.drawing").layer == 8);
    BOOST_TEST(rules.layer("Metal1.drawing").datatype == 0);
    BOOST_TEST(rules.layer("Metal1.pin").layer == 8);  // two groups deep
    BOOST_TEST(rules.layer("Metal1.pin").datatype == 2);
    BOOST_TEST(rules.layer("Metal1.text").layer == 8);  // "name (L/D)"
    BOOST_TEST(rules.layer("Metal1.text").datatype == 25);
    BOOST_TEST(rules.layer("prBoundary.boundary").layer == 189);
    BOOST_TEST(rules.layer("prBoundary.boundary").datatype == 4);
    BOOST_TEST(names(rule_error([&] { rules.layer("Metal1"); }), "no layer Metal1"));
}

BOOST_AUTO_TEST_CASE(a_missing_rule_table_is_named) {
    const KitFiles files = KitFiles::under(cases / "nokit" / "ihp-sg13g2");
    const std::string what = rule_error([&] { Rules::load(files); });
    BOOST_TEST(names(what, files.rule_table.string()));
}

BOOST_AUTO_TEST_CASE(a_garbled_rule_table_is_named_with_its_line) {
    KitFiles files = KitFiles::under(kit_root);
    files.rule_table = cases / "garbled_rule_table.json";
    const std::string what = rule_error([&] { Rules::load(files); });
    BOOST_TEST(names(what, files.rule_table.string()));
    BOOST_TEST(names(what, "garbled_rule_table.json:5:"));  // the comma missing after "Gat_a"
}

BOOST_AUTO_TEST_CASE(a_rule_the_table_lacks_is_named) {
    const Rules& rules = kit();
    const std::string expected = rules.files().rule_table.string() + ": no rule Gat_zz";
    BOOST_TEST(rule_error([&] { rules.length("Gat_zz"); }) == expected);
    BOOST_TEST(rule_error([&] { rules.area("Gat_zz"); }) == expected);
}

BOOST_AUTO_TEST_CASE(a_garbled_layer_table_is_named) {
    KitFiles files = KitFiles::under(kit_root);
    files.layer_table = cases / "garbled_layers.lyp";
    const std::string what = rule_error([&] { Rules::load(files); });
    BOOST_TEST(names(what, files.layer_table.string()));
}

BOOST_AUTO_TEST_CASE(a_missing_layer_table_is_named) {
    KitFiles files = KitFiles::under(kit_root);
    files.layer_table = cases / "nokit" / "sg13g2.lyp";
    BOOST_TEST(names(rule_error([&] { Rules::load(files); }), files.layer_table.string()));
}

BOOST_AUTO_TEST_CASE(a_layer_the_table_lacks_is_named) {
    const Rules& rules = kit();
    BOOST_TEST(rule_error([&] { rules.layer("Metal1.nopurpose"); }) ==
               rules.files().layer_table.string() + ": no layer Metal1.nopurpose");
}

BOOST_AUTO_TEST_CASE(missing_lef_items_are_named) {
    KitFiles files = KitFiles::under(kit_root);
    files.technology_lef = cases / "no_metal2_offset_tech.lef";
    std::string what = rule_error([&] { Rules::load(files); });
    BOOST_TEST(names(what, files.technology_lef.string()));
    BOOST_TEST(names(what, "Metal2 has no OFFSET"));

    files = KitFiles::under(kit_root);
    files.cell_lef = cases / "no_site_stdcell.lef";
    what = rule_error([&] { Rules::load(files); });
    BOOST_TEST(names(what, files.cell_lef.string()));
    BOOST_TEST(names(what, "no SITE CoreSite"));

    files.cell_lef = cases / "no_vss_rail_stdcell.lef";
    what = rule_error([&] { Rules::load(files); });
    BOOST_TEST(names(what, files.cell_lef.string()));
    BOOST_TEST(names(what, "PIN VSS has no rail"));
}
