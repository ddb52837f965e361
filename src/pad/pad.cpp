#include "pad/pad.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>
#include <tuple>

#include "lef/lef.hpp"
#include "stick/stick.hpp"

namespace weftpad::pad {

namespace {

using stick::is_name;
using stick::split;
using stick::Token;

// the layers that a pad's LEF gives as pins; the kit's pads carry no pins on Metal1 and Metal2
const std::vector<std::string> pin_layers = {"Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"};
const std::vector<std::string> labelled_layers = {"Metal1", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"};
const std::vector<std::string> obstruction_layers = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                                     "TopMetal1", "TopMetal2"};

std::string routing(const std::string& layer) { return layer.substr(0, layer.find('.')); }

bool contains(const std::vector<std::string>& names, const std::string& name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

Coord nanometres(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw PadError(where + ": '" + text + "' is not a length in um");
    }
    if (used != text.size() || !std::isfinite(value)) throw PadError(where + ": '" + text + "' is not a length in um");
    return static_cast<Coord>(std::llround(value * 1000.0));
}

Polygon box(const std::string& layer, Coord x0, Coord y0, Coord x1, Coord y1) {
    return {layer, {{x0, y0}, {x1, y0}, {x1, y1}, {x0, y1}}};
}

// starts of as many cuts of this size and pitch as fit in [low, high], centred on the grid
std::vector<Coord> cuts_in(Coord low, Coord high, Coord size, Coord pitch, Coord grid) {
    std::vector<Coord> starts;
    if (high - low < size) return starts;
    const Coord count = (high - low - size) / pitch + 1;
    Coord start = low + (high - low - ((count - 1) * pitch + size)) / 2;
    start += (grid - start % grid) % grid;
    if (start + (count - 1) * pitch + size > high) start -= grid;
    for (Coord i = 0; i < count; ++i)
        if (start + i * pitch >= low) starts.push_back(start + i * pitch);
    return starts;
}

std::string use_of(const std::string& net) {
    std::string lower;
    for (char c : net) lower.push_back(static_cast<char>(std::tolower(static_cast<unsigned char>(c))));
    return lower.size() >= 2 && lower.compare(lower.size() - 2, 2, "ss") == 0 ? "GROUND" : "POWER";
}

Rect bounds(const Polygon& polygon) {
    Rect r{polygon.points.front().x, polygon.points.front().y, polygon.points.front().x, polygon.points.front().y};
    for (const Point& p : polygon.points) {
        r.x0 = std::min(r.x0, p.x);
        r.y0 = std::min(r.y0, p.y);
        r.x1 = std::max(r.x1, p.x);
        r.y1 = std::max(r.y1, p.y);
    }
    return r;
}

std::string rect_text(const Rect& r) {
    return "RECT " + lef::microns(r.x0) + " " + lef::microns(r.y0) + " " + lef::microns(r.x1) + " " +
           lef::microns(r.y1) + " ;";
}

}  // namespace

Template Template::read(const std::filesystem::path& path) {
    std::ifstream in(path);
    if (!in) throw PadError(path.string() + ": cannot open the pad template");
    Template pad;
    bool has_site = false;
    bool has_margin = false;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = path.string() + ":" + std::to_string(number);
        auto tokens = split(line);
        if (tokens.empty()) continue;
        const std::string& key = tokens[0].text;
        if (key == "site" && tokens.size() == 4) {
            pad.site = tokens[1].text;
            pad.site_width = nanometres(tokens[2].text, where);
            pad.height = nanometres(tokens[3].text, where);
            has_site = true;
        } else if (key == "contact_margin" && tokens.size() == 2) {
            pad.contact_margin = nanometres(tokens[1].text, where);
            has_margin = true;
        } else if (key == "band" && tokens.size() == 7) {
            Band band{tokens[1].text,
                      nanometres(tokens[2].text, where),
                      nanometres(tokens[3].text, where),
                      nanometres(tokens[4].text, where),
                      nanometres(tokens[5].text, where),
                      tokens[6].text};
            if (band.top <= band.bottom) throw PadError(where + ": the band is empty");
            pad.bands.push_back(band);
        } else {
            throw PadError(where + ": expected 'site NAME WIDTH HEIGHT', 'contact_margin UM' or "
                                   "'band LAYER BOTTOM TOP LEFT RIGHT NET'");
        }
    }
    if (!has_site) throw PadError(path.string() + ": no site line");
    if (!has_margin) throw PadError(path.string() + ": no contact_margin line");
    if (pad.site_width <= 0 || pad.height <= 0) throw PadError(path.string() + ": the site has no area");
    if (pad.bands.empty()) throw PadError(path.string() + ": no bands");
    return pad;
}

Description Description::parse(const std::filesystem::path& path) {
    std::ifstream in(path);
    if (!in) throw PadError(path.string() + ": cannot open the pad description");
    return parse(in, path.string());
}

Description Description::parse(std::istream& in, const std::string& file) {
    Description d;
    d.file = file;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto tokens = split(line);
        if (tokens.empty()) continue;
        auto where = [&](const Token& t) {
            return file + ":" + std::to_string(number) + ":" + std::to_string(t.column);
        };
        const Token& key = tokens[0];
        auto need = [&](std::size_t count, const char* form) {
            if (tokens.size() != count) throw PadError(where(key) + ": expected '" + form + "'");
        };
        for (std::size_t i = 1; i < tokens.size(); ++i)
            if (!is_name(tokens[i].text) && !(key.text == "sites" && i == 1))
                throw PadError(where(tokens[i]) + ": '" + tokens[i].text + "' is not a name");

        if (key.text == "cell") {
            need(2, "cell NAME");
            if (!d.name.empty()) throw PadError(where(key) + ": a second cell line");
            d.name = tokens[1].text;
        } else if (key.text == "sites") {
            need(2, "sites COUNT");
            const std::string& text = tokens[1].text;
            if (text.empty() || text.size() > 4 ||
                !std::all_of(text.begin(), text.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }) ||
                std::stoi(text) == 0)
                throw PadError(where(tokens[1]) + ": '" + text + "' is not a whole number of sites");
            if (d.sites != 0) throw PadError(where(key) + ": a second sites line");
            d.sites = std::stoi(text);
        } else if (key.text == "class") {
            need(2, "class SPACER|POWER|...");
            if (!d.lef_class.empty()) throw PadError(where(key) + ": a second class line");
            d.lef_class = tokens[1].text;
        } else if (key.text == "cut") {
            if (tokens.size() < 3) throw PadError(where(key) + ": expected 'cut NET LAYER...'");
            auto& layers = d.cuts[tokens[1].text];
            for (std::size_t i = 2; i < tokens.size(); ++i)
                if (!layers.insert(tokens[i].text).second)
                    throw PadError(where(tokens[i]) + ": " + tokens[i].text + " is cut twice");
        } else if (key.text == "rename") {
            need(3, "rename NET NAME");
            if (!d.renames.emplace(tokens[1].text, tokens[2].text).second)
                throw PadError(where(tokens[1]) + ": " + tokens[1].text + " is renamed twice");
        } else {
            throw PadError(where(key) + ": unknown statement '" + key.text + "'");
        }
    }
    if (d.name.empty()) throw PadError(file + ": no cell line");
    if (d.sites == 0) throw PadError(file + ": no sites line");
    for (const auto& [net, layers] : d.cuts)
        if (d.renames.count(net)) throw PadError(file + ": " + net + " is both cut and renamed");
    return d;
}

std::string net_of(const Band& band, const Description& description) {
    auto renamed = description.renames.find(band.net);
    return renamed == description.renames.end() ? band.net : renamed->second;
}

bool is_cut(const Band& band, const Description& description) {
    auto cut = description.cuts.find(band.net);
    return cut != description.cuts.end() && cut->second.count(routing(band.layer));
}

CellLayout draw(const Description& description, const Template& pad, const Rules& rules) {
    CellLayout cell;
    cell.name = description.name;
    cell.width = pad.site_width * description.sites;
    cell.height = pad.height;
    const std::string context = description.file + ": cell " + description.name;

    // every named layer must be one that a band lies on
    for (const auto& [net, layers] : description.cuts) {
        for (const std::string& layer : layers) {
            bool found = false;
            for (const Band& band : pad.bands) found = found || (band.net == net && routing(band.layer) == layer);
            if (!found) throw PadError(context + ": no band of " + net + " lies on " + layer);
        }
    }
    for (const auto& [net, name] : description.renames) {
        bool found = false;
        for (const Band& band : pad.bands) found = found || band.net == net;
        if (!found) throw PadError(context + ": no band carries " + net);
    }

    // bands
    std::vector<const Band*> drawn;
    for (const Band& band : pad.bands) {
        if (is_cut(band, description)) continue;
        rules.layer(band.layer);
        const Coord x0 = -band.left;
        const Coord x1 = cell.width + band.right;
        if (x1 <= x0) throw PadError(context + ": the band of " + band.layer + " has no width in this cell");
        cell.polygons.push_back(box(band.layer, x0, band.bottom, x1, band.top));
        drawn.push_back(&band);
    }

    // contacts where a Metal1 band lies on a diffusion band
    const Coord size = rules.length("Cnt_a");
    const Coord pitch = size + std::max(rules.length("Cnt_b"), rules.length("Cnt_b1"));
    const Coord diffusion_enclosure = rules.length("Cnt_c");
    const Coord metal_enclosure = rules.length("M1_c1");
    const Coord grid = rules.length("grid");
    const Coord margin = std::max(pad.contact_margin, rules.length("Cnt_b"));
    for (const Band* diffusion : drawn) {
        if (diffusion->layer != "Activ.drawing") continue;
        for (const Band* metal : drawn) {
            if (metal->layer != "Metal1.drawing" || metal->top <= diffusion->bottom || metal->bottom >= diffusion->top)
                continue;
            // a strip no taller than a contact encloses it only at its far ends
            const Coord end = metal->top - metal->bottom >= size + 2 * metal_enclosure ? metal_enclosure : 0;
            const Coord y0 = std::max(diffusion->bottom + diffusion_enclosure, metal->bottom + end);
            const Coord y1 = std::min(diffusion->top - diffusion_enclosure, metal->top - end);
            const Coord x0 = std::max({margin, -diffusion->left + diffusion_enclosure, -metal->left + metal_enclosure});
            const Coord x1 = std::min({cell.width - margin, cell.width + diffusion->right - diffusion_enclosure,
                                       cell.width + metal->right - metal_enclosure});
            for (Coord y : cuts_in(y0, y1, size, pitch, grid))
                for (Coord x : cuts_in(x0, x1, size, pitch, grid))
                    cell.polygons.push_back(box("Cont.drawing", x, y, x + size, y + size));
        }
    }

    cell.polygons.push_back(box("prBoundary.boundary", 0, 0, cell.width, cell.height));

    // pins and labels of the supplies
    for (const Band* band : drawn) {
        const std::string layer = routing(band->layer);
        const std::string net = net_of(*band, description);
        if (net == "-" || !contains(labelled_layers, layer)) continue;
        const Rect inside{std::max<Coord>(0, -band->left), band->bottom,
                          std::min(cell.width, cell.width + band->right), band->top};
        cell.polygons.push_back(box(layer + ".pin", inside.x0, inside.y0, inside.x1, inside.y1));
        cell.labels.push_back({layer + ".text", net, {(inside.x0 + inside.x1) / 2, (inside.y0 + inside.y1) / 2}});
        if (contains(pin_layers, layer)) cell.pins.push_back({net, "INOUT", use_of(net), layer, {inside}, {}});
    }
    return cell;
}

void write_lef(const CellLayout& cell, const Description& description, const Template& pad, std::ostream& out) {
    const std::string context = description.file + ": cell " + cell.name;
    if (description.lef_class.empty()) throw PadError(context + " has no class, which its LEF needs");

    // pins by name, in the order of the kit's schematics
    std::map<std::string, std::vector<const Pin*>> ports;
    for (const Pin& pin : cell.pins) ports[pin.name].push_back(&pin);

    std::ostringstream text;
    text << "VERSION 5.8 ;\n"
         << "BUSBITCHARS \"[]\" ;\n"
         << "DIVIDERCHAR \"/\" ;\n"
         << "\n"
         << "MACRO " << cell.name << "\n"
         << "  CLASS PAD " << description.lef_class << " ;\n"
         << "  ORIGIN 0 0 ;\n"
         << "  FOREIGN " << cell.name << " 0 0 ;\n"
         << "  SIZE " << lef::microns(cell.width) << " BY " << lef::microns(cell.height) << " ;\n"
         << "  SYMMETRY X Y R90 ;\n"
         << "  SITE " << pad.site << " ;\n";
    for (const auto& [name, pins] : ports) {
        text << "  PIN " << name << "\n"
             << "    DIRECTION INOUT ;\n"
             << "    USE " << pins.front()->use << " ;\n";
        for (const Pin* pin : pins)
            for (const Rect& r : pin->shapes)
                text << "    PORT\n"
                     << "      LAYER " << pin->layer << " ;\n"
                     << "        " << rect_text(r) << "\n"
                     << "    END\n";
        text << "  END " << name << "\n";
    }

    // metal that is no pin, clipped to the cell
    std::vector<std::pair<std::string, Rect>> obstructions;
    for (const Polygon& polygon : cell.polygons) {
        const std::string layer = routing(polygon.layer);
        if (polygon.layer != layer + ".drawing" || !contains(obstruction_layers, layer)) continue;
        Rect r = bounds(polygon);
        r.x0 = std::max<Coord>(r.x0, 0);
        r.x1 = std::min(r.x1, cell.width);
        bool pin = false;
        for (const Pin& p : cell.pins)
            for (const Rect& s : p.shapes)
                pin = pin || (p.layer == layer && s.x0 == r.x0 && s.y0 == r.y0 && s.x1 == r.x1 && s.y1 == r.y1);
        if (!pin) obstructions.push_back({layer, r});
    }
    std::stable_sort(obstructions.begin(), obstructions.end(), [](const auto& a, const auto& b) {
        auto rank = [](const std::string& layer) {
            return std::find(obstruction_layers.begin(), obstruction_layers.end(), layer) - obstruction_layers.begin();
        };
        return std::make_tuple(rank(a.first), a.second.y0, a.second.x0) <
               std::make_tuple(rank(b.first), b.second.y0, b.second.x0);
    });
    if (!obstructions.empty()) {
        text << "  OBS\n";
        std::string layer;
        for (const auto& [name, r] : obstructions) {
            if (name != layer) text << "    LAYER " << name << " ;\n";
            layer = name;
            text << "      " << rect_text(r) << "\n";
        }
        text << "  END\n";
    }
    text << "END " << cell.name << "\n"
         << "\n"
         << "END LIBRARY\n";
    out << text.str();
    if (!out) throw PadError(context + ": cannot write the LEF");
}

void write_lef(const CellLayout& cell, const Description& description, const Template& pad,
               const std::filesystem::path& path, const std::string& comment) {
    std::ostringstream buffer;
    write_lef(cell, description, pad, buffer);
    std::ofstream file(path, std::ios::trunc);
    if (!file) throw PadError("cannot open " + path.string() + " for writing");
    file << "# " << comment << "\n" << buffer.str();
    file.close();
    if (!file) throw PadError("cannot write " + path.string());
}

}  // namespace weftpad::pad
