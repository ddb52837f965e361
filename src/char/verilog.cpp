#include "char/liberty.hpp"

#include <algorithm>
#include <cctype>
#include <iomanip>
#include <locale>
#include <set>
#include <sstream>
#include <stdexcept>

namespace weftpad::characterise {

namespace {

[[noreturn]] void fail(const std::string& what) { throw std::runtime_error("verilog: " + what); }

// nanoseconds to a tenth of a picosecond
std::string delay(double ns) {
    std::ostringstream text;
    text.imbue(std::locale::classic());
    text << std::fixed << std::setprecision(4) << ns;
    return text.str();
}

bool identifier_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool identifier_part(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

bool is_identifier(const std::string& s) {
    return !s.empty() && identifier_start(s[0]) && std::all_of(s.begin(), s.end(), identifier_part);
}

std::string verilog_expression(const std::string& function, const std::set<std::string>& inputs,
                               const std::string& context) {
    std::string text;
    for (std::size_t i = 0; i < function.size();) {
        const char c = function[i];
        if (identifier_start(c)) {
            std::size_t end = i;
            while (end < function.size() && identifier_part(function[end])) ++end;
            const std::string name = function.substr(i, end - i);
            if (!inputs.count(name)) fail(context + ": '" + name + "' in \"" + function + "\" is no input");
            text += name;
            i = end;
            continue;
        }
        if (c == '!')
            text += '~';
        else if (c == '&' || c == '|' || c == '^' || c == '(' || c == ')' || c == ' ')
            text += c;
        else
            fail(context + ": '" + std::string(1, c) + "' in \"" + function + "\" is no operator of ! & | ^");
        ++i;
    }
    if (text.find_first_not_of(' ') == std::string::npos) fail(context + " has no function");
    return text;
}

double typical_delay(const std::optional<Table>& table, const std::string& context) {
    if (!table) fail(context + " is missing");
    const double value = entry(*table, specify_slew_ns, specify_load_pf);
    if (value < 0) fail(context + " is negative, " + delay(value) + " ns");
    return value;
}

// Verilog's $setup and $hold take no negative limit, so a negative one is written as zero. That asks more of
// a simulation than Liberty asks of a timing run: the data must be settled at the edge itself.
double constraint(const TimingArc& arc, const std::string& context) {
    const double slew = specify_constraint_slew_ns;
    double value = 0;
    bool found = false;
    for (const auto* table : {&arc.rise_constraint, &arc.fall_constraint}) {
        if (!*table) continue;
        const double at = entry(**table, slew, slew);
        value = found ? std::max(value, at) : at;
        found = true;
    }
    if (!found) fail(context + " has neither rise_constraint nor fall_constraint");
    return std::max(value, 0.0);
}

}  // namespace

void write_verilog(const CellFunction& cell, const CellView& typical, const std::string& generated_by,
                   std::ostream& out) {
    const std::string context = "cell " + typical.name;
    if (!is_identifier(typical.name)) fail("cell name '" + typical.name + "' is no identifier");
    if (cell.name != typical.name) fail(context + ": function of cell " + cell.name);

    // ports as the view gives them, checked against the function's
    std::vector<std::string> view_inputs, view_outputs, ports;
    for (const Pin& pin : typical.pins) {
        if (!is_identifier(pin.name)) fail(context + ": pin name '" + pin.name + "' is no identifier");
        (pin.output ? view_outputs : view_inputs).push_back(pin.name);
        ports.push_back(pin.name);
    }
    if (view_inputs != cell.inputs || view_outputs != cell.outputs)
        fail(context + ": the view's inputs and outputs are not those of the function");
    const std::set<std::string> inputs(cell.inputs.begin(), cell.inputs.end());

    std::vector<std::string> assigns;
    for (const std::string& output : cell.outputs) {
        const auto function = cell.functions.find(output);
        if (function == cell.functions.end()) fail(context + ": output " + output + " has no function");
        assigns.push_back("assign " + output + " = " +
                          verilog_expression(function->second.text(), inputs, context + " output " + output) + ";");
    }

    std::vector<std::string> paths, checks;
    for (const Pin& pin : typical.pins) {
        for (const TimingArc& arc : pin.timing) {
            const std::string arc_context = context + " arc from " + arc.related_pin + " to " + pin.name;
            switch (arc.type) {
            case ArcType::combinational: {
                const double rise = typical_delay(arc.cell_rise, arc_context + ": cell_rise");
                const double fall = typical_delay(arc.cell_fall, arc_context + ": cell_fall");
                paths.push_back("(" + arc.related_pin + " => " + pin.name + ") = (" + delay(rise) + ", " +
                                delay(fall) + ");");
                break;
            }
            case ArcType::combinational_rise: {
                const std::string rise = delay(typical_delay(arc.cell_rise, arc_context + ": cell_rise"));
                paths.push_back("(" + arc.related_pin + " => " + pin.name + ") = (" + rise + ", " + rise + ");");
                break;
            }
            case ArcType::setup_rising:
                checks.push_back("$setup(" + pin.name + ", posedge " + arc.related_pin + ", " +
                                 delay(constraint(arc, arc_context + ": setup")) + ");");
                break;
            case ArcType::hold_falling:
                checks.push_back("$hold(negedge " + arc.related_pin + ", " + pin.name + ", " +
                                 delay(constraint(arc, arc_context + ": hold")) + ");");
                break;
            }
        }
    }

    std::ostringstream text;
    text << "// generated by " << generated_by << "; do not edit\n"
         << "`timescale 1ns/1ps\n"
         << "\n"
         << "module " << typical.name << " (";
    for (std::size_t i = 0; i < ports.size(); ++i) text << (i ? ", " : "") << ports[i];
    text << ");\n";
    for (const std::string& name : cell.inputs) text << "    input " << name << ";\n";
    for (const std::string& name : cell.outputs) text << "    output " << name << ";\n";
    text << "\n";
    for (const std::string& assign : assigns) text << "    " << assign << "\n";
    if (!paths.empty() || !checks.empty()) {
        text << "\n"
             << "    specify\n";
        for (const std::string& path : paths) text << "        " << path << "\n";
        for (const std::string& check : checks) text << "        " << check << "\n";
        text << "    endspecify\n";
    }
    text << "endmodule\n";
    out << text.str();
    if (!out) fail(context + ": cannot write the Verilog");
}

}  // namespace weftpad::characterise
