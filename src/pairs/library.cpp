#include "pairs/library.hpp"

#include "pairs/tokens.hpp"

namespace weftpad::pairs {

namespace {

// blocks whose header has no semicolon and that close with END and their own name
bool named_block(const std::string& keyword) {
    return keyword == "SITE" || keyword == "NONDEFAULTRULE" || keyword == "ARRAY" || keyword == "VIARULE";
}

void read_layer(Cursor& in, std::map<std::string, std::string>& types) {
    std::string name = in.next();
    std::string type;
    while (true) {
        std::string keyword = in.next_keyword();
        if (keyword == "END") {
            int where = in.line();
            if (in.next() != name) in.fail_at(where, "END of layer " + name + " names another layer");
            break;
        }
        if (keyword == "TYPE") type = in.next_keyword();
        if (keyword != ";") in.skip_statement();
    }
    if (type.empty()) in.fail("layer " + name + " has no TYPE");
    types[name] = type;
}

// the header has no semicolon, and may end with DEFAULT or GENERATED
ViaLayers read_via(Cursor& in, const std::string& name) {
    ViaLayers via{{}, in.file(), in.line()};
    while (true) {
        std::string keyword = in.next_keyword();
        if (keyword == "END") {
            int where = in.line();
            if (in.next() != name) in.fail_at(where, "END of via " + name + " names another via");
            return via;
        }
        if (keyword == "DEFAULT" || keyword == "GENERATED") continue;
        if (keyword == "LAYER") {
            via.layers.push_back(in.next());
        } else if (keyword == "LAYERS") {
            for (int i = 0; i < 3; ++i) via.layers.push_back(in.next());
        }
        if (keyword != ";") in.skip_statement();
    }
}

void read_port(Cursor& in, MacroPin& pin) {
    std::string layer;
    while (true) {
        int where = in.line();
        std::string keyword = in.next_keyword();
        if (keyword == "END") return;
        if (keyword == "LAYER") {
            layer = in.next();
            in.skip_statement();
        } else if (keyword == "RECT") {
            if (in.peek_is("MASK")) {
                in.next();
                in.integer();
            }
            if (upper(in.peek()) == "ITERATE") {
                pin.unread = "RECT ITERATE";
                in.skip_statement();
                continue;
            }
            if (layer.empty()) in.fail_at(where, "RECT of pin " + pin.name + " before any LAYER");
            MicronRect r;
            r.x0 = in.number();
            r.y0 = in.number();
            r.x1 = in.number();
            r.y1 = in.number();
            in.expect(";");
            if (r.x0 > r.x1) std::swap(r.x0, r.x1);
            if (r.y0 > r.y1) std::swap(r.y0, r.y1);
            pin.shapes.push_back({layer, r});
        } else if (keyword == "POLYGON" || keyword == "PATH" || keyword == "VIA") {
            pin.unread = keyword;
            in.skip_statement();
        } else if (keyword != ";") {
            in.skip_statement();
        }
    }
}

MacroPin read_pin(Cursor& in) {
    MacroPin pin;
    pin.line = in.line();
    pin.name = in.next();
    while (true) {
        std::string keyword = in.next_keyword();
        if (keyword == "END") {
            int where = in.line();
            if (in.next() != pin.name) in.fail_at(where, "END of pin " + pin.name + " names another pin");
            return pin;
        }
        if (keyword == "PORT") {
            read_port(in, pin);
        } else if (keyword == "DIRECTION") {
            pin.direction = in.next_keyword();
            in.skip_statement();
        } else if (keyword != ";") {
            in.skip_statement();
        }
    }
}

// OBS and DENSITY hold statements and close with a bare END
void skip_geometry(Cursor& in) {
    while (in.next_keyword() != "END") in.skip_statement();
}

Macro read_macro(Cursor& in, const std::string& file) {
    Macro macro;
    macro.file = file;
    macro.line = in.line();
    macro.name = in.next();
    bool sized = false;
    while (true) {
        int where = in.line();
        std::string keyword = in.next_keyword();
        if (keyword == "END") {
            if (in.next() != macro.name) in.fail_at(where, "END of macro " + macro.name + " names another macro");
            break;
        }
        if (keyword == "PIN") {
            MacroPin pin = read_pin(in);
            if (macro.pin(pin.name)) in.fail_at(pin.line, "pin " + pin.name + " of " + macro.name + " is defined twice");
            macro.pins.push_back(std::move(pin));
        } else if (keyword == "OBS" || keyword == "DENSITY") {
            skip_geometry(in);
        } else if (keyword == "SIZE") {
            macro.width = in.number();
            in.expect("BY");
            macro.height = in.number();
            in.expect(";");
            sized = true;
        } else if (keyword == "ORIGIN") {
            macro.origin_x = in.number();
            macro.origin_y = in.number();
            in.expect(";");
        } else if (keyword != ";") {
            in.skip_statement();
        }
    }
    if (!sized) in.fail_at(macro.line, "macro " + macro.name + " has no SIZE");
    return macro;
}

}  // namespace

const MacroPin* Macro::pin(const std::string& name) const {
    for (const auto& p : pins)
        if (p.name == name) return &p;
    return nullptr;
}

std::vector<RailPins> rail_pairs(const Macro& macro) {
    std::vector<RailPins> found;
    for (const auto& pin : macro.pins) {
        if (pin.direction != "OUTPUT") continue;
        const MacroPin* complement = macro.pin(pin.name + "_N");
        if (complement && complement->direction == "OUTPUT") found.push_back({pin.name, complement->name});
    }
    return found;
}

void Library::read(const std::filesystem::path& path) {
    const std::string file = path.string();
    Cursor in(tokenize(path), file);
    while (!in.done()) {
        int where = in.line();
        std::string keyword = in.next_keyword();
        if (keyword == "END") {
            in.expect("LIBRARY");
            return;
        }
        if (keyword == "LAYER") {
            read_layer(in, layer_types_);
        } else if (keyword == "VIA") {
            std::string name = in.next();
            if (auto earlier = vias_.find(name); earlier != vias_.end())
                in.fail_at(where, "via " + name + " is defined a second time, first at " + earlier->second.file + ":" +
                                      std::to_string(earlier->second.line));
            ViaLayers via = read_via(in, name);
            via.line = where;
            vias_[name] = via;
        } else if (keyword == "MACRO") {
            Macro macro = read_macro(in, file);
            if (auto earlier = macros_.find(macro.name); earlier != macros_.end())
                in.fail_at(where, "macro " + macro.name + " is defined a second time, first at " +
                                      earlier->second.file + ":" + std::to_string(earlier->second.line));
            macros_[macro.name] = std::move(macro);
        } else if (keyword == "UNITS" || keyword == "PROPERTYDEFINITIONS" || keyword == "SPACING") {
            in.skip_block(keyword);
        } else if (named_block(keyword)) {
            in.skip_block(in.next());
        } else if (keyword == "BEGINEXT") {
            while (upper(in.next()) != "ENDEXT") {
            }
        } else {
            in.skip_statement();
        }
    }
}

bool Library::routing_layer(const std::string& name) const {
    auto found = layer_types_.find(name);
    return found != layer_types_.end() && found->second == "ROUTING";
}

const Macro* Library::macro(const std::string& name) const {
    auto found = macros_.find(name);
    return found == macros_.end() ? nullptr : &found->second;
}

const ViaLayers* Library::via(const std::string& name) const {
    auto found = vias_.find(name);
    return found == vias_.end() ? nullptr : &found->second;
}

}  // namespace weftpad::pairs
