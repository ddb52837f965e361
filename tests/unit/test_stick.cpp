#define BOOST_TEST_MODULE stick
#include <boost/test/unit_test.hpp>

#include <sstream>

#include "stick/stick.hpp"

using namespace weftpad::stick;

namespace {

std::string cases(const std::string& name) { return std::string(WEFTPAD_CASES) + "/stick/" + name; }

std::string error_of(const std::string& text) {
    std::istringstream in(text);
    try {
        parse(in, "case.stick");
    } catch (const StickError& e) {
        return e.what();
    }
    return "";
}

}  // namespace

BOOST_AUTO_TEST_CASE(inverter_reads_back) {
    Cell cell = parse_file(cases("inverter.stick"));
    BOOST_TEST(cell.name == "test_inverter");
    BOOST_TEST(cell.pins.size() == 4u);
    BOOST_TEST(cell.pins[0].name == "A");
    BOOST_TEST(cell.pins[2].use == "POWER");
    BOOST_TEST(cell.columns.size() == 5u);
    BOOST_TEST(cell.columns[0].pin == "A");
    BOOST_TEST(cell.columns[2].n.device == "MN");
    BOOST_TEST(cell.device("MP")->width == 400);
    BOOST_TEST(cell.device("MP")->length == 130);
    BOOST_TEST(cell.wire("Y") != nullptr);
}

BOOST_AUTO_TEST_CASE(garbled_size_names_its_place) {
    try {
        parse_file(cases("garbled_device.stick"));
        BOOST_FAIL("a size of 0,4 was taken");
    } catch (const StickError& e) {
        std::string what = e.what();
        BOOST_TEST(what.find("garbled_device.stick:8:32:") != std::string::npos, what);
    }
}

BOOST_AUTO_TEST_CASE(gate_between_other_nets_fails) {
    try {
        parse_file(cases("wrong_diffusion.stick"));
        BOOST_FAIL("a gate between the wrong nets was taken");
    } catch (const StickError& e) {
        std::string what = e.what();
        BOOST_TEST(what.find("wrong_diffusion.stick:13:") != std::string::npos, what);
        BOOST_TEST(what.find("Z") != std::string::npos, what);
    }
}

BOOST_AUTO_TEST_CASE(garbled_lines_name_line_and_column) {
    BOOST_TEST(error_of("cell a\nbogus x\n").find("case.stick:2:1:") == 0u);
    BOOST_TEST(error_of("cell a\npin A sideways\n").find("case.stick:2:7:") == 0u);
    BOOST_TEST(error_of("cell a\ndevice M1 nmos d=A g=B s=C w=0.4 l=0.131\n").find("case.stick:2:36:") == 0u);
    BOOST_TEST(error_of("cell a\ncolumn n=gate:M9\n").find("case.stick:2:15:") == 0u);
    BOOST_TEST(error_of("cell a\nwire m3 X\n").find("case.stick:2:6:") == 0u);
    BOOST_TEST(error_of("cell a\ncolumn n=contact:\n").find("case.stick:2:18:") == 0u);
    BOOST_TEST(error_of("").find("no cell statement") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(missing_file_fails) {
    BOOST_CHECK_THROW(parse_file(cases("no_such_cell.stick")), StickError);
}
