#include "ring/ring.hpp"

#include <algorithm>
#include <array>
#include <cstdint>
#include <limits>
#include <map>
#include <set>
#include <stdexcept>
#include <unordered_map>
#include <utility>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/breadth_first_search.hpp>
#include <boost/graph/filtered_graph.hpp>
#include <boost/pending/queue.hpp>
#include <boost/polygon/polygon.hpp>

#include "gds/read.hpp"

namespace weftpad::ring {

namespace {

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

using Unit = int;
using Shape = gtl::polygon_data<Unit>;
using Region = gtl::polygon_set_data<Unit>;
using Box = gtl::rectangle_data<Unit>;

// the conductors by the kit's names, with diffusion in Activ's place and the well taps last
const std::array<const char*, 17> layer_names = {"NWell",  "GatPoly", "Activ",   "Cont",      "Metal1",  "Via1",
                                                 "Metal2", "Via2",    "Metal3",  "Via3",      "Metal4",  "Via4",
                                                 "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"};
constexpr int nwell = 0, gatpoly = 1, diffusion = 2, contact = 3, metal1 = 4, top_metal2 = 16, tap = 17;
constexpr int layer_count = 18;

std::string layer_name(int layer) { return layer == tap ? "Activ" : layer_names[static_cast<std::size_t>(layer)]; }

// each layer with itself, the metal and via chain, the contact and the taps
std::vector<std::pair<int, int>> connection_rules() {
    std::vector<std::pair<int, int>> rules;
    for (int layer = 0; layer < layer_count; ++layer) rules.emplace_back(layer, layer);
    for (int layer = metal1; layer < top_metal2; ++layer) rules.emplace_back(layer, layer + 1);
    rules.emplace_back(contact, metal1);
    rules.emplace_back(contact, gatpoly);
    rules.emplace_back(contact, diffusion);
    rules.emplace_back(tap, nwell);
    rules.emplace_back(tap, diffusion);
    return rules;
}

using LayerKey = std::pair<int, int>;

struct Item {
    int layer = 0;
    int owner = top_owner;
    Shape shape;
    Box box;
    bool manhattan = true;
};

struct Placed {
    int layer = 0;  // index into layer_names, before diffusion is cut
    int owner = top_owner;
    Shape shape;
};

struct Label {
    int layer = 0;
    std::string string;
    std::string layer_text;  // the kit's name of the text's layer
    Point at;
};

// mirror about x, then rotate, then translate
struct Transform {
    Coord xx = 1, xy = 0, yx = 0, yy = 1;
    Coord dx = 0, dy = 0;

    Point apply(const Point& p) const { return {xx * p.x + xy * p.y + dx, yx * p.x + yy * p.y + dy}; }

    static Transform of(const gds::Reference& r) {
        const Coord c = r.angle == 0 ? 1 : r.angle == 180 ? -1 : 0;
        const Coord s = r.angle == 90 ? 1 : r.angle == 270 ? -1 : 0;
        const Coord m = r.mirror_x ? -1 : 1;
        return {c, -s * m, s, c * m, r.at.x, r.at.y};
    }

    Transform then(const Transform& outer) const {
        return {outer.xx * xx + outer.xy * yx, outer.xx * xy + outer.xy * yy, outer.yx * xx + outer.yy * yx,
                outer.yx * xy + outer.yy * yy, outer.xx * dx + outer.xy * dy + outer.dx,
                outer.yx * dx + outer.yy * dy + outer.dy};
    }
};

std::string um(Coord nm) {
    const Coord magnitude = nm < 0 ? -nm : nm;
    std::string part = std::to_string(magnitude % 1000);
    return (nm < 0 ? "-" : "") + std::to_string(magnitude / 1000) + "." + std::string(3 - part.size(), '0') + part;
}

// a bucket index of boxes, for the few look-ups by area
class Grid {
public:
    static constexpr Coord cell = 10000;

    void insert(std::size_t id, const Box& box) {
        for (Coord x = bucket(gtl::xl(box)); x <= bucket(gtl::xh(box)); ++x)
            for (Coord y = bucket(gtl::yl(box)); y <= bucket(gtl::yh(box)); ++y) buckets_[key(x, y)].push_back(id);
    }

    // ids whose boxes may touch box, each once and in increasing order
    std::vector<std::size_t> near(const Box& box) const {
        std::vector<std::size_t> out;
        for (Coord x = bucket(gtl::xl(box)); x <= bucket(gtl::xh(box)); ++x)
            for (Coord y = bucket(gtl::yl(box)); y <= bucket(gtl::yh(box)); ++y) {
                auto found = buckets_.find(key(x, y));
                if (found != buckets_.end()) out.insert(out.end(), found->second.begin(), found->second.end());
            }
        std::sort(out.begin(), out.end());
        out.erase(std::unique(out.begin(), out.end()), out.end());
        return out;
    }

private:
    std::unordered_map<std::uint64_t, std::vector<std::size_t>> buckets_;

    static Coord bucket(Coord v) { return v >= 0 ? v / cell : -((-v + cell - 1) / cell); }
    static std::uint64_t key(Coord x, Coord y) {
        return (static_cast<std::uint64_t>(static_cast<std::uint32_t>(x)) << 32) | static_cast<std::uint32_t>(y);
    }
};

Box box_of(const Shape& shape) {
    Box box;
    gtl::extents(box, shape);
    return box;
}

bool boxes_touch(const Box& a, const Box& b) {
    return gtl::xl(a) <= gtl::xh(b) && gtl::xl(b) <= gtl::xh(a) && gtl::yl(a) <= gtl::yh(b) && gtl::yl(b) <= gtl::yh(a);
}

// Repeated points go, and so do points in the middle of a horizontal or vertical edge. The Manhattan polygon
// type misreads a ring that starts in the middle of an edge.
std::vector<gtl::point_data<Unit>> without_straight_points(const Shape& shape) {
    std::vector<gtl::point_data<Unit>> points(shape.begin(), shape.end());
    bool changed = true;
    while (changed && points.size() >= 3) {
        changed = false;
        for (std::size_t i = 0; i < points.size() && points.size() >= 3;) {
            const auto& a = points[(i + points.size() - 1) % points.size()];
            const auto& b = points[i];
            const auto& c = points[(i + 1) % points.size()];
            const bool straight = (a.x() == b.x() && b.x() == c.x()) || (a.y() == b.y() && b.y() == c.y());
            if (b == a || straight) {
                points.erase(points.begin() + static_cast<std::ptrdiff_t>(i));
                changed = true;
            } else {
                ++i;
            }
        }
    }
    return points;
}

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property,
                                    boost::property<boost::edge_index_t, std::size_t>>;
using Vertex = Graph::vertex_descriptor;
using Edge = Graph::edge_descriptor;

constexpr std::size_t none = std::numeric_limits<std::size_t>::max();

struct KeptShape {
    const std::vector<char>* removed = nullptr;
    bool operator()(Vertex v) const { return !(*removed)[v]; }
};

struct KeptPair {
    const std::vector<char>* removed = nullptr;
    const Graph* graph = nullptr;
    bool operator()(const Edge& e) const { return !(*removed)[boost::get(boost::edge_index, *graph, e)]; }
};

struct Reached {
    Vertex shape;
};

// records the search tree and stops at the first shape that carries a supply
class Search : public boost::default_bfs_visitor {
public:
    Search(const std::vector<char>& supply, std::vector<std::size_t>& parent, std::vector<std::size_t>& parent_pair)
        : supply_(&supply), parent_(&parent), parent_pair_(&parent_pair) {}

    template <class G>
    void tree_edge(const Edge& e, const G& g) const {
        const Vertex to = boost::target(e, g);
        (*parent_)[to] = boost::source(e, g);
        (*parent_pair_)[to] = boost::get(boost::edge_index, g, e);
    }

    template <class G>
    void discover_vertex(Vertex v, const G&) const {
        if ((*supply_)[v]) throw Reached{v};
    }

private:
    const std::vector<char>* supply_;
    std::vector<std::size_t>* parent_;
    std::vector<std::size_t>* parent_pair_;
};

class Check {
public:
    Check(const Options& options, const Rules& rules) : options_(options), rules_(rules) {}

    Report run() {
        for (const std::string& supply : options_.supplies)
            if (supply == options_.net) fail("--net " + supply + " is also a --supply");
        library_ = gds::read(options_.gds);
        for (std::size_t i = 0; i < library_.structures.size(); ++i) index_[library_.structures[i].name] = i;
        roles();
        const std::size_t top = top_structure();
        report_.top = library_.structures[top].name;
        report_.net = options_.net;
        for (const gds::Reference& r : library_.structures[top].references)
            report_.owners.push_back({r.structure, r.at, r.mirror_x, r.angle});

        std::vector<char> on_stack(library_.structures.size(), 0);
        checked_.assign(library_.structures.size(), 0);
        flatten(top, Transform{}, top_owner, on_stack, true);
        cut_diffusion();
        label();
        connect();
        find_paths();
        return std::move(report_);
    }

private:
    const Options& options_;
    const Rules& rules_;
    gds::ReadLibrary library_;
    std::unordered_map<std::string, std::size_t> index_;
    std::vector<char> checked_;

    std::set<LayerKey> known_;
    std::map<LayerKey, int> conductor_;
    std::map<LayerKey, int> label_layer_;
    std::map<LayerKey, std::string> label_layer_name_;
    LayerKey p_implant_;

    std::vector<Placed> placed_;
    std::vector<Shape> p_implants_;
    std::vector<Label> labels_;

    std::vector<Item> items_;
    std::vector<char> net_;
    std::vector<std::vector<int>> supplies_;  // by item, indices into options_.supplies
    std::vector<std::pair<Vertex, Vertex>> pairs_;

    Report report_;

    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error(options_.gds.string() + ": " + what);
    }

    void roles() {
        const auto& layers = rules_.layers();
        for (const auto& [name, number] : layers) known_.insert({number.layer, number.datatype});
        for (int layer = 0; layer <= top_metal2; ++layer) {
            const std::string name = layer_names[static_cast<std::size_t>(layer)];
            const LayerNumber drawing = rules_.layer(name + ".drawing");
            conductor_.emplace(LayerKey{drawing.layer, drawing.datatype}, layer);
            auto pin = layers.find(name + ".pin");
            if (pin != layers.end()) conductor_.emplace(LayerKey{pin->second.layer, pin->second.datatype}, layer);
            for (const char* purpose : {".text", ".label", ".pin"}) {
                auto found = layers.find(name + purpose);
                if (found == layers.end()) continue;
                const LayerKey key{found->second.layer, found->second.datatype};
                label_layer_.emplace(key, layer);
                label_layer_name_.emplace(key, name + purpose);
            }
        }
        const LayerNumber implant = rules_.layer("pSD.drawing");
        p_implant_ = {implant.layer, implant.datatype};
    }

    std::size_t top_structure() const {
        if (!options_.top.empty()) {
            auto found = index_.find(options_.top);
            if (found == index_.end()) fail("no structure '" + options_.top + "' (--top)");
            return found->second;
        }
        if (library_.structures.empty()) fail("the file holds no structure");
        std::set<std::string> referenced;
        for (const gds::ReadStructure& s : library_.structures)
            for (const gds::Reference& r : s.references) referenced.insert(r.structure);
        std::vector<std::size_t> tops;
        for (std::size_t i = 0; i < library_.structures.size(); ++i)
            if (!referenced.count(library_.structures[i].name)) tops.push_back(i);
        if (tops.size() == 1) return tops.front();
        if (tops.empty()) fail("every structure is referenced by another, so there is no top; give it with --top");
        std::string names;
        for (std::size_t i : tops) names += (names.empty() ? "" : ", ") + library_.structures[i].name;
        fail(std::to_string(tops.size()) + " structures that no other references (" + names +
             "); give the top with --top");
    }

    void check_layers(const gds::ReadStructure& s) const {
        auto check = [&](int layer, int datatype) {
            if (!known_.count({layer, datatype}))
                fail("structure '" + s.name + "': layer " + std::to_string(layer) + "/" + std::to_string(datatype) +
                     " is not in the kit's layer table " + rules_.files().layer_table.string());
        };
        for (const gds::Boundary& b : s.boundaries) check(b.layer, b.datatype);
        for (const gds::Text& t : s.texts) check(t.layer, t.texttype);
    }

    gtl::point_data<Unit> placed(const Point& p, const Transform& transform, const std::string& structure) const {
        const Point q = transform.apply(p);
        if (q.x < std::numeric_limits<Unit>::min() || q.x > std::numeric_limits<Unit>::max() ||
            q.y < std::numeric_limits<Unit>::min() || q.y > std::numeric_limits<Unit>::max())
            fail("structure '" + structure + "': a shape or text placed outside the 32-bit range");
        return {static_cast<Unit>(q.x), static_cast<Unit>(q.y)};
    }

    Shape shape_of(const std::vector<Point>& points, const Transform& transform, const std::string& structure) const {
        std::vector<gtl::point_data<Unit>> ring;
        ring.reserve(points.size());
        for (const Point& p : points) ring.push_back(placed(p, transform, structure));
        Shape shape;
        shape.set(ring.begin(), ring.end());
        return shape;
    }

    void flatten(std::size_t index, const Transform& transform, int owner, std::vector<char>& on_stack, bool top) {
        const gds::ReadStructure& s = library_.structures[index];
        if (on_stack[index]) fail("structure '" + s.name + "' references itself");
        if (!checked_[index]) {
            check_layers(s);
            checked_[index] = 1;
        }
        on_stack[index] = 1;
        for (const gds::Boundary& b : s.boundaries) {
            const LayerKey key{b.layer, b.datatype};
            auto found = conductor_.find(key);
            if (found != conductor_.end()) {
                Shape shape = shape_of(b.points, transform, s.name);
                if (gtl::area(shape) > 0) placed_.push_back({found->second, owner, std::move(shape)});
            } else if (key == p_implant_) {
                p_implants_.push_back(shape_of(b.points, transform, s.name));
            }
        }
        for (const gds::Text& t : s.texts) {
            auto found = label_layer_.find({t.layer, t.texttype});
            if (found == label_layer_.end()) continue;
            const auto at = placed(t.at, transform, s.name);
            labels_.push_back({found->second, t.string, label_layer_name_.at({t.layer, t.texttype}), {at.x(), at.y()}});
        }
        for (std::size_t i = 0; i < s.references.size(); ++i) {
            const gds::Reference& r = s.references[i];
            const int child_owner = top ? static_cast<int>(i) : owner;
            flatten(index_.at(r.structure), Transform::of(r).then(transform), child_owner, on_stack, false);
        }
        on_stack[index] = 0;
    }

    void add(int layer, int owner, const Shape& shape) {
        std::vector<gtl::point_data<Unit>> corners = without_straight_points(shape);
        bool manhattan = true;
        for (std::size_t i = 0; i < corners.size(); ++i) {
            const auto& p = corners[i];
            const auto& q = corners[(i + 1) % corners.size()];
            manhattan = manhattan && (p.x() == q.x() || p.y() == q.y());
        }
        Shape clean;
        clean.set(corners.begin(), corners.end());
        items_.push_back({layer, owner, clean, box_of(clean), manhattan});
    }

    // Diffusion is Activ less GatPoly, cut shape by shape so that each piece keeps its owner. A well tap is the
    // n-type part of a piece inside NWell, and is a shape of its own.
    void cut_diffusion() {
        Grid gates, implants, wells;
        for (std::size_t i = 0; i < placed_.size(); ++i) {
            if (placed_[i].layer == gatpoly) gates.insert(i, box_of(placed_[i].shape));
            if (placed_[i].layer == nwell) wells.insert(i, box_of(placed_[i].shape));
        }
        for (std::size_t i = 0; i < p_implants_.size(); ++i) implants.insert(i, box_of(p_implants_[i]));

        std::vector<std::pair<std::size_t, Shape>> pieces;  // index of the Activ shape, piece
        for (std::size_t i = 0; i < placed_.size(); ++i) {
            const Placed& p = placed_[i];
            if (p.layer != diffusion) {
                add(p.layer, p.owner, p.shape);
                continue;
            }
            const Box box = box_of(p.shape);
            Region cut;
            bool gated = false;
            for (std::size_t g : gates.near(box))
                if (boxes_touch(box, box_of(placed_[g].shape))) {
                    cut.insert(placed_[g].shape);
                    gated = true;
                }
            if (!gated) {
                pieces.emplace_back(i, p.shape);
                continue;
            }
            Region left;
            left.insert(p.shape);
            left -= cut;
            std::vector<Shape> parts;
            left.get(parts);
            for (Shape& part : parts) pieces.emplace_back(i, std::move(part));
        }

        for (auto& [source, piece] : pieces) {
            const int owner = placed_[source].owner;
            const Box box = box_of(piece);
            Region well;
            for (std::size_t w : wells.near(box))
                if (boxes_touch(box, box_of(placed_[w].shape))) well.insert(placed_[w].shape);
            if (!well.empty()) {
                Region n_type;
                n_type.insert(piece);
                Region p_type;
                for (std::size_t k : implants.near(box)) p_type.insert(p_implants_[k]);
                n_type -= p_type;
                n_type &= well;
                std::vector<Shape> taps;
                n_type.get(taps);
                for (const Shape& t : taps) add(tap, owner, t);
            }
            add(diffusion, owner, piece);
        }
        placed_.clear();
    }

    // A label names the shapes of its layer that hold its point, edges included.
    void label() {
        net_.assign(items_.size(), 0);
        supplies_.assign(items_.size(), {});
        Grid grid;
        for (std::size_t i = 0; i < items_.size(); ++i) grid.insert(i, items_[i].box);
        std::vector<char> carried(options_.supplies.size(), 0);
        bool net_carried = false;
        for (const Label& l : labels_) {
            const bool is_net = l.string == options_.net;
            auto supply = std::find(options_.supplies.begin(), options_.supplies.end(), l.string);
            if (!is_net && supply == options_.supplies.end()) continue;
            const gtl::point_data<Unit> at(static_cast<Unit>(l.at.x), static_cast<Unit>(l.at.y));
            const Box spot(at.x(), at.y(), at.x(), at.y());
            bool touched = false;
            for (std::size_t i : grid.near(spot)) {
                const Item& item = items_[i];
                const bool same_layer = item.layer == l.layer || (l.layer == diffusion && item.layer == tap);
                if (!same_layer || !gtl::contains(item.box, at, true) || !gtl::contains(item.shape, at, true)) continue;
                touched = true;
                if (is_net) {
                    net_[i] = 1;
                    net_carried = true;
                } else {
                    const int k = static_cast<int>(supply - options_.supplies.begin());
                    if (std::find(supplies_[i].begin(), supplies_[i].end(), k) == supplies_[i].end())
                        supplies_[i].push_back(k);
                    carried[static_cast<std::size_t>(k)] = 1;
                }
            }
            if (!touched)
                fail("the label '" + l.string + "' on " + l.layer_text + " at " + um(l.at.x) + " " + um(l.at.y) +
                     " touches no " + layer_name(l.layer) + " shape");
        }
        if (!net_carried) fail("no shape carries the label '" + options_.net + "' (--net)");
        for (std::size_t k = 0; k < carried.size(); ++k)
            if (!carried[k]) fail("no shape carries the label '" + options_.supplies[k] + "' (--supply)");
        for (auto& s : supplies_) std::sort(s.begin(), s.end());
    }

    // The extraction for Manhattan shapes gives the same pairs as the general one, in a quarter of the time.
    template <class Extraction, class Polygon>
    void extract(const std::vector<std::size_t>& ids, std::vector<std::set<int>>& touching) const {
        Extraction extraction;
        for (std::size_t i : ids) {
            Polygon polygon;
            polygon.set(items_[i].shape.begin(), items_[i].shape.end());
            extraction.insert(polygon);
        }
        extraction.extract(touching);
    }

    // touching pairs, one connectivity extraction for each rule
    void connect() {
        std::vector<std::vector<std::size_t>> by_layer(layer_count);
        for (std::size_t i = 0; i < items_.size(); ++i) by_layer[static_cast<std::size_t>(items_[i].layer)].push_back(i);
        for (const auto& [a, b] : connection_rules()) {
            const auto& first = by_layer[static_cast<std::size_t>(a)];
            const auto& second = by_layer[static_cast<std::size_t>(b)];
            if (first.empty() || second.empty() || (a == b && first.size() < 2)) continue;
            std::vector<std::size_t> ids(first);
            if (a != b) ids.insert(ids.end(), second.begin(), second.end());
            std::vector<std::set<int>> touching(ids.size());
            const bool manhattan =
                std::all_of(ids.begin(), ids.end(), [&](std::size_t i) { return items_[i].manhattan; });
            if (manhattan)
                extract<gtl::connectivity_extraction_90<Unit>, gtl::polygon_90_data<Unit>>(ids, touching);
            else
                extract<gtl::connectivity_extraction<Unit>, Shape>(ids, touching);

            for (std::size_t id = 0; id < ids.size(); ++id)
                for (int other : touching[id]) {
                    const std::size_t u = ids[id];
                    const std::size_t v = ids[static_cast<std::size_t>(other)];
                    if (u < v && (a == b || items_[u].layer != items_[v].layer)) pairs_.emplace_back(u, v);
                }
        }
        std::sort(pairs_.begin(), pairs_.end());
        pairs_.erase(std::unique(pairs_.begin(), pairs_.end()), pairs_.end());
    }

    BridgeShape bridge_shape(Vertex v) const {
        const Item& item = items_[v];
        return {layer_name(item.layer), Rect{gtl::xl(item.box), gtl::yl(item.box), gtl::xh(item.box), gtl::yh(item.box)},
                item.owner};
    }

    // Pairs are added in order, so that every shape lists its neighbours by increasing index.
    void find_paths() {
        Graph graph(items_.size());
        for (std::size_t k = 0; k < pairs_.size(); ++k) boost::add_edge(pairs_[k].first, pairs_[k].second, k, graph);
        std::vector<char> removed_shape(items_.size(), 0);
        std::vector<char> removed_pair(pairs_.size(), 0);
        std::vector<char> supply(items_.size(), 0);
        for (std::size_t i = 0; i < items_.size(); ++i) supply[i] = supplies_[i].empty() ? 0 : 1;
        std::vector<Vertex> sources;
        for (std::size_t i = 0; i < items_.size(); ++i)
            if (net_[i]) sources.push_back(i);

        KeptShape kept_shape{&removed_shape};
        KeptPair kept_pair{&removed_pair, &graph};
        boost::filtered_graph<Graph, KeptPair, KeptShape> view(graph, kept_pair, kept_shape);
        std::vector<boost::default_color_type> colour(items_.size());
        auto colour_map = boost::make_iterator_property_map(colour.begin(), boost::get(boost::vertex_index, graph));
        std::vector<std::size_t> parent(items_.size(), none);
        std::vector<std::size_t> parent_pair(items_.size(), none);

        for (;;) {
            std::vector<Vertex> starts;
            for (Vertex s : sources)
                if (!removed_shape[s]) starts.push_back(s);
            std::fill(parent.begin(), parent.end(), none);
            std::fill(parent_pair.begin(), parent_pair.end(), none);
            Vertex end = none;
            try {
                boost::queue<Vertex> buffer;
                boost::breadth_first_search(view, starts.begin(), starts.end(), buffer,
                                            Search(supply, parent, parent_pair), colour_map);
            } catch (const Reached& reached) {
                end = reached.shape;
            }
            if (end == none) return;
            if (report_.paths.size() == max_paths)
                fail("more than " + std::to_string(max_paths) + " paths from '" + options_.net + "' to the supplies");

            std::vector<Vertex> chain{end};
            while (parent[chain.back()] != none) chain.push_back(parent[chain.back()]);
            std::reverse(chain.begin(), chain.end());

            Path path;
            for (int k : supplies_[end]) path.supplies.push_back(options_.supplies[static_cast<std::size_t>(k)]);
            auto owner = [&](Vertex v) { return items_[v].owner; };
            // A pin shape over its drawing touches the same neighbours, so every touching between the same two
            // owners on the same two layers goes with the pair.
            auto cut_pair = [&](std::size_t i) {
                path.touching_pair = true;
                path.bridge = {bridge_shape(chain[i]), bridge_shape(chain[i + 1])};
                removed_pair[parent_pair[chain[i + 1]]] = 1;
                const Item& a = items_[chain[i]];
                const Item& b = items_[chain[i + 1]];
                for (std::size_t k = 0; k < pairs_.size(); ++k) {
                    const Item& p = items_[pairs_[k].first];
                    const Item& q = items_[pairs_[k].second];
                    auto matches = [&](const Item& x, const Item& y) {
                        return x.owner == a.owner && x.layer == a.layer && y.owner == b.owner && y.layer == b.layer;
                    };
                    if (matches(p, q) || matches(q, p)) removed_pair[k] = 1;
                }
            };
            auto cut_shapes = [&](const std::vector<Vertex>& shapes) {
                for (Vertex v : shapes) {
                    path.bridge.push_back(bridge_shape(v));
                    removed_shape[v] = 1;
                }
            };
            const int first = owner(chain.front());
            const int last = owner(chain.back());
            if (chain.size() == 1) {
                cut_shapes(chain);  // the shape carries both labels
            } else if (first != last) {
                std::vector<Vertex> between;
                for (Vertex v : chain)
                    if (owner(v) != first && owner(v) != last) between.push_back(v);
                if (!between.empty()) {
                    cut_shapes(between);
                } else {
                    std::size_t i = 0;
                    while (owner(chain[i]) == owner(chain[i + 1])) ++i;
                    cut_pair(i);
                }
            } else if (chain.size() > 2) {
                cut_shapes(std::vector<Vertex>(chain.begin() + 1, chain.end() - 1));
            } else {
                cut_pair(0);
            }
            report_.paths.push_back(std::move(path));
        }
    }
};

std::string owner_text(const Report& report, int owner) {
    if (owner == top_owner) return "in the top";
    const Owner& o = report.owners[static_cast<std::size_t>(owner)];
    std::string text = "in " + o.structure + " at " + um(o.at.x) + " " + um(o.at.y);
    if (o.mirror_x) text += " mirrored";
    if (o.angle != 0) text += " rotated " + std::to_string(o.angle);
    return text;
}

std::string shape_text(const Report& report, const BridgeShape& s) {
    return s.layer + " " + um(s.box.x0) + " " + um(s.box.y0) + " " + um(s.box.x1) + " " + um(s.box.y1) + " " +
           owner_text(report, s.owner);
}

}  // namespace

Report check(const Options& options, const Rules& rules) { return Check(options, rules).run(); }

void write(const Report& report, std::ostream& out) {
    for (std::size_t i = 0; i < report.paths.size(); ++i) {
        const Path& path = report.paths[i];
        out << "path " << i + 1 << " from " << report.net << " to ";
        for (std::size_t k = 0; k < path.supplies.size(); ++k) out << (k ? " and " : "") << path.supplies[k];
        out << '\n';
        if (path.touching_pair) {
            out << "  bridge " << shape_text(report, path.bridge[0]) << " touching " << shape_text(report, path.bridge[1])
                << '\n';
            continue;
        }
        for (const BridgeShape& s : path.bridge) out << "  bridge " << shape_text(report, s) << '\n';
    }
    out << "paths = " << report.paths.size() << '\n';
}

}  // namespace weftpad::ring
