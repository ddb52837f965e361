#include "pairs/measure.hpp"

#include <algorithm>
#include <cstdlib>
#include <cmath>
#include <iomanip>
#include <limits>
#include <map>
#include <sstream>
#include <utility>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/dijkstra_shortest_paths.hpp>

#include "pairs/tokens.hpp"

namespace weftpad::pairs {

namespace {

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property,
                                    boost::property<boost::edge_weight_t, double>>;
using Node = std::pair<std::string, Spot>;

constexpr double unreached = std::numeric_limits<double>::infinity();

[[noreturn]] void fail(const Design& design, int line, const std::string& message) {
    throw ReadError(design.file + ":" + std::to_string(line) + ": " + message);
}

long long to_units(double microns, long long units) { return std::llround(microns * static_cast<double>(units)); }

double distance(const Spot& a, const Spot& b) {
    return std::hypot(static_cast<double>(a.x - b.x), static_cast<double>(a.y - b.y));
}

// p on the closed segment from a to b
bool on_segment(const Spot& p, const Spot& a, const Spot& b) {
    if (a == b) return p == a;
    long long dx = b.x - a.x, dy = b.y - a.y;
    long long px = p.x - a.x, py = p.y - a.y;
    if (dx * py - dy * px != 0) return false;
    long long along = dx * px + dy * py;
    return along >= 0 && along <= dx * dx + dy * dy;
}

bool horizontal(const Segment& s) { return s.from.y == s.to.y && s.from.x != s.to.x; }
bool vertical(const Segment& s) { return s.from.x == s.to.x && s.from.y != s.to.y; }

std::string pin_name(const Connection& c) { return c.component + " " + c.pin; }

// The wiring of one net as a graph of points on layers. Segment ends and vias are points, a via joins its two
// layers at no length, and a point of a layer that lies on a segment of the same layer splits that segment.
// Where a horizontal and a vertical segment of one layer cross, the crossing is a point too.
class NetGraph {
public:
    NetGraph(const Design& design, const Net& net) : design_(design), net_(net) {
        for (const auto& s : net.segments) {
            node(s.layer, s.from);
            node(s.layer, s.to);
        }
        for (const auto& v : net.vias) boost::add_edge(node(v.from_layer, v.at), node(v.to_layer, v.at), 0.0, graph_);

        std::map<std::string, std::vector<const Segment*>> by_layer;
        for (const auto& s : net.segments) by_layer[s.layer].push_back(&s);
        for (const auto& [layer, segments] : by_layer)
            for (const Segment* a : segments)
                for (const Segment* b : segments) {
                    if (!horizontal(*a) || !vertical(*b)) continue;
                    Spot crossing{b->from.x, a->from.y};
                    if (on_segment(crossing, a->from, a->to) && on_segment(crossing, b->from, b->to))
                        node(layer, crossing);
                }

        for (const auto& s : net.segments) {
            std::vector<std::size_t> along;
            for (std::size_t i = 0; i < nodes_.size(); ++i)
                if (nodes_[i].first == s.layer && on_segment(nodes_[i].second, s.from, s.to)) along.push_back(i);
            std::sort(along.begin(), along.end(), [&](std::size_t a, std::size_t b) {
                return distance(s.from, nodes_[a].second) < distance(s.from, nodes_[b].second);
            });
            for (std::size_t i = 1; i < along.size(); ++i)
                boost::add_edge(along[i - 1], along[i], distance(nodes_[along[i - 1]].second, nodes_[along[i]].second),
                                graph_);
        }

        join_through_pins();
    }

    // A route may enter a pin's metal at one point and leave it at another, as a router does through the
    // long pins of the row cells, and the path then counts the Manhattan distance between the two.
    void join_through_pins() {
        for (const auto& c : net_.connections) {
            if (c.component.empty() || c.component == "*") continue;
            std::vector<std::size_t> points = held(c);
            for (std::size_t i = 0; i < points.size(); ++i)
                for (std::size_t j = i + 1; j < points.size(); ++j) {
                    const Spot& a = nodes_[points[i]].second;
                    const Spot& b = nodes_[points[j]].second;
                    double manhattan = static_cast<double>(std::llabs(a.x - b.x) + std::llabs(a.y - b.y));
                    boost::add_edge(points[i], points[j], manhattan, graph_);
                }
        }
    }

    // the points of the wiring that lie inside the pin's placed shapes, on the pin's layers
    std::vector<std::size_t> inside(const Connection& c) const {
        std::vector<std::size_t> found = held(c);
        if (found.empty())
            fail(design_, c.line, "pin " + pin_name(c) + " is not reached by the wiring of net " + net_.name);
        return found;
    }

    std::vector<std::size_t> held(const Connection& c) const {
        const Component* component = design_.component(c.component);
        const MacroPin* pin = component->macro->pin(c.pin);
        if (!component->placed) fail(design_, component->line, "component " + component->name + " is not placed");
        if (!pin->unread.empty())
            fail(design_, c.line, "pin " + c.pin + " of macro " + component->macro->name + " has a " + pin->unread +
                                      " shape, which weftpad pairs does not read");
        std::vector<std::size_t> found;
        for (const auto& shape : pin->shapes) {
            Box box = place(shape.rect, *component->macro, component->at, component->orientation, design_.units);
            for (std::size_t i = 0; i < nodes_.size(); ++i)
                if (nodes_[i].first == shape.layer && box.holds(nodes_[i].second)) found.push_back(i);
        }
        std::sort(found.begin(), found.end());
        found.erase(std::unique(found.begin(), found.end()), found.end());
        return found;
    }

    // the least wired length from any point in one pin to each point of the net
    std::vector<double> lengths_from(const Connection& c) const {
        std::vector<double> least(nodes_.size(), unreached);
        std::vector<double> lengths(nodes_.size());
        for (std::size_t start : inside(c)) {
            boost::dijkstra_shortest_paths(graph_, start, boost::distance_map(lengths.data()).distance_inf(unreached));
            for (std::size_t i = 0; i < nodes_.size(); ++i) least[i] = std::min(least[i], lengths[i]);
        }
        return least;
    }

    double length_to(const std::vector<double>& lengths, const Connection& from, const Connection& to) const {
        double least = unreached;
        for (std::size_t i : inside(to)) least = std::min(least, lengths[i]);
        if (least == unreached)
            fail(design_, to.line, "the wiring of net " + net_.name + " does not join " + pin_name(from) + " to " +
                                       pin_name(to));
        return least;
    }

private:
    std::size_t node(const std::string& layer, const Spot& at) {
        Node key{layer, at};
        auto found = index_.find(key);
        if (found != index_.end()) return found->second;
        std::size_t added = boost::add_vertex(graph_);
        index_[key] = added;
        nodes_.push_back(key);
        return added;
    }

    const Design& design_;
    const Net& net_;
    Graph graph_;
    std::vector<Node> nodes_;
    std::map<Node, std::size_t> index_;
};

bool instance_pin(const Connection& c) { return !c.component.empty() && c.component != "*"; }

bool input(const Design& design, const Connection& c) {
    return instance_pin(c) && design.component(c.component)->macro->pin(c.pin)->direction == "INPUT";
}

// wired length from the driver pin to every instance pin of the net, each of which must be reached and joined
std::map<std::pair<std::string, std::string>, double> lengths_of(const Design& design, const Net& net,
                                                                 const Connection& driver, const std::string& pair) {
    std::map<std::pair<std::string, std::string>, double> lengths;
    if (!net.routed) {
        if (net.connections.size() > 1) fail(design, net.line, "net " + net.name + " of pair " + pair + " is not routed");
        return lengths;
    }
    NetGraph graph(design, net);
    std::vector<double> from_driver = graph.lengths_from(driver);
    for (const auto& c : net.connections)
        if (instance_pin(c)) lengths[{c.component, c.pin}] = graph.length_to(from_driver, driver, c);
    return lengths;
}

}  // namespace

Box place(const MicronRect& rect, const Macro& macro, const Spot& at, Orientation orientation, long long units) {
    long long w = to_units(macro.width, units), h = to_units(macro.height, units);
    long long x0 = to_units(rect.x0 + macro.origin_x, units), y0 = to_units(rect.y0 + macro.origin_y, units);
    long long x1 = to_units(rect.x1 + macro.origin_x, units), y1 = to_units(rect.y1 + macro.origin_y, units);

    // each corner of the cell's own box maps into the placed box, whose lower left is the DEF location
    auto map = [&](long long x, long long y) -> Spot {
        switch (orientation) {
            case Orientation::N: return {x, y};
            case Orientation::S: return {w - x, h - y};
            case Orientation::W: return {h - y, x};
            case Orientation::E: return {y, w - x};
            case Orientation::FN: return {w - x, y};
            case Orientation::FS: return {x, h - y};
            case Orientation::FW: return {y, x};
            case Orientation::FE: return {h - y, w - x};
        }
        return {x, y};
    };
    Spot a = map(x0, y0), b = map(x1, y1);
    return {at.x + std::min(a.x, b.x), at.y + std::min(a.y, b.y), at.x + std::max(a.x, b.x), at.y + std::max(a.y, b.y)};
}

double Row::difference() const { return std::fabs(true_length - complement_length); }

std::size_t Report::greatest() const {
    std::size_t best = 0;
    for (std::size_t i = 1; i < rows.size(); ++i)
        if (rows[i].difference() > rows[best].difference()) best = i;
    return best;
}

double wired_length(const Design& design, const Net& net, const Connection& from, const Connection& to) {
    NetGraph graph(design, net);
    return graph.length_to(graph.lengths_from(from), from, to);
}

Report measure(const Design& design) {
    std::map<std::pair<std::string, std::string>, const Net*> net_of;
    for (const auto& net : design.nets)
        for (const auto& c : net.connections) {
            if (!instance_pin(c)) continue;
            auto [placed, fresh] = net_of.insert({{c.component, c.pin}, &net});
            if (!fresh)
                fail(design, c.line, "pin " + pin_name(c) + " is on net " + net.name + " and on net " +
                                         placed->second->name);
        }

    Report report;
    report.units = design.units;
    for (const auto& component : design.components)
        for (const auto& pins : rail_pairs(*component.macro)) {
            auto true_net = net_of.find({component.name, pins.true_pin});
            auto complement_net = net_of.find({component.name, pins.complement_pin});
            if (true_net == net_of.end() || complement_net == net_of.end()) continue;
            const Net& t = *true_net->second;
            const Net& f = *complement_net->second;
            std::string pair = component.name + " " + pins.true_pin + "/" + pins.complement_pin;
            if (&t == &f) fail(design, t.line, "both pins of pair " + pair + " are on net " + t.name);

            auto true_lengths = lengths_of(design, t, {component.name, pins.true_pin, component.line}, pair);
            auto complement_lengths =
                lengths_of(design, f, {component.name, pins.complement_pin, component.line}, pair);
            for (const auto& a : t.connections) {
                if (!input(design, a)) continue;
                for (const auto& b : f.connections) {
                    if (!input(design, b) || b.component != a.component) continue;
                    Row row;
                    row.driver = component.name;
                    row.pins = pins;
                    row.load = a.component;
                    row.load_pins = {a.pin, b.pin};
                    row.true_length = true_lengths.at({a.component, a.pin});
                    row.complement_length = complement_lengths.at({b.component, b.pin});
                    report.rows.push_back(row);
                }
            }
        }
    if (report.rows.empty()) throw ReadError(design.file + ": no pair has a load that both of its wires reach");
    return report;
}

std::string microns(double length, long long units) {
    int decimals = 0;
    long long scale = 1;
    while (scale % units != 0 && decimals < 6) {
        scale *= 10;
        ++decimals;
    }
    std::ostringstream text;
    text << std::fixed << std::setprecision(decimals) << length / static_cast<double>(units);
    return text.str();
}

void write_table(const Report& report, std::ostream& out) {
    std::vector<std::vector<std::string>> lines = {
        {"driver", "pins", "load", "load_pins", "true_um", "complement_um", "diff_um"}};
    for (const auto& row : report.rows)
        lines.push_back({row.driver, row.pins.true_pin + "/" + row.pins.complement_pin, row.load,
                         row.load_pins.true_pin + "/" + row.load_pins.complement_pin,
                         microns(row.true_length, report.units), microns(row.complement_length, report.units),
                         microns(row.difference(), report.units)});

    std::vector<std::size_t> widths(lines.front().size(), 0);
    for (const auto& line : lines)
        for (std::size_t i = 0; i < line.size(); ++i) widths[i] = std::max(widths[i], line[i].size());
    for (const auto& line : lines) {
        for (std::size_t i = 0; i < line.size(); ++i) {
            if (i + 1 < line.size())
                out << std::left << std::setw(static_cast<int>(widths[i] + 2)) << line[i];
            else
                out << line[i];
        }
        out << "\n";
    }
    out << "max_diff_um = " << microns(report.rows[report.greatest()].difference(), report.units) << "\n";
}

}  // namespace weftpad::pairs
