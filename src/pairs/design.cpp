#include "pairs/design.hpp"

#include <algorithm>
#include <set>

#include "pairs/tokens.hpp"

namespace weftpad::pairs {

namespace {

// sections that hold nothing the measurement needs, each closed by END and its own name
const std::set<std::string> skipped_sections = {
    "PROPERTYDEFINITIONS", "NONDEFAULTRULES", "REGIONS", "PINPROPERTIES", "BLOCKAGES", "SLOTS",
    "FILLS",               "SPECIALNETS",     "SCANCHAINS", "GROUPS",     "STYLES",
};

const std::set<std::string> skipped_statements = {
    "VERSION", "NAMESCASESENSITIVE", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN",           "TECHNOLOGY",
    "HISTORY", "ROW",                "TRACKS",      "GCELLGRID",   "COMPONENTMASKSHIFT",
};

class Reader {
public:
    Reader(const std::filesystem::path& file, const Library& library)
        : in_(tokenize(file), file.string()), library_(library) {
        design_.file = file.string();
    }

    Design read() {
        bool ended = false;
        while (!in_.done()) {
            int where = in_.line();
            std::string keyword = in_.next();
            if (keyword == "END") {
                in_.expect("DESIGN");
                ended = true;
                break;
            }
            if (keyword == "DESIGN") {
                design_.name = in_.next();
                in_.expect(";");
            } else if (keyword == "UNITS") {
                units();
            } else if (keyword == "DIEAREA") {
                while (!in_.peek_is(";")) design_.die.push_back(point(design_.die.empty() ? nullptr : &design_.die.back()));
                in_.next();
                if (design_.die.size() < 2) in_.fail_at(where, "DIEAREA needs two corners or a polygon");
            } else if (keyword == "VIAS") {
                section(keyword, where, [this] { via(); });
            } else if (keyword == "COMPONENTS") {
                section(keyword, where, [this] { component(); });
            } else if (keyword == "PINS") {
                section(keyword, where, [this] { pin(); });
            } else if (keyword == "NETS") {
                if (design_.units == 0) in_.fail_at(where, "NETS comes before UNITS");
                section(keyword, where, [this] { net(); });
            } else if (skipped_sections.count(keyword)) {
                in_.skip_block(keyword);
            } else if (keyword == "BEGINEXT") {
                while (in_.next() != "ENDEXT") {
                }
            } else if (skipped_statements.count(keyword)) {
                in_.skip_statement();
            } else {
                in_.fail_at(where, "unknown statement '" + keyword + "'");
            }
        }
        if (!ended) in_.fail("the file ends without END DESIGN");
        if (design_.units == 0) throw ReadError(design_.file + ": no UNITS DISTANCE MICRONS statement");
        return std::move(design_);
    }

private:
    void units() {
        in_.expect("DISTANCE");
        in_.expect("MICRONS");
        int where = in_.line();
        design_.units = in_.integer();
        if (design_.units <= 0) in_.fail_at(where, "DEF units must be a positive number");
        in_.expect(";");
    }

    // "( x y )", where * repeats the coordinate of the point before and a third number, the extension, is ignored
    Spot point(const Spot* before) {
        in_.expect("(");
        Spot p;
        for (long long* coordinate : {&p.x, &p.y}) {
            if (in_.peek_is("*")) {
                if (!before) in_.fail("* with no point before it");
                in_.next();
                *coordinate = coordinate == &p.x ? before->x : before->y;
            } else {
                *coordinate = in_.integer();
            }
        }
        if (!in_.peek_is(")")) in_.integer();
        in_.expect(")");
        return p;
    }

    template <typename Item>
    void section(const std::string& name, int where, Item item) {
        long long declared = in_.integer();
        in_.expect(";");
        long long found = 0;
        while (true) {
            if (in_.peek_is("END")) {
                int end = in_.line();
                in_.next();
                in_.expect(name);
                if (found != declared)
                    in_.fail_at(end, name + " declares " + std::to_string(declared) + " items at line " +
                                         std::to_string(where) + " but holds " + std::to_string(found));
                return;
            }
            if (!in_.peek_is("-")) in_.fail("expected '-' or END " + name + " but found '" + in_.peek() + "'");
            in_.next();
            item();
            ++found;
        }
    }

    // only the layers of a DEF via are needed, from its RECT and POLYGON shapes or its LAYERS
    void via() {
        ViaLayers via;
        via.file = design_.file;
        via.line = in_.line();
        std::string name = in_.next();
        if (design_.vias.count(name)) in_.fail_at(via.line, "via " + name + " is defined twice");
        if (const ViaLayers* lef = library_.via(name))
            in_.fail_at(via.line, "via " + name + " is also defined at " + lef->file + ":" + std::to_string(lef->line));
        while (true) {
            std::string word = in_.next();
            if (word == ";") break;
            if (word != "+") in_.fail("expected + or ; in via " + name + " but found '" + word + "'");
            std::string keyword = in_.next();
            if (keyword == "RECT" || keyword == "POLYGON") {
                via.layers.push_back(in_.next());
            } else if (keyword == "LAYERS") {
                for (int i = 0; i < 3; ++i) via.layers.push_back(in_.next());
            }
            in_.skip_option();
        }
        design_.vias[name] = via;
    }

    void component() {
        Component c;
        c.line = in_.line();
        c.name = in_.next();
        std::string macro = in_.next();
        c.macro = library_.macro(macro);
        if (!c.macro) in_.fail_at(c.line, "component " + c.name + " uses the unknown macro " + macro);
        if (design_.component_index.count(c.name)) in_.fail_at(c.line, "component " + c.name + " is defined twice");
        while (true) {
            std::string word = in_.next();
            if (word == ";") break;
            if (word != "+") in_.fail("expected + or ; in component " + c.name + " but found '" + word + "'");
            std::string keyword = in_.next();
            if (keyword == "PLACED" || keyword == "FIXED" || keyword == "COVER") {
                c.at = point(nullptr);
                int where = in_.line();
                std::string orientation = in_.next();
                auto known = orientation_named(orientation);
                if (!known) in_.fail_at(where, "unknown orientation '" + orientation + "'");
                c.orientation = *known;
                c.placed = true;
            } else if (keyword != "UNPLACED") {
                in_.skip_option();
            }
        }
        design_.component_index[c.name] = design_.components.size();
        design_.components.push_back(c);
    }

    void pin() {
        int where = in_.line();
        std::string name = in_.next();
        if (std::find(design_.pins.begin(), design_.pins.end(), name) != design_.pins.end())
            in_.fail_at(where, "pin " + name + " is defined twice");
        while (true) {
            std::string word = in_.next();
            if (word == ";") break;
            if (word != "+") in_.fail("expected + or ; in pin " + name + " but found '" + word + "'");
            in_.next();
            in_.skip_option();
        }
        design_.pins.push_back(name);
    }

    void net() {
        Net n;
        n.line = in_.line();
        n.name = in_.next();
        if (design_.net_index.count(n.name)) in_.fail_at(n.line, "net " + n.name + " is defined twice");
        while (in_.peek_is("(")) n.connections.push_back(connection());
        while (true) {
            std::string word = in_.next();
            if (word == ";") break;
            if (word != "+") in_.fail("expected + or ; in net " + n.name + " but found '" + word + "'");
            int where = in_.line();
            std::string keyword = in_.next();
            if (keyword == "ROUTED" || keyword == "FIXED" || keyword == "COVER" || keyword == "NOSHIELD") {
                n.routed = true;
                wiring(n);
            } else if (keyword == "SUBNET" || keyword == "VPIN") {
                in_.fail_at(where, "net " + n.name + " has a " + keyword + ", which weftpad pairs does not read");
            } else {
                in_.skip_option();
            }
        }
        design_.net_index[n.name] = design_.nets.size();
        design_.nets.push_back(std::move(n));
    }

    Connection connection() {
        in_.expect("(");
        Connection c;
        c.line = in_.line();
        std::string component = in_.next();
        c.pin = in_.next();
        if (in_.peek_is("+")) {
            in_.next();
            in_.expect("SYNTHESIZED");
        }
        in_.expect(")");
        if (component == "PIN") {
            if (std::find(design_.pins.begin(), design_.pins.end(), c.pin) == design_.pins.end())
                in_.fail_at(c.line, "unknown pin " + c.pin + " of the design");
            return c;
        }
        if (component == "*") {
            c.component = component;
            return c;
        }
        const Component* found = design_.component(component);
        if (!found) in_.fail_at(c.line, "unknown component " + component);
        if (!found->macro->pin(c.pin))
            in_.fail_at(c.line, "unknown pin " + c.pin + " of " + component + ", macro " + found->macro->name);
        c.component = component;
        return c;
    }

    std::string layer() {
        int where = in_.line();
        std::string name = in_.next();
        if (!library_.routing_layer(name)) in_.fail_at(where, "'" + name + "' is not a routing layer of the LEF");
        while (in_.peek_is("TAPER") || in_.peek_is("TAPERRULE") || in_.peek_is("STYLE")) {
            if (in_.next() != "TAPER") in_.next();
        }
        return name;
    }

    // one layer's run of points and vias, then NEW runs, up to the next + or ;
    void wiring(Net& n) {
        std::string current = layer();
        const Spot* last = nullptr;
        Spot at;
        while (true) {
            const std::string& word = in_.peek();
            if (word == "+" || word == ";") return;
            int where = in_.line();
            if (word == "NEW") {
                in_.next();
                current = layer();
                last = nullptr;
            } else if (word == "(") {
                Spot p = point(last);
                if (last) n.segments.push_back({current, at, p});
                at = p;
                last = &at;
            } else if (word == "VIRTUAL") {
                in_.next();
                at = point(last);
                last = &at;
            } else if (word == "RECT") {
                in_.next();
                in_.expect("(");
                for (int i = 0; i < 4; ++i) in_.integer();
                in_.expect(")");
            } else if (word == "MASK") {
                in_.next();
                in_.next();
            } else {
                std::string name = in_.next();
                if (!last) in_.fail_at(where, "via " + name + " has no point to stand on");
                ViaDrop drop = via_drop(name, current, where);
                drop.at = at;
                n.vias.push_back(drop);
                current = drop.to_layer;
                if (!in_.done() && orientation_named(in_.peek())) in_.next();
            }
        }
    }

    ViaDrop via_drop(const std::string& name, const std::string& from, int where) {
        const ViaLayers* layers = library_.via(name);
        if (auto defined = design_.vias.find(name); defined != design_.vias.end()) layers = &defined->second;
        if (!layers) in_.fail_at(where, "unknown via " + name);
        std::vector<std::string> routing;
        for (const auto& l : layers->layers)
            if (library_.routing_layer(l) && std::find(routing.begin(), routing.end(), l) == routing.end())
                routing.push_back(l);
        if (routing.size() != 2)
            in_.fail_at(where, "via " + name + " does not join exactly two routing layers");
        if (from != routing[0] && from != routing[1])
            in_.fail_at(where, "via " + name + " does not reach the wire's layer " + from);
        return {name, from, from == routing[0] ? routing[1] : routing[0], {}, where};
    }

    Cursor in_;
    const Library& library_;
    Design design_;
};

}  // namespace

std::optional<Orientation> orientation_named(const std::string& text) {
    static const std::map<std::string, Orientation> names = {
        {"N", Orientation::N},   {"S", Orientation::S},   {"E", Orientation::E},   {"W", Orientation::W},
        {"FN", Orientation::FN}, {"FS", Orientation::FS}, {"FE", Orientation::FE}, {"FW", Orientation::FW},
    };
    auto found = names.find(text);
    if (found == names.end()) return std::nullopt;
    return found->second;
}

const Component* Design::component(const std::string& name) const {
    auto found = component_index.find(name);
    return found == component_index.end() ? nullptr : &components[found->second];
}

Design read_design(const std::filesystem::path& file, const Library& library) { return Reader(file, library).read(); }

}  // namespace weftpad::pairs
