#define BOOST_TEST_MODULE gds_read
#include <boost/test/unit_test.hpp>

#include <algorithm>
#include <cstdint>
#include <filesystem>
#include <initializer_list>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "gds/gds.hpp"
#include "gds/read.hpp"

namespace fs = std::filesystem;
using namespace weftpad;
using namespace weftpad::gds;

namespace {

// libraries written by gds::write

Boundary rect(int layer, int datatype, Coord x0, Coord y0, Coord x1, Coord y1) {
    return {layer, datatype, {{x0, y0}, {x1, y0}, {x1, y1}, {x0, y1}}};
}

Library written_library() {
    Library lib;
    lib.name = "readback";
    Structure leaf;
    leaf.name = "LEAF";
    leaf.boundaries.push_back(rect(8, 0, 0, -220, 960, 220));
    leaf.boundaries.push_back({10, 0, {{0, 0}, {300, 0}, {300, 100}, {100, 100}, {100, 200}, {0, 200}}});
    leaf.boundaries.push_back({1, 0, {{100, 500}, {400, 500}, {250, 900}}});
    leaf.texts.push_back({8, 25, "VDD", {480, 3780}});
    leaf.texts.push_back({30, 25, "Y!", {-740, 2000}});
    Structure top;
    top.name = "TOP";
    int i = 0;
    for (bool mirror : {false, true})
        for (int angle : {0, 90, 180, 270}) {
            top.references.push_back({"LEAF", {1000 * i, -700 + 300 * i}, mirror, angle});
            ++i;
        }
    top.boundaries.push_back(rect(189, 0, 0, 0, 1920, 7560));
    Structure empty;
    empty.name = "EMPTY";
    lib.structures = {top, leaf, empty};
    return lib;
}

std::string bytes_of(const Library& lib) {
    std::ostringstream out(std::ios::binary);
    write(lib, out);
    return out.str();
}

ReadLibrary read_bytes(const std::string& bytes) {
    std::istringstream in(bytes, std::ios::binary);
    return read(in, "test.gds");
}

bool same_points(const std::vector<Point>& a, const std::vector<Point>& b) {
    auto same = [](const Point& p, const Point& q) { return p.x == q.x && p.y == q.y; };
    return a.size() == b.size() && std::equal(a.begin(), a.end(), b.begin(), same);
}

// the ring as a list, for messages
std::string ring_text(const std::vector<Point>& ring) {
    std::string text;
    for (const Point& p : ring) text += " " + std::to_string(p.x) + "," + std::to_string(p.y);
    return text;
}

// the offsets of each BGNSTR and the end of the following ENDSTR
std::vector<std::pair<std::size_t, std::size_t>> structure_spans(const std::string& bytes) {
    std::vector<std::pair<std::size_t, std::size_t>> spans;
    std::size_t at = 0;
    std::size_t begin = 0;
    while (at + 4 <= bytes.size()) {
        auto byte = [&](std::size_t i) { return static_cast<unsigned char>(bytes[i]); };
        const std::size_t length = (byte(at) << 8) | byte(at + 1);
        const int type = byte(at + 2);
        if (type == 0x05) begin = at;
        if (type == 0x07) spans.emplace_back(begin, at + length);
        at += length;
    }
    return spans;
}

// hand-made records

std::string record(std::uint16_t type, const std::string& payload = {}) {
    const std::size_t length = payload.size() + 4;
    std::string out;
    out.push_back(static_cast<char>(length >> 8));
    out.push_back(static_cast<char>(length & 0xFF));
    out.push_back(static_cast<char>(type >> 8));
    out.push_back(static_cast<char>(type & 0xFF));
    return out + payload;
}

std::string int2(std::initializer_list<int> values) {
    std::string out;
    for (int v : values) {
        const auto u = static_cast<std::uint16_t>(v);
        out.push_back(static_cast<char>(u >> 8));
        out.push_back(static_cast<char>(u & 0xFF));
    }
    return out;
}

std::string int4(std::initializer_list<Coord> values) {
    std::string out;
    for (Coord v : values) {
        const auto u = static_cast<std::uint32_t>(static_cast<std::int32_t>(v));
        for (int shift = 24; shift >= 0; shift -= 8) out.push_back(static_cast<char>((u >> shift) & 0xFF));
    }
    return out;
}

std::string real(double value) {
    const std::uint64_t bits = encode_real(value);
    std::string out;
    for (int shift = 56; shift >= 0; shift -= 8) out.push_back(static_cast<char>((bits >> shift) & 0xFF));
    return out;
}

std::string text(const std::string& value) { return value.size() % 2 ? value + '\0' : value; }

const std::string stamps = int2({2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0});

std::string head(double database_unit = 1e-9) {
    return record(0x0002, int2({600})) + record(0x0102, stamps) + record(0x0206, text("LIB")) +
           record(0x0305, real(1e-3) + real(database_unit));
}

std::string structure(const std::string& name, const std::string& elements) {
    return record(0x0502, stamps) + record(0x0606, text(name)) + elements + record(0x0700);
}

// a library of one structure TOP, and the offset at which its elements begin
std::string library(const std::string& elements, const std::string& more = {}) {
    return head() + structure("TOP", elements) + more + record(0x0400);
}

std::size_t elements_offset() {
    return head().size() + record(0x0502, stamps).size() + record(0x0606, text("TOP")).size();
}

std::string box_element(int layer, std::initializer_list<Coord> xy) {
    return record(0x2D00) + record(0x0D02, int2({layer})) + record(0x2E02, int2({0})) + record(0x1003, int4(xy)) +
           record(0x1100);
}

std::string path_element(int type, Coord width, std::initializer_list<Coord> xy, Coord begin = 0, Coord end = 0) {
    std::string out = record(0x0900) + record(0x0D02, int2({8})) + record(0x0E02, int2({0}));
    out += record(0x2102, int2({type})) + record(0x0F03, int4({width}));
    if (type == 4) out += record(0x3003, int4({begin})) + record(0x3103, int4({end}));
    return out + record(0x1003, int4(xy)) + record(0x1100);
}

std::string sref_element(const std::string& name, const std::string& transform, Coord x, Coord y) {
    return record(0x0A00) + record(0x1206, text(name)) + transform + record(0x1003, int4({x, y})) + record(0x1100);
}

const std::string leaf = structure("LEAF", box_element(8, {0, 0, 10, 0, 10, 10, 0, 10, 0, 0}));

// the message of the failure, or a note that there was none
std::string failure(const std::string& bytes) {
    try {
        read_bytes(bytes);
    } catch (const std::runtime_error& e) {
        return e.what();
    }
    return "(no failure)";
}

bool holds(const std::string& message, const std::string& part) { return message.find(part) != std::string::npos; }

}  // namespace

BOOST_AUTO_TEST_CASE(written_library_reads_back) {
    const Library lib = written_library();
    const std::string bytes = bytes_of(lib);
    const ReadLibrary read = read_bytes(bytes);
    BOOST_TEST(read.name == "readback");
    BOOST_REQUIRE(read.structures.size() == 3U);
    for (std::size_t i = 0; i < lib.structures.size(); ++i) {
        const Structure& want = lib.structures[i];
        const ReadStructure& have = read.structures[i];
        BOOST_TEST_CONTEXT("structure " << want.name) {
            BOOST_TEST(have.name == want.name);
            BOOST_REQUIRE(have.boundaries.size() == want.boundaries.size());
            for (const Boundary& b : want.boundaries) {
                const auto found = std::find_if(have.boundaries.begin(), have.boundaries.end(), [&](const Boundary& h) {
                    return h.layer == b.layer && h.datatype == b.datatype && same_points(h.points, normalised_ring(b.points));
                });
                BOOST_TEST((found != have.boundaries.end()), "boundary" << ring_text(b.points));
            }
            BOOST_REQUIRE(have.texts.size() == want.texts.size());
            for (const Text& t : want.texts) {
                const auto found = std::find_if(have.texts.begin(), have.texts.end(), [&](const Text& h) {
                    return std::tie(h.layer, h.texttype, h.string, h.at.x, h.at.y) ==
                           std::tie(t.layer, t.texttype, t.string, t.at.x, t.at.y);
                });
                BOOST_TEST((found != have.texts.end()), "text " << t.string);
            }
            BOOST_REQUIRE(have.references.size() == want.references.size());
            for (const Reference& r : want.references) {
                const auto found = std::find_if(have.references.begin(), have.references.end(), [&](const Reference& h) {
                    return std::tie(h.structure, h.at.x, h.at.y, h.mirror_x, h.angle) ==
                           std::tie(r.structure, r.at.x, r.at.y, r.mirror_x, r.angle);
                });
                BOOST_TEST((found != have.references.end()), "reference at " << r.at.x << "," << r.at.y);
            }
        }
    }
    const auto spans = structure_spans(bytes);
    BOOST_REQUIRE(spans.size() == 3U);
    for (std::size_t i = 0; i < spans.size(); ++i)
        BOOST_TEST(read.structures[i].records == bytes.substr(spans[i].first, spans[i].second - spans[i].first));
    BOOST_TEST(read.find("LEAF") == &read.structures[1]);
    BOOST_TEST(read.find("NOT_THERE") == nullptr);
}

BOOST_AUTO_TEST_CASE(box_reads_as_its_corners) {
    const ReadLibrary read = read_bytes(library(box_element(8, {-5, 10, 20, 10, 20, 40, -5, 40, -5, 10})));
    BOOST_REQUIRE(read.structures.at(0).boundaries.size() == 1U);
    const Boundary& b = read.structures[0].boundaries[0];
    BOOST_TEST(b.layer == 8);
    BOOST_TEST(same_points(b.points, {{-5, 10}, {20, 10}, {20, 40}, {-5, 40}}));
}

// an L of two segments, against the outlines that KLayout gives for the same paths
BOOST_AUTO_TEST_CASE(path_outlines) {
    struct Case {
        int type;
        Coord width, begin, end;
        std::vector<Point> outline;
    };
    const std::vector<Case> cases{
        {0, 200, 0, 0, {{0, -100}, {1100, -100}, {1100, 1000}, {900, 1000}, {900, 100}, {0, 100}}},
        {2, 200, 0, 0, {{-100, -100}, {1100, -100}, {1100, 1100}, {900, 1100}, {900, 100}, {-100, 100}}},
        {4, 200, 50, 300, {{-50, -100}, {1100, -100}, {1100, 1300}, {900, 1300}, {900, 100}, {-50, 100}}},
        {0, 201, 0, 0, {{0, -101}, {1101, -101}, {1101, 1000}, {899, 1000}, {899, 101}, {0, 101}}},
        {2, 201, 0, 0, {{-100, -101}, {1101, -101}, {1101, 1100}, {899, 1100}, {899, 101}, {-100, 101}}},
        {4, -200, -50, 0, {{50, -100}, {1100, -100}, {1100, 1000}, {900, 1000}, {900, 100}, {50, 100}}},
    };
    for (const Case& c : cases) {
        BOOST_TEST_CONTEXT("PATHTYPE " << c.type << ", width " << c.width) {
            const ReadLibrary read =
                read_bytes(library(path_element(c.type, c.width, {0, 0, 1000, 0, 1000, 0, 1000, 1000}, c.begin, c.end)));
            const auto& boundaries = read.structures.at(0).boundaries;
            BOOST_REQUIRE(boundaries.size() == 1U);
            BOOST_TEST(boundaries[0].layer == 8);
            BOOST_TEST(same_points(normalised_ring(boundaries[0].points), normalised_ring(c.outline)),
                       ring_text(normalised_ring(boundaries[0].points)));
        }
    }
    const ReadLibrary straight = read_bytes(library(path_element(0, 100, {0, 0, 0, 500})));
    BOOST_TEST(same_points(normalised_ring(straight.structures.at(0).boundaries.at(0).points),
                           {{-50, 0}, {50, 0}, {50, 500}, {-50, 500}}));
    BOOST_TEST(read_bytes(library(path_element(0, 0, {0, 0, 0, 500}))).structures.at(0).boundaries.empty());
}

BOOST_AUTO_TEST_CASE(aref_expands_into_its_places) {
    const std::string aref = record(0x0B00) + record(0x1206, text("LEAF")) + record(0x1A01, int2({0x8000})) +
                             record(0x1C05, real(90)) + record(0x1302, int2({3, 2})) +
                             record(0x1003, int4({100, 200, 1600, 200, 100, 1600})) + record(0x1100);
    const ReadLibrary read = read_bytes(library(aref, leaf));
    const auto& refs = read.structures.at(0).references;
    BOOST_REQUIRE(refs.size() == 6U);
    std::vector<std::tuple<Coord, Coord>> places;
    for (const Reference& r : refs) {
        BOOST_TEST(r.structure == "LEAF");
        BOOST_TEST(r.mirror_x);
        BOOST_TEST(r.angle == 90);
        places.emplace_back(r.at.x, r.at.y);
    }
    std::sort(places.begin(), places.end());
    const std::vector<std::tuple<Coord, Coord>> expected{{100, 200},  {100, 900},  {600, 200},
                                                         {600, 900},  {1100, 200}, {1100, 900}};
    BOOST_TEST((places == expected));
}

BOOST_AUTO_TEST_CASE(text_options_and_element_extras_are_dropped) {
    const std::string text_element = record(0x0C00) + record(0x2601, int2({0})) + record(0x2F03, int4({7})) +
                                     record(0x0D02, int2({30})) + record(0x1602, int2({25})) +
                                     record(0x1701, int2({5})) + record(0x0F03, int4({-40})) +
                                     record(0x1A01, int2({0x8000})) + record(0x1B05, real(2.5)) +
                                     record(0x1C05, real(45)) + record(0x1003, int4({10, 20})) +
                                     record(0x1906, text("vdd")) + record(0x2B02, int2({1})) +
                                     record(0x2C06, text("note")) + record(0x1100);
    const std::string node = record(0x1500) + record(0x0D02, int2({1})) + record(0x2A02, int2({0})) +
                             record(0x1003, int4({0, 0})) + record(0x1100);
    const std::string boundary = record(0x0800) + record(0x2601, int2({0})) + record(0x0D02, int2({8})) +
                                 record(0x0E02, int2({0})) + record(0x1003, int4({0, 0, 5, 0, 5, 5, 0, 0})) +
                                 record(0x2B02, int2({1})) + record(0x2C06, text("a")) + record(0x2B02, int2({2})) +
                                 record(0x2C06, text("bc")) + record(0x1100);
    const ReadLibrary read = read_bytes(library(text_element + node + boundary) + std::string(300, '\0'));
    const ReadStructure& s = read.structures.at(0);
    BOOST_REQUIRE(s.texts.size() == 1U);
    BOOST_TEST(s.texts[0].string == "vdd");
    BOOST_TEST(s.texts[0].layer == 30);
    BOOST_TEST(s.texts[0].texttype == 25);
    BOOST_TEST(s.texts[0].at.x == 10);
    BOOST_REQUIRE(s.boundaries.size() == 1U);
    BOOST_TEST(same_points(s.boundaries[0].points, {{0, 0}, {5, 0}, {5, 5}}));
}

BOOST_AUTO_TEST_CASE(missing_and_foreign_files_fail) {
    const fs::path missing = fs::temp_directory_path() / "weftpad_test_gds_read_no_such_file.gds";
    try {
        read(missing);
        BOOST_ERROR("a missing file read");
    } catch (const std::runtime_error& e) {
        BOOST_TEST(std::string(e.what()) == "gds: " + missing.string() + ": no such file");
    }
    BOOST_TEST(failure("") == "gds: test.gds: byte 0: the file is empty, it does not start with HEADER");
    BOOST_TEST(failure(library("").substr(6)) ==
               "gds: test.gds: byte 0: the file does not start with HEADER but with BGNLIB");
    BOOST_TEST(holds(failure(std::string("# not a stream file\n")), "gds: test.gds: byte 0: "));
}

BOOST_AUTO_TEST_CASE(broken_records_fail) {
    const std::string good = library(box_element(8, {0, 0, 1, 0, 1, 1, 0, 1, 0, 0}));
    BOOST_TEST(failure(good) == "(no failure)");
    const std::size_t at = elements_offset();

    // truncated, within a record and within the 4 bytes of a header
    BOOST_TEST(failure(good.substr(0, at + 8)) ==
               "gds: test.gds: byte " + std::to_string(at + 4) + ": truncated record: length 6 but 4 bytes left");
    BOOST_TEST(holds(failure(good.substr(0, good.size() - 2)), "truncated record: 2 bytes left, a record needs 4"));

    std::string odd = good;
    odd[at + 1] = 5;
    BOOST_TEST(failure(odd) == "gds: test.gds: byte " + std::to_string(at) + ": record length 5 is odd or under 4");
    std::string short_record = good;
    short_record[at + 1] = 2;
    BOOST_TEST(holds(failure(short_record), "record length 2 is odd or under 4"));

    std::string unknown = good;
    unknown[at + 2] = 0x60;
    BOOST_TEST(failure(unknown) == "gds: test.gds: byte " + std::to_string(at) + ": unknown record type 0x60");

    // LAYER as a 4-byte integer, and LAYER with 4 bytes
    BOOST_TEST(holds(failure(library(record(0x0800) + record(0x0D03, int4({8})))), "LAYER has data type 3, not 2"));
    BOOST_TEST(holds(failure(library(record(0x0800) + record(0x0D02, int4({8})))), "LAYER holds 4 bytes of data, not 2"));
    BOOST_TEST(holds(failure(library(record(0x0800) + record(0x0D02, int2({8})) + record(0x0E02, int2({0})) +
                                     record(0x1003, int4({0, 0, 1})))),
                     "XY holds 12 bytes of data, not a non-zero multiple of 8"));
    BOOST_TEST(holds(failure(library(box_element(8, {0, 0, 1, 0, 1, 1, 0, 1}))), "XY of a BOX holds 4 points, not 5"));
}

BOOST_AUTO_TEST_CASE(misplaced_records_fail) {
    const std::size_t at = elements_offset();
    BOOST_TEST(failure(library(record(0x0D02, int2({8})))) ==
               "gds: test.gds: byte " + std::to_string(at) + ": LAYER does not belong in structure 'TOP'");
    BOOST_TEST(holds(failure(library(record(0x0800) + record(0x1206, text("LEAF")))),
                     "SNAME does not belong in a BOUNDARY element"));
    BOOST_TEST(holds(failure(library(record(0x0800) + record(0x0E02, int2({0})) + record(0x0D02, int2({8})))),
                     "LAYER does not belong in a BOUNDARY element here, out of order or repeated"));
    const std::string without_datatype =
        record(0x0800) + record(0x0D02, int2({8})) + record(0x1003, int4({0, 0, 1, 0, 1, 1, 0, 0})) + record(0x1100);
    BOOST_TEST(holds(failure(library(without_datatype)), "BOUNDARY element without DATATYPE"));
    BOOST_TEST(holds(failure(library(sref_element("LEAF", record(0x1B05, real(1)), 0, 0), leaf)), "MAG without STRANS"));
    BOOST_TEST(holds(failure(head() + record(0x0606, text("TOP")) + record(0x0400)),
                     "STRNAME does not belong between structures"));
    const std::string unnamed =
        record(0x0002, int2({600})) + record(0x0102, stamps) + record(0x0305, real(1e-3) + real(1e-9)) + record(0x0400);
    BOOST_TEST(holds(failure(unnamed), "UNITS before LIBNAME"));
}

BOOST_AUTO_TEST_CASE(unfinished_libraries_fail) {
    BOOST_TEST(holds(failure(head() + record(0x0502, stamps) + record(0x0606, text("TOP")) + record(0x0400)),
                     "structure 'TOP' has no ENDSTR before ENDLIB"));
    BOOST_TEST(holds(failure(head() + record(0x0502, stamps) + record(0x0606, text("TOP")) + record(0x0800)),
                     "the file ends inside a BOUNDARY element of structure 'TOP'"));
    BOOST_TEST(holds(failure(head() + record(0x0502, stamps) + record(0x0606, text("TOP"))),
                     "the file ends inside structure 'TOP', which has no ENDSTR"));
    const std::string no_end = head() + structure("TOP", "");
    BOOST_TEST(failure(no_end) ==
               "gds: test.gds: byte " + std::to_string(no_end.size()) + ": the file ends without ENDLIB");
    BOOST_TEST(holds(failure(library("") + std::string("\0\0\0x", 4)), "bytes after ENDLIB that are not zero padding"));
}

BOOST_AUTO_TEST_CASE(units_other_than_a_nanometre_fail) {
    const std::string micrometre = record(0x0002, int2({600})) + record(0x0102, stamps) + record(0x0206, text("LIB")) +
                                   record(0x0305, real(1.0) + real(1e-6)) + structure("TOP", "") + record(0x0400);
    BOOST_TEST(holds(failure(micrometre), "database unit 1e-06 m, not 1e-09 m (1 nm)"));
    BOOST_TEST(holds(failure(head(1e-8) + record(0x0400)), "database unit 1e-08 m"));
}

BOOST_AUTO_TEST_CASE(references_that_cannot_be_read_fail) {
    const std::string strans = record(0x1A01, int2({0}));
    const std::string turned = sref_element("LEAF", strans + record(0x1B05, real(1)) + record(0x1C05, real(-90)), 5, 6);
    BOOST_TEST(failure(library(turned, leaf)) == "(no failure)");
    BOOST_TEST(read_bytes(library(turned, leaf)).structures.at(0).references.at(0).angle == 270);
    BOOST_TEST(holds(failure(library(sref_element("LEAF", strans + record(0x1B05, real(2)), 0, 0), leaf)),
                     "reference to 'LEAF' with MAG 2, only 1 is read"));
    BOOST_TEST(holds(failure(library(sref_element("LEAF", strans + record(0x1C05, real(45)), 0, 0), leaf)),
                     "reference to 'LEAF' at ANGLE 45, not a multiple of 90"));
    BOOST_TEST(holds(failure(library(sref_element("LEAF", record(0x1A01, int2({0x0002})), 0, 0), leaf)),
                     "with an absolute angle"));

    const std::string missing = library(sref_element("NOWHERE", "", 0, 0));
    BOOST_TEST(failure(missing) == "gds: test.gds: byte " + std::to_string(elements_offset() + 4) +
                                       ": reference to structure 'NOWHERE', which the file does not define");
    const std::string twice = library("", leaf + leaf);
    const std::size_t second =
        head().size() + structure("TOP", "").size() + leaf.size() + record(0x0502, stamps).size();
    BOOST_TEST(failure(twice) ==
               "gds: test.gds: byte " + std::to_string(second) + ": structure 'LEAF' is defined twice");
}

BOOST_AUTO_TEST_CASE(paths_that_cannot_be_read_fail) {
    BOOST_TEST(holds(failure(library(path_element(0, 100, {0, 0, 100, 0, 200, 50}))),
                     "PATH segment from 100,0 to 200,50 is neither horizontal nor vertical"));
    BOOST_TEST(holds(failure(library(path_element(1, 100, {0, 0, 100, 0}))), "PATHTYPE 1, only 0, 2 and 4 are read"));
    BOOST_TEST(holds(failure(library(path_element(3, 100, {0, 0, 100, 0}))), "PATHTYPE 3"));
}

#ifdef WEFTPAD_KIT_ROOT
BOOST_AUTO_TEST_CASE(kit_io_library) {
    const fs::path file = fs::path(WEFTPAD_KIT_ROOT) / "libs.ref/sg13g2_io/gds/sg13g2_io.gds";
    const ReadLibrary lib = read(file);
    std::size_t boundaries = 0;
    for (const ReadStructure& s : lib.structures) boundaries += s.boundaries.size();
    BOOST_TEST(boundaries > 1000000U);
    const ReadStructure* pad = lib.find("sg13g2_IOPadIOVss");
    BOOST_REQUIRE(pad != nullptr);
    BOOST_REQUIRE(pad->references.size() == 2U);
    BOOST_TEST(pad->references[0].structure == "sg13g2_DCNDiode");
    BOOST_TEST(pad->references[0].at.x == 11920);
    BOOST_TEST(pad->references[0].at.y == 7660);
    BOOST_TEST(pad->references[0].angle == 90);
    BOOST_TEST(!pad->references[0].mirror_x);
    BOOST_TEST(pad->references[1].structure == "sg13g2_DCPDiode");
    BOOST_TEST(pad->references[1].at.y == 66660);
    BOOST_TEST(pad->records.substr(2, 2) == std::string("\x05\x02", 2));
    BOOST_TEST(pad->records.substr(pad->records.size() - 4) == std::string("\x00\x04\x07\x00", 4));
    const bool vdd = std::any_of(pad->texts.begin(), pad->texts.end(), [](const Text& t) { return t.string == "vdd"; });
    BOOST_TEST(vdd);
}
#endif
