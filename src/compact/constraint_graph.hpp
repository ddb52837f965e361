#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "geometry/layout.hpp"

namespace weftpad::compact {

// what() lists the positions and arcs on a positive cycle
class CycleError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// positions on one axis; an arc (from, to, gap) asks position[to] >= position[from] + gap,
// and the solution is the least one, the longest path from the origin
class ConstraintGraph {
public:
    ConstraintGraph();

    int add(const std::string& name);
    void arc(int from, int to, Coord gap, const std::string& reason);
    void equal(int from, int to, Coord distance, const std::string& reason);

    std::vector<Coord> solve() const;

    // the arcs of least slack that lead from the origin to this position
    std::vector<std::string> tight_path(const std::vector<Coord>& position, int to) const;

    int origin() const { return 0; }
    std::size_t size() const { return names_.size(); }
    const std::string& name(int vertex) const { return names_.at(vertex); }

private:
    struct Arc {
        int from;
        int to;
        Coord gap;
        std::string reason;
    };

    std::vector<std::string> names_;
    std::vector<Arc> arcs_;
};

}  // namespace weftpad::compact
