// ----------------------------------------------------------------------------
// bench.cpp  duty-period runs of each arc
// ----------------------------------------------------------------------------
#include "ageing/bench.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

#include "ageing/duty.hpp"
#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/deck.hpp"

namespace ogive::ageing {

namespace {

constexpr double start_time = 10e-12;
constexpr double probe_span = 30e-9;
constexpr double period_per_transition = 20.0;
constexpr double least_edges_per_period = 8.0;
constexpr double step_scale = 0.98713;   // keeps steps off the decimal grid, as in the arc sweep

std::string number(double value) { return spice::spice_number(value); }

// ngspice name of a net of the cell instance X1
std::string probe_name(const spice::Subcircuit& cell, const std::string& net) {
  if (contains(cell.ports, net)) return "v(" + lower(net) + ")";
  return "v(x1." + lower(net) + ")";
}

std::string arc_stem(const arcs::Arc& arc) {
  std::string name = arc.related_pin + "-" + arc.pin;
  if (arc.three_state()) name += "~" + arc.timing_type.substr(std::string("three_state_").size());
  if (arc.timing_type == "clear" || arc.timing_type == "preset") name += "~" + arc.timing_type;
  return name;
}

std::string arc_name(const arcs::Arc& arc, size_t state) {
  std::string name = arc_stem(arc);
  if (arc.states.size() > 1) name += ":" + arcs::when_string(arc.states[state].inputs);
  return name;
}

// columns of a wrdata file with its vector names on the first line
std::map<std::string, std::vector<double>> read_columns(const std::string& text,
                                                        const std::string& source) {
  std::istringstream lines(text);
  std::string header;
  if (!std::getline(lines, header)) throw Error(source + ": empty wrdata file");
  std::vector<std::string> names;
  std::istringstream words(header);
  for (std::string word; words >> word;) names.push_back(word);
  if (names.size() < 2 || names.front() != "time") throw Error(source + ": garbled wrdata header");

  std::map<std::string, std::vector<double>> columns;
  std::string line;
  size_t row = 1;
  while (std::getline(lines, line)) {
    ++row;
    std::istringstream values(line);
    std::vector<double> numbers;
    for (std::string word; values >> word;) {
      try {
        size_t used = 0;
        numbers.push_back(std::stod(word, &used));
        if (used != word.size()) throw Error("");
      } catch (const std::exception&) {
        throw Error(source + ": garbled value on line " + std::to_string(row));
      }
    }
    if (numbers.empty()) continue;
    if (numbers.size() != names.size())
      throw Error(source + ": line " + std::to_string(row) + " has " +
                  std::to_string(numbers.size()) + " values for " +
                  std::to_string(names.size()) + " columns");
    for (size_t k = 0; k < names.size(); ++k) columns[lower(names[k])].push_back(numbers[k]);
  }
  if (columns["time"].size() < 2) throw Error(source + ": fewer than two time points");
  return columns;
}

// ----------------------------------------------------------------------------
// sequential runs
// ----------------------------------------------------------------------------
// Times of a sequential run are counted in quarters of the clock period. The
// run holds three periods (0 to 12), and the duty window is the last two.
constexpr double window_begin = 4;
constexpr double window_end = 12;
constexpr double settles_per_period = 4.0;
constexpr double probe_clock_period = 20e-9;   // quarters of 5 ns, ten times a mid-grid flop's settling

struct Change {
  double quarter;
  bool level;
};

struct Drive {
  std::string pin;
  bool initial = false;
  std::vector<Change> changes;
};

// Stimulus of one sequential state and the output levels it must give.
struct SequentialPlan {
  std::string output;
  std::vector<Drive> drives;
  double edge_quarter = 0;     // the state's own input edge
  double return_quarter = 0;   // the clock edge that reloads the preload
  std::vector<LevelCheck> checks;
};

bool clocked(const arcs::Arc& arc) {
  return arc.timing_type == "rising_edge" || arc.timing_type == "falling_edge";
}

std::string where(const arcs::Arc& arc, const arcs::SideState& state) {
  return arc.timing_type + " arc " + arc.related_pin + " to " + arc.pin + " in state " +
         arcs::when_string(state.inputs);
}

bool level_of(const arcs::Vector& vector, const std::string& pin, const std::string& what) {
  const auto found = vector.find(pin);
  if (found == vector.end()) throw Error(what + " has no level for input " + pin);
  return found->second;
}

// Inputs during the preload. The sequential search names the data pin
// alone, so every other input keeps the state's level, as in the preload of
// the arc sweep.
arcs::Vector preload_levels(const arcs::SideState& state) {
  arcs::Vector levels = state.inputs;
  for (const auto& [pin, level] : state.preload) levels[pin] = level;
  return levels;
}

SequentialPlan sequential_plan(const arcs::CellArcs& cell_arcs, const arcs::Arc& arc,
                               const arcs::SideState& state) {
  const auto& reg = cell_arcs.reg;
  const std::string what = cell_arcs.cell + ": " + where(arc, state);
  if (reg.empty()) throw Error(what + ", but the cell has no register");
  if (!contains(cell_arcs.outputs, arc.pin)) throw Error(what + ": " + arc.pin + " is no output");
  if (!contains(cell_arcs.inputs, reg.clock))
    throw Error(what + ": register clock " + reg.clock + " is no input");
  for (const auto* vector : {&state.inputs, &state.preload})
    for (const auto& [pin, level] : *vector)
      if (!contains(cell_arcs.inputs, pin)) throw Error(what + ": " + pin + " is no input");
  if (state.preload.empty()) throw Error(what + " has no preload");

  const bool active_rise = reg.rising;
  const bool edge_rise = arcs::input_edges(arc, state).front();

  // asserted level of each asynchronous pin
  std::map<std::string, bool> asserted;
  if (!reg.clear.empty()) asserted[reg.clear] = reg.clear_level;
  if (!reg.preset.empty()) asserted[reg.preset] = reg.preset_level;

  SequentialPlan plan;
  plan.output = arc.pin;
  Drive clock{reg.clock, !active_rise, {}};
  for (double start : {1.0, 5.0, 9.0}) {
    clock.changes.push_back({start, active_rise});
    clock.changes.push_back({start + 2, !active_rise});
  }

  double data_on = 0, data_off = 0;
  if (clocked(arc)) {
    if (arc.related_pin != reg.clock)
      throw Error(what + ": related pin is not the register clock " + reg.clock);
    if (edge_rise != active_rise)
      throw Error(what + ": the register is clocked on the other edge");
    plan.edge_quarter = 5;
    data_on = 4;
    data_off = 8;
  } else {
    const auto pin = asserted.find(arc.related_pin);
    if (pin == asserted.end())
      throw Error(what + ": related pin is neither the register's clear nor its preset");
    if (edge_rise != pin->second)
      throw Error(what + ": its edge does not assert " + arc.related_pin);
    if (state.inputs.count(arc.related_pin) ||
        (state.preload.count(arc.related_pin) && state.preload.at(arc.related_pin) == pin->second))
      throw Error(what + " holds " + arc.related_pin + " asserted outside its edge");

    // Assert while the clock is at the state's level: in its idle phase
    // (quarter 4) or its active phase (quarter 6).
    const bool clock_level = level_of(state.inputs, reg.clock, what);
    plan.edge_quarter = clock_level == active_rise ? 6 : 4;
    plan.drives.push_back({arc.related_pin, !pin->second,
                           {{plan.edge_quarter, pin->second},
                            {plan.edge_quarter + 2, !pin->second}}});
    data_on = plan.edge_quarter - 0.5;
    data_off = plan.edge_quarter + 0.5;
  }
  plan.return_quarter = 9;
  plan.drives.push_back(clock);

  // Data and every other input take the state's levels for the state's edge
  // and the preload's levels for the edge that returns.
  bool toggles = false;
  for (const auto& input : cell_arcs.inputs) {
    if (input == reg.clock || input == arc.related_pin) continue;
    const bool to = level_of(state.inputs, input, what);
    const bool from = input == reg.data ? level_of(state.preload, input, what + ", preload")
                                        : level_of(preload_levels(state), input, what);
    const auto pin = asserted.find(input);
    if (pin != asserted.end() && (from == pin->second || to == pin->second))
      throw Error(what + " asserts " + input + " while it is clocked");
    Drive drive{input, from, {}};
    if (from != to) {
      toggles = true;
      drive.changes.push_back({data_on, to});
      drive.changes.push_back({data_off, from});
      if (data_on + 8 < window_end) drive.changes.push_back({data_on + 8, to});
    }
    plan.drives.push_back(drive);
  }
  if (clocked(arc) && !toggles) throw Error(what + " loads the same inputs as its preload");

  plan.checks = {{plan.edge_quarter, !state.driven_high},
                 {plan.edge_quarter + (clocked(arc) ? 4 : 2), state.driven_high},
                 {window_end, !state.driven_high}};
  return plan;
}

// ngspice alter vector of one drive. The start and end of each edge come as
// text, a number or a $& variable.
std::string drive_vector(const Drive& drive, double vdd,
                         const std::function<std::string(double, bool)>& start,
                         const std::function<std::string(double, bool)>& end) {
  std::string text = "[ 0 " + number(drive.initial ? vdd : 0.0);
  bool level = drive.initial;
  for (const auto& change : drive.changes) {
    text += " " + start(change.quarter, change.level) + " " + number(level ? vdd : 0.0);
    level = change.level;
    text += " " + end(change.quarter, change.level) + " " + number(level ? vdd : 0.0);
  }
  return text + " ]";
}

// linear interpolation inside the run
double value_at(const std::vector<double>& time, const std::vector<double>& values, double at) {
  const auto upper = std::lower_bound(time.begin(), time.end(), at);
  if (upper == time.end() || (upper == time.begin() && *upper > at))
    throw Error("time " + number(at) + " lies outside the run");
  const size_t k = size_t(upper - time.begin());
  if (*upper == at) return values[k];
  const double fraction = (at - time[k - 1]) / (time[k] - time[k - 1]);
  return values[k - 1] + fraction * (values[k] - values[k - 1]);
}

// columns cut to [begin, end], interpolated at both ends
using Columns = std::map<std::string, std::vector<double>>;

Columns cut_window(const Columns& columns, double begin, double end) {
  const auto& time = columns.at("time");
  Columns cut;
  for (const auto& [name, values] : columns) {
    auto& into = cut[name];
    into.push_back(value_at(time, values, begin));
    for (size_t k = 0; k < time.size(); ++k)
      if (time[k] > begin && time[k] < end) into.push_back(values[k]);
    into.push_back(value_at(time, values, end));
  }
  return cut;
}

}  // namespace

// ----------------------------------------------------------------------------
// simulation
// ----------------------------------------------------------------------------
CellDuty simulate_duty(const DutyContext& context, const liberty::KitCell& kit_cell,
                       const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
                       const std::filesystem::path& netlist,
                       const std::map<std::string, double>& thresholds) {
  const auto& header = context.header;
  const auto& th = header.thresholds;
  const auto& units = header.units;
  const double vdd = header.nom_voltage * units.voltage;

  std::ostringstream models, sources, loads, body;
  for (const auto& line : context.kit.model_lines) models << line << "\n";
  sources << spice::supply_sources(context.kit, cell.ports, vdd);
  for (const auto& input : cell_arcs.inputs)
    sources << "Vin_" << input << " " << input << " 0 pwl(0 0 1 0)\n";
  for (const auto& output : cell_arcs.outputs)
    loads << "Cload_" << output << " " << output << " 0 1e-15\n";

  // While a three-state output is in high impedance a 1 mS hold pulls it to
  // the opposite rail of its driven level, as the other driver of a bus
  // would, so that it swings fully in every period.
  const auto held = characterise::three_state_outputs(cell_arcs);
  loads << characterise::hold_elements(held);

  // every net a device touches
  std::set<std::string> nets;
  for (const auto& device : cell.devices) {
    if (device.nodes.size() != 4) throw Error(cell.name + ": device " + device.name +
                                              " has not four terminals");
    for (size_t k = 0; k < 3; ++k) nets.insert(device.nodes[k]);
    if (!thresholds.count(device.name))
      throw Error(cell.name + ": no fresh threshold for device " + device.name);
  }
  std::string probes;
  for (const auto& net : nets) probes += " " + probe_name(cell, net);

  CellDuty duty;
  std::vector<std::string> expected, files;
  std::map<size_t, SequentialPlan> plans;   // by run index
  size_t index = 0;
  for (const auto& arc : cell_arcs.arcs) {
    // A disable state toggles the same vector as its enable state.
    if (arc.disable()) continue;
    if (arc.constraint())
      throw Error(cell.name + ": constraint " + arc.related_pin + " to " + arc.pin +
                  " stands among the timing arcs");
    std::vector<SequentialPlan> arc_plans;
    if (arc.sequential())
      for (const auto& state : arc.states)
        arc_plans.push_back(sequential_plan(cell_arcs, arc, state));

    // A clocked state whose inputs and preload are those of an earlier
    // state swapped runs that state's window shifted by one clock period,
    // so it is not run again.
    std::vector<size_t> windows;
    for (size_t s = 0; s < arc.states.size(); ++s) {
      const auto& state = arc.states[s];
      const bool shifted =
          clocked(arc) &&
          std::any_of(windows.begin(), windows.end(), [&](size_t earlier) {
            const auto& other = arc.states[earlier];
            return other.inputs == preload_levels(state) &&
                   preload_levels(other) == state.inputs &&
                   other.driven_high != state.driven_high;
          });
      if (!shifted) windows.push_back(s);
    }

    const auto* grid = kit_cell.grid(arc.related_pin, arc.pin, arc.timing_type);
    if (!grid) throw Error(cell.name + ": the kit has no timing table for " + arc.related_pin +
                           " to " + arc.pin);
    const double slew = grid->index_1[grid->index_1.size() / 2] * units.time;
    const double load = grid->index_2[grid->index_2.size() / 2] * units.capacitance;
    const auto rise = characterise::input_edge(header, slew, true);
    const auto fall = characterise::input_edge(header, slew, false);
    const double step = std::clamp(rise.full / 50.0, 0.1e-12, 2e-12) * step_scale;

    if (arc.sequential()) {
      const double longest_edge = std::max(rise.full, fall.full);
      auto edge_length = [&](bool level) { return level ? rise.full : fall.full; };
      for (size_t s : windows) {
        const auto& state = arc.states[s];
        const auto& plan = arc_plans[s];
        const std::string id = std::to_string(index);
        const std::string out = "v(" + lower(arc.pin) + ")";
        plans[index++] = plan;
        duty.arc_names.push_back(windows.size() > 1 ? arc_name(arc, s) : arc_stem(arc));
        body << "* arc " << duty.arc_names.back() << "\n";
        for (const auto& output : cell_arcs.outputs)
          body << "alter cload_" << lower(output) << " = "
               << number(output == arc.pin ? load : 1e-15) << "\n";
        for (const auto& output : held)
          body << "alter @vholdon_" << lower(output) << "[pwl] = [ 0 0 1 0 ]\n";

        // probe run at a long clock period
        auto probe_time = [&](double quarter) { return quarter * probe_clock_period / 4; };
        for (const auto& drive : plan.drives)
          body << "alter @vin_" << lower(drive.pin) << "[pwl] = "
               << drive_vector(
                      drive, vdd,
                      [&](double quarter, bool) { return number(probe_time(quarter)); },
                      [&](double quarter, bool level) {
                        return number(probe_time(quarter) + edge_length(level));
                      })
               << "\n";
        const double td = probe_time(window_begin);
        const double lower_rise = th.slew_lower_rise / 100.0 * vdd;
        const double upper_rise = th.slew_upper_rise / 100.0 * vdd;
        const double lower_fall = th.slew_lower_fall / 100.0 * vdd;
        const double upper_fall = th.slew_upper_fall / 100.0 * vdd;
        const double rise_cause = probe_time(state.driven_high ? plan.edge_quarter
                                                               : plan.return_quarter);
        const double fall_cause = probe_time(state.driven_high ? plan.return_quarter
                                                               : plan.edge_quarter);
        body << "tran " << number(step * 10) << " " << number(probe_time(window_end)) << " 0 "
             << number(step * 10) << "\n"
             << "meas tran tr" << id << " trig " << out << " val=" << number(lower_rise)
             << " rise=1 td=" << number(td) << " targ " << out << " val=" << number(upper_rise)
             << " rise=1 td=" << number(td) << "\n"
             << "set tr" << id << " = \"$&tr" << id << "\"\n"
             << "meas tran tf" << id << " trig " << out << " val=" << number(upper_fall)
             << " fall=1 td=" << number(td) << " targ " << out << " val=" << number(lower_fall)
             << " fall=1 td=" << number(td) << "\n"
             << "set tf" << id << " = \"$&tf" << id << "\"\n"
             << "meas tran xr" << id << " when " << out << "=" << number(upper_rise)
             << " rise=1 td=" << number(td) << "\n"
             << "meas tran xf" << id << " when " << out << "=" << number(lower_fall)
             << " fall=1 td=" << number(td) << "\n"
             << "let rsettle = xr" << id << " - " << number(rise_cause) << "\n"
             << "let fsettle = xf" << id << " - " << number(fall_cause) << "\n"
             << "let settle = (rsettle + fsettle + abs(rsettle - fsettle)) / 2\n"
             // A settling longer than a probe quarter means that the output
             // moved at another edge than the state names. The window's level
             // checks then fail, so it must not stretch the run first.
             << "if settle > " << number(probe_time(1)) << "\n"
             << "let settle = 0\n"
             << "end\n";
        for (const char* name : {"tr", "tf", "xr", "xf"}) expected.push_back(name + id);

        // clock period
        body << "let slowest = ($tr" << id << " + $tf" << id << " + abs($tr" << id << " - $tf"
             << id << ")) / 2\n"
             << "let period" << id << " = " << period_per_transition << " * slowest\n"
             << "if period" << id << " < " << number(least_edges_per_period * longest_edge)
             << "\n"
             << "let period" << id << " = " << number(least_edges_per_period * longest_edge)
             << "\n"
             << "end\n"
             << "if period" << id << " < " << settles_per_period << " * settle\n"
             << "let period" << id << " = " << settles_per_period << " * settle\n"
             << "end\n"
             << "print period" << id << "\n";

        // three clock periods, each change at its quarter
        std::set<std::pair<double, bool>> points;
        for (const auto& drive : plan.drives)
          for (const auto& change : drive.changes) points.insert({change.quarter, change.level});
        auto point_name = [](double quarter) {
          return "ev" + std::to_string(int(std::lround(quarter * 2)));
        };
        std::set<double> quarters;
        for (const auto& [quarter, level] : points) quarters.insert(quarter);
        for (double quarter : quarters)
          body << "let " << point_name(quarter) << " = " << number(quarter) << " * period" << id
               << " / 4\n";
        for (const auto& [quarter, level] : points)
          body << "let " << point_name(quarter) << (level ? "r" : "f") << " = "
               << point_name(quarter) << " + " << number(edge_length(level)) << "\n";
        for (const auto& drive : plan.drives)
          body << "alter @vin_" << lower(drive.pin) << "[pwl] = "
               << drive_vector(
                      drive, vdd,
                      [&](double quarter, bool) { return "$&" + point_name(quarter); },
                      [&](double quarter, bool level) {
                        return "$&" + point_name(quarter) + (level ? "r" : "f");
                      })
               << "\n";
        body << "let stop" << id << " = " << number(window_end) << " * period" << id << " / 4\n"
             << "tran " << number(step) << " $&stop" << id << " 0 " << number(step) << "\n"
             << "wrdata duty" << id << ".txt" << probes
             << (nets.count(arc.pin) ? "" : " " + probe_name(cell, arc.pin)) << "\n";
        expected.push_back("period" + id);
        files.push_back("duty" + id + ".txt");
      }
      continue;
    }

    for (size_t s = 0; s < arc.states.size(); ++s) {
      const auto& state = arc.states[s];
      const std::string id = std::to_string(index++);
      const std::string out = "v(" + lower(arc.pin) + ")";
      duty.arc_names.push_back(arc_name(arc, s));

      body << "* arc " << duty.arc_names.back() << "\n";
      for (const auto& [name, value] : state.inputs)
        body << "alter @vin_" << lower(name) << "[pwl] = [ 0 " << number(value ? vdd : 0.0)
             << " 1 " << number(value ? vdd : 0.0) << " ]\n";
      body << "alter cload_" << lower(arc.pin) << " = " << number(load) << "\n";

      // Hold controls of a three-state arc: off while the output is driven,
      // on over 1 ps after a disabling edge ends, off 5 ps before an
      // enabling edge starts.
      const bool three_state = arc.three_state();
      const std::string hold = "@vholdon_" + lower(arc.pin) + "[pwl]";
      for (const auto& output : held)
        body << "alter @vholdon_" << lower(output) << "[pwl] = [ 0 0 1 0 ]\n";
      if (three_state)
        body << "alter vhold_" << lower(arc.pin) << " dc = "
             << number(state.driven_high ? 0.0 : vdd) << "\n";
      auto hold_edge = [&](bool input_rise, const characterise::Edge& edge) {
        if (!three_state) return std::string();
        const bool enabling = input_rise == state.positive;
        using characterise::hold_ramp;
        const double off = start_time - characterise::hold_release;
        const double on = start_time + edge.full;
        return "alter " + hold + " = " +
               (enabling ? "[ 0 1 " + number(off - hold_ramp) + " 1 " + number(off) + " 0 ]"
                         : "[ 0 0 " + number(on) + " 0 " + number(on + hold_ramp) + " 1 ]") +
               "\n";
      };

      // output transitions of both edges
      for (bool input_rise : {true, false}) {
        const bool enabling = input_rise == state.positive;
        const bool output_rise = !three_state ? input_rise == state.positive
                                 : enabling   ? state.driven_high
                                              : !state.driven_high;
        const double lower_level =
            (output_rise ? th.slew_lower_rise : th.slew_lower_fall) / 100.0 * vdd;
        const double upper_level =
            (output_rise ? th.slew_upper_rise : th.slew_upper_fall) / 100.0 * vdd;
        const std::string edge_word = output_rise ? " rise=1" : " fall=1";
        const std::string name = (input_rise ? "tr" : "tf") + id;
        const auto& edge = input_rise ? rise : fall;
        body << "alter @vin_" << lower(arc.related_pin)
             << "[pwl] = " << characterise::pwl_vector(edge, start_time) << "\n"
             << hold_edge(input_rise, edge)
             << "tran " << number(step * 10) << " " << number(start_time + edge.full + probe_span)
             << " 0 " << number(step * 10) << "\n"
             << "meas tran " << name << " trig " << out << " val="
             << number(output_rise ? lower_level : upper_level) << edge_word << " targ " << out
             << " val=" << number(output_rise ? upper_level : lower_level) << edge_word << "\n"
             << "set " << name << " = \"$&" << name << "\"\n";
        expected.push_back(name);
      }

      // one period of the sensitised vector
      const double v_low = 0.0, v_high = vdd;
      body << "let slowest = ($tr" << id << " + $tf" << id << " + abs($tr" << id << " - $tf" << id
           << ")) / 2\n"
           << "let period" << id << " = " << period_per_transition << " * slowest\n"
           << "if period" << id << " < " << number(least_edges_per_period * rise.full) << "\n"
           << "let period" << id << " = " << number(least_edges_per_period * rise.full) << "\n"
           << "end\n"
           << "print period" << id << "\n"
           << "let t1 = period" << id << " / 4\n"
           << "let t2 = t1 + " << number(rise.full) << "\n"
           << "let t3 = 3 * period" << id << " / 4\n"
           << "let t4 = t3 + " << number(fall.full) << "\n"
           << "alter @vin_" << lower(arc.related_pin) << "[pwl] = [ 0 " << number(v_low)
           << " $&t1 " << number(v_low) << " $&t2 " << number(v_high) << " $&t3 "
           << number(v_high) << " $&t4 " << number(v_low) << " ]\n";
      if (three_state) {
        // high impedance after the rise where it disables, else before it
        // and after the fall
        body << "let h1 = t1 - " << number(characterise::hold_release) << "\n"
             << "let h0 = h1 - " << number(characterise::hold_ramp) << "\n"
             << "let h2 = t2 + " << number(characterise::hold_ramp) << "\n"
             << "let h3 = t3 - " << number(characterise::hold_release) << "\n"
             << "let h5 = h3 - " << number(characterise::hold_ramp) << "\n"
             << "let h4 = t4 + " << number(characterise::hold_ramp) << "\n";
        if (state.positive)
          body << "alter " << hold << " = [ 0 1 $&h0 1 $&h1 0 $&t4 0 $&h4 1 ]\n";
        else
          body << "alter " << hold << " = [ 0 0 $&t2 0 $&h2 1 $&h5 1 $&h3 0 ]\n";
      }
      body
           << "tran " << number(step) << " $&period" << id << " 0 " << number(step) << "\n"
           << "wrdata duty" << id << ".txt" << probes << "\n";
      expected.push_back("period" + id);
      files.push_back("duty" + id + ".txt");
    }
  }

  std::string ports;
  for (const auto& port : cell.ports) ports += port + " ";
  spice::Deck deck;
  const auto netlist_path = std::filesystem::absolute(netlist);
  deck.text = spice::render(spice::load_template(context.decks, "duty_period"),
                            {{"cell", cell.name},
                             {"models", models.str()},
                             {"netlist", netlist_path.string()},
                             {"temperature", number(header.nom_temperature)},
                             {"sources", sources.str()},
                             {"ports", ports},
                             {"loads", loads.str()},
                             {"body", body.str()}});
  deck.includes.push_back(netlist_path);
  const auto output = context.runner.run(deck, expected, files);

  // duty of every device in every arc
  for (size_t k = 0; k < files.size(); ++k) {
    auto columns = read_columns(output.files.at(files[k]), cell.name + " " + files[k]);
    const double period = output.measures.at("period" + std::to_string(k));
    duty.period[duty.arc_names[k]] = period;

    // Only the last two clock periods of a sequential run count, and the
    // output must stand at each level the plan gives it.
    const auto plan = plans.find(k);
    if (plan != plans.end()) {
      const auto& pin = plan->second.output;
      const auto found = columns.find(probe_name(cell, pin));
      if (found == columns.end())
        throw Error(cell.name + ": no waveform of output " + pin + " in " + files[k]);
      const auto miss = sequential_miss(columns.at("time"), found->second, period,
                                        plan->second.checks, th.slew_lower_fall / 100.0 * vdd,
                                        th.slew_upper_rise / 100.0 * vdd);
      if (!miss.empty())
        throw Error(cell.name + ": arc " + duty.arc_names[k] + " leaves " + pin + " " + miss);

      // The printed period carries seven digits, so the run's own stop
      // time closes the window.
      columns = cut_window(columns, window_begin * period / 4, columns.at("time").back());
    }
    const auto& time = columns.at("time");
    for (const auto& device : cell.devices) {
      const auto kind = device_kind(context.kit, device.model);
      auto column = [&](const std::string& net) -> const std::vector<double>& {
        const auto found = columns.find(probe_name(cell, net));
        if (found == columns.end())
          throw Error(cell.name + ": no waveform of net " + net + " in " + files[k]);
        return found->second;
      };
      const double value = duty_factor(kind, thresholds.at(device.name), time,
                                       column(device.nodes[0]), column(device.nodes[1]),
                                       column(device.nodes[2]));
      duty.per_arc[device.name].push_back(value);
    }
  }
  for (const auto& [device, values] : duty.per_arc)
    duty.used[device] = *std::max_element(values.begin(), values.end());
  return duty;
}

std::string sequential_miss(const std::vector<double>& time, const std::vector<double>& output,
                            double period, const std::vector<LevelCheck>& checks,
                            double lower_level, double upper_level) {
  if (time.size() < 2 || output.size() != time.size())
    throw Error("sequential run: " + std::to_string(time.size()) + " times for " +
                std::to_string(output.size()) + " output points");
  if (!(period > 0)) throw Error("sequential run: period " + number(period) + " s");

  const double stop = time.back();
  if (std::abs(stop - window_end * period / 4) > 1e-5 * period)
    return "stopping at " + number(stop) + " s, not after three periods of " + number(period) +
           " s";
  for (const auto& check : checks) {
    const double at = std::min(check.quarter * period / 4, stop);
    const double level = value_at(time, output, at);
    if (check.high ? level < upper_level : level > lower_level)
      return "at " + number(level) + " V at " + number(at) + " s, where it must be " +
             (check.high ? "high" : "low");
  }
  return "";
}

// ----------------------------------------------------------------------------
// duty file
// ----------------------------------------------------------------------------
void write_duty(const std::filesystem::path& path, const spice::Subcircuit& cell, const Kit& kit,
                const CellDuty& duty) {
  std::ostringstream text;
  text << "# duty of each device per arc, written by ogive duty\n";
  text << "device,kind,model,width,length";
  for (const auto& name : duty.arc_names) text << ",arc " << name;
  text << ",used\n";
  for (const auto& device : cell.devices) {
    text << device.name << "," << kind_name(device_kind(kit, device.model)) << "," << device.model
         << "," << device.width << "," << device.length;
    for (double value : duty.per_arc.at(device.name)) text << "," << value;
    text << "," << duty.used.at(device.name) << "\n";
  }
  text << "# period";
  for (const auto& name : duty.arc_names) text << "," << name << "=" << duty.period.at(name);
  text << "\n";

  std::filesystem::create_directories(path.parent_path());
  const auto temporary = path.string() + ".tmp";
  {
    std::ofstream file(temporary);
    file << text.str();
    if (!file) throw Error("can't write " + temporary);
  }
  std::filesystem::rename(temporary, path);
}

CellDuty read_duty(const std::filesystem::path& path) {
  std::ifstream file(path);
  if (!file) throw Error("can't read duty file " + path.string());
  CellDuty duty;
  std::string line;
  bool header_seen = false;
  size_t row = 0;
  while (std::getline(file, line)) {
    ++row;
    if (line.empty() || line[0] == '#') continue;
    std::vector<std::string> fields;
    std::istringstream split(line);
    for (std::string field; std::getline(split, field, ',');) fields.push_back(field);
    if (!header_seen) {
      if (fields.size() < 7 || fields[0] != "device" || fields.back() != "used")
        throw Error(path.string() + ": garbled header");
      for (size_t k = 5; k + 1 < fields.size(); ++k) {
        if (fields[k].rfind("arc ", 0) != 0) throw Error(path.string() + ": garbled header");
        duty.arc_names.push_back(fields[k].substr(4));
      }
      header_seen = true;
      continue;
    }
    if (fields.size() != duty.arc_names.size() + 6)
      throw Error(path.string() + ": line " + std::to_string(row) + " has the wrong field count");
    try {
      std::vector<double> values;
      for (size_t k = 5; k + 1 < fields.size(); ++k) values.push_back(std::stod(fields[k]));
      duty.per_arc[fields[0]] = values;
      duty.used[fields[0]] = std::stod(fields.back());
    } catch (const std::exception&) {
      throw Error(path.string() + ": garbled number on line " + std::to_string(row));
    }
  }
  if (!header_seen || duty.used.empty()) throw Error(path.string() + ": no devices");
  return duty;
}

}  // namespace ogive::ageing
