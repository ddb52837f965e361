#pragma once

#include <cstddef>
#include <ostream>
#include <string>
#include <vector>

#include "pairs/design.hpp"
#include "pairs/library.hpp"

namespace weftpad::pairs {

// DEF units, the lower left corner first
struct Box {
    long long x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    bool holds(const Spot& p) const { return p.x >= x0 && p.x <= x1 && p.y >= y0 && p.y <= y1; }
};

// a LEF rectangle of a macro placed at a DEF location in an orientation, in DEF units
Box place(const MicronRect& rect, const Macro& macro, const Spot& at, Orientation orientation, long long units);

struct Row {
    std::string driver;
    RailPins pins;
    std::string load;
    RailPins load_pins;   // the load's input on the true wire and its input on the complement wire
    double true_length = 0;        // DEF units
    double complement_length = 0;  // DEF units

    double difference() const;
};

struct Report {
    long long units = 0;
    std::vector<Row> rows;

    // the first row of the greatest difference
    std::size_t greatest() const;
};

// Rows follow the components in DEF order, the pairs in LEF order and the loads in the order of the true net's
// connections. A pair whose pins are not both connected is passed over. A design with no row is refused.
Report measure(const Design& design);

// shortest wired length, in DEF units, from one pin of a net to another
double wired_length(const Design& design, const Net& net, const Connection& from, const Connection& to);

void write_table(const Report& report, std::ostream& out);

// microns to as many decimals as one DEF unit needs
std::string microns(double length, long long units);

}  // namespace weftpad::pairs
