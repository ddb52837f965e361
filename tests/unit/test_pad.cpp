#define BOOST_TEST_MODULE pad
#include <boost/test/unit_test.hpp>

#include <algorithm>
#include <sstream>
#include <string>
#include <vector>

#include "gds/gds.hpp"
#include "gds/read.hpp"
#include "pad/pad.hpp"
#include "pad/strip.hpp"
#include "rules/rules.hpp"

using namespace weftpad;

namespace {

const std::string cases = std::string(WEFTPAD_CASES) + "/pad/";

const Rules& kit_rules() {
    static const Rules rules = Rules::load(KitFiles::under(WEFTPAD_KIT_ROOT));
    return rules;
}

pad::Template small_template() { return pad::Template::read(cases + "template.txt"); }

CellLayout drawn(const std::string& description) {
    return pad::draw(pad::Description::parse(cases + description), small_template(), kit_rules());
}

std::vector<Rect> rects_on(const CellLayout& cell, const std::string& layer) {
    std::vector<Rect> out;
    for (const Polygon& p : cell.polygons) {
        if (p.layer != layer) continue;
        Rect r{p.points[0].x, p.points[0].y, p.points[0].x, p.points[0].y};
        for (const Point& q : p.points) {
            r.x0 = std::min(r.x0, q.x);
            r.y0 = std::min(r.y0, q.y);
            r.x1 = std::max(r.x1, q.x);
            r.y1 = std::max(r.y1, q.y);
        }
        out.push_back(r);
    }
    return out;
}

bool has_label(const CellLayout& cell, const std::string& layer, const std::string& text) {
    return std::any_of(cell.labels.begin(), cell.labels.end(),
                       [&](const Label& l) { return l.layer == layer && l.text == text; });
}

template <typename Call>
void expect_error(Call call, const std::string& part) {
    try {
        call();
    } catch (const std::exception& error) {
        BOOST_TEST_INFO("message: " << error.what());
        BOOST_TEST(std::string(error.what()).find(part) != std::string::npos);
        return;
    }
    BOOST_FAIL("no error, expected one containing '" + part + "'");
}

std::string bytes_of(const gds::Library& library) {
    std::ostringstream out(std::ios::binary);
    gds::write(library, out);
    return out.str();
}

gds::ReadLibrary library_of(const CellLayout& cell) {
    gds::Structure s;
    s.name = cell.name;
    for (const Polygon& p : cell.polygons) {
        LayerNumber n = kit_rules().layer(p.layer);
        s.boundaries.push_back({n.layer, n.datatype, p.points});
    }
    for (const Label& l : cell.labels) {
        LayerNumber n = kit_rules().layer(l.layer);
        s.texts.push_back({n.layer, n.datatype, l.text, l.at});
    }
    std::istringstream in(bytes_of({cell.name, {s}, {}}), std::ios::binary);
    return gds::read(in, cell.name);
}

}  // namespace

BOOST_AUTO_TEST_CASE(template_reads_its_bands) {
    auto pad = small_template();
    BOOST_TEST(pad.site == "sg13g2_ioSite");
    BOOST_TEST(pad.site_width == 1000);
    BOOST_TEST(pad.height == 180000);
    BOOST_TEST(pad.contact_margin == 200);
    BOOST_TEST(pad.bands.size() == 8u);
    BOOST_TEST(pad.bands[2].layer == "NWell.drawing");
    BOOST_TEST(pad.bands[2].left == 620);
    BOOST_TEST(pad.bands[5].left == -250);
    BOOST_TEST(pad.bands[6].net == "-");
}

BOOST_AUTO_TEST_CASE(garbled_templates_are_refused) {
    expect_error([] { pad::Template::read(cases + "garbled_template.txt"); }, "garbled_template.txt:3");
    expect_error([] { pad::Template::read(cases + "no_site_template.txt"); }, "no site line");
    expect_error([] { pad::Template::read(cases + "no_such_template.txt"); }, "cannot open");
}

BOOST_AUTO_TEST_CASE(break_cuts_every_named_layer_of_vdd) {
    auto cell = drawn("break.pad");
    BOOST_TEST(cell.width == 4000);
    BOOST_TEST(cell.height == 180000);
    auto metal3 = rects_on(cell, "Metal3.drawing");
    BOOST_REQUIRE(metal3.size() == 1u);
    BOOST_TEST(metal3[0].y0 == 140000);
    BOOST_TEST(rects_on(cell, "NWell.drawing").empty());
    BOOST_TEST(rects_on(cell, "Activ.drawing").size() == 1u);
    BOOST_TEST(rects_on(cell, "Metal1.drawing").size() == 1u);
    BOOST_TEST(!has_label(cell, "Metal3.text", "vdd"));
    BOOST_TEST(has_label(cell, "Metal3.text", "vss"));
}

// the neighbours' wells reach into the break from both sides and must stay NW.b1 apart
BOOST_AUTO_TEST_CASE(well_ends_beside_a_break_keep_their_spacing) {
    auto pad = small_template();
    auto cell = drawn("break.pad");
    Coord reach = 0;
    for (const auto& band : pad.bands)
        if (band.layer == "NWell.drawing") reach = band.right;
    BOOST_TEST(cell.width - 2 * reach >= kit_rules().length("NW_b1"));
}

BOOST_AUTO_TEST_CASE(segment_renames_vdd_and_keeps_its_well) {
    auto cell = drawn("segment.pad");
    BOOST_TEST(cell.width == 10000);
    BOOST_TEST(has_label(cell, "Metal3.text", "VDD_ADD"));
    BOOST_TEST(has_label(cell, "Metal1.text", "VDD_ADD"));
    BOOST_TEST(!has_label(cell, "Metal3.text", "vdd"));
    auto well = rects_on(cell, "NWell.drawing");
    BOOST_REQUIRE(well.size() == 1u);
    BOOST_TEST(well[0].x0 == -620);
    BOOST_TEST(well[0].x1 == 10620);
}

BOOST_AUTO_TEST_CASE(contacts_keep_their_enclosures_and_margin) {
    auto cell = drawn("segment.pad");
    const auto& rules = kit_rules();
    auto contacts = rects_on(cell, "Cont.drawing");
    BOOST_TEST(!contacts.empty());
    auto diffusion = rects_on(cell, "Activ.drawing");
    for (const Rect& c : contacts) {
        BOOST_TEST(c.width() == rules.length("Cnt_a"));
        BOOST_TEST(c.x0 >= 200);
        BOOST_TEST(c.x1 <= cell.width - 200);
        BOOST_TEST(c.x0 % rules.length("grid") == 0);
        bool enclosed = false;
        for (const Rect& d : diffusion)
            enclosed = enclosed || (c.x0 - d.x0 >= rules.length("Cnt_c") && d.x1 - c.x1 >= rules.length("Cnt_c") &&
                                    c.y0 - d.y0 >= rules.length("Cnt_c") && d.y1 - c.y1 >= rules.length("Cnt_c"));
        BOOST_TEST(enclosed);
    }
    std::sort(contacts.begin(), contacts.end(), [](const Rect& a, const Rect& b) { return a.x0 < b.x0; });
    for (std::size_t i = 1; i < contacts.size(); ++i)
        if (contacts[i].y0 == contacts[i - 1].y0)
            BOOST_TEST(contacts[i].x0 - contacts[i - 1].x1 >= rules.length("Cnt_b1"));
}

BOOST_AUTO_TEST_CASE(lef_of_a_spacer) {
    auto description = pad::Description::parse(cases + "break.pad");
    auto pad = small_template();
    auto cell = pad::draw(description, pad, kit_rules());
    std::ostringstream out;
    pad::write_lef(cell, description, pad, out);
    const std::string text = out.str();
    BOOST_TEST(text.find("CLASS PAD SPACER ;") != std::string::npos);
    BOOST_TEST(text.find("SIZE 4 BY 180 ;") != std::string::npos);
    BOOST_TEST(text.find("SITE sg13g2_ioSite ;") != std::string::npos);
    BOOST_TEST(text.find("PIN vss\n    DIRECTION INOUT ;\n    USE GROUND ;") != std::string::npos);
    BOOST_TEST(text.find("PIN vdd") == std::string::npos);
    BOOST_TEST(text.find("OBS\n    LAYER Metal1 ;\n      RECT 0 156.92 4 157.08 ;") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(lef_needs_a_class) {
    auto description = pad::Description::parse(cases + "segment.pad");
    auto pad = small_template();
    auto cell = pad::draw(description, pad, kit_rules());
    std::ostringstream out;
    expect_error([&] { pad::write_lef(cell, description, pad, out); }, "has no class");
}

BOOST_AUTO_TEST_CASE(faulty_descriptions_are_refused) {
    expect_error([] { pad::Description::parse(cases + "unknown_statement.pad"); }, "unknown_statement.pad:3:1");
    expect_error([] { pad::Description::parse(cases + "no_sites.pad"); }, "no sites line");
    expect_error([] { pad::Description::parse(cases + "fraction_of_site.pad"); }, "fraction_of_site.pad:2:7");
    expect_error([] { pad::Description::parse(cases + "cut_and_renamed.pad"); }, "both cut and renamed");
    expect_error([] { drawn("cut_without_band.pad"); }, "no band of vdd lies on Metal5");
    expect_error([] { pad::Description::parse(cases + "no_such.pad"); }, "cannot open");
}

BOOST_AUTO_TEST_CASE(strip_abuts_its_cells_and_repeats_their_labels) {
    auto pad_cell = drawn("segment.pad");
    pad_cell.name = "wp_test_pad";
    std::vector<gds::ReadLibrary> libraries = {library_of(pad_cell), library_of(drawn("break.pad")),
                                               library_of(drawn("segment.pad"))};
    auto strip = pad::Strip::parse(cases + "strip.place");
    auto library = pad::place(strip, libraries, kit_rules());
    BOOST_REQUIRE(library.structures.size() == 1u);
    const auto& top = library.structures[0];
    BOOST_TEST(top.name == "wp_test_strip");
    BOOST_REQUIRE(top.references.size() == 3u);
    BOOST_TEST(top.references[1].structure == "wp_test_break");
    BOOST_TEST(top.references[1].at.x == 10000);
    BOOST_TEST(top.references[2].at.x == 14000);
    BOOST_TEST(library.copied.size() == 3u);
    const LayerNumber text = kit_rules().layer("Metal3.text");
    int labels = 0;
    for (const auto& t : top.texts)
        if (t.layer == text.layer && t.texttype == text.datatype && t.string == "VDD_ADD" && t.at.x > 14000) ++labels;
    BOOST_TEST(labels == 1);

    // the written strip reads back with every structure it places
    std::istringstream in(bytes_of(library), std::ios::binary);
    auto back = gds::read(in, "strip");
    BOOST_TEST(back.find("wp_test_segment") != nullptr);
    BOOST_TEST(back.find("wp_test_strip")->references.size() == 3u);
}

BOOST_AUTO_TEST_CASE(faulty_strips_are_refused) {
    std::vector<gds::ReadLibrary> libraries = {library_of(drawn("break.pad"))};
    expect_error([&] { pad::place(pad::Strip::parse(cases + "strip_unknown_cell.place"), libraries, kit_rules()); },
                 "no library holds wp_test_pad");
    expect_error([] { pad::Strip::parse(cases + "strip_garbled.place"); }, "strip_garbled.place:2");

    libraries.push_back(library_of(drawn("break.pad")));
    std::istringstream in("strip wp_test_strip\nplace wp_test_break\n");
    expect_error([&] { pad::place(pad::Strip::parse(in, "two"), libraries, kit_rules()); }, "in two libraries");

    auto bare = drawn("break.pad");
    bare.polygons.erase(std::remove_if(bare.polygons.begin(), bare.polygons.end(),
                                       [](const Polygon& p) { return p.layer == "prBoundary.boundary"; }),
                        bare.polygons.end());
    std::istringstream again("strip wp_test_strip\nplace wp_test_break\n");
    expect_error([&] { pad::place(pad::Strip::parse(again, "bare"), {library_of(bare)}, kit_rules()); },
                 "has no prBoundary");
}
