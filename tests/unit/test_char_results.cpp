#define BOOST_TEST_MODULE char_results
#include <boost/test/unit_test.hpp>

#include <map>
#include <string>
#include <vector>

#include "char/characterise.hpp"
#include "char/results.hpp"

using namespace weftpad::characterise;

namespace {

std::string cases(const std::string& name) { return std::string(WEFTPAD_CASES) + "/char/results/" + name; }

// what() of the ResultError that reading and asking for both delays throws
std::string error_of(const std::string& name) {
    try {
        auto results = Results::read(cases(name), "typ_1p20V_25C/wp_dxor2_1/search_p_s");
        results.at("delay_0");
        results.at("delay_1");
    } catch (const ResultError& e) {
        return e.what();
    }
    return "";
}

}  // namespace

BOOST_AUTO_TEST_CASE(clean_results_read) {
    auto results = Results::read(cases("good.txt"), "typ_1p20V_25C/wp_dxor2_1/search_p_s");
    BOOST_CHECK_CLOSE(results.at("delay_0"), 2.9508e-10, 1e-9);
    BOOST_CHECK_CLOSE(results.at("delay_1"), 3.1e-10, 1e-9);
    BOOST_CHECK_EQUAL(results.size(), 3u);
}

BOOST_AUTO_TEST_CASE(every_fault_names_the_deck) {
    for (const char* name : {"garbled_number.txt", "failed_measurement.txt", "missing_measurement.txt",
                             "error_line.txt", "twice.txt", "no_such_file.txt"}) {
        BOOST_TEST_CONTEXT(name) {
            auto error = error_of(name);
            BOOST_CHECK_NE(error.find("typ_1p20V_25C/wp_dxor2_1/search_p_s"), std::string::npos);
        }
    }
    BOOST_CHECK_NE(error_of("garbled_number.txt").find("line 2 cannot be read"), std::string::npos);
    BOOST_CHECK_NE(error_of("failed_measurement.txt").find("delay_1 failed"), std::string::npos);
    BOOST_CHECK_NE(error_of("missing_measurement.txt").find("delay_1 is missing"), std::string::npos);
    BOOST_CHECK_NE(error_of("error_line.txt").find("line 2 cannot be read"), std::string::npos);
    BOOST_CHECK_NE(error_of("twice.txt").find("given twice"), std::string::npos);
}

BOOST_AUTO_TEST_CASE(slowest_side_state_in_either_order) {
    BOOST_CHECK_EQUAL(slowest({2.9e-10, 3.4e-10, 3.1e-10}), 1u);
    BOOST_CHECK_EQUAL(slowest({3.4e-10, 2.9e-10, 3.1e-10}), 0u);
    BOOST_CHECK_EQUAL(slowest({2.9e-10, 3.1e-10, 3.4e-10}), 2u);
    BOOST_CHECK_EQUAL(slowest({3.1e-10, 3.1e-10}), 0u);
    BOOST_CHECK_THROW(slowest({}), std::invalid_argument);
}

// a rise slew of C1 at two points from the search point's state and the far corner's, each larger at one of them
BOOST_AUTO_TEST_CASE(largest_sweep_at_each_point_in_either_order) {
    std::map<std::string, double> near = {{"slew_rise_c1_700_8000", 1.73e-10}, {"slew_rise_c1_5000_40000", 6.16e-10}};
    std::map<std::string, double> far = {{"slew_rise_c1_700_8000", 1.63e-10}, {"slew_rise_c1_5000_40000", 7.98e-10}};
    std::vector<std::string> entries = {"slew_rise_c1_700_8000", "slew_rise_c1_5000_40000"};
    for (const auto& sweeps : {std::vector<const std::map<std::string, double>*>{&near, &far},
                               std::vector<const std::map<std::string, double>*>{&far, &near}}) {
        auto values = largest(sweeps, entries);
        BOOST_REQUIRE_EQUAL(values.size(), 2u);
        BOOST_CHECK_EQUAL(values[0], 1.73e-10);
        BOOST_CHECK_EQUAL(values[1], 7.98e-10);
    }
    BOOST_CHECK_EQUAL(largest({&near}, entries)[1], 6.16e-10);
}

BOOST_AUTO_TEST_CASE(largest_refuses_a_missing_point_and_no_sweeps) {
    std::map<std::string, double> near = {{"slew_rise_c1_700_8000", 1.73e-10}};
    std::map<std::string, double> far = {{"slew_rise_c1_700_8000", 1.63e-10}, {"slew_rise_c1_5000_40000", 7.98e-10}};
    std::vector<std::string> entries = {"slew_rise_c1_700_8000", "slew_rise_c1_5000_40000"};
    BOOST_CHECK_THROW(largest({&far, &near}, entries), ResultError);
    BOOST_CHECK_THROW(largest({&near, &far}, entries), ResultError);
    BOOST_CHECK_THROW(largest({}, entries), std::invalid_argument);
}

BOOST_AUTO_TEST_CASE(straight_tables_have_no_bend) {
    std::vector<double> index = {0.02, 0.07, 0.2, 0.5, 1.2};
    std::vector<double> values;
    for (double x : index) values.push_back(0.1 + 0.4 * x);
    BOOST_CHECK(bends(index, values).empty());
}

// values in ns: a knee at the third point, where the slope goes from 0.2 to 0.6
BOOST_AUTO_TEST_CASE(knee_is_found_on_either_side) {
    std::vector<double> index = {0.02, 0.07, 0.2, 0.5, 1.2};
    std::vector<double> knee = {0.10, 0.11, 0.136, 0.316, 0.736};
    auto found = bends(index, knee);
    BOOST_REQUIRE_EQUAL(found.size(), 1u);
    BOOST_CHECK_EQUAL(found[0], 2u);

    std::vector<double> flat_after = {0.10, 0.30, 0.40, 0.41, 0.42};
    found = bends(index, flat_after);
    BOOST_REQUIRE_EQUAL(found.size(), 2u);
    BOOST_CHECK_EQUAL(found[0], 1u);
    BOOST_CHECK_EQUAL(found[1], 2u);
}

// a gentle curve misses by far more than 5 %, yet its slope changes by less than half
BOOST_AUTO_TEST_CASE(gentle_curve_is_no_bend) {
    std::vector<double> loads = {0.001, 0.003, 0.008, 0.018, 0.04};
    BOOST_CHECK(bends(loads, {0.292, 0.3187, 0.3795, 0.4761, 0.6289}).empty());
}

// three points at 1, 2 and 3 in each case, the first two setting the slope before the middle one
BOOST_AUTO_TEST_CASE(bend_limits_are_half_the_slope_five_percent_and_two_picoseconds) {
    std::vector<double> index = {1, 2, 3};
    BOOST_CHECK_EQUAL(bends(index, {0.2, 0.3, 0.3 + 0.201}).size(), 1u);
    BOOST_CHECK(bends(index, {0.2, 0.3, 0.3 + 0.199}).empty());
    BOOST_CHECK_EQUAL(bends(index, {0.2, 0.3, 0.3 + 0.049}).size(), 1u);
    BOOST_CHECK(bends(index, {0.2, 0.3, 0.3 + 0.051}).empty());

    BOOST_CHECK(bends(index, {4.0, 4.1, 4.1 + 0.30}).empty());
    BOOST_CHECK_EQUAL(bends(index, {4.0, 4.1, 4.1 + 0.33}).size(), 1u);

    BOOST_CHECK(bends(index, {0.001, 0.002, 0.002 + 0.0029}).empty());
    BOOST_CHECK_EQUAL(bends(index, {0.001, 0.002, 0.002 + 0.0031}).size(), 1u);
    BOOST_CHECK_THROW(bends(index, {0.1, 0.2}), std::invalid_argument);
}

namespace {

const std::string search_deck = "typ_1p20V_25C/wp_cla4_1/search_c0";

// the two cycles of search_slews.txt in the order given
std::vector<Cycle> cycles_of(const Results& results, const std::vector<int>& order) {
    std::vector<Cycle> cycles;
    for (int k : order)
        cycles.push_back({&results, "delay_c2_" + std::to_string(k), "slew_c2_" + std::to_string(k)});
    return cycles;
}

// what() of the ResultError that reading the file and picking from both of its cycles throws
std::string pick_error(const std::string& name) {
    try {
        auto results = Results::read(cases(name), search_deck);
        pick(cycles_of(results, {0, 1}), 1.48e-9);
    } catch (const ResultError& e) {
        return e.what();
    }
    return "";
}

}  // namespace

// cycle 0 has the larger delay and cycle 1 the larger slew
BOOST_AUTO_TEST_CASE(largest_slew_is_picked_apart_from_the_delay_in_either_order) {
    auto results = Results::read(cases("search_slews.txt"), search_deck);
    auto picked = pick(cycles_of(results, {0, 1}), 1.48e-9);
    BOOST_CHECK_EQUAL(picked.delay, 0u);
    BOOST_CHECK_EQUAL(picked.slew, 1u);
    BOOST_CHECK_CLOSE(picked.longest, 4.1204e-10, 1e-9);

    picked = pick(cycles_of(results, {1, 0}), 1.48e-9);
    BOOST_CHECK_EQUAL(picked.delay, 1u);
    BOOST_CHECK_EQUAL(picked.slew, 0u);
    BOOST_CHECK_CLOSE(picked.longest, 4.1204e-10, 1e-9);

    picked = pick(cycles_of(results, {1}), 1.48e-9);
    BOOST_CHECK_EQUAL(picked.delay, 0u);
    BOOST_CHECK_EQUAL(picked.slew, 0u);
}

BOOST_AUTO_TEST_CASE(missing_garbled_or_late_slew_stops_the_pick) {
    for (const char* name : {"search_slew_missing.txt", "search_slew_failed.txt", "search_slew_garbled.txt",
                             "search_slew_late.txt"}) {
        BOOST_TEST_CONTEXT(name) {
            BOOST_CHECK_NE(pick_error(name).find(search_deck), std::string::npos);
        }
    }
    BOOST_CHECK_NE(pick_error("search_slew_missing.txt").find("slew_c2_1 is missing"), std::string::npos);
    BOOST_CHECK_NE(pick_error("search_slew_failed.txt").find("slew_c2_1 failed"), std::string::npos);
    BOOST_CHECK_NE(pick_error("search_slew_garbled.txt").find("line 4 cannot be read"), std::string::npos);
    BOOST_CHECK_NE(pick_error("search_slew_late.txt").find("slew_c2_1 takes 2740.2 ps"), std::string::npos);

    auto results = Results::read(cases("search_slews.txt"), search_deck);
    BOOST_CHECK_THROW(pick({}, 1.48e-9), std::invalid_argument);
    BOOST_CHECK_THROW(pick({{nullptr, "delay_c2_0", "slew_c2_0"}}, 1.48e-9), std::invalid_argument);
    BOOST_CHECK_THROW(pick(cycles_of(results, {0}), 0.4e-9), ResultError);
}

namespace {

std::vector<Cycle> far_cycles(const Results& results) {
    std::vector<Cycle> cycles;
    for (int k = 0; k < 4; ++k)
        cycles.push_back({&results, "delay_c1_" + std::to_string(k), "slew_c1_" + std::to_string(k)});
    return cycles;
}

}  // namespace

// cycle 0 is the search point's delay state and cycle 1 its slew state
BOOST_AUTO_TEST_CASE(far_corner_state_kept_just_past_the_margin) {
    auto results = Results::read(cases("far_corner.txt"), "typ_1p20V_25C/wp_cla4_1/far_states_0");
    auto cycles = far_cycles(results);
    std::vector<Pick> near = {{0, 1, 1e-9}};

    auto kept = beyond(cycles, {2, 2, 1.0101e-9}, near, 0.01);
    BOOST_CHECK_EQUAL(kept.delay, 2u);
    BOOST_CHECK_EQUAL(kept.slew, 2u);

    auto dropped = beyond(cycles, {3, 3, 1.0099e-9}, near, 0.01);
    BOOST_CHECK_EQUAL(dropped.delay, 0u);
    BOOST_CHECK_EQUAL(dropped.slew, 1u);
}

// the slower of the search point's two states stands in for a slew, whichever of them it is, and a delay
// is held to the delay's state alone
BOOST_AUTO_TEST_CASE(far_corner_falls_back_to_the_slower_search_state_in_either_order) {
    auto results = Results::read(cases("far_corner.txt"), "typ_1p20V_25C/wp_cla4_1/far_states_0");
    auto cycles = far_cycles(results);
    BOOST_CHECK_EQUAL(beyond(cycles, {3, 3, 0}, {Pick{0, 1, 0}}, 0.01).slew, 1u);
    BOOST_CHECK_EQUAL(beyond(cycles, {3, 3, 0}, {Pick{1, 0, 0}}, 0.01).slew, 1u);
    BOOST_CHECK_EQUAL(beyond(cycles, {3, 3, 0}, {Pick{1, 0, 0}}, 0.01).delay, 3u);
    BOOST_CHECK_EQUAL(beyond(cycles, {3, 3, 0}, {Pick{1, 0, 0}}, 0.03).delay, 1u);
    BOOST_CHECK_THROW(beyond(cycles, {4, 3, 0}, {Pick{1, 0, 0}}, 0.01), std::invalid_argument);
    BOOST_CHECK_THROW(beyond(cycles, {3, 3, 0}, {}, 0.01), std::invalid_argument);
}

// A third point's pick is held to every state chosen so far. Cycle 2 passes the search point's states by just over
// 1 %, and cycle 3 by just under, and the two lie within 1 % of each other, so whichever came first stands.
BOOST_AUTO_TEST_CASE(later_corner_held_to_every_earlier_pick_in_either_order) {
    auto results = Results::read(cases("far_corner.txt"), "typ_1p20V_25C/wp_cla4_1/far_states_0");
    auto cycles = far_cycles(results);
    Pick near{0, 1, 0};

    auto after_two = beyond(cycles, {3, 3, 0}, {near, Pick{2, 2, 0}}, 0.01);
    BOOST_CHECK_EQUAL(after_two.delay, 2u);
    BOOST_CHECK_EQUAL(after_two.slew, 2u);

    auto after_three = beyond(cycles, {2, 2, 0}, {near, Pick{3, 3, 0}}, 0.01);
    BOOST_CHECK_EQUAL(after_three.delay, 3u);
    BOOST_CHECK_EQUAL(after_three.slew, 3u);
}

