#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "char/liberty.hpp"
#include "char/logic.hpp"
#include "char/results.hpp"

namespace weftpad::characterise {

struct Options {
    std::filesystem::path kit;       // $PDK_ROOT/ihp-sg13g2
    std::filesystem::path work;      // build/char
    std::filesystem::path netlists;  // build/extracted, as signoff extract writes them
    std::filesystem::path cells;     // cells/, with CELL/CELL.function and CELL/CELL.cdl
    std::filesystem::path lef;       // build/lef, for the cells' areas
    std::vector<std::string> names;
};

// The index points of every delay, slew and energy table before bends add any.
inline const std::vector<double> slews_ns = {0.02, 0.07, 0.2, 0.5, 1.2};
inline const std::vector<double> loads_pf = {0.001, 0.003, 0.008, 0.018, 0.04};
inline const std::vector<double> constraint_slews_ns = {0.07, 0.5};

// the least time from CLK's falling 50% crossing until every discharged node is back within 10% of VDD
inline constexpr double restored_share = 0.9;

// Each stage writes its decks and a Makefile fragment STAGE.mk under work, with one target per deck.
// search: the side-state transients, leakage, capacitance and constraints. tables: the 5 by 5 sweeps at the
// slowest side states. bends: the rows and columns added where a table bends sharply.
void write_stage(const Options& options, const std::string& stage);

// reads every result and writes the Liberty files, the Verilog models and the characterisation report
void write_views(const Options& options, const std::filesystem::path& liberty_folder,
                 const std::filesystem::path& verilog_folder, std::ostream& report);

// the largest value of each entry over several sweeps of one table; a sweep without an entry throws ResultError
std::vector<double> largest(const std::vector<const std::map<std::string, double>*>& sweeps,
                            const std::vector<std::string>& entries);

// position of the largest delay, the first of equals
std::size_t slowest(const std::vector<double>& delays);

// one cycle of a search transient: the deck's results and the names of the output's delay and 20 to 80 % slew
struct Cycle {
    const Results* results = nullptr;
    std::string delay, slew;
};

struct Pick {
    std::size_t delay = 0, slew = 0;  // cycles of the largest delay and of the largest slew, the first of equals
    double longest = 0;               // the largest delay, in seconds
};

// A measurement that is missing or that ngspice could not make throws ResultError, and so does a delay or slew
// beyond limit, which would have been timed from a later cycle.
Pick pick(const std::vector<Cycle>& cycles, double limit);

// A corner's pick, kept where it is slower there by more than margin than every state already chosen for the
// same table, and otherwise the slowest of those. The first of chosen is the search point's. A delay table is
// swept at every chosen delay state, a slew table at every chosen slew state and at the search point's delay state.
Pick beyond(const std::vector<Cycle>& cycles, const Pick& found, const std::vector<Pick>& chosen, double margin);

// interior index points where the values bend sharply along the index: the slope changes by more than half
// of the steeper one, and the straight line through the point and the one before it misses the next point by
// more than 5 % and 2 ps
std::vector<std::size_t> bends(const std::vector<double>& index, const std::vector<double>& values);

}  // namespace weftpad::characterise
