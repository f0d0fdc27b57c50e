// ----------------------------------------------------------------------------
// sequential.cpp  registers found from transients
// ----------------------------------------------------------------------------
#include <algorithm>
#include <sstream>

#include "arcs/search.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/deck.hpp"

namespace ogive::arcs {

namespace {

std::string number(double value) { return spice::spice_number(value); }

// A pin name, with the level at which it is asserted.
std::pair<std::string, bool> asserted_pin(const std::string& expression, const std::string& what,
                                          const std::string& cell) {
  std::string text;
  for (char c : expression)
    if (c != ' ' && c != '"' && c != '(' && c != ')') text += c;
  const bool low = !text.empty() && text.front() == '!';
  if (low) text.erase(0, 1);
  if (text.empty() || text.find_first_of("!&|*+^'") != std::string::npos)
    throw Error(cell + ": " + what + " \"" + expression + "\" is not one pin; not handled yet");
  return {text, !low};
}

}  // namespace

// ----------------------------------------------------------------------------
// register
// ----------------------------------------------------------------------------
Register register_from_kit(const liberty::KitCell& kit_cell, const std::vector<std::string>& inputs) {
  const std::string& cell = kit_cell.name;
  if (kit_cell.ff_state.empty() || kit_cell.clocked_on.empty() || kit_cell.next_state.empty())
    throw Error(cell + ": sequential cell without one ff group of clocked_on and next_state; "
                       "not handled yet");
  Register reg;
  reg.state = kit_cell.ff_state;
  reg.inverse = kit_cell.ff_inverse;
  const auto [clock, clock_high] = asserted_pin(kit_cell.clocked_on, "clocked_on", cell);
  if (!clock_high) throw Error(cell + ": falling-edge clock not handled yet");
  reg.clock = clock;
  const auto [data, data_high] = asserted_pin(kit_cell.next_state, "next_state", cell);
  if (!data_high) throw Error(cell + ": inverted next_state not handled yet");
  reg.data = data;
  if (!kit_cell.clear.empty())
    std::tie(reg.clear, reg.clear_level) = asserted_pin(kit_cell.clear, "clear", cell);
  if (!kit_cell.preset.empty())
    std::tie(reg.preset, reg.preset_level) = asserted_pin(kit_cell.preset, "preset", cell);

  std::vector<std::string> named{reg.clock, reg.data};
  if (!reg.clear.empty()) named.push_back(reg.clear);
  if (!reg.preset.empty()) named.push_back(reg.preset);
  for (const auto& pin : named)
    if (!contains(inputs, pin)) throw Error(cell + ": ff pin " + pin + " is not an input");
  for (const auto& input : inputs)
    if (!contains(named, input))
      throw Error(cell + ": input " + input + " is not named by the ff group; not handled yet");
  return reg;
}

bool output_inverted(const Register& reg, const std::string& pin, const std::string& function) {
  std::string text;
  for (char c : function)
    if (c != ' ' && c != '"' && c != '(' && c != ')') text += c;
  if (text == reg.state || text == "!" + reg.inverse) return false;
  if (text == reg.inverse || text == "!" + reg.state) return true;
  throw Error("output " + pin + " function \"" + function + "\" is not the register's state");
}

bool stored_level(const Register& reg, const CellArcs& cell_arcs, const std::string& output,
                  bool stored) {
  for (const auto& pin : cell_arcs.pins)
    if (pin.name == output) return stored != output_inverted(reg, output, pin.function);
  throw Error(cell_arcs.cell + ": no pin " + output);
}

// ----------------------------------------------------------------------------
// arcs of a register
// ----------------------------------------------------------------------------
void register_arcs(CellArcs& cell_arcs,
                   const std::map<std::string, std::vector<Vector>>& asynchronous_states) {
  const Register& reg = cell_arcs.reg;
  Vector released;
  if (!reg.clear.empty()) released[reg.clear] = !reg.clear_level;
  if (!reg.preset.empty()) released[reg.preset] = !reg.preset_level;

  for (const auto& output : cell_arcs.outputs) {
    Arc clocked;
    clocked.related_pin = reg.clock;
    clocked.pin = output;
    clocked.timing_type = "rising_edge";
    for (bool data : {true, false}) {
      SideState state;
      state.inputs = released;
      state.inputs[reg.data] = data;
      state.preload[reg.data] = !data;
      state.driven_high = stored_level(reg, cell_arcs, output, data);
      state.positive = state.driven_high;
      clocked.states.push_back(state);
    }
    cell_arcs.arcs.push_back(clocked);

    for (const auto& [pin, stored] : {std::make_pair(reg.clear, false),
                                      std::make_pair(reg.preset, true)}) {
      if (pin.empty()) continue;
      const auto found = asynchronous_states.find(pin);
      if (found == asynchronous_states.end() || found->second.empty())
        throw Error(cell_arcs.cell + ": " + pin + " moves " + output + " in no state");
      const bool level = pin == reg.clear ? reg.clear_level : reg.preset_level;
      Arc asynchronous;
      asynchronous.related_pin = pin;
      asynchronous.pin = output;
      const bool after = stored_level(reg, cell_arcs, output, stored);
      asynchronous.timing_type = after ? "preset" : "clear";
      for (const auto& inputs : found->second) {
        SideState state;
        state.inputs = inputs;
        state.preload[reg.data] = !stored;
        state.driven_high = after;
        state.positive = level == after;
        asynchronous.states.push_back(state);
      }
      cell_arcs.arcs.push_back(asynchronous);
    }
  }

  // setup and hold on the data pin, recovery and removal on each
  // asynchronous pin; a state per edge of the constrained pin
  for (const char* type : {"setup_rising", "hold_rising"}) {
    Arc constraint;
    constraint.related_pin = reg.clock;
    constraint.pin = reg.data;
    constraint.timing_type = type;
    for (bool rise : {true, false}) {
      SideState state;
      state.inputs = released;
      state.positive = rise;
      state.driven_high = rise;
      state.preload[reg.data] = !rise;
      constraint.states.push_back(state);
    }
    cell_arcs.constraints.push_back(constraint);
  }
  for (const auto& [pin, level] : {std::make_pair(reg.clear, reg.clear_level),
                                   std::make_pair(reg.preset, reg.preset_level)}) {
    if (pin.empty()) continue;
    const bool stored = pin == reg.preset;
    for (const char* type : {"recovery_rising", "removal_rising"}) {
      Arc constraint;
      constraint.related_pin = reg.clock;
      constraint.pin = pin;
      constraint.timing_type = type;
      SideState state;
      state.inputs = released;
      state.inputs.erase(pin);
      state.inputs[reg.data] = !stored;
      state.positive = !level;
      state.driven_high = !stored;
      constraint.states.push_back(state);
      cell_arcs.constraints.push_back(constraint);
    }
  }

  // pulse widths: the clock high and low, storing either level, and each
  // asynchronous pin at its asserted level with the clock at rest
  Arc clock_pulse;
  clock_pulse.related_pin = reg.clock;
  clock_pulse.pin = reg.clock;
  clock_pulse.timing_type = "min_pulse_width";
  for (bool high : {true, false})
    for (bool data : {true, false}) {
      SideState state;
      state.inputs = released;
      state.inputs[reg.data] = data;
      state.positive = high;
      state.driven_high = data;
      state.preload[reg.data] = !data;
      clock_pulse.states.push_back(state);
    }
  cell_arcs.constraints.push_back(clock_pulse);
  for (const auto& [pin, level] : {std::make_pair(reg.clear, reg.clear_level),
                                   std::make_pair(reg.preset, reg.preset_level)}) {
    if (pin.empty()) continue;
    const bool stored = pin == reg.preset;
    Arc pulse;
    pulse.related_pin = pin;
    pulse.pin = pin;
    pulse.timing_type = "min_pulse_width";
    SideState state;
    state.inputs = released;
    state.inputs.erase(pin);
    state.inputs[reg.clock] = !reg.rising;
    state.inputs[reg.data] = !stored;
    state.positive = level;
    state.driven_high = stored;
    pulse.states.push_back(state);
    cell_arcs.constraints.push_back(pulse);
  }
}

CellArcs leave_out(const CellArcs& cell_arcs, const std::vector<std::string>& left_out) {
  CellArcs kept = cell_arcs;
  for (const auto& entry : left_out) {
    const auto first = entry.find(':');
    const auto second = first == std::string::npos ? first : entry.find(':', first + 1);
    if (second == std::string::npos)
      throw Error("left_out entry \"" + entry + "\" is not CELL:TIMING_TYPE:EDGE");
    if (entry.substr(0, first) != cell_arcs.cell) continue;
    const std::string type = entry.substr(first + 1, second - first - 1);
    const std::string edge = entry.substr(second + 1);
    if (edge != "rise" && edge != "fall")
      throw Error("left_out entry \"" + entry + "\" names no edge rise or fall");
    bool found = false;
    for (auto& constraint : kept.constraints) {
      if (constraint.timing_type != type) continue;
      const auto before = constraint.states.size();
      constraint.states.erase(
          std::remove_if(constraint.states.begin(), constraint.states.end(),
                         [&](const SideState& state) { return state.positive == (edge == "rise"); }),
          constraint.states.end());
      found = found || constraint.states.size() != before;
    }
    if (!found) throw Error("left_out entry \"" + entry + "\" names no constraint edge of the cell");
  }
  kept.constraints.erase(std::remove_if(kept.constraints.begin(), kept.constraints.end(),
                                        [](const Arc& arc) { return arc.states.empty(); }),
                         kept.constraints.end());
  return kept;
}

// ----------------------------------------------------------------------------
// sequence
// ----------------------------------------------------------------------------
std::string sequence_vector(const Sequence& sequence, const Register& reg, const SideState& state,
                            const std::string& input, double vdd,
                            const std::vector<std::pair<double, double>>& measured) {
  std::vector<std::pair<double, double>> points;
  const auto add_edge = [&](double start, double from, double to) {
    points.emplace_back(start, from);
    points.emplace_back(start + sequence.ramp, to);
  };
  const auto level = [&](const Vector& vector, bool fallback) {
    const auto found = vector.find(input);
    return found == vector.end() ? fallback : found->second;
  };

  if (input == reg.clock) {
    points.emplace_back(0.0, 0.0);
    add_edge(sequence.clock_rise, 0.0, vdd);
    add_edge(sequence.clock_fall, vdd, 0.0);
    if (measured.empty() && level(state.inputs, false))
      add_edge(sequence.clock_move, 0.0, vdd);
  } else {
    const bool after = measured.empty() ? level(state.inputs, false) : measured.front().second > 0.5 * vdd;
    const bool before = level(state.preload, after);
    points.emplace_back(0.0, before ? vdd : 0.0);
    if (before != after) add_edge(sequence.inputs_move, before ? vdd : 0.0, after ? vdd : 0.0);
  }
  for (const auto& [time, volts] : measured) {
    if (time < points.back().first + 1e-15)
      throw Error("measured edge of " + input + " starts before its sequence ends");
    points.emplace_back(time, volts);
  }

  std::ostringstream text;
  text << "[";
  for (const auto& [time, volts] : points) text << " " << number(time) << " " << number(volts);
  if (points.size() == 1) text << " 1 " << number(points.front().second);
  text << " ]";
  return text.str();
}

// ----------------------------------------------------------------------------
// search
// ----------------------------------------------------------------------------
namespace {

// levels read 0.1 ns before the edge, 0.9 ns after it and at the end
constexpr double before_edge = 0.1e-9;
constexpr double after_edge = 3.0e-9;
constexpr double rail_fraction = 0.1;

struct Trial {
  SideState state;
  std::string related;     // measured pin
  bool rise = true;        // its edge
  std::string label;
};

}  // namespace

void search_register(const SearchContext& context, const liberty::KitCell& kit_cell,
                     const spice::Subcircuit& cell, const std::filesystem::path& netlist,
                     CellArcs& result) {
  result.reg = register_from_kit(kit_cell, result.inputs);
  const Register& reg = result.reg;
  for (const auto& output : result.outputs) {
    const auto* pin = kit_cell.pin(output);
    output_inverted(reg, output, pin->function);
  }
  const double vdd = context.header.nom_voltage * context.header.units.voltage;
  const Sequence sequence;

  Vector released;
  if (!reg.clear.empty()) released[reg.clear] = !reg.clear_level;
  if (!reg.preset.empty()) released[reg.preset] = !reg.preset_level;

  // the clock captures either level, and a falling clock captures nothing
  std::vector<Trial> trials;
  for (bool data : {true, false}) {
    Trial trial;
    trial.state.inputs = released;
    trial.state.inputs[reg.data] = data;
    trial.state.preload[reg.data] = !data;
    trial.related = reg.clock;
    trial.rise = true;
    trial.label = "capture " + std::string(data ? "1" : "0");
    trials.push_back(trial);
  }
  // each asynchronous pin from the loaded opposite state, in every level of
  // the other inputs
  for (const auto& [pin, stored] : {std::make_pair(reg.clear, false),
                                    std::make_pair(reg.preset, true)}) {
    if (pin.empty()) continue;
    const bool level = pin == reg.clear ? reg.clear_level : reg.preset_level;
    std::vector<std::string> others;
    for (const auto& input : result.inputs)
      if (input != pin) others.push_back(input);
    for (size_t v = 0; v < (size_t(1) << others.size()); ++v) {
      Trial trial;
      for (size_t i = 0; i < others.size(); ++i) trial.state.inputs[others[i]] = (v >> i) & 1;
      bool other_asserted = false;
      for (const auto& [other, other_level] : released)
        if (other != pin && trial.state.inputs.at(other) != other_level) other_asserted = true;
      if (other_asserted) continue;
      trial.state.preload[reg.data] = !stored;
      trial.related = pin;
      trial.rise = level;
      trial.label = pin + " " + when_string(trial.state.inputs);
      trials.push_back(trial);
    }
  }

  std::ostringstream sources, body, models;
  for (const auto& line : context.kit.model_lines) models << line << "\n";
  sources << spice::supply_sources(context.kit, cell.ports, vdd);
  for (const auto& input : result.inputs)
    sources << "Vin_" << input << " " << input << " 0 pwl(0 0 1 0)\n";
  std::ostringstream loads;
  for (const auto& output : result.outputs) loads << "Cload_" << output << " " << output << " 0 1f\n";

  std::vector<std::string> expected;
  const double edge_time = sequence.edge;
  for (size_t t = 0; t < trials.size(); ++t) {
    const auto& trial = trials[t];
    body << "* trial " << trial.label << "\n";
    for (const auto& input : result.inputs) {
      std::vector<std::pair<double, double>> measured;
      if (input == trial.related) {
        const double from = trial.rise ? 0.0 : vdd;
        const double to = trial.rise ? vdd : 0.0;
        measured = {{edge_time, from}, {edge_time + sequence.ramp, to}};
        // a captured level is then held through a falling clock while the
        // data moves to the other level
        if (input == reg.clock)
          measured.insert(measured.end(), {{edge_time + 1.0e-9, to},
                                           {edge_time + 1.0e-9 + sequence.ramp, from}});
      } else if (input == reg.data && trial.related == reg.clock) {
        const bool data = trial.state.inputs.at(input);
        measured = {{edge_time + 0.5e-9, data ? vdd : 0.0},
                    {edge_time + 0.5e-9 + sequence.ramp, data ? 0.0 : vdd}};
      }
      body << "alter @vin_" << lower(input) << "[pwl] = "
           << sequence_vector(sequence, reg, trial.state, input, vdd, measured) << "\n";
    }
    body << "tran 5p " << number(edge_time + after_edge) << " 0 5p\n";
    for (const auto& output : result.outputs) {
      const std::string stem = "q" + std::to_string(t) + "_" + lower(output);
      body << "meas tran " << stem << "b find v(" << lower(output)
           << ") at=" << number(edge_time - before_edge) << "\n"
           << "meas tran " << stem << "a find v(" << lower(output)
           << ") at=" << number(edge_time + 0.9e-9) << "\n"
           << "meas tran " << stem << "h find v(" << lower(output)
           << ") at=" << number(edge_time + after_edge - 0.1e-9) << "\n";
      expected.insert(expected.end(), {stem + "b", stem + "a", stem + "h"});
    }
    body << "destroy all\n";
  }

  std::string ports;
  for (const auto& port : cell.ports) ports += port + " ";
  spice::Deck deck;
  deck.text = spice::render(spice::load_template(context.decks, "vector_search"),
                            {{"cell", cell.name},
                             {"models", models.str()},
                             {"netlist", std::filesystem::absolute(netlist).string()},
                             {"temperature", number(context.header.nom_temperature)},
                             {"sources", sources.str()},
                             {"pulls", loads.str()},
                             {"ports", ports},
                             {"body", body.str()}});
  deck.includes.push_back(std::filesystem::absolute(netlist));
  const auto output = context.runner.run(deck, expected);

  const auto read_level = [&](const std::string& name, const std::string& where) {
    const double volts = output.measures.at(name);
    if (volts < rail_fraction * vdd) return false;
    if (volts > (1.0 - rail_fraction) * vdd) return true;
    throw Error(cell.name + ": " + where + " at " + number(volts) + " V, near neither rail");
  };

  std::map<std::string, std::vector<Vector>> asynchronous_states;
  for (size_t t = 0; t < trials.size(); ++t) {
    const auto& trial = trials[t];
    const bool stored_before = !trial.state.preload.at(reg.data);
    bool moved = false;
    for (const auto& output : result.outputs) {
      const std::string stem = "q" + std::to_string(t) + "_" + lower(output);
      const std::string where = output + " in trial " + trial.label;
      const bool before = read_level(stem + "b", where + " before the edge");
      const bool after = read_level(stem + "a", where + " after the edge");
      const bool held = read_level(stem + "h", where + " at the end");
      const bool loaded = before == stored_level(reg, result, output, !stored_before);
      if (trial.related == reg.clock) {
        const bool data = trial.state.inputs.at(reg.data);
        if (!loaded || after != stored_level(reg, result, output, data) || held != after)
          throw Error(cell.name + ": " + where + " disagrees with the kit's ff group (clocked_on " +
                      reg.clock + ", next_state " + reg.data + ")");
        continue;
      }
      if (!loaded) continue;
      const bool stored = trial.related == reg.preset;
      if (after != stored_level(reg, result, output, stored) || held != after)
        throw Error(cell.name + ": " + where + " disagrees with the kit's ff group (" +
                    (stored ? "preset " : "clear ") + trial.related + ")");
      moved = true;
    }
    if (trial.related != reg.clock && moved)
      asynchronous_states[trial.related].push_back(trial.state.inputs);
  }
  register_arcs(result, asynchronous_states);
}

}  // namespace ogive::arcs
