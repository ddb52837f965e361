#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "compact/constraint_graph.hpp"
#include "compact/row_template.hpp"
#include "geometry/layout.hpp"
#include "rules/rules.hpp"
#include "stick/stick.hpp"

namespace weftpad::compact {

// a stick that the row can't hold: a short, a lane too many, a width the row has no room for
class LayoutError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// a net with a jog column has two lanes, part 0 for its nmos side and part 1 for its pmos side
struct Lane {
    std::string net;
    int part = 0;
    stick::WireLayer layer = stick::WireLayer::metal1;
    int slot = 0;
    int first = 0;  // columns
    int last = 0;
};

struct Result {
    CellLayout layout;
    std::vector<Coord> column_x;
    std::vector<Lane> lanes;
    std::vector<Coord> slot_y;
    std::vector<std::string> widest_path;  // the arcs that set the width
};

// a lane position across the row: in the channel between the strips any wire may run; over a strip only a
// Metal2 wire whose terminals are all contacts of that strip
enum class SlotKind { nmos, channel, pmos };

// whether a wire may take the slot that the candidate names, over all the columns it spans
using SlotTest = std::function<bool(const Lane& candidate)>;

// stacked: a Metal1 and a Metal2 lane may share a slot where the Metal2 one has no via.
// longest_first: the slots are offered to the longest wires first, not to the leftmost.
struct LaneOptions {
    bool stacked = false;
    bool longest_first = false;
};

// lanes for every routed net, slots counted from the bottom; throws LayoutError naming the nets of a cycle,
// or when the slots run out
std::vector<Lane> assign_lanes(const stick::Cell& cell, int slots, const SlotTest& fits, LaneOptions options = {});
std::vector<Lane> assign_lanes(const stick::Cell& cell, const std::vector<SlotKind>& slots);

Result compact(const stick::Cell& cell, const Rules& rules, const RowTemplate& row);

}  // namespace weftpad::compact
