#include "compact/compact.hpp"

#include <algorithm>
#include <cmath>
#include <boost/polygon/polygon.hpp>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <sstream>

namespace weftpad::compact {

namespace gtl = boost::polygon;
using stick::Channel;
using stick::Kind;
using stick::WireLayer;

namespace {

enum class Layer { poly, cont, metal1, via1, metal2 };

const char* layer_name(Layer layer) {
    switch (layer) {
        case Layer::poly: return "GatPoly.drawing";
        case Layer::cont: return "Cont.drawing";
        case Layer::metal1: return "Metal1.drawing";
        case Layer::via1: return "Via1.drawing";
        case Layer::metal2: return "Metal2.drawing";
    }
    return "";
}

// a shape that belongs to one column, with its extents measured from the column's x
struct Feature {
    Layer layer;
    std::string net;
    Coord left = 0;
    Coord right = 0;
    Coord bottom = 0;
    Coord top = 0;
    std::string what;
};

Coord round_up(Coord value, Coord step) {
    Coord r = value % step;
    if (r == 0) return value;
    return value >= 0 ? value + step - r : value - r;
}

Coord half_up(Coord value) { return round_up((value + 1) / 2, 5); }

struct Rulebook {
    Coord gate_endcap, poly_space, poly_to_active;
    Coord cont, cont_space, cont_in_active, cont_in_poly, poly_cont_to_active, cont_to_gate;
    Coord m1_space, m1_endcap;
    Coord via, via_space, via_in_m1, via_m1_endcap;
    Coord m2_width, m2_space, via_in_m2, via_m2_endcap;
    Coord active_space, active_extension;
    Coord implant_around_pmos, implant_to_nmos, well_around_pmos, well_to_nmos;
    Coord implant_around_pmos_gate, implant_to_nmos_gate;
    double m1_area;

    // Magic closes the gap between two Via1 cuts that stand exactly V1_b apart and reads them as one contact,
    // which joins the nets above and below both; one grid step more keeps them apart
    Coord via_margin;

    explicit Rulebook(const Rules& r)
        : gate_endcap(r.length("Gat_c")),
          poly_space(r.length("Gat_b")),
          poly_to_active(r.length("Gat_d")),
          cont(r.length("Cnt_a")),
          cont_space(r.length("Cnt_b")),
          cont_in_active(r.length("Cnt_c")),
          cont_in_poly(r.length("Cnt_d")),
          poly_cont_to_active(r.length("Cnt_e")),
          cont_to_gate(r.length("Cnt_f")),
          m1_space(r.length("M1_b")),
          m1_endcap(r.length("M1_c1")),
          via(r.length("V1_a")),
          via_space(r.length("V1_b")),
          via_in_m1(r.length("V1_c")),
          via_m1_endcap(r.length("V1_c1")),
          m2_width(r.length("Mn_a")),
          m2_space(r.length("Mn_b")),
          via_in_m2(r.length("Mn_c")),
          // the rule table has no Metal2 endcap over Via1; Vn_c1 states the same endcap for the vias above
          via_m2_endcap(r.length("Vn_c1")),
          active_space(r.length("Act_b")),
          active_extension(r.length("Act_c")),
          implant_around_pmos(r.length("pSD_c")),
          implant_to_nmos(r.length("pSD_d")),
          well_around_pmos(r.length("NW_c")),
          well_to_nmos(r.length("NW_d")),
          implant_around_pmos_gate(r.length("pSD_i")),
          implant_to_nmos_gate(r.length("pSD_j")),
          m1_area(r.area("M1_d")),
          via_margin(r.length("grid")) {}

    Coord space(Layer layer) const {
        switch (layer) {
            case Layer::poly: return poly_space;
            case Layer::cont: return cont_space;
            case Layer::metal1: return m1_space;
            case Layer::via1: return via_space + via_margin;
            case Layer::metal2: return m2_space;
        }
        return 0;
    }

    // a Metal1 lane holds a contact, or a via with its side enclosure
    Coord lane_height() const { return round_up(std::max(cont, via + 2 * via_in_m1), 10); }
    Coord m2_lane_height() const { return round_up(std::max(m2_width, via + 2 * via_in_m2), 10); }
    Coord slot_pitch() const { return std::max(lane_height() + m1_space, m2_lane_height() + m2_space); }
    Coord head() const { return cont / 2 + cont_in_poly; }
    Coord pad_half(bool via_too) const {
        return via_too ? via / 2 + via_m1_endcap : cont / 2 + m1_endcap;
    }
};

enum class Role { strap, gate, pin, jog };

struct Terminal {
    int column;
    Role role;
    Channel side;
};

struct Net {
    std::vector<Terminal> terminals;
    bool pin = false;
    int jog = -1;
};

// the lane that a terminal reaches: the nmos side and pins use the lower one
int part_of(const Net& net, const Terminal& t) {
    if (net.jog < 0) return 0;
    if (t.role == Role::strap || t.role == Role::gate) return t.side == Channel::nmos ? 0 : 1;
    return 0;
}

std::string column_text(const stick::Cell& cell, int c) {
    std::ostringstream out;
    out << "column " << c << " (" << cell.columns[c].where.str() << ")";
    return out.str();
}

struct Rails {
    std::set<std::string> ground, power;
};

Rails rails_of(const stick::Cell& cell) {
    Rails r;
    for (const auto& p : cell.pins) {
        if (p.use == "GROUND") r.ground.insert(p.name);
        if (p.use == "POWER") r.power.insert(p.name);
    }
    if (r.ground.size() != 1 || r.power.size() != 1)
        throw LayoutError(cell.file + ": a row cell has one power and one ground pin");
    return r;
}

std::string gate_net(const stick::Cell& cell, const stick::Element& e) { return cell.device(e.device)->gate; }

bool shared_gate(const stick::Cell& cell, const stick::Column& column) {
    return column.n.kind == Kind::gate && column.p.kind == Kind::gate && gate_net(cell, column.n) == gate_net(cell, column.p);
}

std::map<std::string, Net> nets_of(const stick::Cell& cell) {
    Rails rails = rails_of(cell);
    std::map<std::string, Net> nets;
    for (int c = 0; c < static_cast<int>(cell.columns.size()); ++c) {
        const auto& column = cell.columns[c];
        if (!column.pin.empty()) {
            if (rails.ground.count(column.pin) || rails.power.count(column.pin))
                throw LayoutError(column.where.str() + ": the supply pins are the rails and need no pin column");
            nets[column.pin].terminals.push_back({c, Role::pin, Channel::nmos});
            nets[column.pin].pin = true;
        }
        if (!column.jog.empty()) {
            Net& net = nets[column.jog];
            if (net.jog >= 0) throw LayoutError(column.where.str() + ": net " + column.jog + " has a jog already");
            net.jog = c;
            net.terminals.push_back({c, Role::jog, Channel::nmos});
        }
        bool shared = shared_gate(cell, column);
        for (Channel side : {Channel::nmos, Channel::pmos}) {
            const auto& e = side == Channel::nmos ? column.n : column.p;
            const auto& own = side == Channel::nmos ? rails.ground : rails.power;
            const auto& other = side == Channel::nmos ? rails.power : rails.ground;
            if (e.kind == Kind::contact) {
                if (other.count(e.net))
                    throw LayoutError(e.where.str() + ": " + e.net + " can't be contacted on this strip");
                if (own.count(e.net)) continue;
                nets[e.net].terminals.push_back({c, Role::strap, side});
            } else if (e.kind == Kind::gate) {
                std::string g = gate_net(cell, e);
                if (own.count(g) || other.count(g))
                    throw LayoutError(e.where.str() + ": gate of " + e.device + " is tied to a supply, which is not drawn");
                // a shared poly line reaches the pmos side's lane, where the inverter's load usually is
                if (shared && side == Channel::nmos) continue;
                nets[g].terminals.push_back({c, Role::gate, side});
            }
        }
    }
    for (auto& [name, net] : nets) {
        const stick::Wire* wire = cell.wire(name);
        if (!wire)
            throw LayoutError(cell.file + ": net " + name + " reaches the channel but has no wire (wire m1 " + name + ")");
        if (net.terminals.size() < 2 && !net.pin)
            throw LayoutError(cell.file + ": net " + name + " has a single terminal and is no pin");
        if (net.jog >= 0 && wire->layer != WireLayer::metal1)
            throw LayoutError(wire->where.str() + ": a jog joins two Metal1 lanes; net " + name + " is on Metal2");
    }
    for (const auto& w : cell.wires)
        if (!nets.count(w.net)) throw LayoutError(w.where.str() + ": net " + w.net + " has no terminal in the channel");
    return nets;
}

struct Span {
    int first = 0;
    int last = 0;
};

struct Part {
    std::string net;
    int part = 0;
    WireLayer layer = WireLayer::metal1;
    Span span;
    std::vector<Terminal> terminals;

    std::string id() const { return part == 0 ? net : net + " (pmos side)"; }
};

std::vector<Part> parts_of(const stick::Cell& cell, const std::map<std::string, Net>& nets) {
    std::vector<Part> parts;
    for (const auto& [name, net] : nets) {
        for (int k = 0; k < (net.jog >= 0 ? 2 : 1); ++k) {
            Part part{name, k, cell.wire(name)->layer, {}, {}};
            for (const auto& t : net.terminals)
                if (t.role == Role::jog || part_of(net, t) == k) part.terminals.push_back(t);
            if (part.terminals.size() < 2 && !(k == 0 && net.pin))
                throw LayoutError(cell.file + ": the " + (k == 0 ? "nmos" : "pmos") + " side of net " + name +
                                  " reaches nothing but its jog");
            part.span = {part.terminals.front().column, part.terminals.front().column};
            for (const auto& t : part.terminals) {
                part.span.first = std::min(part.span.first, t.column);
                part.span.last = std::max(part.span.last, t.column);
            }
            parts.push_back(part);
        }
    }
    return parts;
}

// walks the parts that wait from one to the next below it until one comes round again
std::string circle(const std::string& file, const std::vector<std::string>& waiting,
                   const std::map<std::string, std::map<std::string, int>>& above,
                   const std::map<std::pair<std::string, std::string>, std::string>& because) {
    std::set<std::string> open(waiting.begin(), waiting.end());
    auto below = [&](const std::string& id) -> std::string {
        for (const auto& [low, highs] : above)
            if (highs.count(id) && open.count(low)) return low;
        return "";
    };
    std::vector<std::string> path{waiting.front()};
    std::set<std::string> seen{waiting.front()};
    while (true) {
        std::string next = below(path.back());
        path.push_back(next);
        if (next.empty() || seen.count(next)) break;
        seen.insert(next);
    }
    std::ostringstream out;
    out << file << ": the wires can't be stacked; each of these must lie above the next:";
    auto start = std::find(path.begin(), path.end() - 1, path.back());
    for (auto it = start; it + 1 != path.end(); ++it)
        out << "\n  " << *it << " above " << *(it + 1) << ", from " << because.at({*(it + 1), *it});
    return out.str();
}

}  // namespace

std::vector<Lane> assign_lanes(const stick::Cell& cell, const std::vector<SlotKind>& slots) {
    auto nets = nets_of(cell);
    auto only = [&](const Lane& lane, Channel side) {
        if (lane.layer != WireLayer::metal2) return false;
        const Net& net = nets.at(lane.net);
        for (const auto& t : net.terminals)
            if (t.role != Role::strap || t.side != side) return false;
        return true;
    };
    return assign_lanes(cell, static_cast<int>(slots.size()), [&](const Lane& lane) {
        SlotKind kind = slots.at(lane.slot);
        if (kind == SlotKind::channel) return true;
        return only(lane, kind == SlotKind::nmos ? Channel::nmos : Channel::pmos);
    });
}

std::vector<Lane> assign_lanes(const stick::Cell& cell, int slots, const SlotTest& fits, LaneOptions options) {
    auto nets = nets_of(cell);
    auto parts = parts_of(cell, nets);
    std::map<std::string, const Part*> by_id;
    for (const auto& p : parts) by_id[p.id()] = &p;

    // below -> above, with the least number of slots between them
    std::map<std::string, std::map<std::string, int>> above;
    std::map<std::pair<std::string, std::string>, std::string> because;
    int column = 0;
    auto order = [&](const std::string& low, const std::string& high, int gap) {
        int& g = above[low][high];
        g = std::max(g, gap);
        because.emplace(std::make_pair(low, high), column_text(cell, column));
    };
    auto covers = [](const Part& p, int c) { return p.span.first <= c && c <= p.span.last; };

    for (int c = 0; c < static_cast<int>(cell.columns.size()); ++c) {
        column = c;
        const Part* low = nullptr;
        const Part* high = nullptr;
        Role low_role = Role::pin, high_role = Role::pin;
        for (const auto& p : parts)
            for (const auto& t : p.terminals) {
                if (t.column != c || t.role == Role::pin || t.role == Role::jog) continue;
                if (t.side == Channel::nmos) {
                    low = &p;
                    low_role = t.role;
                } else {
                    high = &p;
                    high_role = t.role;
                }
            }
        // two poly heads, or two vias, need a slot between them
        if (low && high && low->net != high->net) {
            bool heads = low_role == Role::gate && high_role == Role::gate;
            bool vias = low->layer == WireLayer::metal2 && high->layer == WireLayer::metal2;
            order(low->id(), high->id(), heads || vias ? 2 : 1);
        }

        // a strap climbs through every Metal1 lane below its own
        for (const auto& p : parts) {
            if (p.layer != WireLayer::metal1 || !covers(p, c)) continue;
            if (low && low_role == Role::strap && p.net != low->net) order(low->id(), p.id(), 1);
            if (high && high_role == Role::strap && p.net != high->net) order(p.id(), high->id(), 1);
        }

        // a jog rises from the nmos lane to the pmos lane; Metal2 lanes that pass it stay below
        if (!cell.columns[c].jog.empty()) {
            const std::string& net = cell.columns[c].jog;
            order(net, net + " (pmos side)", 1);
            for (const auto& p : parts)
                if (p.layer == WireLayer::metal2 && covers(p, c) && p.net != net) order(p.id(), net, 1);
        }
    }

    // the pads of a pair's pins fit side by side on one track pitch only when both are on Metal1
    for (const auto& pair : cell.pairs) {
        if (!by_id.count(pair.true_rail) || !by_id.count(pair.complement)) continue;
        if (by_id[pair.true_rail]->layer == WireLayer::metal2 || by_id[pair.complement]->layer == WireLayer::metal2) {
            column = 0;
            order(pair.true_rail, pair.complement, 1);
        }
    }

    std::map<std::string, int> slot;
    std::vector<const Part*> waiting;
    for (const auto& p : parts) waiting.push_back(&p);
    std::sort(waiting.begin(), waiting.end(), [&](const Part* a, const Part* b) {
        int length_a = a->span.last - a->span.first, length_b = b->span.last - b->span.first;
        if (options.longest_first && length_a != length_b) return length_a > length_b;
        if (a->span.first != b->span.first) return a->span.first < b->span.first;
        if (a->span.last != b->span.last) return a->span.last < b->span.last;
        return a->id() < b->id();
    });

    auto terminal_in = [](const Part& p, const Span& s) {
        for (const auto& t : p.terminals)
            if (s.first <= t.column && t.column <= s.last) return true;
        return false;
    };

    // whether two wires can lie in one slot
    auto share = [&](const Part& a, const Part& b) {
        bool apart = a.span.last < b.span.first || b.span.last < a.span.first;
        if (!apart && (!options.stacked || a.layer == b.layer)) return false;
        if (a.layer != b.layer) {
            const Part& m1 = a.layer == WireLayer::metal1 ? a : b;
            const Part& m2 = a.layer == WireLayer::metal1 ? b : a;
            if (terminal_in(m2, m1.span)) return false;

            // the Metal2 ends of a jog would meet a Metal2 lane that passes over it
            for (const auto& t : m1.terminals)
                if (t.role == Role::jog && m2.span.first <= t.column && t.column <= m2.span.last) return false;

            // A router reaches a Metal1 pin by a via, whose Metal2 pad a lane would meet over the pin's
            // column or ending in the next one, even where the two lanes' spans are apart.
            for (const auto& t : m1.terminals)
                if (t.role == Role::pin && m2.span.first <= t.column + 1 && t.column - 1 <= m2.span.last) return false;
        }
        return true;
    };

    std::vector<Lane> lanes;
    for (int s = 0; !waiting.empty(); ++s) {
        if (s == slots) {
            std::ostringstream out;
            out << cell.file << ": the row holds " << slots << " lanes, and these wires find none:";
            for (const Part* p : waiting) out << " " << p->id() << " (columns " << p->span.first << " to " << p->span.last << ")";
            out << "\nthe lanes given so far:";
            for (const auto& lane : lanes)
                out << "\n  lane " << lane.slot << " " << (lane.layer == WireLayer::metal1 ? "Metal1 " : "Metal2 ")
                    << (lane.part ? lane.net + " (pmos side)" : lane.net) << ", columns " << lane.first << " to " << lane.last;
            throw LayoutError(out.str());
        }
        std::vector<const Part*> here;
        std::vector<const Part*> still;
        bool any_ready = false;
        for (const Part* part : waiting) {
            bool ready = true;
            bool blocked = false;
            for (const auto& [low, highs] : above) {
                auto g = highs.find(part->id());
                if (g == highs.end()) continue;
                if (!slot.count(low)) {
                    ready = false;
                    break;
                }
                if (slot[low] + g->second > s) blocked = true;
            }
            if (ready) any_ready = true;
            Lane lane{part->net, part->part, part->layer, s, part->span.first, part->span.last};
            bool room = ready && !blocked && fits(lane);
            for (const Part* other : here)
                if (room && !share(*part, *other)) room = false;
            if (room) {
                here.push_back(part);
                slot[part->id()] = s;
                lanes.push_back(lane);
            } else {
                still.push_back(part);
            }
        }
        if (!any_ready) {
            std::vector<std::string> ids;
            for (const Part* p : still) ids.push_back(p->id());
            throw LayoutError(circle(cell.file, ids, above, because));
        }
        waiting = still;
    }
    return lanes;
}

namespace {

// a contact between gates of two widths takes the wider, so the diffusion steps at its column
struct Piece {
    Channel side;
    int first;  // columns of its end contacts
    int last;
    std::map<int, Coord> width;  // by column, gates and contacts alike
    Coord widest = 0;
    Coord narrowest = 0;
};

class Compactor {
public:
    Compactor(const stick::Cell& cell, const Rules& rules, const RowTemplate& row, LaneOptions options)
        : cell_(cell), rules_(rules), row_(row), rb_(rules), nets_(nets_of(cell)), rails_(rails_of(cell)), options_(options) {}

    Result run() {
        pieces();
        heights();
        lanes_ = assign_lanes(cell_, static_cast<int>(slot_y_.size()), [this](const Lane& lane) { return fits(lane); }, options_);
        for (const auto& lane : lanes_) lane_of_[{lane.net, lane.part}] = &lane;
        features();
        actives();
        bridges();
        graph();
        Result result;
        result.column_x = x_;
        result.lanes = lanes_;
        result.slot_y = slot_y_;
        result.widest_path = widest_path_;
        result.layout = draw();
        return result;
    }

private:
    const stick::Element& element(int c, Channel side) const {
        return side == Channel::nmos ? cell_.columns[c].n : cell_.columns[c].p;
    }

    // continuous diffusion, from contact to contact
    void pieces() {
        for (Channel side : {Channel::nmos, Channel::pmos}) {
            std::vector<int> held;
            for (int c = 0; c < static_cast<int>(cell_.columns.size()); ++c) {
                const auto& e = element(c, side);
                if (e.kind == Kind::none) continue;
                if (e.kind == Kind::gap) {
                    if (!held.empty()) close(side, held, e.where);
                    held.clear();
                    continue;
                }
                if (held.empty() && e.kind != Kind::contact)
                    throw LayoutError(e.where.str() + ": a diffusion piece starts with a contact");
                if (!held.empty()) {
                    bool diffusion_here = e.kind != Kind::gate;
                    bool diffusion_before = element(held.back(), side).kind != Kind::gate;
                    if (diffusion_here && diffusion_before)
                        throw LayoutError(e.where.str() + ": two diffusion elements without a gate between them");
                }
                held.push_back(c);
            }
            if (!held.empty()) close(side, held, cell_.columns[held.back()].where);
        }
    }

    void close(Channel side, const std::vector<int>& held, const stick::Where& where) {
        if (element(held.back(), side).kind != Kind::contact)
            throw LayoutError(where.str() + ": a diffusion piece ends with a contact");
        if (held.size() < 3) throw LayoutError(where.str() + ": a diffusion piece holds no gate");
        Piece piece{side, held.front(), held.back(), {}, 0, 0};
        for (std::size_t k = 1; k < held.size(); k += 2) {
            const auto& e = element(held[k], side);
            const auto* d = cell_.device(e.device);
            piece.width[held[k]] = d->width;
            piece.widest = std::max(piece.widest, d->width);
            piece.narrowest = piece.narrowest == 0 ? d->width : std::min(piece.narrowest, d->width);
        }
        for (std::size_t k = 0; k < held.size(); k += 2) {
            Coord before = k > 0 ? piece.width[held[k - 1]] : 0;
            Coord after = k + 1 < held.size() ? piece.width[held[k + 1]] : 0;
            piece.width[held[k]] = std::max(before, after);
        }
        pieces_.push_back(piece);
    }

    const Piece* piece_at(int c, Channel side) const {
        for (const auto& p : pieces_)
            if (p.side == side && p.first <= c && c <= p.last) return &p;
        return nullptr;
    }

    Coord width_at(int c, Channel side) const {
        const Piece* p = piece_at(c, side);
        if (!p || !p->width.count(c)) throw LayoutError(column_text(cell_, c) + ": no diffusion here");
        return p->width.at(c);
    }

    // a gate long enough that a wider contact beside it stays clear of its poly contact in x
    bool clears_steps(const stick::Device& d) const {
        Coord clearance = std::max(rb_.cont_to_gate, rb_.poly_to_active + rb_.cont_in_active) - rb_.cont_in_active;
        Coord reach = d.length / 2 + clearance;
        return reach >= rb_.head() + rb_.poly_to_active && reach >= rb_.cont / 2 + rb_.poly_cont_to_active;
    }

    // the widest diffusion at this column and at its neighbours along the strip, which a poly contact must clear
    Coord diffusion_near(int c, Channel side) const {
        const Piece* p = piece_at(c, side);
        Coord widest = 0;
        if (p) {
            auto it = p->width.lower_bound(c);
            if (it != p->width.end()) {
                widest = std::max(widest, it->second);
                if (it->first == c && std::next(it) != p->width.end()) widest = std::max(widest, std::next(it)->second);
            }
            if (it != p->width.begin()) widest = std::max(widest, std::prev(it)->second);
        }
        return widest;
    }

    void heights() {
        nmos_bottom_ = std::max({row_.substrate_tap_top + rb_.poly_to_active + rb_.gate_endcap,
                                 row_.tap_implant_top + rb_.implant_to_nmos, row_.substrate_tap_top + rb_.active_space,
                                 row_.tap_implant_top + rb_.implant_to_nmos_gate,
                                 row_.vss_rail_top + rb_.m1_space + rb_.m1_endcap - rb_.cont_in_active});
        pmos_top_ = std::min({row_.well_tap_bottom - rb_.poly_to_active - rb_.gate_endcap,
                              row_.pmos_implant_top - rb_.implant_around_pmos, row_.well_tap_bottom - rb_.active_space,
                              row_.pmos_implant_top - rb_.implant_around_pmos_gate,
                              row_.vdd_rail_bottom - rb_.m1_space - rb_.m1_endcap + rb_.cont_in_active});
        Coord widest_n = 0, widest_p = 0, narrowest_n = 0, narrowest_p = 0;
        for (const auto& p : pieces_) {
            bool n = p.side == Channel::nmos;
            Coord& widest = n ? widest_n : widest_p;
            Coord& narrowest = n ? narrowest_n : narrowest_p;
            widest = std::max(widest, p.widest);
            narrowest = narrowest == 0 ? p.narrowest : std::min(narrowest, p.narrowest);
        }
        Coord nmos_limit = std::min({row_.nwell_bottom - rb_.well_to_nmos, row_.pmos_implant_bottom - rb_.implant_to_nmos,
                                     row_.pmos_implant_bottom - rb_.implant_to_nmos_gate});
        Coord pmos_limit = std::max({row_.nwell_bottom + rb_.well_around_pmos, row_.pmos_implant_bottom + rb_.implant_around_pmos,
                                     row_.pmos_implant_bottom + rb_.implant_around_pmos_gate});
        if (nmos_bottom_ + widest_n > nmos_limit)
            throw LayoutError(cell_.file + ": nmos devices " + std::to_string(widest_n) + " nm wide don't fit under the well; " +
                              std::to_string(nmos_limit - nmos_bottom_) + " nm do");
        if (pmos_top_ - widest_p < pmos_limit)
            throw LayoutError(cell_.file + ": pmos devices " + std::to_string(widest_p) + " nm wide don't fit in the well; " +
                              std::to_string(pmos_top_ - pmos_limit) + " nm do");

        // the channel over the narrowest devices sets the grid; fits() keeps each lane clear of the wider ones
        Coord half = rb_.lane_height() / 2;
        Coord strap_top = nmos_bottom_ + contact_stack(narrowest_n).second + rb_.m1_endcap;
        Coord lowest = std::max({strap_top + rb_.m1_space + half, nmos_bottom_ + narrowest_n + rb_.poly_cont_to_active + rb_.cont / 2,
                                 nmos_bottom_ + narrowest_n + rb_.poly_to_active + rb_.head()});
        Coord strap_bottom = pmos_top_ - narrowest_p + contact_stack(narrowest_p).first - rb_.m1_endcap;
        Coord highest = std::min({strap_bottom - rb_.m1_space - half, pmos_top_ - narrowest_p - rb_.poly_cont_to_active - rb_.cont / 2,
                                  pmos_top_ - narrowest_p - rb_.poly_to_active - rb_.head()});
        const Coord pitch = rb_.slot_pitch();
        int room = highest < lowest ? 0 : static_cast<int>((highest - lowest) / pitch) + 1;
        if (room == 0) throw LayoutError(cell_.file + ": the strips leave no channel between them");

        // channel lanes centred between the strips, and more over each strip while their vias clear the rails
        Coord first = round_up(lowest + ((highest - lowest) - (room - 1) * pitch) / 2 - 4, 5);
        Coord floor = row_.vss_rail_top + rb_.m1_space + half;
        Coord ceiling = row_.vdd_rail_bottom - rb_.m1_space - half;
        for (Coord y = first - pitch; y >= floor; y -= pitch) slot_y_.insert(slot_y_.begin(), y);
        for (Coord y = first; y <= ceiling; y += pitch) slot_y_.push_back(y);
    }

    // a lane keeps its Metal1 clear of the contact stacks of other nets in every column that it crosses, and
    // its poly contacts clear of the diffusion beside them
    bool fits(const Lane& lane) const {
        const Coord y = slot_y_.at(lane.slot);
        const Coord half = rb_.lane_height() / 2;
        const Coord head = std::max(rb_.head() + rb_.poly_to_active, rb_.cont / 2 + rb_.poly_cont_to_active);
        const Net& net = nets_.at(lane.net);
        std::map<int, bool> terminal;  // column -> holds a gate of this lane
        for (const auto& t : net.terminals)
            if (t.role == Role::jog || part_of(net, t) == lane.part) terminal[t.column] |= t.role == Role::gate;

        for (int c = lane.first; c <= lane.last; ++c) {
            bool metal = lane.layer == WireLayer::metal1 || terminal.count(c);
            for (Channel side : {Channel::nmos, Channel::pmos}) {
                bool n = side == Channel::nmos;
                const auto& e = element(c, side);
                if (metal && e.kind == Kind::contact && e.net != lane.net) {
                    Coord width = width_at(c, side);
                    auto [low, high] = contact_stack(width);
                    Coord bottom = n ? nmos_bottom_ : pmos_top_ - width;
                    if (n && y - half < bottom + high + rb_.m1_endcap + rb_.m1_space) return false;
                    if (!n && y + half > bottom + low - rb_.m1_endcap - rb_.m1_space) return false;
                }
                if (terminal.count(c) && terminal.at(c)) {
                    Coord width = diffusion_near(c, side);
                    if (e.kind == Kind::gate && cell_.device(e.device)->gate == lane.net && clears_steps(*cell_.device(e.device)))
                        width = width_at(c, side);
                    if (width == 0) continue;
                    if (n && y - head < nmos_bottom_ + width) return false;
                    if (!n && y + head > pmos_top_ - width) return false;
                }
            }
        }
        return true;
    }

    int part_for(const std::string& net, Channel side) const {
        return nets_.at(net).jog >= 0 && side == Channel::pmos ? 1 : 0;
    }
    Coord lane_y(const std::string& net, int part = 0) const { return slot_y_.at(lane_of_.at({net, part})->slot); }
    bool on_metal2(const std::string& net) const { return lane_of_.at({net, 0})->layer == WireLayer::metal2; }

    void add(int c, Feature f) { features_[c].push_back(std::move(f)); }

    // the diffusion of each contact column, which poly from outside its piece keeps Gat_d from
    void actives() {
        active_.assign(cell_.columns.size(), {});
        Coord half = rb_.cont / 2 + rb_.cont_in_active;
        for (int c = 0; c < static_cast<int>(cell_.columns.size()); ++c)
            for (Channel side : {Channel::nmos, Channel::pmos}) {
                if (element(c, side).kind != Kind::contact) continue;
                Coord width = width_at(c, side);
                Coord bottom = side == Channel::nmos ? nmos_bottom_ : pmos_top_ - width;
                active_[c].push_back({Layer::poly, "", half, half, bottom, bottom + width, "diffusion"});
            }
    }

    void features() {
        features_.assign(cell_.columns.size(), {});
        Coord half_cont = rb_.cont / 2;
        Coord half_lane = rb_.lane_height() / 2;
        Coord half_via = rb_.via / 2;
        for (int c = 0; c < static_cast<int>(cell_.columns.size()); ++c) {
            const auto& column = cell_.columns[c];
            if (!column.jog.empty()) {
                const std::string& net = column.jog;
                Coord low = lane_y(net, 0);
                Coord high = lane_y(net, 1);
                via_pad(c, net, low);
                via_pad(c, net, high);
                // the Metal2 endcaps over the two vias point along the lanes, so the jog stays inside their bands
                Coord half_m2 = rb_.m2_lane_height() / 2;
                Coord end = half_via + rb_.via_m2_endcap;
                add(c, {Layer::metal2, net, half_m2, half_m2, std::min(low, high) - half_m2, std::max(low, high) + half_m2, "jog " + net});
                for (Coord y : {low, high}) add(c, {Layer::metal2, net, end, end, y - half_m2, y + half_m2, "jog end " + net});
                continue;
            }
            if (!column.pin.empty()) {
                const std::string& net = column.pin;
                Coord y = lane_y(net);
                Coord pad = rb_.pad_half(true);

                // a pin on a Metal2 wire is a Metal1 pad of the least area under a via, and so is a pin that
                // nothing else in the cell reaches
                if (on_metal2(net)) {
                    pad = least_pad();
                    add(c, {Layer::via1, net, half_via, half_via, y - half_via, y + half_via, "via " + net});
                } else if (nets_.at(net).terminals.size() == 1) {
                    pad = least_pad();
                }
                add(c, {Layer::metal1, net, pad, pad, y - half_lane, y + half_lane, "pin " + net});
                continue;
            }

            // a poly line shared by both strips
            bool shared = shared_gate(cell_, column);
            if (shared && cell_.device(column.n.device)->length != cell_.device(column.p.device)->length)
                throw LayoutError(column.where.str() + ": the two gates on one poly line differ in length");

            for (Channel side : {Channel::nmos, Channel::pmos}) {
                const auto& e = element(c, side);
                bool n = side == Channel::nmos;
                if (e.kind == Kind::contact) {
                    Coord width = width_at(c, side);
                    Coord bottom = n ? nmos_bottom_ : pmos_top_ - width;
                    auto [low, high] = contact_stack(width);
                    int count = contact_count(width);
                    Coord stack = high - low;
                    Coord first = bottom + low;
                    for (int k = 0; k < count; ++k) {
                        Coord y = first + k * (rb_.cont + rb_.cont_space);
                        add(c, {Layer::cont, e.net, half_cont, half_cont, y, y + rb_.cont, "contact " + e.net});
                    }
                    Coord strap_bottom = first - rb_.m1_endcap;
                    Coord strap_top = first + stack + rb_.m1_endcap;
                    if (n && rails_.ground.count(e.net)) strap_bottom = row_.vss_rail_bottom;
                    else if (!n && rails_.power.count(e.net)) strap_top = row_.vdd_rail_top;
                    else {
                        Coord y = lane_y(e.net, part_for(e.net, side));
                        strap_top = std::max(strap_top, y + half_lane);
                        strap_bottom = std::min(strap_bottom, y - half_lane);
                        if (on_metal2(e.net)) via_pad(c, e.net, y);
                    }
                    add(c, {Layer::metal1, e.net, half_cont, half_cont, strap_bottom, strap_top, "strap " + e.net});
                } else if (e.kind == Kind::gate) {
                    if (shared && !n) continue;
                    const auto* d = cell_.device(e.device);
                    std::string net = d->gate;
                    Coord y = lane_y(net, part_for(net, shared ? Channel::pmos : side));
                    Coord line_bottom = n ? nmos_bottom_ - rb_.gate_endcap : y;
                    Coord line_top = n ? y : pmos_top_ + rb_.gate_endcap;
                    if (shared) line_top = pmos_top_ + rb_.gate_endcap;
                    Coord half_gate = d->length / 2;
                    add(c, {Layer::poly, net, half_gate, d->length - half_gate, line_bottom, line_top, "gate " + d->name});
                    add(c, {Layer::poly, net, rb_.head(), rb_.head(), y - rb_.head(), y + rb_.head(), "gate contact " + net});
                    add(c, {Layer::cont, net, half_cont, half_cont, y - half_cont, y + half_cont, "gate contact " + net});
                    Coord pad = on_metal2(net) ? least_pad() : rb_.pad_half(false);
                    add(c, {Layer::metal1, net, pad, pad, y - half_lane, y + half_lane, "gate pad " + net});
                    if (on_metal2(net)) add(c, {Layer::via1, net, half_via, half_via, y - half_via, y + half_via, "via " + net});
                }
            }
        }
    }

    int contact_count(Coord width) const {
        return static_cast<int>(std::max<Coord>(1, (width - 2 * rb_.cont_in_active + rb_.cont_space) / (rb_.cont + rb_.cont_space)));
    }

    // bottom and top of the contacts in a diffusion of this width, from its bottom edge
    std::pair<Coord, Coord> contact_stack(Coord width) const {
        int count = contact_count(width);
        Coord stack = count * rb_.cont + (count - 1) * rb_.cont_space;
        Coord low = (width - stack) / 2;
        low -= low % 5;
        return {low, low + stack};
    }

    // half the width of a Metal1 pad that stands alone under a via, at M1_d
    Coord least_pad() const {
        Coord least = static_cast<Coord>(std::ceil(rb_.m1_area / rb_.lane_height() / 2));
        return std::max(rb_.pad_half(true), round_up(least, 5));
    }

    void via_pad(int c, const std::string& net, Coord y) {
        Coord pad = least_pad();
        Coord half_lane = rb_.lane_height() / 2;
        Coord half_via = rb_.via / 2;
        add(c, {Layer::metal1, net, pad, pad, y - half_lane, y + half_lane, "via pad " + net});
        add(c, {Layer::via1, net, half_via, half_via, y - half_via, y + half_via, "via " + net});
    }

    // how far a lane reaches past the column of its end terminal
    Coord reach(const Lane& lane, int c, bool left) const {
        if (lane.layer == WireLayer::metal2) return rb_.via / 2 + rb_.via_m2_endcap;
        Coord y = slot_y_[lane.slot];
        Coord best = 0;
        for (const auto& f : features_[c])
            if (f.layer == Layer::metal1 && f.net == lane.net && f.bottom <= y && y <= f.top)
                best = std::max(best, left ? f.left : f.right);
        return best;
    }

    Rect lane_band(const Lane& lane) const {
        Coord y = slot_y_[lane.slot];
        Coord half = lane.layer == WireLayer::metal1 ? rb_.lane_height() / 2 : rb_.m2_lane_height() / 2;
        return {0, y - half, 0, y + half};
    }

    // a Metal1 pad that lies wholly in the band of its net's lane, and that lane passes both columns
    bool in_lane(const Feature& f, int first, int last) const {
        if (f.layer != Layer::metal1) return false;
        for (const auto& lane : lanes_) {
            if (lane.net != f.net || lane.layer != WireLayer::metal1 || lane.first > first || lane.last < last) continue;
            Rect band = lane_band(lane);
            if (f.bottom >= band.y0 && f.top <= band.y1) return true;
        }
        return false;
    }

    static bool facing(Coord b0, Coord t0, Coord b1, Coord t1, Coord space) { return b1 < t0 + space && b0 < t1 + space; }

    // neighbouring pads of a Metal2 wire's net in its slot are joined on Metal1 where nothing else lies between
    // them in that band, which saves the space that two separate pads would keep
    void bridges() {
        Coord half = rb_.lane_height() / 2;
        for (const auto& lane : lanes_) {
            if (lane.layer != WireLayer::metal2) continue;
            Coord y = slot_y_[lane.slot];
            std::vector<int> pads;
            for (int c = lane.first; c <= lane.last; ++c)
                for (const auto& f : features_[c])
                    if (f.layer == Layer::metal1 && f.net == lane.net && f.bottom <= y - half && f.top >= y + half) {
                        pads.push_back(c);
                        break;
                    }
            for (std::size_t k = 0; k + 1 < pads.size(); ++k) {
                int i = pads[k], j = pads[k + 1];
                bool clear = true;
                for (int c = i + 1; c < j && clear; ++c)
                    for (const auto& f : features_[c])
                        if (f.layer == Layer::metal1 && facing(y - half, y + half, f.bottom, f.top, rb_.m1_space)) clear = false;
                for (const auto& other : lanes_)
                    if (other.layer == WireLayer::metal1 && other.last >= i && other.first <= j &&
                        facing(y - half, y + half, lane_band(other).y0, lane_band(other).y1, rb_.m1_space))
                        clear = false;
                if (clear) bridges_.push_back({lane.net, i, j, y - half, y + half});
            }
        }
    }

    bool bridged(const std::string& net, int i, int j, const Feature& a, const Feature& b) const {
        for (const auto& bridge : bridges_)
            if (bridge.net == net && bridge.first == i && bridge.last == j && a.bottom <= bridge.bottom && a.top >= bridge.top &&
                b.bottom <= bridge.bottom && b.top >= bridge.top)
                return true;
        return false;
    }

    void graph() {
        const int columns = static_cast<int>(cell_.columns.size());
        std::vector<int> v(columns);
        for (int c = 0; c < columns; ++c) v[c] = graph_.add(column_text(cell_, c));
        int right = graph_.add("right edge");

        // column order
        for (int c = 0; c + 1 < columns; ++c) graph_.arc(v[c], v[c + 1], 0, "column order");

        // diffusion strips
        for (Channel side : {Channel::nmos, Channel::pmos}) {
            int previous = -1;
            int piece_end = -1;
            for (int c = 0; c < columns; ++c) {
                const auto& e = element(c, side);
                if (e.kind == Kind::none) continue;
                if (e.kind == Kind::gap) {
                    piece_end = previous;
                    previous = -1;
                    continue;
                }
                if (previous < 0 && piece_end >= 0) {
                    Coord end = rb_.cont / 2 + rb_.cont_in_active;
                    graph_.arc(v[piece_end], v[c], 2 * end + rb_.active_space, "Act_b between diffusion pieces");
                    piece_end = -1;
                }
                if (previous >= 0) graph_.arc(v[previous], v[c], strip_gap(previous, c, side), "diffusion strip");
                previous = c;
            }
        }

        // facing shapes of two columns
        for (int i = 0; i < columns; ++i)
            for (int j = i + 1; j < columns; ++j)
                for (const auto& a : features_[i])
                    for (const auto& b : features_[j]) {
                        if (a.layer != b.layer) continue;

                        // pads of one net in one lane merge into it
                        if (a.net == b.net && in_lane(a, i, j) && in_lane(b, i, j)) continue;
                        if (a.net == b.net && a.layer == Layer::metal1 && bridged(a.net, i, j, a, b)) continue;
                        Coord space = rb_.space(a.layer);
                        if (!facing(a.bottom, a.top, b.bottom, b.top, space)) continue;
                        graph_.arc(v[i], v[j], a.right + space + b.left, a.what + " to " + b.what);
                    }

        // poly from outside a piece keeps off its diffusion
        for (int i = 0; i < columns; ++i)
            for (int j = 0; j < columns; ++j) {
                if (i == j) continue;
                for (const auto& d : active_[i]) {
                    Channel side = d.bottom < (nmos_bottom_ + pmos_top_) / 2 ? Channel::nmos : Channel::pmos;
                    const Piece* piece = piece_at(i, side);
                    if (piece && piece->first <= j && j <= piece->last) continue;
                    for (const auto& f : features_[j]) {
                        if (f.layer != Layer::poly && f.layer != Layer::cont) continue;
                        if (f.layer == Layer::cont && f.what.rfind("gate contact", 0) != 0) continue;
                        Coord space = f.layer == Layer::poly ? rb_.poly_to_active : rb_.poly_cont_to_active;
                        if (!facing(d.bottom, d.top, f.bottom, f.top, space)) continue;
                        if (i < j) graph_.arc(v[i], v[j], d.right + space + f.left, "diffusion to " + f.what);
                        else graph_.arc(v[j], v[i], f.right + space + d.left, f.what + " to diffusion");
                    }
                }
            }

        // lanes against shapes and other lanes
        for (const auto& lane : lanes_) {
            Layer layer = lane.layer == WireLayer::metal1 ? Layer::metal1 : Layer::metal2;
            Rect band = lane_band(lane);
            Coord space = rb_.space(layer);
            Coord left = reach(lane, lane.first, true);
            Coord right_reach = reach(lane, lane.last, false);
            for (int c = 0; c < columns; ++c)
                for (const auto& f : features_[c]) {
                    if (f.layer != layer || !facing(band.y0, band.y1, f.bottom, f.top, space)) continue;
                    if (c < lane.first)
                        graph_.arc(v[c], v[lane.first], f.right + space + left, f.what + " to lane " + lane.net);
                    else if (c > lane.last)
                        graph_.arc(v[lane.last], v[c], right_reach + space + f.left, "lane " + lane.net + " to " + f.what);
                    else if (f.net != lane.net && facing(band.y0, band.y1, f.bottom, f.top, 0))
                        throw LayoutError(column_text(cell_, c) + ": " + f.what + " crosses the lane of " + lane.net);
                    else if (f.net != lane.net)
                        throw LayoutError(column_text(cell_, c) + ": " + f.what + " comes too near the lane of " + lane.net);
                }
            for (const auto& other : lanes_) {
                if (&other == &lane || other.layer != lane.layer) continue;
                Rect band_other = lane_band(other);
                if (!facing(band.y0, band.y1, band_other.y0, band_other.y1, space)) continue;
                if (other.first > lane.last)
                    graph_.arc(v[lane.last], v[other.first], right_reach + space + reach(other, other.first, true),
                               "lane " + lane.net + " to lane " + other.net);
                else if (other.last >= lane.first && other.net != lane.net)
                    throw LayoutError(cell_.file + ": the lanes of " + lane.net + " and " + other.net + " overlap");
            }
        }

        // a Metal1 lane long enough for M1_d
        for (const auto& lane : lanes_) {
            if (lane.layer != WireLayer::metal1 || lane.first == lane.last) continue;
            Coord length = static_cast<Coord>(std::ceil(rb_.m1_area / rb_.lane_height()));
            Coord gap = round_up(length, 5) - reach(lane, lane.first, true) - reach(lane, lane.last, false);
            if (gap > 0) graph_.arc(v[lane.first], v[lane.last], gap, "lane " + lane.net + " at M1_d");
        }

        // half a space from each side, so that any neighbour may abut
        for (int c = 0; c < columns; ++c) {
            for (const auto& f : features_[c]) {
                Coord half = half_up(rb_.space(f.layer));
                graph_.arc(graph_.origin(), v[c], f.left + half, f.what + " to the left edge");
                graph_.arc(v[c], right, f.right + half, f.what + " to the right edge");
            }
            for (Channel side : {Channel::nmos, Channel::pmos}) {
                if (element(c, side).kind != Kind::contact) continue;
                Coord margin = half_up(rb_.active_space);

                // the row's implant and well stop short beyond the side, so pmos diffusion keeps its enclosure inside
                if (side == Channel::pmos)
                    margin = std::max({margin, rb_.implant_around_pmos - row_.pmos_implant_beyond_side,
                                       rb_.well_around_pmos - row_.nwell_beyond_side});
                Coord end = rb_.cont / 2 + rb_.cont_in_active + margin;
                graph_.arc(graph_.origin(), v[c], end, "diffusion to the left edge");
                graph_.arc(v[c], right, end, "diffusion to the right edge");
            }
        }
        for (const auto& lane : lanes_) {
            Layer layer = lane.layer == WireLayer::metal1 ? Layer::metal1 : Layer::metal2;
            Coord half = half_up(rb_.space(layer));
            graph_.arc(graph_.origin(), v[lane.first], reach(lane, lane.first, true) + half, "lane " + lane.net + " to the left edge");
            graph_.arc(v[lane.last], right, reach(lane, lane.last, false) + half, "lane " + lane.net + " to the right edge");
        }

        // each rail of a pair one Metal2 track before its complement
        const Coord pitch = rules_.row().metal2_pitch;
        std::map<std::string, int> pin_column;
        for (int c = 0; c < columns; ++c)
            if (!cell_.columns[c].pin.empty()) {
                if (pin_column.count(cell_.columns[c].pin))
                    throw LayoutError(cell_.columns[c].where.str() + ": pin " + cell_.columns[c].pin + " has two columns");
                pin_column[cell_.columns[c].pin] = c;
            }
        for (const auto& p : cell_.pins)
            if (p.use != "POWER" && p.use != "GROUND" && !pin_column.count(p.name))
                throw LayoutError(p.where.str() + ": pin " + p.name + " has no pin column");
        // every pin on a Metal2 track of its own, for the router's vias
        int previous_pin = -1;
        for (int c = 0; c < columns; ++c) {
            if (cell_.columns[c].pin.empty()) continue;
            if (previous_pin >= 0)
                graph_.arc(v[previous_pin], v[c], pitch, "pins " + cell_.columns[previous_pin].pin + " and " +
                                                             cell_.columns[c].pin + " on separate tracks");
            previous_pin = c;
        }
        for (const auto& pair : cell_.pairs) {
            int t = pin_column.at(pair.true_rail);
            int f = pin_column.at(pair.complement);
            if (f < t) throw LayoutError(pair.where.str() + ": the true rail " + pair.true_rail + " comes first");
            graph_.equal(v[t], v[f], pitch, "pair " + pair.true_rail + " " + pair.complement + " on adjacent tracks");
        }

        // pins on Metal2 tracks, settled from the left
        x_ = graph_.solve();
        for (int round = 0; round < 4 * columns + 4; ++round) {
            bool moved = false;
            for (const auto& [name, c] : pin_column) {
                Coord x = x_[v[c]] - rules_.row().metal2_offset;
                if (x % pitch == 0) continue;
                graph_.arc(graph_.origin(), v[c], round_up(x, pitch) + rules_.row().metal2_offset, "pin " + name + " on a Metal2 track");
                moved = true;
            }
            if (!moved) break;
            x_ = graph_.solve();
        }
        for (const auto& [name, c] : pin_column)
            if ((x_[v[c]] - rules_.row().metal2_offset) % pitch != 0)
                throw LayoutError(cell_.file + ": pin " + name + " could not be put on a Metal2 track");

        width_ = round_up(x_[right], rules_.row().site_width);
        widest_path_ = graph_.tight_path(x_, right);
        std::vector<Coord> x(columns);
        for (int c = 0; c < columns; ++c) x[c] = x_[v[c]];
        x_ = x;
    }

    Coord strip_gap(int left, int right, Channel side) const {
        const stick::Element& a = element(left, side);
        const stick::Element& b = element(right, side);
        bool gate_first = a.kind == Kind::gate;
        const stick::Element& gate = gate_first ? a : b;
        const stick::Element& other = gate_first ? b : a;
        Coord length = cell_.device(gate.device)->length;
        Coord half = gate_first ? length - length / 2 : length / 2;
        Coord gate_width = width_at(gate_first ? left : right, side);

        // shared diffusion without a contact steps at its own column: Gat_d from the narrow gate's poly, and Act_c
        // of source or drain left beside the wide gate
        if (other.kind != Kind::contact) {
            const Piece* piece = piece_at(left, side);
            auto at = piece->width.find(gate_first ? right : left);
            auto beyond = gate_first ? std::next(at) : std::prev(at);
            Coord far_width = beyond->second;
            if (far_width == gate_width) return half + half_up(rb_.poly_space);
            return half + std::max(half_up(rb_.poly_space), gate_width < far_width ? rb_.poly_to_active : rb_.active_extension);
        }

        // where the contact's diffusion is wider than the gate, the step keeps Gat_d from the gate's poly
        Coord clearance = rb_.cont_to_gate;
        if (width_at(gate_first ? right : left, side) > gate_width)
            clearance = std::max(clearance, rb_.poly_to_active + rb_.cont_in_active);
        return rb_.cont / 2 + clearance + half;
    }

    CellLayout draw() {
        CellLayout cell;
        cell.name = cell_.name;
        cell.width = width_;
        cell.height = row_.boundary_height;
        std::map<std::string, gtl::polygon_90_set_data<Coord>> layers;
        std::map<std::pair<Layer, std::string>, gtl::polygon_90_set_data<Coord>> by_net;
        auto box = [&](const std::string& layer, Coord x0, Coord y0, Coord x1, Coord y1) {
            layers[layer].insert(gtl::rectangle_data<Coord>(x0, y0, x1, y1));
        };
        auto shape = [&](Layer layer, const std::string& net, Coord x0, Coord y0, Coord x1, Coord y1) {
            box(layer_name(layer), x0, y0, x1, y1);
            by_net[{layer, net}].insert(gtl::rectangle_data<Coord>(x0, y0, x1, y1));
        };

        // frame, rails, taps and wells
        const Coord w = width_;
        std::string ground = *rails_.ground.begin();
        std::string power = *rails_.power.begin();
        box("prBoundary.boundary", 0, 0, w, row_.boundary_height);
        shape(Layer::metal1, ground, 0, row_.vss_rail_bottom, w, row_.vss_rail_top);
        shape(Layer::metal1, power, 0, row_.vdd_rail_bottom, w, row_.vdd_rail_top);
        box("Activ.drawing", 0, row_.substrate_tap_bottom, w, row_.substrate_tap_top);
        box("Activ.drawing", 0, row_.well_tap_bottom, w, row_.well_tap_top);
        box("pSD.drawing", -row_.tap_implant_beyond_side, row_.tap_implant_bottom, w + row_.tap_implant_beyond_side, row_.tap_implant_top);
        box("pSD.drawing", -row_.pmos_implant_beyond_side, row_.pmos_implant_bottom, w + row_.pmos_implant_beyond_side, row_.pmos_implant_top);
        box("NWell.drawing", -row_.nwell_beyond_side, row_.nwell_bottom, w + row_.nwell_beyond_side, row_.nwell_top);
        const Coord site = rules_.row().site_width;
        const Coord half_cont = rb_.cont / 2;
        Coord substrate_mid = (row_.substrate_tap_bottom + row_.substrate_tap_top) / 2;
        Coord well_mid = (row_.well_tap_bottom + row_.well_tap_top) / 2;
        for (Coord x = site / 2; x < w; x += site) {
            shape(Layer::cont, ground, x - half_cont, substrate_mid - half_cont, x + half_cont, substrate_mid + half_cont);
            shape(Layer::cont, power, x - half_cont, well_mid - half_cont, x + half_cont, well_mid + half_cont);
        }

        // diffusion and gates
        const Coord end = rb_.cont / 2 + rb_.cont_in_active;
        for (const auto& p : pieces_) {
            auto diffusion = [&](Coord x0, Coord x1, Coord width) {
                Coord bottom = p.side == Channel::nmos ? nmos_bottom_ : pmos_top_ - width;
                box("Activ.drawing", x0, bottom, x1, bottom + width);
            };
            for (auto it = p.width.begin(); it != p.width.end(); ++it) {
                auto next = std::next(it);
                if (element(it->first, p.side).kind == Kind::contact) diffusion(x_[it->first] - end, x_[it->first] + end, it->second);
                if (next == p.width.end()) continue;
                bool gate_here = element(it->first, p.side).kind == Kind::gate;
                diffusion(x_[it->first], x_[next->first], gate_here ? it->second : next->second);
            }
        }

        // column shapes
        for (std::size_t c = 0; c < features_.size(); ++c)
            for (const auto& f : features_[c])
                shape(f.layer, f.net, x_[c] - f.left, f.bottom, x_[c] + f.right, f.top);

        // lanes
        std::map<std::string, Rect> lane_rect;
        for (const auto& lane : lanes_) {
            Rect band = lane_band(lane);
            Rect r{x_[lane.first] - reach(lane, lane.first, true), band.y0, x_[lane.last] + reach(lane, lane.last, false), band.y1};
            shape(lane.layer == WireLayer::metal1 ? Layer::metal1 : Layer::metal2, lane.net, r.x0, r.y0, r.x1, r.y1);
            if (lane.part == 0) lane_rect[lane.net] = r;
        }

        for (const auto& bridge : bridges_)
            shape(Layer::metal1, bridge.net, x_[bridge.first], bridge.bottom, x_[bridge.last], bridge.top);

        shorts(by_net);
        areas(by_net);

        for (auto& [layer, set] : layers) {
            std::vector<gtl::polygon_90_data<Coord>> polygons;
            set.get(polygons);
            for (const auto& polygon : polygons) {
                Polygon out;
                out.layer = layer;
                for (auto it = polygon.begin(); it != polygon.end(); ++it) out.points.push_back({gtl::x(*it), gtl::y(*it)});
                cell.polygons.push_back(out);
            }
        }

        // pins and their labels
        for (const auto& p : cell_.pins) {
            Pin pin{p.name, p.direction, p.use, "Metal1", {}, {}};
            if (p.use == "GROUND" || p.use == "POWER") {
                bool g = p.use == "GROUND";
                Rect r{0, g ? row_.vss_rail_bottom : row_.vdd_rail_bottom, w, g ? row_.vss_rail_top : row_.vdd_rail_top};
                pin.shapes.push_back(r);
                cell.labels.push_back({"Metal1.text", p.name, {w / 2, g ? Coord{0} : row_.boundary_height}});
            } else {
                std::size_t c = 0;
                while (cell_.columns[c].pin != p.name) ++c;
                Rect r = lane_rect.at(p.name);
                if (on_metal2(p.name)) {
                    for (const auto& f : features_[c])
                        if (f.layer == Layer::metal1) r = {x_[c] - f.left, f.bottom, x_[c] + f.right, f.top};

                    // the pad lies under the net's own via, so a router reaches the pin on the net's Metal2
                    std::vector<gtl::rectangle_data<Coord>> boxes;
                    by_net.at({Layer::metal2, p.name}).get_rectangles(boxes);
                    for (const auto& b : boxes) pin.metal2_shapes.push_back({gtl::xl(b), gtl::yl(b), gtl::xh(b), gtl::yh(b)});
                }
                pin.shapes.push_back(r);
                cell.labels.push_back({"Metal1.text", p.name, {x_[c], (r.y0 + r.y1) / 2}});
            }
            for (const auto& r : pin.shapes) {
                Polygon out{"Metal1.pin", {{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}}};
                cell.polygons.push_back(out);
            }
            for (const auto& r : pin.metal2_shapes) {
                Polygon out{"Metal2.pin", {{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}}};
                cell.polygons.push_back(out);
            }
            cell.pins.push_back(pin);
        }
        return cell;
    }

    // no two nets touch on a conducting layer
    void shorts(std::map<std::pair<Layer, std::string>, gtl::polygon_90_set_data<Coord>>& by_net) const {
        using namespace gtl::operators;
        for (auto a = by_net.begin(); a != by_net.end(); ++a)
            for (auto b = std::next(a); b != by_net.end(); ++b) {
                if (a->first.second == b->first.second) continue;
                Layer la = a->first.first;
                Layer lb = b->first.first;

                // a cut joins the layers above and below it, so it must meet no other net there
                auto joins = [](Layer cut, Layer metal) {
                    return (cut == Layer::via1 && (metal == Layer::metal1 || metal == Layer::metal2)) ||
                           (cut == Layer::cont && (metal == Layer::metal1 || metal == Layer::poly));
                };
                bool conductors = la == lb && la != Layer::cont && la != Layer::via1;
                if (!conductors && !joins(la, lb) && !joins(lb, la)) continue;
                gtl::polygon_90_set_data<Coord> grown = a->second;
                if (conductors) gtl::bloat(grown, 1);
                gtl::polygon_90_set_data<Coord> touch = grown & b->second;
                if (!gtl::empty(touch))
                    throw LayoutError(cell_.file + ": nets " + a->first.second + " and " + b->first.second + " meet on " +
                                      layer_name(la) + (la == lb ? "" : std::string(" and ") + layer_name(lb)));
            }
    }

    void areas(std::map<std::pair<Layer, std::string>, gtl::polygon_90_set_data<Coord>>& by_net) const {
        for (auto& [key, set] : by_net) {
            if (key.first != Layer::metal1) continue;
            std::vector<gtl::polygon_90_with_holes_data<Coord>> polygons;
            set.get(polygons);
            for (const auto& p : polygons) {
                double area = static_cast<double>(gtl::area(p));
                if (area < rb_.m1_area)
                    throw LayoutError(cell_.file + ": a Metal1 piece of net " + key.second + " is smaller than M1_d");
            }
        }
    }

    const stick::Cell& cell_;
    const Rules& rules_;
    const RowTemplate& row_;
    Rulebook rb_;
    std::map<std::string, Net> nets_;
    Rails rails_;
    std::vector<Lane> lanes_;
    std::map<std::pair<std::string, int>, const Lane*> lane_of_;
    std::vector<Piece> pieces_;
    Coord nmos_bottom_ = 0, pmos_top_ = 0;
    std::vector<Coord> slot_y_;
    std::vector<std::vector<Feature>> features_;
    std::vector<std::vector<Feature>> active_;
    struct Bridge {
        std::string net;
        int first, last;
        Coord bottom, top;
    };
    std::vector<Bridge> bridges_;
    LaneOptions options_;
    ConstraintGraph graph_;
    std::vector<Coord> x_;
    std::vector<std::string> widest_path_;
    Coord width_ = 0;
};

}  // namespace

// lanes of both metals stacked in one slot leave more room, and the longest wires first can place some that the
// leftmost first leave over, but each can also cost width; every way is drawn and the narrowest kept
Result compact(const stick::Cell& cell, const Rules& rules, const RowTemplate& row) {
    const std::vector<LaneOptions> ways = {{false, false}, {true, false}, {false, true}, {true, true}};
    std::optional<Result> best;
    std::vector<std::string> failures;
    for (const auto& way : ways) {
        try {
            Result result = Compactor(cell, rules, row, way).run();
            if (!best || result.layout.width < best->layout.width) best = std::move(result);
        } catch (const std::runtime_error& error) {
            if (!dynamic_cast<const LayoutError*>(&error) && !dynamic_cast<const CycleError*>(&error)) throw;
            std::string name = way.longest_first ? "longest wires first" : "leftmost wires first";
            name += way.stacked ? ", lanes of both metals stacked" : ", one metal a lane";
            failures.push_back(name + ": " + error.what());
        }
    }
    if (best) return std::move(*best);
    std::string message = failures.front().substr(failures.front().find(": ") + 2);
    bool same = true;
    for (const auto& f : failures) same = same && f.substr(f.find(": ") + 2) == message;
    if (same) throw LayoutError(message);
    message.clear();
    for (const auto& f : failures) message += (message.empty() ? "" : "\n") + f;
    throw LayoutError(message);
}

}  // namespace weftpad::compact
