#include "char/liberty.hpp"

#include <cctype>
#include <cmath>
#include <iomanip>
#include <locale>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace weftpad::characterise {

namespace {

[[noreturn]] void fail(const std::string& what) { throw std::runtime_error("liberty: " + what); }

bool is_identifier(const std::string& s) {
    if (s.empty() || std::isdigit(static_cast<unsigned char>(s[0]))) return false;
    for (char c : s)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
    return true;
}

// six significant digits, whatever the global locale, and no negative zero
std::string number(double value) {
    std::ostringstream text;
    text.imbue(std::locale::classic());
    text << std::setprecision(6) << (value == 0 ? 0.0 : value);
    return text.str();
}

std::string number_list(const std::vector<double>& values) {
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + number(values[i]);
    return text;
}

enum class Kind { delay, constraint, power };

struct Shape {
    Kind kind;
    std::size_t rows, columns;
    bool operator<(const Shape& other) const {
        return std::tie(kind, rows, columns) < std::tie(other.kind, other.rows, other.columns);
    }
};

std::string template_name(const Shape& shape) {
    static const char* const prefixes[] = {"delay_template_", "constraint_template_", "power_template_"};
    return prefixes[static_cast<int>(shape.kind)] + std::to_string(shape.rows) + "x" + std::to_string(shape.columns);
}

void check_index(const std::vector<double>& index, const std::string& context, const std::string& which) {
    if (index.empty()) fail(context + ": " + which + " is empty");
    for (std::size_t i = 0; i < index.size(); ++i) {
        if (!std::isfinite(index[i])) fail(context + ": " + which + " holds " + number(index[i]));
        if (i > 0 && index[i] <= index[i - 1])
            fail(context + ": " + which + " does not rise at point " + std::to_string(i));
    }
}

void check_table(const Table& table, const std::string& context) {
    check_index(table.index_1, context, "index_1");
    check_index(table.index_2, context, "index_2");
    if (table.values.size() != table.index_1.size())
        fail(context + ": " + std::to_string(table.values.size()) + " rows for " +
             std::to_string(table.index_1.size()) + " points of index_1");
    for (std::size_t i = 0; i < table.values.size(); ++i) {
        const auto& row = table.values[i];
        if (row.size() != table.index_2.size())
            fail(context + ": row " + std::to_string(i) + " holds " + std::to_string(row.size()) + " values for " +
                 std::to_string(table.index_2.size()) + " points of index_2");
        for (std::size_t j = 0; j < row.size(); ++j)
            if (!std::isfinite(row[j]))
                fail(context + ": value " + std::to_string(i) + "," + std::to_string(j) + " is " + number(row[j]));
    }
}

bool is_delay(ArcType type) { return type == ArcType::combinational || type == ArcType::combinational_rise; }

std::string type_name(ArcType type) {
    switch (type) {
    case ArcType::combinational: return "combinational";
    case ArcType::combinational_rise: return "combinational_rise";
    case ArcType::setup_rising: return "setup_rising";
    case ArcType::hold_falling: return "hold_falling";
    }
    return {};
}

// every table with its group name, in the order they are written
std::vector<std::pair<std::string, const Table*>> tables_of(const TimingArc& arc) {
    std::vector<std::pair<std::string, const Table*>> tables;
    const std::pair<const char*, const std::optional<Table>*> groups[] = {
        {"cell_rise", &arc.cell_rise},
        {"rise_transition", &arc.rise_transition},
        {"cell_fall", &arc.cell_fall},
        {"fall_transition", &arc.fall_transition},
        {"rise_constraint", &arc.rise_constraint},
        {"fall_constraint", &arc.fall_constraint},
    };
    for (const auto& [group, table] : groups)
        if (table->has_value()) tables.emplace_back(group, &**table);
    return tables;
}

Shape shape_of(const Table& table, Kind kind) { return {kind, table.index_1.size(), table.index_2.size()}; }

void check_arc(const TimingArc& arc, const Pin& pin, const std::set<std::string>& inputs, const std::string& context) {
    if (!inputs.count(arc.related_pin) || arc.related_pin == pin.name)
        fail(context + ": related pin '" + arc.related_pin + "' is no other input of the cell");
    if (is_delay(arc.type)) {
        if (!pin.output) fail(context + ": " + type_name(arc.type) + " arc on an input pin");
        if (!arc.cell_rise && !arc.cell_fall) fail(context + ": delay arc with neither cell_rise nor cell_fall");
        // OpenSTA warns of a delay table without its slew table
        if (arc.cell_rise.has_value() != arc.rise_transition.has_value())
            fail(context + ": cell_rise and rise_transition come only as a pair");
        if (arc.cell_fall.has_value() != arc.fall_transition.has_value())
            fail(context + ": cell_fall and fall_transition come only as a pair");
        if (arc.rise_constraint || arc.fall_constraint) fail(context + ": delay arc with a constraint table");
        if (arc.type == ArcType::combinational_rise && (arc.cell_fall || arc.fall_transition))
            fail(context + ": combinational_rise arc with a falling table");
    } else {
        if (pin.output) fail(context + ": " + type_name(arc.type) + " arc on an output pin");
        if (!arc.rise_constraint && !arc.fall_constraint)
            fail(context + ": constraint arc with neither rise_constraint nor fall_constraint");
        if (arc.cell_rise || arc.rise_transition || arc.cell_fall || arc.fall_transition)
            fail(context + ": constraint arc with a delay table");
    }
    for (const auto& [group, table] : tables_of(arc)) check_table(*table, context + ": " + group);
}

std::set<Shape> checked_shapes(const LibraryView& library) {
    if (!is_identifier(library.name)) fail("library name '" + library.name + "' is no identifier");
    std::set<Shape> shapes;
    std::set<std::string> cell_names;
    for (const CellView& cell : library.cells) {
        if (!is_identifier(cell.name)) fail("cell name '" + cell.name + "' is no identifier");
        if (!cell_names.insert(cell.name).second) fail("cell " + cell.name + " twice");
        const std::string context = "cell " + cell.name;
        if (!std::isfinite(cell.area) || cell.area <= 0) fail(context + ": area " + number(cell.area));
        if (cell.leakage.empty()) fail(context + " has no leakage state");
        for (const Leakage& state : cell.leakage) {
            if (state.when.empty() || state.when.find('"') != std::string::npos)
                fail(context + ": leakage state when '" + state.when + "'");
            if (!std::isfinite(state.value)) fail(context + ": leakage " + number(state.value) + " when " + state.when);
        }

        std::set<std::string> pin_names, inputs;
        for (const Pin& pin : cell.pins) {
            if (!is_identifier(pin.name)) fail(context + ": pin name '" + pin.name + "' is no identifier");
            if (!pin_names.insert(pin.name).second) fail(context + ": pin " + pin.name + " twice");
            if (!pin.output) inputs.insert(pin.name);
        }

        for (const Pin& pin : cell.pins) {
            const std::string pin_context = context + " pin " + pin.name;
            if (pin.output) {
                if (pin.function.empty()) fail(pin_context + " has no function");
                if (pin.function.find('"') != std::string::npos) fail(pin_context + ": function holds a quote");
                if (!std::isfinite(pin.max_capacitance) || pin.max_capacitance <= 0)
                    fail(pin_context + ": max_capacitance " + number(pin.max_capacitance));
            } else {
                if (!std::isfinite(pin.capacitance) || pin.capacitance < 0)
                    fail(pin_context + ": capacitance " + number(pin.capacitance));
                if (!pin.power.empty()) fail(pin_context + ": internal power on an input pin");
            }
            for (const TimingArc& arc : pin.timing) {
                const std::string arc_context = pin_context + " arc from " + arc.related_pin;
                check_arc(arc, pin, inputs, arc_context);
                const Kind kind = is_delay(arc.type) ? Kind::delay : Kind::constraint;
                for (const auto& table : tables_of(arc)) shapes.insert(shape_of(*table.second, kind));
            }
            for (const PowerArc& arc : pin.power) {
                const std::string arc_context = pin_context + " power from " + arc.related_pin;
                if (!inputs.count(arc.related_pin))
                    fail(arc_context + ": related pin '" + arc.related_pin + "' is no input of the cell");
                check_table(arc.rise, arc_context + ": rise_power");
                check_table(arc.fall, arc_context + ": fall_power");
                shapes.insert(shape_of(arc.rise, Kind::power));
                shapes.insert(shape_of(arc.fall, Kind::power));
            }
        }
    }
    return shapes;
}

void write_table(std::ostream& out, const std::string& group, const Table& table, Kind kind) {
    out << "        " << group << " (" << template_name(shape_of(table, kind)) << ") {\n"
        << "          index_1 (\"" << number_list(table.index_1) << "\");\n"
        << "          index_2 (\"" << number_list(table.index_2) << "\");\n"
        << "          values ( \\\n";
    for (std::size_t i = 0; i < table.values.size(); ++i)
        out << "            \"" << number_list(table.values[i]) << "\"" << (i + 1 < table.values.size() ? "," : "")
            << " \\\n";
    out << "          );\n"
        << "        }\n";
}

void write_header(const LibraryView& library, std::ostream& out) {
    const Corner& corner = library.corner;
    out << "/* generated by " << library.generated_by << "; do not edit */\n"
        << "library (" << library.name << ") {\n"
        << "  delay_model : table_lookup;\n"
        << "  capacitive_load_unit (1,pf);\n"
        << "  current_unit : \"1uA\";\n"
        << "  leakage_power_unit : \"1pW\";\n"
        << "  pulling_resistance_unit : \"1kohm\";\n"
        << "  time_unit : \"1ns\";\n"
        << "  voltage_unit : \"1V\";\n"
        << "  input_threshold_pct_fall : 50;\n"
        << "  input_threshold_pct_rise : 50;\n"
        << "  output_threshold_pct_fall : 50;\n"
        << "  output_threshold_pct_rise : 50;\n"
        << "  slew_derate_from_library : 1;\n"
        << "  slew_lower_threshold_pct_fall : 20;\n"
        << "  slew_lower_threshold_pct_rise : 20;\n"
        << "  slew_upper_threshold_pct_fall : 80;\n"
        << "  slew_upper_threshold_pct_rise : 80;\n"
        << "  nom_process : 1;\n"
        << "  nom_temperature : " << number(corner.temperature) << ";\n"
        << "  nom_voltage : " << number(corner.vdd) << ";\n"
        << "  operating_conditions (" << library.name << ") {\n"
        << "    process : 1;\n"
        << "    temperature : " << number(corner.temperature) << ";\n"
        << "    voltage : " << number(corner.vdd) << ";\n"
        << "  }\n"
        << "  default_operating_conditions : " << library.name << ";\n";
}

void write_templates(const std::set<Shape>& shapes, std::ostream& out) {
    for (const Shape& shape : shapes) {
        const bool power = shape.kind == Kind::power;
        out << "  " << (power ? "power_lut_template" : "lu_table_template") << " (" << template_name(shape) << ") {\n";
        switch (shape.kind) {
        case Kind::delay:
            out << "    variable_1 : input_net_transition;\n"
                << "    variable_2 : total_output_net_capacitance;\n";
            break;
        case Kind::constraint:
            out << "    variable_1 : constrained_pin_transition;\n"
                << "    variable_2 : related_pin_transition;\n";
            break;
        case Kind::power:
            out << "    variable_1 : input_transition_time;\n"
                << "    variable_2 : total_output_net_capacitance;\n";
            break;
        }
        out << "  }\n";
    }
}

void write_pin(const Pin& pin, std::ostream& out) {
    out << "    pin (" << pin.name << ") {\n";
    if (pin.output)
        out << "      direction : \"output\";\n"
            << "      function : \"" << pin.function << "\";\n"
            << "      max_capacitance : " << number(pin.max_capacitance) << ";\n";
    else
        out << "      direction : \"input\";\n"
            << "      capacitance : " << number(pin.capacitance) << ";\n";
    for (const TimingArc& arc : pin.timing) {
        out << "      timing () {\n"
            << "        related_pin : \"" << arc.related_pin << "\";\n";
        if (is_delay(arc.type)) out << "        timing_sense : positive_unate;\n";
        out << "        timing_type : " << type_name(arc.type) << ";\n";
        const Kind kind = is_delay(arc.type) ? Kind::delay : Kind::constraint;
        for (const auto& [group, table] : tables_of(arc)) write_table(out, group, *table, kind);
        out << "      }\n";
    }
    for (const PowerArc& arc : pin.power) {
        out << "      internal_power () {\n"
            << "        related_pin : \"" << arc.related_pin << "\";\n";
        write_table(out, "rise_power", arc.rise, Kind::power);
        write_table(out, "fall_power", arc.fall, Kind::power);
        out << "      }\n";
    }
    out << "    }\n";
}

void write_cell(const CellView& cell, std::ostream& out) {
    double total = 0;
    for (const Leakage& state : cell.leakage) total += state.value;
    out << "  cell (" << cell.name << ") {\n"
        << "    area : " << number(cell.area) << ";\n"
        << "    cell_leakage_power : " << number(total / static_cast<double>(cell.leakage.size())) << ";\n";
    for (const Leakage& state : cell.leakage)
        out << "    leakage_power () {\n"
            << "      value : " << number(state.value) << ";\n"
            << "      when : \"" << state.when << "\";\n"
            << "    }\n";
    for (const Pin& pin : cell.pins) write_pin(pin, out);
    out << "  }\n";
}

}  // namespace

const std::vector<Corner>& corners() {
    static const std::vector<Corner> characterised = {
        {"typ_1p20V_25C", "tt", 1.2, 25, "res_typ", "cap_typ"},
        {"slow_1p08V_125C", "ss", 1.08, 125, "res_wcs", "cap_wcs"},
    };
    return characterised;
}

const Corner& corner_named(const std::string& name) {
    for (const Corner& corner : corners())
        if (corner.name == name) return corner;
    std::string known;
    for (const Corner& corner : corners()) known += (known.empty() ? "" : ", ") + corner.name;
    fail("no corner " + name + ", only " + known);
}

double entry(const Table& table, double index_1, double index_2) {
    const auto point = [](const std::vector<double>& index, double value, const char* which) {
        for (std::size_t i = 0; i < index.size(); ++i)
            if (std::fabs(index[i] - value) <= 1e-9) return i;
        fail(number(value) + " is no point of " + which);
    };
    const std::size_t i = point(table.index_1, index_1, "index_1");
    const std::size_t j = point(table.index_2, index_2, "index_2");
    if (table.values.size() != table.index_1.size()) fail("table rows do not match index_1");
    for (const auto& row : table.values)
        if (row.size() != table.index_2.size()) fail("table row does not match index_2");
    return table.values[i][j];
}

void write_liberty(const LibraryView& library, std::ostream& out) {
    if (library.corner.name.empty()) fail("library " + library.name + " has no corner");
    const std::set<Shape> shapes = checked_shapes(library);

    std::ostringstream text;
    write_header(library, text);
    write_templates(shapes, text);
    for (const CellView& cell : library.cells) write_cell(cell, text);
    text << "}\n";
    out << text.str();
    if (!out) fail("library " + library.name + ": cannot write the Liberty");
}

}  // namespace weftpad::characterise
