#include "char/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <limits>
#include <set>
#include <sstream>
#include <tuple>
#include <stdexcept>

#include "char/results.hpp"
#include "count/count.hpp"

namespace weftpad::characterise {

namespace fs = std::filesystem;

namespace {

// slew is the 20 to 80 % time, so a straight ramp lasts slew / 0.6 from rail to rail
double ramp_of(double slew_ns) { return slew_ns * 1e-9 / 0.6; }

constexpr double search_slew_ns = 0.07;
constexpr double search_load_pf = 0.008;

// The order of the states changes across a table. With a slow edge and a large load, a state that discharges
// many nodes through the shared foot is the slowest, and at the search point it is not. With a slow edge into a
// small load the nodes of the upper bits discharge through the foot together with the chain, and another state
// is the slowest. So the states are searched at both corners of the tables' slowest edge as well. Edges into the
// largest load last a nanosecond or more, so that transient takes steps of up to 50 ps. Into the smallest load they
// last under 100 ps, and that transient keeps the search point's steps of up to 20 ps.
struct SearchPoint {
    std::string prefix;  // of the decks' names
    double slew_ns, load_pf, max_step;
};

// A state found slowest at a corner is swept only where the states already chosen for the same table fall short
// of it there by more than this share, as most differ by under 1 %.
constexpr double corner_margin = 0.01;

const std::vector<SearchPoint>& search_points() {
    static const std::vector<SearchPoint> points = {{"", search_slew_ns, search_load_pf, 20e-12},
                                                    {"far_", slews_ns.back(), loads_pf.back(), 50e-12},
                                                    {"light_", slews_ns.back(), loads_pf.front(), 20e-12}};
    return points;
}

constexpr double pin_ramp = 50e-12;
constexpr double input_edge = 20e-12;
constexpr double max_step = 20e-12;

// Inputs of the search transients change this long before the clock rises, late in the precharge, so that
// they do not disturb the nodes that are still being restored.
constexpr double input_lead = 0.3e-9;

// Windows are long enough for the slowest output at the largest load. An edge that is not finished when
// its window closes leaves a failed measurement, which stops the run.
// The settle lets the side state evaluate before a data input rises, the longest carry chain included, or the
// end of that chain's discharge would be timed as part of the arc.
struct Windows {
    double precharge, settle, evaluate;  // cycles of the search transients
    double glitch;                       // after a hold test's switch
    double base, per_pf;                 // table points: ramp + base + per_pf * load, seconds and s/pF
};

Windows windows_of(const Corner& corner) {
    if (corner.process == "tt") return {1.2e-9, 1.4e-9, 1.6e-9, 0.4e-9, 0.6e-9, 40e-9};
    return {2.0e-9, 2.4e-9, 2.8e-9, 0.7e-9, 1.0e-9, 40e-9};
}

double window(const Windows& w, double ramp, double load_pf) { return ramp + w.base + w.per_pf * load_pf; }

// A search away from the search point waits for the ramp and 40 ns per pF of load as well, and its side states
// evaluate into the larger load.
Windows search_windows(const Corner& corner, const SearchPoint& point) {
    Windows w = windows_of(corner);
    if (point.prefix.empty()) return w;
    double load = w.per_pf * point.load_pf;
    w.precharge += ramp_of(point.slew_ns) + load;
    w.evaluate += ramp_of(point.slew_ns) + load;
    w.settle += load;
    return w;
}

// A table point waits for one and a half times the cell's longest delay in the search, at the slow corner
// twice that.
Windows table_windows(const Corner& corner, double longest) {
    Windows w = windows_of(corner);
    w.base = (corner.process == "tt" ? 1.0 : 2.0) * (0.3e-9 + 1.5 * longest);
    return w;
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path.string() + ": cannot read");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// A file that already holds the text is left alone, so that make runs again only the decks that changed.
void write_text(const fs::path& path, const std::string& text) {
    if (fs::exists(path) && read_text(path) == text) return;
    fs::create_directories(path.parent_path());
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error(path.string() + ": cannot write");
}

struct Cell {
    CellFunction function;
    count::Subcircuit netlist;
    fs::path netlist_path;
    std::map<std::string, std::string> node_of_output;  // the precharged node under each output's inverter
};

bool joins(const count::Transistor& t, const std::string& a, const std::string& b) {
    return (t.drain == a && t.source == b) || (t.drain == b && t.source == a);
}

Cell load_cell(const Options& options, const std::string& name) {
    Cell cell;
    cell.function = read_function(options.cells / name / (name + ".function"), options.cells / name / (name + ".cdl"));
    cell.netlist_path = fs::absolute(options.netlists / (name + ".spice"));
    auto netlist = count::parse_file(cell.netlist_path);
    auto found = std::find_if(netlist.subcircuits.begin(), netlist.subcircuits.end(),
                              [&](const auto& s) { return lower(s.name) == lower(name); });
    if (found == netlist.subcircuits.end())
        throw std::runtime_error(cell.netlist_path.string() + ": no subcircuit " + name);
    cell.netlist = *found;

    std::vector<std::string> wanted;
    for (const auto& pin : cell.function.inputs) wanted.push_back(lower(pin));
    for (const auto& pin : cell.function.outputs) wanted.push_back(lower(pin));
    wanted.push_back("vdd");
    wanted.push_back("vss");
    if (cell.netlist.ports != wanted)
        throw std::runtime_error(cell.netlist_path.string() + ": the ports of " + name +
                                 " are not those of its schematic, in the same order");

    const std::string clock = lower(cell.function.clock);
    for (const auto& output : cell.function.outputs) {
        std::string out = lower(output), node;
        for (const auto& t : cell.netlist.transistors)
            if (t.type == count::Channel::nmos && joins(t, out, "vss")) node = t.gate;
        bool precharged = std::any_of(cell.netlist.transistors.begin(), cell.netlist.transistors.end(), [&](const auto& t) {
            return t.type == count::Channel::pmos && t.gate == clock && joins(t, node, "vdd");
        });
        if (node.empty() || !precharged)
            throw std::runtime_error(cell.netlist_path.string() + ": " + output +
                                     " is not driven by an inverter from a precharged node");
        cell.node_of_output[output] = node;
    }
    return cell;
}

fs::path folder_of(const Options& options, const Corner& corner, const std::string& cell, const std::string& deck) {
    return options.work / corner.name / cell / deck;
}

std::string deck_name(const Corner& corner, const std::string& cell, const std::string& deck) {
    return corner.name + "/" + cell + "/" + deck;
}

// a piecewise-linear waveform as (time, level) corners
using Wave = std::vector<std::pair<double, double>>;

std::string pwl_text(const Wave& wave) {
    std::string text = "pwl(";
    int count = 0;
    for (const auto& [t, v] : wave) {
        text += (count ? (count % 4 == 0 ? "\n+ " : " ") : "") + number(t) + " " + number(v);
        ++count;
    }
    return text + ")";
}

std::string vector_text(const Wave& wave) {
    std::string text = "[";
    for (const auto& [t, v] : wave) text += " " + number(t) + " " + number(v);
    return text + " ]";
}

// edges of one pin: the level holds until each change, which then ramps over edge seconds
class Waveform {
public:
    Waveform(double level) { wave_.push_back({0, level}); }
    void to(double start, double edge, double level) {
        if (level == wave_.back().second) return;
        wave_.push_back({start, wave_.back().second});
        wave_.push_back({start + edge, level});
    }
    const Wave& wave() const { return wave_; }

private:
    Wave wave_;
};

class Deck {
public:
    Deck(const Options& options, const Corner& corner, const Cell& cell, const std::string& title,
         bool instance = true, double reltol = 1e-3)
        : corner_(corner), cell_(cell) {
        auto models = options.kit / "libs.tech" / "ngspice" / "models";
        text_ << "* " << cell.function.name << " " << title << " at " << corner.name << "\n"
              << ".lib " << (models / "cornerMOSlv.lib").string() << " mos_" << corner.process << "\n"
              << ".temp " << number(corner.temperature) << "\n"
              << ".param vdd=" << number(corner.vdd) << "\n"
              << ".include " << cell.netlist_path.string() << "\n"
              << ".option method=gear reltol=" << number(reltol) << " abstol=1e-13 chgtol=1e-17\n";
        if (instance) text_ << this->instance("xdut") << "vvdd vdd 0 " << number(corner.vdd) << "\nvvss vss 0 0\n";
    }

    std::string instance(const std::string& name) const {
        std::string line = name;
        for (const auto& port : cell_.netlist.ports) line += " " + port;
        return line + " " + cell_.function.name + "\n";
    }

    double vdd() const { return corner_.vdd; }

    void source(const std::string& pin, const Wave& wave) {
        text_ << "v" << lower(pin) << " " << lower(pin) << " 0 " << pwl_text(wave) << "\n";
    }
    void loads(double load_pf) {
        for (const auto& output : cell_.function.outputs)
            text_ << "cload_" << lower(output) << " " << lower(output) << " 0 " << number(load_pf * 1e-12) << "\n";
        text_ << ".control\nset num_threads=1\nset numdgt=8\n";
    }
    void line(const std::string& text) { text_ << text << "\n"; }
    void alter(const std::string& pin, const Wave& wave) {
        text_ << "alter @v" << lower(pin) << "[pwl] = " << vector_text(wave) << "\n";
    }
    void alter_loads(double load_pf) {
        for (const auto& output : cell_.function.outputs)
            text_ << "alter cload_" << lower(output) << " = " << number(load_pf * 1e-12) << "\n";
    }
    void tran(double stop, double max_step) {
        text_ << "tran " << number(std::min(1e-12, max_step)) << " " << number(stop) << " 0 " << number(max_step)
              << "\n";
        ++analyses_;
    }
    void add_analyses(int count) { analyses_ += count; }
    void measure(const std::string& name, const std::string& what) {
        text_ << "meas tran " << name << " " << what << "\n";
        names_.push_back(name);
    }
    void finish_run() {
        for (const auto& name : names_) text_ << "echo \"" << name << " $&" << name << "\" >> result.part\n";
        names_.clear();
        text_ << "destroy all\n";
    }
    std::string text() const {
        return text_.str() + "echo \"analyses " + std::to_string(analyses_) + "\" >> result.part\n.endc\n.end\n";
    }

    std::string crossing(const std::string& net, double level, bool rising, double after) const {
        return "v(" + lower(net) + ") val=" + number(level) + (rising ? " rise=1" : " fall=1") + " td=" + number(after);
    }
    std::string node(const std::string& name) const { return "xdut." + name; }

private:
    const Corner& corner_;
    const Cell& cell_;
    std::ostringstream text_;
    std::vector<std::string> names_;
    int analyses_ = 0;
};

struct Stage {
    std::vector<std::pair<fs::path, std::string>> decks;  // folder, deck name
};

void add_deck(Stage& stage, const fs::path& folder, const std::string& name, const Deck& deck) {
    write_text(folder / "deck.sp", deck.text());
    stage.decks.push_back({folder, name});
}

void write_fragment(const Options& options, const std::string& stage_name, const Stage& stage) {
    std::ostringstream make;
    make << "# generated by weftpad char; one target per deck\n";
    make << stage_name << ":";
    for (const auto& [folder, name] : stage.decks) make << " \\\n  " << (folder / "result.txt").string();
    make << "\n\n";
    for (const auto& [folder, name] : stage.decks)
        make << (folder / "result.txt").string() << ": " << (folder / "deck.sp").string() << "\n\t@scripts/run_deck "
             << folder.string() << " " << name << "\n";
    make << ".PHONY: " << stage_name << "\n";
    write_text(options.work / (stage_name + ".mk"), make.str());
}

State with(State state, const std::string& pin, bool value) {
    state[pin] = value;
    return state;
}

bool level(const State& state, const std::string& pin) {
    auto found = state.find(pin);
    return found != state.end() && found->second;
}

bool output_of(const Cell& cell, const std::string& output, const State& state, bool clock) {
    std::map<std::string, bool> values(state.begin(), state.end());
    values[cell.function.clock] = clock;
    return cell.function.functions.at(output).evaluate(values);
}

std::vector<std::string> data_pins(const Cell& cell) {
    std::vector<std::string> pins;
    for (const auto& pin : cell.function.inputs)
        if (pin != cell.function.clock) pins.push_back(pin);
    return pins;
}

// Inputs of which no legal state raises two form one group, as a pair or a one-hot code does. A complete
// state has one input high in every group, which is how the inputs stand at the end of an evaluate.
std::vector<std::set<std::string>> groups_of(const Cell& cell) {
    auto pins = data_pins(cell);
    auto states = legal_states(cell.function);
    std::vector<std::set<std::string>> groups;
    for (const auto& pin : pins) {
        std::set<std::string> joined_groups = {pin};
        for (auto group = groups.begin(); group != groups.end();) {
            bool exclusive = std::any_of(group->begin(), group->end(), [&](const std::string& other) {
                return std::none_of(states.begin(), states.end(),
                                    [&](const State& s) { return level(s, pin) && level(s, other); });
            });
            if (exclusive) {
                joined_groups.insert(group->begin(), group->end());
                group = groups.erase(group);
            } else {
                ++group;
            }
        }
        groups.push_back(joined_groups);
    }
    return groups;
}

bool complete(const std::vector<std::set<std::string>>& groups, const State& state, const std::string& except) {
    for (const auto& group : groups) {
        if (group.count(except)) continue;
        int high = 0;
        for (const auto& pin : group) high += level(state, pin);
        if (high != 1) return false;
    }
    return true;
}

std::vector<State> complete_states(const Cell& cell) {
    auto groups = groups_of(cell);
    std::vector<State> states;
    for (const auto& state : legal_states(cell.function))
        if (complete(groups, state, "")) states.push_back(state);
    return states;
}

// data arcs with the side states in which every other group has arrived
std::vector<DataArc> searched_arcs(const Cell& cell) {
    auto groups = groups_of(cell);
    auto arcs = data_arcs(cell.function);
    for (auto& arc : arcs) {
        std::vector<State> kept;
        for (const auto& side : arc.side_states)
            if (complete(groups, side, arc.input)) kept.push_back(side);
        if (kept.empty()) throw std::runtime_error(cell.function.name + ": " + arc.input + " to " + arc.output +
                                                   " has no side state with every other input arrived");
        arc.side_states = kept;
    }
    return arcs;
}

// Every state once, with the clock arcs and the restore times of the discharged nodes. The search takes every
// legal state, not only the complete ones, because a precharge is slowest where few other nodes share the
// foot's charge: with one group arrived, its node alone charges the foot through the device that is still on.
void states_decks(const Options& options, const Corner& corner, const Cell& cell, const std::vector<State>& states,
                  const std::string& prefix, const SearchPoint& point, Stage& stage) {
    auto w = search_windows(corner, point);
    const double period = w.precharge + w.evaluate, ramp = ramp_of(point.slew_ns), vdd = corner.vdd;
    const bool restores = point.prefix.empty();
    const std::size_t chunk = 128;
    for (std::size_t first = 0, part = 0; first < states.size(); first += chunk, ++part) {
        std::size_t last = std::min(states.size(), first + chunk);
        std::string name = prefix + "_" + std::to_string(part);
        Deck deck(options, corner, cell, prefix + " " + std::to_string(first) + " to " + std::to_string(last - 1));
        Waveform clock(0);
        std::map<std::string, Waveform> inputs;
        for (const auto& pin : data_pins(cell)) inputs.emplace(pin, Waveform(0));
        for (std::size_t k = first; k < last; ++k) {
            double start = (k - first) * period;
            for (auto& [pin, wave] : inputs) wave.to(start + w.precharge - input_lead, input_edge, level(states[k], pin) ? vdd : 0);
            clock.to(start + w.precharge, ramp, vdd);
            clock.to(start + period, ramp, 0);
        }
        deck.source(cell.function.clock, clock.wave());
        for (const auto& [pin, wave] : inputs) deck.source(pin, wave.wave());
        deck.loads(point.load_pf);
        deck.tran((last - first) * period + w.precharge, point.max_step);
        for (std::size_t k = first; k < last; ++k) {
            double start = (k - first) * period, rise = start + w.precharge, fall = start + period;
            for (const auto& output : cell.function.outputs) {
                if (!output_of(cell, output, states[k], true)) continue;
                std::string suffix = lower(output) + "_" + std::to_string(k);
                deck.measure("rise_" + suffix, "trig " + deck.crossing(cell.function.clock, vdd / 2, true, rise) +
                                                   " targ " + deck.crossing(output, vdd / 2, true, rise));
                deck.measure("fall_" + suffix, "trig " + deck.crossing(cell.function.clock, vdd / 2, false, fall) +
                                                   " targ " + deck.crossing(output, vdd / 2, false, fall));
                deck.measure("slew_rise_" + suffix, "trig " + deck.crossing(output, 0.2 * vdd, true, rise) +
                                                        " targ " + deck.crossing(output, 0.8 * vdd, true, rise));
                deck.measure("slew_fall_" + suffix, "trig " + deck.crossing(output, 0.8 * vdd, false, fall) +
                                                        " targ " + deck.crossing(output, 0.2 * vdd, false, fall));
                if (restores)
                    deck.measure("restore_" + suffix,
                                 "trig " + deck.crossing(cell.function.clock, vdd / 2, false, fall) + " targ " +
                                     deck.crossing(deck.node(cell.node_of_output.at(output)), restored_share * vdd,
                                                   true, fall));
            }
        }
        deck.finish_run();
        add_deck(stage, folder_of(options, corner, cell.function.name, name),
                 deck_name(corner, cell.function.name, name), deck);
    }
}

std::string arc_name(const DataArc& arc) { return lower(arc.input) + "_" + lower(arc.output); }

// The side states of every arc from one input, each once. A cycle times every output that the input raises
// in that state, so an arc's side states are the cycles that list it.
struct Search {
    std::string input;
    std::vector<State> sides;
};

std::vector<Search> searches_of(const Cell& cell) {
    std::vector<Search> searches;
    for (const auto& arc : searched_arcs(cell)) {
        auto search = std::find_if(searches.begin(), searches.end(), [&](const Search& s) { return s.input == arc.input; });
        if (search == searches.end()) search = searches.insert(searches.end(), {arc.input, {}});
        for (const auto& side : arc.side_states)
            if (std::find(search->sides.begin(), search->sides.end(), side) == search->sides.end())
                search->sides.push_back(side);
    }
    return searches;
}

// at the typical corner, with CLK's edge at the search slew and the input's at the point's
void search_deck(const Options& options, const Corner& corner, const Cell& cell, const Search& search,
                 const SearchPoint& point, Stage& stage) {
    auto w = search_windows(corner, point);
    const double period = w.precharge + w.settle + w.evaluate, ramp = ramp_of(point.slew_ns), vdd = corner.vdd;
    const double clock_ramp = ramp_of(search_slew_ns);
    Deck deck(options, corner, cell, "side states of " + search.input);
    Waveform clock(0);
    std::map<std::string, Waveform> inputs;
    for (const auto& pin : data_pins(cell)) inputs.emplace(pin, Waveform(0));
    for (std::size_t k = 0; k < search.sides.size(); ++k) {
        double start = k * period;
        for (auto& [pin, wave] : inputs)
            if (pin != search.input) wave.to(start + w.precharge - input_lead, input_edge, level(search.sides[k], pin) ? vdd : 0);
        clock.to(start + w.precharge, clock_ramp, vdd);
        inputs.at(search.input).to(start + w.precharge + w.settle, ramp, vdd);
        clock.to(start + period, clock_ramp, 0);
        inputs.at(search.input).to(start + period + 0.1e-9, input_edge, 0);
    }
    deck.source(cell.function.clock, clock.wave());
    for (const auto& [pin, wave] : inputs) deck.source(pin, wave.wave());
    deck.loads(point.load_pf);
    deck.tran(search.sides.size() * period + w.precharge, point.max_step);
    for (std::size_t k = 0; k < search.sides.size(); ++k) {
        double after = k * period + w.precharge;
        for (const auto& output : cell.function.outputs) {
            if (output_of(cell, output, with(search.sides[k], search.input, false), true) ||
                !output_of(cell, output, with(search.sides[k], search.input, true), true))
                continue;
            std::string suffix = lower(output) + "_" + std::to_string(k);
            deck.measure("delay_" + suffix, "trig " + deck.crossing(search.input, vdd / 2, true, after) + " targ " +
                                                deck.crossing(output, vdd / 2, true, after));
            deck.measure("slew_" + suffix, "trig " + deck.crossing(output, 0.2 * vdd, true, after) + " targ " +
                                               deck.crossing(output, 0.8 * vdd, true, after));
        }
    }
    deck.finish_run();
    auto name = point.prefix + "search_" + lower(search.input);
    add_deck(stage, folder_of(options, corner, cell.function.name, name), deck_name(corner, cell.function.name, name),
             deck);
}

// the three leakage states: precharge, and evaluate at the first states that raise the first two outputs
std::vector<std::pair<State, bool>> leakage_states(const Cell& cell) {
    auto states = legal_states(cell.function);
    State idle;
    for (const auto& pin : data_pins(cell)) idle[pin] = false;
    bool idle_legal = std::find(states.begin(), states.end(), idle) != states.end();
    auto arcs = clock_arcs(cell.function);
    if (arcs.size() < 2 || arcs[0].states.empty() || arcs[1].states.empty())
        throw std::runtime_error(cell.function.name + ": fewer than two outputs rise from the clock");
    return {{idle_legal ? idle : states.front(), false}, {arcs[0].states.front(), true}, {arcs[1].states.front(), true}};
}

// Leakage is the operating point of each state, one copy of the cell each. The nodesets choose the state that
// a transient from precharge would reach: a transient alone is no use here, as the nodes between off
// devices settle over microseconds.
void leakage_deck(const Options& options, const Corner& corner, const Cell& cell, Stage& stage) {
    Deck deck(options, corner, cell, "leakage", false);
    const double vdd = corner.vdd;
    auto states = leakage_states(cell);
    for (std::size_t k = 0; k < states.size(); ++k) {
        const auto& [state, clock] = states[k];
        std::string copy = "x" + std::to_string(k);
        deck.line(".subckt state" + std::to_string(k));
        deck.line(deck.instance("xdut") + "vvdd vdd 0 " + number(vdd) + "\nvvss vss 0 0");
        deck.line("v" + lower(cell.function.clock) + " " + lower(cell.function.clock) + " 0 " + number(clock ? vdd : 0));
        for (const auto& pin : data_pins(cell))
            deck.line("v" + lower(pin) + " " + lower(pin) + " 0 " + number(level(state, pin) ? vdd : 0));
        deck.line(".ends");
        deck.line(copy + " state" + std::to_string(k));
        for (const auto& output : cell.function.outputs) {
            bool high = clock && output_of(cell, output, state, true);
            deck.line(".nodeset v(" + copy + "." + lower(output) + ")=" + number(high ? vdd : 0));
            deck.line(".nodeset v(" + copy + ".xdut." + cell.node_of_output.at(output) + ")=" + number(high ? 0 : vdd));
        }
    }
    deck.line(".control\nset num_threads=1\nset numdgt=8\nop");
    for (std::size_t k = 0; k < states.size(); ++k) {
        std::string copy = "x" + std::to_string(k), name = "leakage_" + std::to_string(k);
        std::string power = "let " + name + " = -(" + number(vdd) + " * i(v." + copy + ".vvdd)";
        for (const auto& pin : cell.function.inputs)
            power += " + v(" + copy + "." + lower(pin) + ") * i(v." + copy + ".v" + lower(pin) + ")";
        deck.line(power + ")");
        deck.line("echo \"" + name + " $&" + name + "\" >> result.part");
    }
    deck.add_analyses(1);
    add_deck(stage, folder_of(options, corner, cell.function.name, "leakage"),
             deck_name(corner, cell.function.name, "leakage"), deck);
}

// each input rises and falls, with the clock low and then high, every other input low
void capacitance_deck(const Options& options, const Corner& corner, const Cell& cell, Stage& stage) {
    Deck deck(options, corner, cell, "pin capacitance");
    const double vdd = corner.vdd;
    for (const auto& pin : cell.function.inputs) deck.source(pin, {{0, 0}});
    deck.loads(search_load_pf);
    for (const auto& pin : cell.function.inputs) {
        for (int clock_level = 0; clock_level < (pin == cell.function.clock ? 1 : 2); ++clock_level) {
            for (const auto& other : cell.function.inputs) {
                if (other == pin) continue;
                deck.alter(other, {{0, other == cell.function.clock && clock_level ? vdd : 0}});
            }
            Waveform wave(0);
            wave.to(0.5e-9, pin_ramp, vdd);
            wave.to(1.5e-9, pin_ramp, 0);
            deck.alter(pin, wave.wave());
            deck.tran(2.5e-9, max_step);
            std::string suffix = lower(pin) + "_" + std::to_string(clock_level);
            deck.measure("charge_rise_" + suffix, "integ i(v" + lower(pin) + ") from=5e-10 to=1.5e-09");
            deck.measure("charge_fall_" + suffix, "integ i(v" + lower(pin) + ") from=1.5e-09 to=2.5e-09");
            deck.finish_run();
        }
    }
    add_deck(stage, folder_of(options, corner, cell.function.name, "capacitance"),
             deck_name(corner, cell.function.name, "capacitance"), deck);
}

// A pair of operand inputs and its complement, as the flip-flop's Q and Q_N drive them.
struct Pair {
    std::string pin, complement;
};

std::vector<Pair> operand_pairs(const Cell& cell) {
    std::vector<Pair> pairs;
    for (const auto& pin : data_pins(cell)) {
        auto complement = pin + "_N";
        auto inputs = data_pins(cell);
        if (std::find(inputs.begin(), inputs.end(), complement) != inputs.end()) pairs.push_back({pin, complement});
    }
    return pairs;
}

// Constraints exist where the legal states move the operands only in pairs: no input rises alone.
bool has_constraints(const Cell& cell) { return data_arcs(cell.function).empty() && !operand_pairs(cell).empty(); }

// The limit is found by bisection inside ngspice, judged from the start of the clock's edge. For setup, a
// failure is a precharged node under an output that should stay low falling more than 10 % of VDD below
// where it falls with the operands settled long before, or an output that should rise ending below 90 %.
// The reference is needed because charge sharing alone takes up to a tenth of VDD off some nodes of the
// generator gate. A node that dips further in evaluate is often restored by its keeper and the outputs come
// out right, but the gate has spent its noise margin, so the node is judged. For hold, the precharge device
// is on and restores such a dip at once, so the outputs are judged: one that should stay low must not rise
// above 10 % of VDD.
void constraint_deck(const Options& options, const Corner& corner, const Cell& cell, const Pair& pair,
                     const std::string& kind, bool rising, Stage& stage) {
    const double vdd = corner.vdd;
    auto w = windows_of(corner);
    const bool setup = kind == "setup";
    const double edge_at = setup ? 1.2e-9 : 1.6e-9;
    double pass = setup ? 0.5e-9 : 0.3e-9, fail = setup ? -0.8e-9 : -0.8e-9;

    std::string name = kind + "_" + lower(pair.pin) + (rising ? "_rise" : "_fall");
    Deck deck(options, corner, cell, kind + " of " + pair.pin + (rising ? " rising" : " falling"));
    for (const auto& pin : cell.function.inputs) deck.source(pin, {{0, 0}});
    deck.loads(search_load_pf);

    std::vector<State> sides;
    for (const auto& state : complete_states(cell))
        if (level(state, pair.pin) == !rising) sides.push_back(state);

    for (std::size_t i = 0; i < constraint_slews_ns.size(); ++i)
        for (std::size_t j = 0; j < constraint_slews_ns.size(); ++j)
            for (std::size_t s = 0; s < sides.size(); ++s) {
                const State& before = sides[s];
                State after = with(with(before, pair.pin, rising), pair.complement, !rising);
                const State& judged = setup ? after : before;
                double data_ramp = ramp_of(constraint_slews_ns[i]), clock_ramp = ramp_of(constraint_slews_ns[j]);
                double edge_start = edge_at - clock_ramp / 2;
                double stop = edge_at + clock_ramp / 2 + data_ramp + (setup ? w.evaluate : pass + w.glitch);

                Waveform clock(0);
                if (!setup) clock.to(0.2e-9, input_edge, vdd);
                clock.to(edge_at - clock_ramp / 2, clock_ramp, setup ? vdd : 0);

                std::string point = std::to_string(i) + "_" + std::to_string(j) + "_" + std::to_string(s);
                deck.line("set pass = " + number(pass));
                deck.line("set fail = " + number(fail));
                for (const auto& pin : data_pins(cell))
                    if (pin != pair.pin && pin != pair.complement)
                        deck.alter(pin, {{0, level(before, pin) ? vdd : 0}});
                deck.alter(cell.function.clock, clock.wave());

                // each trial moves the pair so that its 50 % crossing is the offset before or after the edge
                std::string offset_start = setup ? "edge - offset - half" : "edge + offset - half";
                auto trial = [&](const std::string& offset, bool reference) {
                    deck.line("let offset = " + offset);
                    deck.line("let edge = " + number(edge_at));
                    deck.line("let half = " + number(data_ramp / 2));
                    deck.line("let start = " + offset_start);
                    deck.line("let end = start + " + number(data_ramp));
                    double from = level(before, pair.pin) ? vdd : 0, to = rising ? vdd : 0;
                    deck.line("alter @v" + lower(pair.pin) + "[pwl] = [ 0 " + number(from) + " $&start " +
                              number(from) + " $&end " + number(to) + " ]");
                    deck.line("alter @v" + lower(pair.complement) + "[pwl] = [ 0 " + number(vdd - from) +
                              " $&start " + number(vdd - from) + " $&end " + number(vdd - to) + " ]");
                    deck.line("tran 1e-12 " + number(stop) + " 0 " + number(max_step));
                    std::string bad = "let bad = 0";
                    int o = 0;
                    for (const auto& output : cell.function.outputs) {
                        std::string m = "m" + std::to_string(o++);
                        if (output_of(cell, output, judged, true) && setup) {
                            deck.line("meas tran " + m + " find v(" + lower(output) + ") at=" + number(stop - 1e-12));
                            bad += " + (" + m + " lt " + number(0.9 * vdd) + ")";
                        } else if (!output_of(cell, output, judged, true) && setup) {
                            deck.line("meas tran " + m + " min v(" + deck.node(cell.node_of_output.at(output)) +
                                      ") from=" + number(edge_start) + " to=" + number(stop));
                            if (reference) deck.line("set reference_" + m + " = \"$&" + m + "\"");
                            bad += " + (" + m + " lt $reference_" + m + " - " + number(0.1 * vdd) + ")";
                        } else if (!output_of(cell, output, judged, true)) {
                            deck.line("meas tran " + m + " max v(" + lower(output) + ") from=" + number(edge_start) +
                                      " to=" + number(stop));
                            bad += " + (" + m + " gt " + number(0.1 * vdd) + ")";
                        }
                    }
                    deck.line(bad);
                };

                // the search needs a passing and a failing end, or it measures nothing
                trial("$pass", true);
                deck.line("if bad\n  echo \"unbracketed_" + point + "\" >> result.part\nend");
                deck.line("destroy all");
                trial("$fail", false);
                deck.line("if bad eq 0\n  echo \"unbracketed_" + point + "\" >> result.part\nend");
                deck.line("destroy all");
                deck.line("repeat 9");
                deck.line("let middle = ($pass + $fail) / 2");
                deck.line("set middle = \"$&middle\"");
                trial("$middle", false);
                deck.line("if bad\n  set fail = \"$middle\"\nelse\n  set pass = \"$middle\"\nend");
                deck.line("destroy all");
                deck.line("end");
                deck.line("echo \"" + kind + "_" + point + " $pass\" >> result.part");
                deck.add_analyses(11);
            }
    add_deck(stage, folder_of(options, corner, cell.function.name, name), deck_name(corner, cell.function.name, name),
             deck);
}

// results of the search stage

// the states of an arc's largest delay and of its largest slew, which need not be the same
struct States {
    State delay, slew;
};

// one States for each search point, in the order of search_points()
struct Slowest {
    std::map<std::string, std::vector<States>> rise, fall;  // clock arcs, by output
    std::map<std::string, std::vector<States>> data;        // data arcs, by arc name
    double longest = 0;  // the longest delay at the search point, which sizes the tables' windows
};

// Every measurement that a deck echoes is needed, so one that ngspice could not make stops the run here,
// whether or not a later step asks for it.
Results results_of(const Options& options, const Corner& corner, const std::string& cell, const std::string& deck) {
    auto results = Results::read(folder_of(options, corner, cell, deck) / "result.txt", deck_name(corner, cell, deck));
    if (!results.failed().empty())
        throw ResultError(results.deck() + ": the measurement " + results.failed().front() + " failed");
    return results;
}

std::size_t chunks_of(std::size_t states) { return (states + 127) / 128; }

std::vector<Results> chunk_results(const Options& options, const Corner& corner, const Cell& cell,
                                   const std::string& prefix, std::size_t states) {
    std::vector<Results> chunks;
    for (std::size_t part = 0; part < chunks_of(states); ++part)
        chunks.push_back(results_of(options, corner, cell.function.name, prefix + "_" + std::to_string(part)));
    return chunks;
}

// The states whose restore took longest at the typical corner, which the other corners time again for the
// least precharge time, as the slowest states are reused for the tables.
constexpr std::size_t restore_candidate_count = 8;

std::vector<State> restore_candidates(const Options& options, const Cell& cell) {
    auto states = legal_states(cell.function);
    auto chunks = chunk_results(options, corners().front(), cell, "states", states.size());
    std::vector<std::pair<double, std::size_t>> restores;
    for (std::size_t k = 0; k < states.size(); ++k) {
        double longest = 0;
        for (const auto& output : cell.function.outputs)
            if (output_of(cell, output, states[k], true))
                longest = std::max(longest, chunks[k / 128].at("restore_" + lower(output) + "_" + std::to_string(k)));
        if (longest > 0) restores.push_back({-longest, k});
    }
    std::sort(restores.begin(), restores.end());
    std::vector<State> picked;
    for (std::size_t i = 0; i < std::min(restores.size(), restore_candidate_count); ++i)
        picked.push_back(states[restores[i].second]);
    return picked;
}

// An edge that ends after its cycle's window would be timed from the wrong cycle, so the search refuses it.
double within(double delay, double limit, const std::string& deck, const std::string& what) {
    if (delay > limit)
        throw ResultError(deck + ": " + what + " takes " + number(delay * 1e12) + " ps, more than the " +
                          number(limit * 1e12) + " ps that its window allows");
    return delay;
}

Slowest slowest_states(const Options& options, const Cell& cell) {
    const Corner& typical = corners().front();
    Slowest picked;
    auto states = legal_states(cell.function);
    auto searches = searches_of(cell);
    std::map<std::string, std::vector<Pick>> chosen;  // the picks of the points so far, by output and edge or by arc
    for (const auto& point : search_points()) {
        const auto w = search_windows(typical, point);
        const double ramp = ramp_of(point.slew_ns);
        const bool first = point.prefix.empty();
        auto against = [&](const std::vector<Cycle>& cycles, const Pick& found, const std::string& name) {
            auto& picks = chosen[name];
            picks.push_back(first ? found : beyond(cycles, found, picks, corner_margin));
            return picks.back();
        };
        auto chunks = chunk_results(options, typical, cell, point.prefix + "states", states.size());
        for (const auto& output : cell.function.outputs) {
            std::vector<Cycle> rises, falls;
            std::vector<std::size_t> which;
            for (std::size_t k = 0; k < states.size(); ++k) {
                if (!output_of(cell, output, states[k], true)) continue;
                std::string suffix = lower(output) + "_" + std::to_string(k);
                const Results* chunk = &chunks[k / 128];
                rises.push_back({chunk, "rise_" + suffix, "slew_rise_" + suffix});
                falls.push_back({chunk, "fall_" + suffix, "slew_fall_" + suffix});
                which.push_back(k);
            }
            if (which.empty()) throw std::runtime_error(cell.function.name + ": no state raises " + output);
            auto rise = against(rises, pick(rises, w.evaluate - ramp), "rise " + output);
            auto fall = against(falls, pick(falls, w.precharge - ramp), "fall " + output);
            picked.rise[output].push_back({states[which[rise.delay]], states[which[rise.slew]]});
            picked.fall[output].push_back({states[which[fall.delay]], states[which[fall.slew]]});
            if (first) picked.longest = std::max({picked.longest, rise.longest, fall.longest});
        }
        for (const auto& arc : searched_arcs(cell)) {
            const auto& search = *std::find_if(searches.begin(), searches.end(),
                                               [&](const Search& s) { return s.input == arc.input; });
            auto results =
                results_of(options, typical, cell.function.name, point.prefix + "search_" + lower(arc.input));
            std::vector<Cycle> cycles;
            for (const auto& side : arc.side_states) {
                auto k = std::find(search.sides.begin(), search.sides.end(), side) - search.sides.begin();
                std::string suffix = lower(arc.output) + "_" + std::to_string(k);
                cycles.push_back({&results, "delay_" + suffix, "slew_" + suffix});
            }
            auto found = against(cycles, pick(cycles, w.evaluate - ramp), arc_name(arc));
            picked.data[arc_name(arc)].push_back({arc.side_states[found.delay], arc.side_states[found.slew]});
            if (first) picked.longest = std::max(picked.longest, found.longest);
        }
    }
    return picked;
}


// table points

struct Point {
    double slew_ns, load_pf;
};

std::string key(const Point& p) {
    return std::to_string(std::lround(p.slew_ns * 1e4)) + "_" + std::to_string(std::lround(p.load_pf * 1e6));
}

std::vector<Point> grid(const std::vector<double>& slews, const std::vector<double>& loads) {
    std::vector<Point> points;
    for (double slew : slews)
        for (double load : loads) points.push_back({slew, load});
    return points;
}

int rising_outputs(const Cell& cell, const State& state) {
    int count = 0;
    for (const auto& output : cell.function.outputs) count += output_of(cell, output, state, true);
    return count;
}

// Outputs whose slowest states are the same share a deck, and every transient times them all. The plan of each
// output's or arc's delay at the search point times its slews and its energy too. Each other state that is slowest
// for a delay or a slew at some search point has a plan of its own, which times only the tables that it is
// slowest for, and a table is the largest of all plans that time it.
struct Plan {
    std::string name;
    bool clock = false;
    std::string input;  // data arcs
    std::vector<std::string> outputs;
    State rise, fall;  // clock arcs: the states of each edge; data arcs: the side state in rise
    std::vector<std::string> kinds;  // what it times of each output: delay_rise_, slew_rise_ and so on
    bool energy = false;
    double longest = 0;
};

const std::vector<std::string> clock_kinds = {"delay_rise_", "slew_rise_", "delay_fall_", "slew_fall_"};
const std::vector<std::string> data_kinds = {"delay_rise_", "slew_rise_"};

bool times(const Plan& plan, const std::string& kind) {
    return std::find(plan.kinds.begin(), plan.kinds.end(), kind) != plan.kinds.end();
}

std::string joined(const std::vector<std::string>& names) {
    std::string text;
    for (const auto& name : names) text += "_" + lower(name);
    return text;
}

void add_to_plan(std::vector<Plan>& plans, const Plan& wanted, const std::string& output) {
    auto same = std::find_if(plans.begin(), plans.end(), [&](const Plan& p) {
        return p.clock == wanted.clock && p.input == wanted.input && p.rise == wanted.rise && p.fall == wanted.fall &&
               p.kinds == wanted.kinds && p.energy == wanted.energy;
    });
    if (same == plans.end()) {
        plans.push_back(wanted);
        plans.back().outputs = {output};
    } else {
        same->outputs.push_back(output);
    }
}

// the states of one output's or arc's tables other than the first plan's, each with the kinds it is slowest for
using Others = std::vector<std::pair<State, std::vector<std::string>>>;

void add_other(Others& others, const State& state, const std::string& kind) {
    auto found = std::find_if(others.begin(), others.end(), [&](const auto& other) { return other.first == state; });
    if (found == others.end()) found = others.insert(others.end(), {state, {}});
    if (std::find(found->second.begin(), found->second.end(), kind) == found->second.end())
        found->second.push_back(kind);
}

// kinds in the order of the list they come from
std::vector<std::string> ordered(const std::vector<std::string>& kinds, const std::vector<std::string>& order) {
    std::vector<std::string> sorted;
    for (const auto& kind : order)
        if (std::find(kinds.begin(), kinds.end(), kind) != kinds.end()) sorted.push_back(kind);
    return sorted;
}

std::vector<Plan> plans_of(const Cell& cell, const Slowest& slowest) {
    std::vector<Plan> plans;
    for (const auto& output : cell.function.outputs) {
        const auto& rise = slowest.rise.at(output).front();
        const auto& fall = slowest.fall.at(output).front();
        add_to_plan(plans, {"", true, "", {}, rise.delay, fall.delay, clock_kinds, true}, output);
    }
    for (const auto& arc : data_arcs(cell.function))
        add_to_plan(plans, {"", false, arc.input, {}, slowest.data.at(arc_name(arc)).front().delay, {}, data_kinds},
                    arc.output);

    // A plan of other states holds one state for both edges, so that one transient times both.
    std::vector<Plan> others;
    for (const auto& output : cell.function.outputs) {
        const auto& rises = slowest.rise.at(output);
        const auto& falls = slowest.fall.at(output);
        Others states;
        for (const auto& [edge, found] : {std::pair{"rise_", &rises}, std::pair{"fall_", &falls}})
            for (const auto& picked : *found) {
                const State& first = found->front().delay;
                if (picked.delay != first) add_other(states, picked.delay, std::string("delay_") + edge);
                if (picked.slew != first) add_other(states, picked.slew, std::string("slew_") + edge);
            }
        for (const auto& [state, kinds] : states)
            add_to_plan(others, {"", true, "", {}, state, state, ordered(kinds, clock_kinds)}, output);
    }
    for (const auto& arc : data_arcs(cell.function)) {
        const auto& found = slowest.data.at(arc_name(arc));
        Others states;
        for (const auto& picked : found) {
            if (picked.delay != found.front().delay) add_other(states, picked.delay, "delay_rise_");
            if (picked.slew != found.front().delay) add_other(states, picked.slew, "slew_rise_");
        }
        for (const auto& [state, kinds] : states)
            add_to_plan(others, {"", false, arc.input, {}, state, {}, ordered(kinds, data_kinds)}, arc.output);
    }

    // A plan that times slews alone is named for them, and a second plan of the same outputs takes a number.
    for (auto& plan : plans) plan.name = (plan.clock ? "clock" : "data_" + lower(plan.input)) + joined(plan.outputs);
    std::set<std::string> names;
    for (auto& plan : others) {
        bool slews = std::none_of(plan.kinds.begin(), plan.kinds.end(),
                                  [](const std::string& kind) { return kind.rfind("delay_", 0) == 0; });
        std::string name = std::string(slews ? "slew_" : "state_") +
                           (plan.clock ? "clock" : "data_" + lower(plan.input)) + joined(plan.outputs);
        plan.name = name;
        for (int count = 2; names.count(plan.name); ++count) plan.name = name + "_" + std::to_string(count);
        names.insert(plan.name);
        plans.push_back(plan);
    }
    for (auto& plan : plans) plan.longest = slowest.longest;
    return plans;
}

void clock_deck(const Options& options, const Corner& corner, const Cell& cell, const Plan& plan,
                const std::vector<Point>& points, const std::string& name, Stage& stage) {
    const double vdd = corner.vdd;
    auto w = table_windows(corner, plan.longest);
    Deck deck(options, corner, cell, (plan.energy ? "clock to" : "other state of clock to") + joined(plan.outputs));
    deck.source(cell.function.clock, {{0, 0}});
    for (const auto& pin : data_pins(cell)) deck.source(pin, {{0, 0}});
    deck.loads(search_load_pf);
    const bool same = plan.rise == plan.fall;
    for (const auto& point : points) {
        double ramp = ramp_of(point.slew_ns), start = 0.2e-9;
        double fall = start + window(w, ramp, point.load_pf), stop = fall + window(w, ramp, point.load_pf);
        Waveform clock(0);
        clock.to(start, ramp, vdd);
        clock.to(fall, ramp, 0);
        std::string k = key(point);
        for (int run = 0; run < (same ? 1 : 2); ++run) {
            const State& state = run == 0 ? plan.rise : plan.fall;
            deck.alter(cell.function.clock, clock.wave());
            for (const auto& pin : data_pins(cell)) deck.alter(pin, {{0, level(state, pin) ? vdd : 0}});
            deck.alter_loads(point.load_pf);
            deck.tran(stop, max_step);
            for (const auto& output : plan.outputs) {
                std::string o = lower(output) + "_" + k;
                if (run == 0) {
                    if (times(plan, "delay_rise_"))
                        deck.measure("delay_rise_" + o, "trig " +
                                                            deck.crossing(cell.function.clock, vdd / 2, true, 0) +
                                                            " targ " + deck.crossing(output, vdd / 2, true, 0));
                    if (times(plan, "slew_rise_"))
                        deck.measure("slew_rise_" + o, "trig " + deck.crossing(output, 0.2 * vdd, true, 0) +
                                                           " targ " + deck.crossing(output, 0.8 * vdd, true, 0));
                }
                if (run == 1 || same) {
                    if (times(plan, "delay_fall_"))
                        deck.measure("delay_fall_" + o,
                                     "trig " + deck.crossing(cell.function.clock, vdd / 2, false, fall) + " targ " +
                                         deck.crossing(output, vdd / 2, false, fall));
                    if (times(plan, "slew_fall_"))
                        deck.measure("slew_fall_" + o, "trig " + deck.crossing(output, 0.8 * vdd, false, fall) +
                                                           " targ " + deck.crossing(output, 0.2 * vdd, false, fall));
                }
            }
            if (run == 0 && plan.energy) {
                deck.measure("charge_evaluate_" + k, "integ i(vvdd) from=" + number(start) + " to=" + number(fall));
                deck.measure("charge_precharge_" + k, "integ i(vvdd) from=" + number(fall) + " to=" + number(stop));
                deck.measure("current_evaluate_" + k, "find i(vvdd) at=" + number(fall));
                deck.measure("current_precharge_" + k, "find i(vvdd) at=" + number(stop - 1e-12));
            }
            deck.finish_run();
        }
    }
    add_deck(stage, folder_of(options, corner, cell.function.name, name), deck_name(corner, cell.function.name, name),
             deck);
}

void data_deck(const Options& options, const Corner& corner, const Cell& cell, const Plan& plan,
               const std::vector<Point>& points, const std::string& name, Stage& stage) {
    const double vdd = corner.vdd;
    auto w = table_windows(corner, plan.longest);
    const bool delays = times(plan, "delay_rise_");
    Deck deck(options, corner, cell, (delays ? "" : "slews of ") + plan.input + " to" + joined(plan.outputs));
    Waveform clock(0);
    clock.to(0.1e-9, ramp_of(search_slew_ns), vdd);
    deck.source(cell.function.clock, clock.wave());
    for (const auto& pin : data_pins(cell)) deck.source(pin, {{0, level(plan.rise, pin) ? vdd : 0}});
    deck.loads(search_load_pf);
    for (const auto& point : points) {
        double ramp = ramp_of(point.slew_ns), start = 0.2e-9 + w.base;
        double stop = start + window(w, ramp, point.load_pf);
        Waveform input(0);
        input.to(start, ramp, vdd);
        deck.alter(plan.input, input.wave());
        deck.alter_loads(point.load_pf);
        deck.tran(stop, max_step);
        for (const auto& output : plan.outputs) {
            std::string o = lower(output) + "_" + key(point);
            if (delays)
                deck.measure("delay_rise_" + o, "trig " + deck.crossing(plan.input, vdd / 2, true, 0) + " targ " +
                                                    deck.crossing(output, vdd / 2, true, 0));
            deck.measure("slew_rise_" + o, "trig " + deck.crossing(output, 0.2 * vdd, true, 0) + " targ " +
                                               deck.crossing(output, 0.8 * vdd, true, 0));
        }
        deck.finish_run();
    }
    add_deck(stage, folder_of(options, corner, cell.function.name, name), deck_name(corner, cell.function.name, name),
             deck);
}

void plan_deck(const Options& options, const Corner& corner, const Cell& cell, const Plan& plan,
               const std::vector<Point>& points, const std::string& name, Stage& stage) {
    if (plan.clock)
        clock_deck(options, corner, cell, plan, points, name, stage);
    else
        data_deck(options, corner, cell, plan, points, name, stage);
}

// the tables of one plan, read from the decks that swept its points
struct Group {
    std::vector<double> slews, loads;
    std::map<std::string, double> values;  // "delay_rise_OUTPUT_KEY" and so on
};

std::vector<std::string> kinds_of(const Plan& plan) {
    std::vector<std::string> kinds;
    for (const auto& output : plan.outputs)
        for (const auto& kind : plan.kinds) kinds.push_back(kind + lower(output) + "_");
    return kinds;
}

void read_into(Group& group, const Plan& plan, const Results& results, const std::vector<Point>& points) {
    auto kinds = kinds_of(plan);
    if (plan.clock && plan.energy)
        for (const char* kind : {"charge_evaluate_", "charge_precharge_", "current_evaluate_", "current_precharge_"})
            kinds.push_back(kind);
    for (const auto& point : points)
        for (const auto& kind : kinds) group.values[kind + key(point)] = results.at(kind + key(point));
}

std::vector<double> merged(std::vector<double> base, const std::vector<double>& added) {
    base.insert(base.end(), added.begin(), added.end());
    std::sort(base.begin(), base.end());
    base.erase(std::unique(base.begin(), base.end(), [](double a, double b) { return std::abs(a - b) < 1e-9; }),
               base.end());
    return base;
}

// added index points: the middles of the two intervals beside each bend, on either axis
std::pair<std::vector<double>, std::vector<double>> added_points(const Plan& plan, const Group& base) {
    std::set<double> slews, loads;
    auto middles = [](const std::vector<double>& index, std::size_t k, std::set<double>& into) {
        into.insert((index[k - 1] + index[k]) / 2);
        into.insert((index[k] + index[k + 1]) / 2);
    };
    for (const auto& kind : kinds_of(plan)) {
        for (double load : base.loads) {
            std::vector<double> values;
            for (double slew : base.slews) values.push_back(base.values.at(kind + key({slew, load})) * 1e9);
            for (auto k : bends(base.slews, values)) middles(base.slews, k, slews);
        }
        for (double slew : base.slews) {
            std::vector<double> values;
            for (double load : base.loads) values.push_back(base.values.at(kind + key({slew, load})) * 1e9);
            for (auto k : bends(base.loads, values)) middles(base.loads, k, loads);
        }
    }
    return {{slews.begin(), slews.end()}, {loads.begin(), loads.end()}};
}

std::vector<Point> bend_points(const std::vector<double>& new_slews, const std::vector<double>& new_loads) {
    auto points = grid(new_slews, merged(loads_pf, new_loads));
    for (const auto& point : grid(slews_ns, new_loads)) points.push_back(point);
    return points;
}

void tables_stage(const Options& options, Stage& stage) {
    for (const auto& name : options.names) {
        Cell cell = load_cell(options, name);
        for (const auto& corner : corners())
            if (corner.name != corners().front().name)
                states_decks(options, corner, cell, restore_candidates(options, cell), "restore",
                             search_points().front(), stage);
        auto plans = plans_of(cell, slowest_states(options, cell));
        for (const auto& corner : corners())
            for (const auto& plan : plans) plan_deck(options, corner, cell, plan, grid(slews_ns, loads_pf), plan.name, stage);
    }
}

Group base_group(const Options& options, const Corner& corner, const Cell& cell, const Plan& plan) {
    Group group{slews_ns, loads_pf, {}};
    read_into(group, plan, results_of(options, corner, cell.function.name, plan.name), grid(slews_ns, loads_pf));
    return group;
}

using Added = std::pair<std::vector<double>, std::vector<double>>;  // slews and loads

// a timing table of one input and output, such as "CLK C1 slew_rise_"
std::vector<std::string> tables_of(const Cell& cell, const Plan& plan) {
    std::vector<std::string> names;
    for (const auto& output : plan.outputs)
        for (const auto& kind : plan.kinds)
            names.push_back((plan.clock ? cell.function.clock : plan.input) + " " + output + " " + kind);
    return names;
}

// A table takes the bends of every plan that times it, and a plan sweeps the added points of every table that
// it times, so that each table has the values of all its plans at all its points.
struct Bends {
    std::map<std::string, Added> tables, plans;
};

Bends bends_of(const Options& options, const Corner& corner, const Cell& cell, const std::vector<Plan>& plans) {
    std::map<std::string, std::pair<std::set<double>, std::set<double>>> found;
    for (const auto& plan : plans) {
        auto [slews, loads] = added_points(plan, base_group(options, corner, cell, plan));
        for (const auto& table : tables_of(cell, plan)) {
            found[table].first.insert(slews.begin(), slews.end());
            found[table].second.insert(loads.begin(), loads.end());
        }
    }
    Bends bends;
    for (const auto& [table, added] : found)
        bends.tables[table] = {{added.first.begin(), added.first.end()}, {added.second.begin(), added.second.end()}};
    for (const auto& plan : plans) {
        std::set<double> slews, loads;
        for (const auto& table : tables_of(cell, plan)) {
            const auto& added = bends.tables.at(table);
            slews.insert(added.first.begin(), added.first.end());
            loads.insert(added.second.begin(), added.second.end());
        }
        bends.plans[plan.name] = {{slews.begin(), slews.end()}, {loads.begin(), loads.end()}};
    }
    return bends;
}

void bends_stage(const Options& options, Stage& stage) {
    for (const auto& name : options.names) {
        Cell cell = load_cell(options, name);
        auto plans = plans_of(cell, slowest_states(options, cell));
        for (const auto& corner : corners()) {
            auto bends = bends_of(options, corner, cell, plans);
            for (const auto& plan : plans) {
                const auto& [slews, loads] = bends.plans.at(plan.name);
                if (slews.empty() && loads.empty()) continue;
                plan_deck(options, corner, cell, plan, bend_points(slews, loads), "bend_" + plan.name, stage);
            }
        }
    }
}

void search_stage(const Options& options, Stage& stage) {
    for (const auto& name : options.names) {
        Cell cell = load_cell(options, name);
        for (const auto& point : search_points())
            states_decks(options, corners().front(), cell, legal_states(cell.function), point.prefix + "states", point,
                         stage);
        for (const auto& corner : corners()) {
            leakage_deck(options, corner, cell, stage);
            capacitance_deck(options, corner, cell, stage);
            if (has_constraints(cell))
                for (const auto& pair : operand_pairs(cell))
                    for (const char* kind : {"setup", "hold"})
                        for (bool rising : {true, false}) constraint_deck(options, corner, cell, pair, kind, rising, stage);
        }
        for (const auto& point : search_points())
            for (const auto& search : searches_of(cell))
                search_deck(options, corners().front(), cell, search, point, stage);
    }
}

// views

Group full_group(const Options& options, const Corner& corner, const Cell& cell, const Plan& plan,
                 const Added& added) {
    Group group = base_group(options, corner, cell, plan);
    const auto& [slews, loads] = added;
    if (slews.empty() && loads.empty()) return group;
    read_into(group, plan, results_of(options, corner, cell.function.name, "bend_" + plan.name),
              bend_points(slews, loads));
    group.slews = merged(slews_ns, slews);
    group.loads = merged(loads_pf, loads);
    return group;
}

Table table_of(const Group& group, const std::string& kind, double scale, double offset_per_load = 0,
               double offset = 0) {
    Table table{group.slews, group.loads, {}};
    for (double slew : group.slews) {
        std::vector<double> row;
        for (double load : group.loads)
            row.push_back(group.values.at(kind + key({slew, load})) * scale - offset_per_load * load - offset);
        table.values.push_back(row);
    }
    return table;
}

double area_of(const Options& options, const std::string& name) {
    std::istringstream lef(read_text(options.lef / (name + ".lef")));
    std::string word;
    while (lef >> word)
        if (word == "SIZE") {
            double width = 0, height = 0;
            std::string by;
            lef >> width >> by >> height;
            if (by != "BY") break;
            return std::round(width * height * 1e6) / 1e6;
        }
    throw std::runtime_error(name + ".lef: no SIZE");
}

struct Cost {
    int decks = 0, analyses = 0;
    double seconds = 0;
};

void add_cost(Cost& cost, const Options& options, const Corner& corner, const std::string& cell) {
    auto folder = options.work / corner.name / cell;
    if (!fs::exists(folder)) return;
    for (const auto& entry : fs::directory_iterator(folder)) {
        if (!fs::exists(entry.path() / "result.txt")) continue;
        std::string deck = deck_name(corner, cell, entry.path().filename().string());
        ++cost.decks;
        cost.analyses += static_cast<int>(Results::read(entry.path() / "result.txt", deck).at("analyses"));
        std::ifstream time(entry.path() / "seconds.txt");
        double seconds = 0;
        if (!(time >> seconds)) throw ResultError(deck + ": no run time in seconds.txt");
        cost.seconds += seconds;
    }
}

// the longest restore of any discharged node, and the state and output where it was seen
struct Precharge {
    double seconds = 0;
    State state;
    std::string output;
};

CellView cell_view(const Options& options, const Corner& corner, const Cell& cell, Precharge& least_precharge) {
    const double vdd = corner.vdd;
    CellView view{cell.function.name, area_of(options, cell.function.name), {}, {}};

    auto capacitance = results_of(options, corner, cell.function.name, "capacitance");
    Slowest slowest = slowest_states(options, cell);
    auto plans = plans_of(cell, slowest);

    auto bends = bends_of(options, corner, cell, plans);
    std::map<std::string, Group> groups;
    for (const auto& plan : plans)
        groups[plan.name] = full_group(options, corner, cell, plan, bends.plans.at(plan.name));

    // each entry the largest of all plans that time the table
    auto table = [&](const std::string& input, const std::string& output, const std::string& kind) {
        std::string name = input + " " + output + " " + kind;
        std::vector<const std::map<std::string, double>*> sweeps;
        for (const auto& plan : plans) {
            auto names = tables_of(cell, plan);
            if (std::find(names.begin(), names.end(), name) != names.end())
                sweeps.push_back(&groups.at(plan.name).values);
        }
        if (sweeps.empty())
            throw std::runtime_error(cell.function.name + ": no deck sweeps " + kind.substr(0, kind.size() - 1) +
                                     " of " + input + " to " + output);
        const auto& [slews, loads] = bends.tables.at(name);
        Group merged_group{merged(slews_ns, slews), merged(loads_pf, loads), {}};
        std::vector<std::string> entries;
        for (const auto& point : grid(merged_group.slews, merged_group.loads))
            entries.push_back(kind + lower(output) + "_" + key(point));
        auto values = largest(sweeps, entries);
        for (std::size_t k = 0; k < entries.size(); ++k) merged_group.values[entries[k]] = values[k];
        return table_of(merged_group, kind + lower(output) + "_", 1e9);
    };

    std::map<std::string, std::vector<TimingArc>> constraints;
    if (has_constraints(cell))
        for (const auto& pair : operand_pairs(cell))
            for (const char* kind : {"setup", "hold"}) {
                Table rising, falling;
                for (bool rise : {true, false}) {
                    auto results = results_of(options, corner, cell.function.name,
                                              std::string(kind) + "_" + lower(pair.pin) + (rise ? "_rise" : "_fall"));
                    std::size_t sides = 0;
                    for (const auto& state : complete_states(cell)) sides += level(state, pair.pin) == !rise;
                    Table table{constraint_slews_ns, constraint_slews_ns, {}};
                    for (std::size_t i = 0; i < constraint_slews_ns.size(); ++i) {
                        std::vector<double> row;
                        for (std::size_t j = 0; j < constraint_slews_ns.size(); ++j) {
                            double worst = -1e9;
                            for (std::size_t s = 0; s < sides; ++s)
                                worst = std::max(worst, results.at(std::string(kind) + "_" + std::to_string(i) + "_" +
                                                                   std::to_string(j) + "_" + std::to_string(s)) * 1e9);
                            row.push_back(worst);
                        }
                        table.values.push_back(row);
                    }
                    (rise ? rising : falling) = table;
                }
                ArcType type = std::string(kind) == "setup" ? ArcType::setup_rising : ArcType::hold_falling;
                TimingArc on_pin{cell.function.clock, type, {}, {}, {}, {}, rising, falling};
                TimingArc on_complement{cell.function.clock, type, {}, {}, {}, {}, falling, rising};
                constraints[pair.pin].push_back(on_pin);
                constraints[pair.complement].push_back(on_complement);
            }

    for (const auto& pin : cell.function.inputs) {
        Pin view_pin;
        view_pin.name = pin;
        double sum = 0;
        int count = 0;
        for (int clock_level = 0; clock_level < (pin == cell.function.clock ? 1 : 2); ++clock_level)
            for (const char* edge : {"rise", "fall"}) {
                sum += std::abs(capacitance.at(std::string("charge_") + edge + "_" + lower(pin) + "_" +
                                               std::to_string(clock_level)));
                ++count;
            }
        view_pin.capacitance = sum / count / vdd * 1e12;
        if (constraints.count(pin)) view_pin.timing = constraints[pin];
        view.pins.push_back(view_pin);
    }

    const bool typical = corner.name == corners().front().name;
    auto states = typical ? legal_states(cell.function) : restore_candidates(options, cell);
    auto chunks = chunk_results(options, corner, cell, typical ? "states" : "restore", states.size());
    for (std::size_t k = 0; k < states.size(); ++k)
        for (const auto& output : cell.function.outputs)
            if (output_of(cell, output, states[k], true)) {
                std::string name = "restore_" + lower(output) + "_" + std::to_string(k);
                double restore = within(chunks[k / 128].at(name), windows_of(corner).precharge - input_lead,
                                        chunks[k / 128].deck(), name);
                if (restore > least_precharge.seconds) least_precharge = {restore, states[k], output};
            }

    for (const auto& output : cell.function.outputs) {
        Pin view_pin;
        view_pin.name = output;
        view_pin.output = true;
        view_pin.function = cell.function.functions.at(output).text();
        view_pin.max_capacitance = loads_pf.back();

        const std::string& clock_pin = cell.function.clock;
        TimingArc arc{clock_pin, ArcType::combinational, table(clock_pin, output, "delay_rise_"),
                      table(clock_pin, output, "slew_rise_"), table(clock_pin, output, "delay_fall_"),
                      table(clock_pin, output, "slew_fall_"), {}, {}};
        view_pin.timing.push_back(arc);

        // energy from the plan of the output's delays at the search point
        auto primary = std::find_if(plans.begin(), plans.end(), [&](const Plan& plan) {
            return plan.energy && std::find(plan.outputs.begin(), plan.outputs.end(), output) != plan.outputs.end();
        });
        if (primary == plans.end())
            throw std::runtime_error(cell.function.name + ": no deck times the energy of " + output);
        const Group& clock = groups.at(primary->name);

        // supply energy in pJ, less the loads that the evaluate charges and the leakage over each window
        int charged = rising_outputs(cell, primary->rise);
        Table evaluate = table_of(clock, "charge_evaluate_", -vdd * 1e12, charged * vdd * vdd);
        Table precharge = table_of(clock, "charge_precharge_", -vdd * 1e12);
        for (std::size_t i = 0; i < clock.slews.size(); ++i)
            for (std::size_t j = 0; j < clock.loads.size(); ++j) {
                Point p{clock.slews[i], clock.loads[j]};
                double ramp = ramp_of(p.slew_ns);
                auto w = table_windows(corner, slowest.longest);
                double evaluate_time = window(w, ramp, p.load_pf), precharge_time = evaluate_time;
                evaluate.values[i][j] += vdd * clock.values.at("current_evaluate_" + key(p)) * evaluate_time * 1e12;
                precharge.values[i][j] += vdd * clock.values.at("current_precharge_" + key(p)) * precharge_time * 1e12;
            }
        view_pin.power.push_back({cell.function.clock, evaluate, precharge});

        for (const auto& data : data_arcs(cell.function)) {
            if (data.output != output) continue;
            TimingArc timing{data.input, ArcType::combinational_rise, table(data.input, output, "delay_rise_"),
                             table(data.input, output, "slew_rise_"), {}, {}, {}, {}};
            view_pin.timing.push_back(timing);
        }
        view.pins.push_back(view_pin);
    }

    auto leakage = results_of(options, corner, cell.function.name, "leakage");
    auto leaking = leakage_states(cell);
    for (std::size_t k = 0; k < leaking.size(); ++k)
        view.leakage.push_back({when_of(cell.function, leaking[k].first, leaking[k].second ? 1 : 0),
                                leakage.at("leakage_" + std::to_string(k)) * 1e12});
    return view;
}

}  // namespace

void write_stage(const Options& options, const std::string& stage_name) {
    Stage stage;
    if (stage_name == "search")
        search_stage(options, stage);
    else if (stage_name == "tables")
        tables_stage(options, stage);
    else if (stage_name == "bends")
        bends_stage(options, stage);
    else
        throw std::invalid_argument("no stage " + stage_name + "; the stages are search, tables and bends");
    write_fragment(options, stage_name, stage);
}

void write_views(const Options& options, const fs::path& liberty_folder, const fs::path& verilog_folder,
                 std::ostream& report) {
    std::map<std::string, CellView> typical;
    std::ostringstream precharge;
    precharge << "# generated by weftpad char: cell, corner, least precharge in ps, the state and the output\n";
    report << std::left << std::setw(12) << "cell" << std::setw(18) << "corner" << std::right << std::setw(7)
           << "decks" << std::setw(12) << "analyses" << std::setw(10) << "seconds" << std::setw(20)
           << "least precharge ps" << "\n";
    std::vector<CellFunction> functions;
    for (const auto& corner : corners()) {
        LibraryView library{"weftpad_" + corner.name, corner, {}, "weftpad char"};
        for (const auto& name : options.names) {
            Cell cell = load_cell(options, name);
            Precharge least_precharge;
            library.cells.push_back(cell_view(options, corner, cell, least_precharge));
            precharge << name << " " << corner.name << " " << number(least_precharge.seconds * 1e12) << " "
                      << when_of(cell.function, least_precharge.state, 1) << " " << least_precharge.output << "\n";
            Cost cost;
            add_cost(cost, options, corner, name);
            report << std::left << std::setw(12) << name << std::setw(18) << corner.name << std::right << std::setw(7)
                   << cost.decks << std::setw(12) << cost.analyses << std::setw(10) << std::fixed
                   << std::setprecision(0) << cost.seconds << std::setw(20) << std::setprecision(1)
                   << least_precharge.seconds * 1e12 << "\n";
            report.unsetf(std::ios::fixed);
            if (corner.name == corners().front().name) {
                typical[name] = library.cells.back();
                functions.push_back(cell.function);
            }
        }
        fs::create_directories(liberty_folder);
        std::ofstream out(liberty_folder / (library.name + ".lib"));
        write_liberty(library, out);
        if (!out) throw std::runtime_error((liberty_folder / (library.name + ".lib")).string() + ": cannot write");
    }
    write_text(options.work / "precharge.txt", precharge.str());

    // the states as they stand before each arc's edge, in the form of sign-off's own reports
    struct Line {
        std::string cell, arc, edge, point, delay, slew;
    };
    std::vector<Line> lines;
    auto point_name = [](const SearchPoint& point) {
        return number(point.slew_ns) + "ns_" + number(point.load_pf) + "pF";
    };
    for (const auto& name : options.names) {
        Cell cell = load_cell(options, name);
        Slowest slowest = slowest_states(options, cell);
        for (std::size_t p = 0; p < search_points().size(); ++p) {
            std::string at = point_name(search_points()[p]);
            for (const auto& output : cell.function.outputs) {
                std::string arc = cell.function.clock + "-" + output;
                const auto& rise = slowest.rise.at(output)[p];
                const auto& fall = slowest.fall.at(output)[p];
                lines.push_back({name, arc, "rise", at, when_of(cell.function, rise.delay, 0),
                                 when_of(cell.function, rise.slew, 0)});
                lines.push_back({name, arc, "fall", at, when_of(cell.function, fall.delay, 1),
                                 when_of(cell.function, fall.slew, 1)});
            }
            for (const auto& arc : data_arcs(cell.function)) {
                const auto& side = slowest.data.at(arc_name(arc))[p];
                lines.push_back({name, arc.input + "-" + arc.output, "rise", at,
                                 when_of(cell.function, with(side.delay, arc.input, false), 1),
                                 when_of(cell.function, with(side.slew, arc.input, false), 1)});
            }
        }
    }
    std::stable_sort(lines.begin(), lines.end(), [](const Line& a, const Line& b) {
        return std::tie(a.cell, a.arc, a.edge) < std::tie(b.cell, b.arc, b.edge);
    });

    std::ostringstream states;
    states << "# generated by weftpad char: cell, arc, edge, table kind (delay or slew), search point, and the "
              "slowest state there before the edge\n";
    for (const auto& line : lines)
        for (const auto& [kind, state] : {std::pair{"delay", line.delay}, std::pair{"slew", line.slew}})
            states << line.cell << " " << line.arc << " " << line.edge << " " << kind << " " << line.point << " "
                   << state << "\n";

    // edges whose tables are swept at more than one state
    report << "\n" << std::left << std::setw(12) << "cell" << std::setw(13) << "arc" << std::setw(6) << "edge"
           << std::setw(7) << "table" << std::setw(16) << "search point"
           << "state before the edge, where an edge's tables are swept at more than one state\n";
    for (std::size_t first = 0; first < lines.size();) {
        std::size_t last = first;
        bool one = true;
        while (last < lines.size() && std::tie(lines[last].cell, lines[last].arc, lines[last].edge) ==
                                          std::tie(lines[first].cell, lines[first].arc, lines[first].edge)) {
            one = one && lines[last].delay == lines[first].delay && lines[last].slew == lines[first].delay;
            ++last;
        }
        for (std::size_t k = first; k < last && !one; ++k)
            for (const auto& [kind, state] : {std::pair{"delay", lines[k].delay}, std::pair{"slew", lines[k].slew}})
                report << std::setw(12) << lines[k].cell << std::setw(13) << lines[k].arc << std::setw(6)
                       << lines[k].edge << std::setw(7) << kind << std::setw(16) << lines[k].point << state << "\n";
        first = last;
    }
    write_text(options.work / "slowest.txt", states.str());
    fs::create_directories(verilog_folder);
    for (const auto& function : functions) {
        std::ofstream out(verilog_folder / (function.name + ".v"));
        write_verilog(function, typical.at(function.name), "weftpad char from the typical Liberty", out);
        if (!out) throw std::runtime_error(function.name + ".v: cannot write");
    }
}

std::vector<std::size_t> bends(const std::vector<double>& index, const std::vector<double>& values) {
    if (index.size() != values.size()) throw std::invalid_argument("an index and its values differ in length");
    std::vector<std::size_t> found;
    for (std::size_t k = 1; k + 1 < index.size(); ++k) {
        double before = (values[k] - values[k - 1]) / (index[k] - index[k - 1]);
        double after = (values[k + 1] - values[k]) / (index[k + 1] - index[k]);
        double miss = std::abs(after - before) * (index[k + 1] - index[k]);
        bool sharp = std::abs(after - before) > std::max(std::abs(before), std::abs(after)) / 2;
        if (sharp && miss > 0.05 * std::abs(values[k + 1]) && miss > 0.002) found.push_back(k);
    }
    return found;
}

Pick beyond(const std::vector<Cycle>& cycles, const Pick& found, const std::vector<Pick>& chosen, double margin) {
    if (chosen.empty()) throw std::invalid_argument("no states chosen to hold a pick against");
    auto kept = [&](std::size_t state, const std::vector<std::size_t>& swept, bool slew) {
        auto value = [&](std::size_t k) {
            if (k >= cycles.size() || !cycles[k].results) throw std::invalid_argument("a pick outside its cycles");
            return cycles[k].results->at(slew ? cycles[k].slew : cycles[k].delay);
        };
        std::size_t best = swept.front();
        for (auto k : swept)
            if (value(k) > value(best)) best = k;
        return value(state) > (1 + margin) * value(best) ? state : best;
    };
    std::vector<std::size_t> delays, slews = {chosen.front().delay};
    for (const auto& pick : chosen) {
        delays.push_back(pick.delay);
        slews.push_back(pick.slew);
    }
    Pick picked = found;
    picked.delay = kept(found.delay, delays, false);
    picked.slew = kept(found.slew, slews, true);
    return picked;
}

std::vector<double> largest(const std::vector<const std::map<std::string, double>*>& sweeps,
                            const std::vector<std::string>& entries) {
    if (sweeps.empty()) throw std::invalid_argument("no sweeps to take the largest of");
    std::vector<double> values;
    for (const auto& entry : entries) {
        double value = -std::numeric_limits<double>::infinity();
        for (const auto* sweep : sweeps) {
            auto found = sweep->find(entry);
            if (found == sweep->end()) throw ResultError("a sweep has no " + entry);
            value = std::max(value, found->second);
        }
        values.push_back(value);
    }
    return values;
}

std::size_t slowest(const std::vector<double>& delays) {
    if (delays.empty()) throw std::invalid_argument("no delays to pick the slowest from");
    return static_cast<std::size_t>(std::max_element(delays.begin(), delays.end()) - delays.begin());
}

Pick pick(const std::vector<Cycle>& cycles, double limit) {
    std::vector<double> delays, slews;
    for (const auto& cycle : cycles) {
        if (!cycle.results) throw std::invalid_argument("a cycle without results");
        const std::string& deck = cycle.results->deck();
        delays.push_back(within(cycle.results->at(cycle.delay), limit, deck, cycle.delay));
        slews.push_back(within(cycle.results->at(cycle.slew), limit, deck, cycle.slew));
    }
    Pick picked;
    picked.delay = slowest(delays);
    picked.slew = slowest(slews);
    picked.longest = delays[picked.delay];
    return picked;
}

}  // namespace weftpad::characterise
