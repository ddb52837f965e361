#include "compact/constraint_graph.hpp"

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/bellman_ford_shortest_paths.hpp>
#include <limits>
#include <sstream>

namespace weftpad::compact {

ConstraintGraph::ConstraintGraph() { names_.push_back("origin"); }

int ConstraintGraph::add(const std::string& name) {
    names_.push_back(name);
    return static_cast<int>(names_.size()) - 1;
}

void ConstraintGraph::arc(int from, int to, Coord gap, const std::string& reason) {
    arcs_.push_back({from, to, gap, reason});
}

void ConstraintGraph::equal(int from, int to, Coord distance, const std::string& reason) {
    arc(from, to, distance, reason);
    arc(to, from, -distance, reason);
}

std::vector<Coord> ConstraintGraph::solve() const {
    using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::directedS, boost::no_property,
                                        boost::property<boost::edge_weight_t, Coord>>;
    const std::size_t n = names_.size();
    Graph graph(n);

    // longest path as a shortest path over negated gaps
    for (const auto& a : arcs_) boost::add_edge(a.from, a.to, -a.gap, graph);

    std::vector<Coord> distance(n, std::numeric_limits<Coord>::max() / 4);
    std::vector<std::size_t> parent(n);
    for (std::size_t i = 0; i < n; ++i) parent[i] = i;
    distance[0] = 0;

    // positions that no arc reaches from the origin stay at zero
    for (std::size_t i = 1; i < n; ++i) boost::add_edge(0, i, Coord{0}, graph);

    bool ok = boost::bellman_ford_shortest_paths(
        graph, static_cast<int>(n),
        boost::weight_map(boost::get(boost::edge_weight, graph))
            .distance_map(distance.data())
            .predecessor_map(parent.data())
            .root_vertex(0));

    if (!ok) {
        // one more pass finds a vertex on or behind the cycle
        std::vector<int> via(n, -1);
        std::vector<Coord> d = distance;
        int last = -1;
        for (std::size_t round = 0; round < n && last < 0; ++round)
            for (std::size_t k = 0; k < arcs_.size(); ++k) {
                const auto& a = arcs_[k];
                if (d[a.from] - a.gap < d[a.to]) {
                    d[a.to] = d[a.from] - a.gap;
                    via[a.to] = static_cast<int>(k);
                    last = a.to;
                }
            }
        std::ostringstream out;
        out << "the spacing constraints contradict each other; they form a cycle:";
        if (last >= 0) {
            for (std::size_t i = 0; i < n && via[last] >= 0; ++i) last = arcs_[via[last]].from;
            int v = last;
            std::vector<int> cycle;
            for (std::size_t i = 0; i <= n && via[v] >= 0; ++i) {
                cycle.push_back(via[v]);
                v = arcs_[via[v]].from;
                if (v == last) break;
            }
            for (auto it = cycle.rbegin(); it != cycle.rend(); ++it) {
                const auto& a = arcs_[*it];
                out << "\n  " << names_[a.from] << " -> " << names_[a.to] << " at least " << a.gap << " nm ("
                    << a.reason << ")";
            }
        }
        throw CycleError(out.str());
    }

    std::vector<Coord> position(n);
    for (std::size_t i = 0; i < n; ++i) position[i] = -distance[i];
    return position;
}

std::vector<std::string> ConstraintGraph::tight_path(const std::vector<Coord>& position, int to) const {
    std::vector<std::string> path;
    std::vector<bool> seen(names_.size(), false);
    while (to != origin() && !seen[to]) {
        seen[to] = true;

        // the arc with the least slack, where arcs from the origin count only when nothing else leads here;
        // the slack is what rounding onto a track added
        const Arc* best = nullptr;
        Coord least = 0;
        for (const auto& a : arcs_) {
            if (a.to != to) continue;
            Coord slack = position[to] - position[a.from] - a.gap;
            if (a.gap < 0 || seen[a.from]) continue;
            bool better = !best || (best->from == origin() && a.from != origin()) ||
                          ((best->from == origin()) == (a.from == origin()) && slack < least);
            if (better) {
                best = &a;
                least = slack;
            }
        }
        if (!best) break;
        std::ostringstream line;
        line << names_[best->from] << " -> " << names_[to] << " " << best->gap << " nm (" << best->reason << ")";
        if (least > 0) line << ", " << least << " nm more";
        path.insert(path.begin(), line.str());
        to = best->from;
    }
    return path;
}

}  // namespace weftpad::compact
