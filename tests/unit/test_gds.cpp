#define BOOST_TEST_MODULE gds
#define BOOST_TEST_NO_MAIN
#include <boost/test/unit_test.hpp>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <limits>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

#include "gds/gds.hpp"

namespace fs = std::filesystem;
using namespace weftpad;
using namespace weftpad::gds;

namespace {

// read-back libraries

Boundary rect(int layer, int datatype, Coord x0, Coord y0, Coord x1, Coord y1) {
    return {layer, datatype, {{x0, y0}, {x1, y0}, {x1, y1}, {x0, y1}}};
}

// kept as tests/cases/gds/sample.manifest and as a hash of its bytes
Library sample_library() {
    Library lib;
    lib.name = "sample";
    Structure cell;
    cell.name = "sample_cell";
    cell.boundaries.push_back(rect(8, 0, 0, -220, 960, 220));     // VSS rail
    cell.boundaries.push_back(rect(8, 0, 0, 3560, 960, 4000));    // VDD rail
    cell.boundaries.push_back({8, 0, {{310, 1520}, {310, 1850}, {625, 1850}, {625, 2400}, {855, 2400}, {855, 1520}}});
    cell.boundaries.push_back({1, 0, {{100, 500}, {400, 500}, {250, 900}}});  // not Manhattan
    cell.boundaries.push_back(rect(19, 0, 480, 600, 720, 3200));
    cell.texts.push_back({8, 25, "VDD", {480, 3780}});
    cell.texts.push_back({8, 25, "VSS", {480, 0}});
    cell.texts.push_back({8, 25, "A", {467, 1685}});
    cell.texts.push_back({8, 25, "Y!", {740, 2000}});
    Structure top;
    top.name = "sample_top";
    top.references.push_back({"sample_cell", {0, 0}, false, 0});
    top.references.push_back({"sample_cell", {960, 7560}, true, 180});
    top.boundaries.push_back(rect(189, 0, 0, 0, 1920, 7560));
    lib.structures = {cell, top};
    return lib;
}

// awkward shapes and strings
Library shapes_library() {
    Library lib;
    lib.name = "shapes";
    Structure s;
    s.name = "SHAPES";
    s.boundaries.push_back(rect(1, 0, -5000, -3000, -1000, -200));
    s.boundaries.push_back({5, 0, {{0, 0}, {0, 100}, {100, 100}, {100, 0}}});  // clockwise
    s.boundaries.push_back({5, 0, {{0, 0}, {300, 0}, {300, 50}, {0, 50}, {0, 0}}});  // closing point given
    s.boundaries.push_back({6, 0, {{0, 0}, {50, 0}, {100, 0}, {100, 40}, {0, 40}}});  // collinear point
    s.boundaries.push_back({6, 1, {{0, 0}, {10, 0}, {10, 0}, {10, 10}, {0, 10}}});  // a point twice
    s.boundaries.push_back({6, 2, {{0, 0}, {10, 0}, {10, 10}, {0, 10}, {0, 0}, {0, 0}}});  // closed, then once more
    s.boundaries.push_back({6, 3, {{0, 0}, {10, 0}, {10, 10}, {20, 10}, {10, 10}, {0, 10}}});  // a spike
    s.boundaries.push_back({7, 3, {{0, 0}, {1000, 1000}, {0, 2000}, {-1000, 1000}}});
    s.boundaries.push_back({8, 2, {{10, 10}, {20, 10}, {20, 20}}});
    const Coord lo = std::numeric_limits<std::int32_t>::min();
    const Coord hi = std::numeric_limits<std::int32_t>::max();
    s.boundaries.push_back(rect(63, 63, lo, lo, hi, hi));
    s.boundaries.push_back({255, 1, {{0, 0}, {500, 0}, {500, 500}, {250, 500}, {250, 250}, {0, 250}}});
    s.texts.push_back({8, 25, "A B", {-10, -20}});
    s.texts.push_back({8, 25, "50%", {0, 0}});
    s.texts.push_back({9, 0, "net<3>", {hi, lo}});
    s.texts.push_back({63, 1, "x", {1, 2}});
    s.texts.push_back({63, 1, "evenlen!", {1, 2}});
    lib.structures.push_back(s);
    return lib;
}

// references in all eight orientations, one to a structure the library lacks, and an empty structure
Library hierarchy_library() {
    Library lib;
    lib.name = "hierarchy";
    Structure leaf;
    leaf.name = "LEAF";
    leaf.boundaries.push_back({10, 0, {{0, 0}, {300, 0}, {300, 100}, {100, 100}, {100, 200}, {0, 200}}});
    leaf.texts.push_back({10, 25, "P", {50, 50}});
    Structure mid;
    mid.name = "MID";
    int i = 0;
    for (bool mirror : {false, true})
        for (int angle : {0, 90, 180, 270}) {
            mid.references.push_back({"LEAF", {1000 * i, 500 * (i % 3) - 700}, mirror, angle});
            ++i;
        }
    Structure top;
    top.name = "TOP";
    top.references.push_back({"MID", {0, 0}, false, 0});
    top.references.push_back({"MID", {0, 5000}, true, 0});
    top.references.push_back({"LEAF", {-400, -400}, false, 90});
    top.references.push_back({"EXTERNAL_CELL", {123, 456}, false, 0});
    Structure empty;
    empty.name = "EMPTY";
    lib.structures = {top, mid, leaf, empty};  // not in name order, which the file keeps
    return lib;
}

// n must be even and at least 4
std::vector<Point> staircase(std::size_t n) {
    std::vector<Point> points{{0, 0}};
    const Coord steps = static_cast<Coord>((n - 2) / 2);
    for (Coord i = 1; i <= steps; ++i) {
        points.push_back({10 * i, 10 * (i - 1)});
        points.push_back({10 * i, 10 * i});
    }
    points.push_back({0, 10 * steps});
    return points;
}

Library limits_library() {
    Library lib;
    lib.name = "limits";
    Structure s;
    s.name = "LIMITS";
    s.boundaries.push_back({20, 0, staircase(max_boundary_points)});
    s.boundaries.push_back({20, 1, staircase(max_boundary_points - 2)});
    lib.structures.push_back(s);
    return lib;
}

std::vector<Library> readback_libraries() {
    return {sample_library(), shapes_library(), hierarchy_library(), limits_library()};
}

int write_readback(const fs::path& dir) {
    fs::create_directories(dir);
    for (const Library& lib : readback_libraries()) {
        write(lib, dir / (lib.name + ".gds"));
        std::ofstream manifest(dir / (lib.name + ".manifest"));
        write_manifest(lib, manifest);
        manifest.close();
        if (!manifest) throw std::runtime_error("cannot write " + (dir / (lib.name + ".manifest")).string());
    }
    return 0;
}

// helpers

std::string bytes_of(const Library& lib) {
    std::ostringstream out(std::ios::binary);
    write(lib, out);
    return out.str();
}

std::string manifest_of(const Library& lib) {
    std::ostringstream out;
    write_manifest(lib, out);
    return out.str();
}

std::string file_bytes(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    BOOST_REQUIRE_MESSAGE(in, "cannot open " << path);
    return {std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
}

struct Record {
    std::uint16_t type = 0;
    std::string payload;
};

// records, framing checked
std::vector<Record> records_of(const std::string& bytes) {
    std::vector<Record> out;
    std::size_t at = 0;
    while (at < bytes.size()) {
        BOOST_REQUIRE(at + 4 <= bytes.size());
        auto byte = [&](std::size_t i) { return static_cast<unsigned char>(bytes[i]); };
        std::size_t length = (byte(at) << 8) | byte(at + 1);
        BOOST_REQUIRE(length >= 4 && length % 2 == 0 && at + length <= bytes.size());
        out.push_back({static_cast<std::uint16_t>((byte(at + 2) << 8) | byte(at + 3)), bytes.substr(at + 4, length - 4)});
        at += length;
    }
    return out;
}

std::uint64_t big_endian(const std::string& s, std::size_t at, std::size_t n) {
    std::uint64_t v = 0;
    for (std::size_t i = 0; i < n; ++i) v = (v << 8) | static_cast<unsigned char>(s[at + i]);
    return v;
}

std::vector<const Record*> of_type(const std::vector<Record>& records, std::uint16_t type) {
    std::vector<const Record*> out;
    for (const Record& r : records)
        if (r.type == type) out.push_back(&r);
    return out;
}

// only the first difference, as whole dumps would flood the log
boost::test_tools::predicate_result same_bytes(const std::string& a, const std::string& b) {
    if (a == b) return true;
    std::size_t at = 0;
    while (at < a.size() && at < b.size() && a[at] == b[at]) ++at;
    boost::test_tools::predicate_result result(false);
    result.message() << "sizes " << a.size() << " and " << b.size() << ", first difference at byte " << at;
    return result;
}

// reverse and restart a ring
void turn(std::vector<Point>& ring, std::size_t start) {
    if (ring.size() > 1 && ring.front().x == ring.back().x && ring.front().y == ring.back().y) ring.pop_back();
    std::rotate(ring.begin(), ring.begin() + static_cast<std::ptrdiff_t>(start % ring.size()), ring.end());
    std::reverse(ring.begin(), ring.end());
}

// same library, shuffled order
Library scrambled(Library lib) {
    for (Structure& s : lib.structures) {
        std::reverse(s.boundaries.begin(), s.boundaries.end());
        std::reverse(s.texts.begin(), s.texts.end());
        std::reverse(s.references.begin(), s.references.end());
        for (Boundary& b : s.boundaries) turn(b.points, 1);
    }
    return lib;
}

bool same_points(const std::vector<Point>& a, const std::vector<Point>& b) {
    return a.size() == b.size() &&
           std::equal(a.begin(), a.end(), b.begin(), [](const Point& p, const Point& q) { return p.x == q.x && p.y == q.y; });
}

}  // namespace

BOOST_AUTO_TEST_CASE(same_library_gives_equal_bytes) {
    for (const Library& lib : readback_libraries()) {
        BOOST_TEST_CONTEXT("library " << lib.name) {
            const std::string first = bytes_of(lib);
            BOOST_TEST(same_bytes(first, bytes_of(lib)));
            BOOST_TEST(same_bytes(first, bytes_of(scrambled(lib))));
            BOOST_TEST(manifest_of(lib) == manifest_of(scrambled(lib)));
        }
    }
}

BOOST_AUTO_TEST_CASE(shuffled_shapes_give_equal_bytes) {
    Library lib = shapes_library();
    const std::string expected = bytes_of(lib);
    std::mt19937 random(12345);
    for (int round = 0; round < 20; ++round) {
        for (Structure& s : lib.structures) {
            std::shuffle(s.boundaries.begin(), s.boundaries.end(), random);
            std::shuffle(s.texts.begin(), s.texts.end(), random);
            for (Boundary& b : s.boundaries) turn(b.points, random());
        }
        BOOST_TEST(same_bytes(bytes_of(lib), expected));
    }
}

BOOST_AUTO_TEST_CASE(structures_keep_their_order) {
    const std::vector<Record> records = records_of(bytes_of(hierarchy_library()));
    std::vector<std::string> names;
    for (const Record* r : of_type(records, 0x0606)) names.push_back(r->payload.substr(0, r->payload.find('\0')));
    BOOST_TEST(names == (std::vector<std::string>{"TOP", "MID", "LEAF", "EMPTY"}), boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(real_encoding) {
    // exact values, as KLayout writes them and the kit's GDS holds them
    BOOST_TEST(encode_real(1e-3) == 0x3E4189374BC6A7F0ULL);
    BOOST_TEST(encode_real(1e-9) == 0x3944B82FA09B5A54ULL);
    // The often quoted unit bytes 3E4189374BC6A7EF and 3944B82FA09B5A53 are the decimal values cut or rounded
    // to 56 bits. They read back as the same doubles.
    BOOST_TEST(decode_real(0x3E4189374BC6A7EFULL) == 1e-3);
    BOOST_TEST(decode_real(0x3944B82FA09B5A53ULL) == 1e-9);
    BOOST_TEST(encode_real(0.0) == 0ULL);
    BOOST_TEST(encode_real(1.0) == 0x4110000000000000ULL);
    BOOST_TEST(encode_real(-1.0) == 0xC110000000000000ULL);
    BOOST_TEST(encode_real(0.5) == 0x4080000000000000ULL);
    BOOST_TEST(encode_real(90.0) == 0x425A000000000000ULL);
    BOOST_TEST(encode_real(180.0) == 0x42B4000000000000ULL);
    BOOST_TEST(encode_real(270.0) == 0x4310E00000000000ULL);
    BOOST_TEST(encode_real(1.0 / 16) == 0x4010000000000000ULL);
    std::mt19937_64 random(7);
    std::uniform_real_distribution<double> mantissa(-1.0, 1.0);
    std::uniform_int_distribution<int> exponent(-200, 200);
    for (int i = 0; i < 10000; ++i) {
        const double value = std::ldexp(mantissa(random), exponent(random));
        const std::uint64_t bits = encode_real(value);
        BOOST_TEST_REQUIRE(decode_real(bits) == value);
        if (value != 0) BOOST_TEST_REQUIRE(((bits >> 52) & 0xF) != 0U);  // normalised: first hex digit not 0
    }
    BOOST_CHECK_THROW(encode_real(std::nan("")), std::runtime_error);
    BOOST_CHECK_THROW(encode_real(std::numeric_limits<double>::infinity()), std::runtime_error);
    BOOST_CHECK_THROW(encode_real(1e300), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(library_records) {
    const std::vector<Record> records = records_of(bytes_of(sample_library()));
    BOOST_REQUIRE(records.size() > 6);
    BOOST_TEST(records.front().type == 0x0002);
    BOOST_TEST(big_endian(records.front().payload, 0, 2) == 600U);
    BOOST_TEST(records[1].type == 0x0102);
    const std::string stamp("\x07\xD0\x00\x01\x00\x01\x00\x00\x00\x00\x00\x00", 12);
    BOOST_TEST(records[1].payload == stamp + stamp);
    BOOST_TEST(records[2].type == 0x0206);
    BOOST_TEST(records[2].payload == std::string("sample", 6));
    BOOST_TEST(records[3].type == 0x0305);
    BOOST_TEST(big_endian(records[3].payload, 0, 8) == encode_real(1e-3));
    BOOST_TEST(big_endian(records[3].payload, 8, 8) == encode_real(1e-9));
    for (const Record* r : of_type(records, 0x0502)) BOOST_TEST(r->payload == stamp + stamp);
    BOOST_TEST(records.back().type == 0x0400);
    BOOST_TEST(records[records.size() - 2].type == 0x0700);
}

BOOST_AUTO_TEST_CASE(odd_strings_are_padded) {
    Library lib;
    lib.name = "odd";  // 3 bytes
    Structure s;
    s.name = "CELL5";
    s.texts.push_back({1, 0, "VDD", {0, 0}});
    s.texts.push_back({1, 0, "VSS!", {0, 0}});
    s.references.push_back({"SUB", {0, 0}, false, 0});
    lib.structures.push_back(s);
    const std::vector<Record> records = records_of(bytes_of(lib));
    BOOST_TEST(of_type(records, 0x0206).at(0)->payload == std::string("odd\0", 4));
    BOOST_TEST(of_type(records, 0x0606).at(0)->payload == std::string("CELL5\0", 6));
    const auto strings = of_type(records, 0x1906);
    BOOST_REQUIRE(strings.size() == 2U);
    BOOST_TEST(strings[0]->payload == std::string("VDD\0", 4));
    BOOST_TEST(strings[1]->payload == "VSS!");
    BOOST_TEST(of_type(records, 0x1206).at(0)->payload == std::string("SUB\0", 4));
}

BOOST_AUTO_TEST_CASE(boundary_records) {
    Library lib;
    lib.name = "b";
    Structure s;
    s.name = "B";
    s.boundaries.push_back({3, 7, {{100, 100}, {100, -50}, {-20, -50}}});  // clockwise, start not lowest
    lib.structures.push_back(s);
    const std::vector<Record> records = records_of(bytes_of(lib));
    BOOST_TEST(of_type(records, 0x0800).size() == 1U);
    BOOST_TEST(big_endian(of_type(records, 0x0D02).at(0)->payload, 0, 2) == 3U);
    BOOST_TEST(big_endian(of_type(records, 0x0E02).at(0)->payload, 0, 2) == 7U);
    const std::string& xy = of_type(records, 0x1003).at(0)->payload;
    BOOST_REQUIRE(xy.size() == 32U);  // three points and the first again
    std::vector<Coord> values;
    for (std::size_t i = 0; i < xy.size(); i += 4) values.push_back(static_cast<std::int32_t>(big_endian(xy, i, 4)));
    BOOST_TEST(values == (std::vector<Coord>{-20, -50, 100, -50, 100, 100, -20, -50}), boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(reference_records) {
    Library lib;
    lib.name = "r";
    Structure s;
    s.name = "R";
    s.references.push_back({"A", {1, 2}, false, 0});
    s.references.push_back({"B", {3, 4}, true, 90});
    s.references.push_back({"C", {5, 6}, false, 270});
    s.references.push_back({"D", {7, 8}, true, 0});
    lib.structures.push_back(s);
    const std::vector<Record> records = records_of(bytes_of(lib));
    // STRANS and ANGLE of each reference
    std::vector<std::string> seen;
    std::string current;
    for (const Record& r : records) {
        if (r.type == 0x1206) current = r.payload.substr(0, 1) + ":";
        if (r.type == 0x1A01) current += " strans=" + std::to_string(big_endian(r.payload, 0, 2));
        if (r.type == 0x1C05) current += " angle=" + std::to_string(decode_real(big_endian(r.payload, 0, 8)));
        if (r.type == 0x1003 && !current.empty()) {
            seen.push_back(current);
            current.clear();
        }
    }
    BOOST_TEST(seen == (std::vector<std::string>{"A:", "B: strans=32768 angle=90.000000", "C: strans=0 angle=270.000000",
                                                 "D: strans=32768"}),
               boost::test_tools::per_element());
}

BOOST_AUTO_TEST_CASE(too_many_points_throw) {
    Library lib;
    lib.name = "big";
    Structure s;
    s.name = "BIG";
    s.boundaries.push_back({1, 0, staircase(max_boundary_points)});
    lib.structures.push_back(s);
    BOOST_CHECK_NO_THROW(bytes_of(lib));
    // longest XY record, closing point included
    const std::vector<Record> records = records_of(bytes_of(lib));
    const auto xy = of_type(records, 0x1003);
    BOOST_TEST(xy.at(0)->payload.size() == 8U * 8191U);

    lib.structures[0].boundaries[0].points = staircase(max_boundary_points + 2);
    BOOST_CHECK_THROW(bytes_of(lib), std::runtime_error);
    BOOST_CHECK_THROW(manifest_of(lib), std::runtime_error);
    std::vector<Point> ring = staircase(max_boundary_points);
    ring.push_back({-5, 5});  // 8191 points
    lib.structures[0].boundaries[0].points = ring;
    BOOST_CHECK_THROW(bytes_of(lib), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(bad_input_throws) {
    const Library good = sample_library();
    auto throws = [](const Library& lib) {
        BOOST_CHECK_THROW(bytes_of(lib), std::runtime_error);
        BOOST_CHECK_THROW(manifest_of(lib), std::runtime_error);
    };
    Library lib = good;
    lib.structures[1].references[0].angle = 45;
    throws(lib);
    lib = good;
    lib.structures[1].name = lib.structures[0].name;
    throws(lib);
    lib = good;
    lib.structures[0].boundaries[0].points.resize(2);
    throws(lib);
    lib = good;
    lib.structures[0].boundaries[0].points = {{0, 0}, {5, 5}, {5, 5}, {0, 0}};  // two points, repeated
    throws(lib);
    lib = good;
    lib.structures[0].boundaries[0].points[1].x = Coord{1} << 31;
    throws(lib);
    lib = good;
    lib.structures[0].texts[0].at.y = -(Coord{1} << 31) - 1;
    throws(lib);
    lib = good;
    lib.structures[0].boundaries[0].layer = 70000;
    throws(lib);
    lib = good;
    lib.structures[0].texts[0].texttype = -1;
    throws(lib);
    lib = good;
    lib.structures[0].texts[0].string.clear();
    throws(lib);
    lib = good;
    lib.structures[0].name = std::string("a\0b", 3);
    throws(lib);
    lib = good;
    lib.name.clear();
    throws(lib);
}

BOOST_AUTO_TEST_CASE(a_library_that_throws_leaves_no_file) {
    const fs::path dir = fs::temp_directory_path() / ("weftpad_test_gds_" + std::to_string(::getpid()));
    fs::create_directories(dir);
    Library lib = sample_library();
    lib.structures[1].references[0].angle = 45;
    BOOST_CHECK_THROW(write(lib, dir / "bad.gds"), std::runtime_error);
    BOOST_TEST(!fs::exists(dir / "bad.gds"));
    BOOST_CHECK_THROW(write(sample_library(), dir / "no" / "such" / "dir.gds"), std::runtime_error);
    write(sample_library(), dir / "good.gds");
    BOOST_TEST(same_bytes(file_bytes(dir / "good.gds"), bytes_of(sample_library())));
    fs::remove_all(dir);
}

BOOST_AUTO_TEST_CASE(ring_normalisation) {
    const std::vector<Point> expected{{0, 0}, {100, 0}, {100, 50}, {0, 50}};
    BOOST_TEST(same_points(normalised_ring({{100, 50}, {100, 0}, {0, 0}, {0, 50}}), expected));
    BOOST_TEST(same_points(normalised_ring({{0, 50}, {0, 0}, {100, 0}, {100, 50}}), expected));
    BOOST_TEST(same_points(normalised_ring({{0, 0}, {100, 0}, {100, 50}, {0, 50}, {0, 0}}), expected));
    // lowest, then leftmost, start
    BOOST_TEST(same_points(normalised_ring({{0, 10}, {5, 0}, {10, 10}}), {{5, 0}, {10, 10}, {0, 10}}));
    // repeats and closing point dropped
    BOOST_TEST(same_points(normalised_ring({{100, 0}, {100, 0}, {100, 50}, {0, 50}, {0, 0}, {0, 0}, {100, 0}}), expected));
    // zero area reads the smaller way
    BOOST_TEST(same_points(normalised_ring({{0, 0}, {0, 10}, {0, 5}}), {{0, 0}, {0, 5}, {0, 10}}));
    BOOST_CHECK_THROW(normalised_ring({{0, 0}, {Coord{1} << 40, 0}, {0, 1}}), std::runtime_error);
}

BOOST_AUTO_TEST_CASE(manifest_lines) {
    const std::string manifest = manifest_of(hierarchy_library());
    BOOST_TEST(manifest.rfind("library hierarchy\nunits 0.001 1e-09\nstructure EMPTY\nstructure LEAF\n", 0) == 0U);
    BOOST_TEST(manifest.find("boundary 10 0 0,0 300,0 300,100 100,100 100,200 0,200\n") != std::string::npos);
    BOOST_TEST(manifest.find("text 10 25 P 50,50\n") != std::string::npos);
    BOOST_TEST(manifest.find("reference LEAF 7000,-200 1 270\n") != std::string::npos);
    BOOST_TEST(manifest.find("reference EXTERNAL_CELL 123,456 0 0\n") != std::string::npos);
    const std::string shapes = manifest_of(shapes_library());
    BOOST_TEST(shapes.find("text 8 25 A%20B -10,-20\n") != std::string::npos);
    BOOST_TEST(shapes.find("text 8 25 50%25 0,0\n") != std::string::npos);
}

#ifdef WEFTPAD_CASES
// The sample's bytes are kept as their length and FNV-1a hash, so that no stream file is committed. After a
// deliberate format change, take the new manifest from `test_gds --write DIR` and update length and hash.
BOOST_AUTO_TEST_CASE(kept_sample_is_unchanged) {
    const std::string bytes = bytes_of(sample_library());
    std::uint64_t hash = 0xcbf29ce484222325ULL;
    for (unsigned char b : bytes) {
        hash ^= b;
        hash *= 0x100000001b3ULL;
    }
    BOOST_TEST(bytes.size() == 800u);
    BOOST_TEST(hash == 0x053eee06bcb9110fULL);
    const fs::path dir = fs::path(WEFTPAD_CASES) / "gds";
    BOOST_TEST(file_bytes(dir / "sample.manifest") == manifest_of(sample_library()));
}
#endif

// --write DIR writes the read-back libraries for tests/readback/gds_readback.py
int main(int argc, char* argv[]) {
    if (argc >= 2 && std::string(argv[1]) == "--write") {
        if (argc != 3) {
            std::cerr << "usage: " << argv[0] << " --write DIR\n";
            return 2;
        }
        try {
            return write_readback(argv[2]);
        } catch (const std::exception& e) {
            std::cerr << argv[0] << ": " << e.what() << '\n';
            return 1;
        }
    }
    return boost::unit_test::unit_test_main(&init_unit_test, argc, argv);
}
