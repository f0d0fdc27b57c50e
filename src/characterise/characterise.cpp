// ----------------------------------------------------------------------------
// characterise.cpp  arc sweeps, grid refinement, capacitance, power
// ----------------------------------------------------------------------------
#include "characterise/characterise.hpp"
#include "characterise/constraint.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <optional>
#include <set>
#include <sstream>
#include <tuple>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/parser.hpp"
#include "ccs/waveform.hpp"
#include "spice/deck.hpp"

namespace ogive::characterise {

namespace {

constexpr double start_time = 10e-12;       // input edge starts here
// ngspice-45 stops with "timestep too small" at the stop time of some runs
// when the maximum step is a round number (2 ps, 0.62 ps) and the time points
// fall on the decimal grid of the edges and the stop time, so every step is
// scaled by an irregular factor.
constexpr double step_scale = 0.98713;
constexpr double probe_span = 30e-9;        // a probe that never settles ends here
// A point runs for its input edge and 1.5 times the longer settling time
// after the end of the edge of its two probes.
constexpr double settle_fraction = 0.02;    // probe settles within 2 % of the rail
constexpr double settle_margin = 1.5;
constexpr double tail_time = 50e-12;
constexpr double group_fraction = 0.01;     // side states grouped within 1 % or 0.5 ps
constexpr double group_floor = 0.5e-12;

std::string number(double value) { return spice::spice_number(value); }

// ----------------------------------------------------------------------------
// point bookkeeping
// ----------------------------------------------------------------------------
struct PointKey {
  size_t arc;
  size_t state;
  bool input_rise;
  double slew;
  double load;
  bool operator<(const PointKey& other) const {
    return std::tie(arc, state, input_rise, slew, load) <
           std::tie(other.arc, other.state, other.input_rise, other.slew, other.load);
  }
};

struct ArcGrid {
  Axis slews;
  Axis loads;
  std::set<std::pair<double, double>> checked_slews;  // intervals already tested
  std::set<std::pair<double, double>> checked_loads;
  std::set<std::pair<double, double>> checked_cells;  // centres by (slew, load) midpoint
  bool check_lines = true;
};

using Results = std::map<PointKey, PointResult>;

}  // namespace

// ----------------------------------------------------------------------------
// grid rules
// ----------------------------------------------------------------------------
double interval_error(double interpolated, double direct, const RefineLimits& limits) {
  if (!std::isfinite(interpolated) || !std::isfinite(direct))
    throw Error("interval test on a value that is not finite");
  return std::fabs(interpolated - direct) /
         std::max(limits.fraction * std::fabs(direct), limits.floor_seconds);
}

double receiver_error(double interpolated, double direct, const RefineLimits& limits) {
  if (!std::isfinite(interpolated) || !std::isfinite(direct))
    throw Error("interval test on a receiver piece that is not finite");
  return std::fabs(interpolated - direct) /
         std::max(limits.fraction * std::fabs(direct), limits.floor_farads);
}

bool interval_misses(double interpolated, double direct, const RefineLimits& limits) {
  return interval_error(interpolated, direct, limits) > 1;
}

bool receiver_misses(double interpolated, double direct, const RefineLimits& limits) {
  return receiver_error(interpolated, direct, limits) > 1;
}

PinDefinition pin_definition_of(const std::string& name) {
  if (name == "first-piece") return PinDefinition::first_piece;
  if (name == "slew-window") return PinDefinition::slew_window;
  if (name == "swing") return PinDefinition::swing;
  throw Error("unknown pin capacitance definition '" + name + "'");
}

double pin_capacitance(PinDefinition definition, const liberty::Thresholds& thresholds,
                       double receiver1, double receiver2, double swing) {
  const double below = thresholds.input_rise - thresholds.slew_lower_rise;
  const double above = thresholds.slew_upper_rise - thresholds.input_rise;
  switch (definition) {
    case PinDefinition::slew_window:
      if (!(below > 0) || !(above > 0)) throw Error("slew window without a step on each side");
      return (receiver1 * below + receiver2 * above) / (below + above);
    case PinDefinition::swing:
      return swing;
    case PinDefinition::first_piece:
      break;
  }
  return receiver1;
}

std::pair<bool, bool> centre_split(double slew_error, double load_error) {
  if (std::isnan(slew_error) || std::isnan(load_error))
    throw Error("centre split on an edge error that is not a number");
  if (std::max(slew_error, load_error) < 0.5) return {true, true};
  if (slew_error > load_error) return {true, false};
  if (load_error > slew_error) return {false, true};
  return {true, true};
}

double midpoint(double low, double high, Midpoint kind) {
  if (!std::isfinite(low) || !std::isfinite(high) || !(high > low))
    throw Error("midpoint of an interval that is not increasing");
  if (kind == Midpoint::arithmetic) return 0.5 * (low + high);
  if (!(low > 0)) throw Error("geometric midpoint of an interval that starts at or below zero");
  return std::sqrt(low * high);
}

std::vector<double> insert_midpoints(const Axis& axis, const std::vector<bool>& missed,
                                     int budget, Midpoint kind) {
  if (missed.size() + 1 != axis.values.size())
    throw Error("interval list does not match its axis");
  std::vector<double> values = axis.values;
  int room = budget - axis.added;
  for (size_t i = 0; i < missed.size() && room > 0; ++i) {
    if (!missed[i]) continue;
    values.push_back(midpoint(axis.values[i], axis.values[i + 1], kind));
    --room;
  }
  std::sort(values.begin(), values.end());
  return values;
}

std::vector<double> insert_worst_midpoints(const Axis& axis, const std::vector<double>& errors,
                                           int budget, Midpoint kind) {
  if (errors.size() + 1 != axis.values.size())
    throw Error("interval list does not match its axis");
  std::vector<size_t> order;
  for (size_t i = 0; i < errors.size(); ++i) {
    if (std::isnan(errors[i])) throw Error("interval error that is not a number");
    if (errors[i] > 1) order.push_back(i);
  }
  std::stable_sort(order.begin(), order.end(),
                   [&](size_t left, size_t right) { return errors[left] > errors[right]; });
  const size_t room = budget > axis.added ? size_t(budget - axis.added) : 0;
  if (order.size() > room) order.resize(room);
  std::vector<double> values = axis.values;
  for (size_t i : order) values.push_back(midpoint(axis.values[i], axis.values[i + 1], kind));
  std::sort(values.begin(), values.end());
  return values;
}

bool output_settled(double final_output, bool output_rise, double vdd) {
  if (!std::isfinite(final_output)) throw Error("final output level is not finite");
  const double rail = output_rise ? vdd : 0.0;
  return std::fabs(final_output - rail) <= settle_fraction * vdd;
}

double without_gmin(double at_gmin, double at_half_gmin) {
  if (!std::isfinite(at_gmin) || !std::isfinite(at_half_gmin))
    throw Error("leakage at gmin is not finite");
  return 2.0 * at_half_gmin - at_gmin;
}

liberty::Table worst_of(const std::vector<liberty::Table>& tables) {
  if (tables.empty()) throw Error("worst of no tables");
  liberty::Table worst = tables.front();
  for (const auto& table : tables) {
    if (table.index_1 != worst.index_1 || table.index_2 != worst.index_2)
      throw Error("worst of tables on different grids");
    for (size_t i = 0; i < table.values.size(); ++i)
      for (size_t j = 0; j < table.values[i].size(); ++j)
        worst.values[i][j] = std::max(worst.values[i][j], table.values[i][j]);
  }
  return worst;
}

size_t greatest_index(const std::vector<double>& values) {
  if (values.empty()) throw Error("greatest of no values");
  size_t greatest = 0;
  for (size_t k = 0; k < values.size(); ++k) {
    if (!std::isfinite(values[k])) throw Error("greatest of values that are not finite");
    if (values[k] > values[greatest]) greatest = k;
  }
  return greatest;
}

// ----------------------------------------------------------------------------
// input edges
// ----------------------------------------------------------------------------
Edge input_edge(const liberty::KitHeader& header, double slew_si, bool rise) {
  const double vdd = header.nom_voltage * header.units.voltage;
  const auto& th = header.thresholds;
  Edge edge;
  if (header.driver_waveform) {
    const auto times = header.driver_waveform->times_at(slew_si / header.units.time);
    const auto& levels = header.driver_waveform->voltages;
    for (size_t k = 0; k < times.size(); ++k) {
      edge.times.push_back(times[k] * header.units.time);
      edge.volts.push_back(rise ? levels[k] * vdd : (1.0 - levels[k]) * vdd);
    }
  } else {
    const double lower = rise ? th.slew_lower_rise : th.slew_lower_fall;
    const double upper = rise ? th.slew_upper_rise : th.slew_upper_fall;
    edge.full = slew_si * th.slew_derate / ((upper - lower) / 100.0);
    edge.times = {0.0, edge.full};
    edge.volts = {rise ? 0.0 : vdd, rise ? vdd : 0.0};
  }
  edge.full = edge.times.back() - edge.times.front();
  if (!(edge.full > 0)) throw Error("input edge of zero length at slew " + number(slew_si));

  // Corners on the edge at its slew and delay thresholds leave the waveform
  // as it is but make ngspice place a time point on each crossing. Without
  // them the receiver pieces of clkinv_8 at 1.38 pF, where the step is 20 ps,
  // were 5 % off, because each threshold window fell inside one step.
  const double levels[3] = {
      (rise ? th.slew_lower_rise : th.slew_lower_fall) / 100.0 * vdd,
      (rise ? th.input_rise : th.input_fall) / 100.0 * vdd,
      (rise ? th.slew_upper_rise : th.slew_upper_fall) / 100.0 * vdd};
  Edge cornered;
  cornered.full = edge.full;
  for (size_t k = 0; k < edge.times.size(); ++k) {
    if (k > 0) {
      const double v0 = edge.volts[k - 1], v1 = edge.volts[k];
      std::vector<std::pair<double, double>> crossings;
      for (double level : levels)
        if ((level - v0) * (level - v1) < 0)
          crossings.emplace_back(edge.times[k - 1] + (level - v0) / (v1 - v0) *
                                                         (edge.times[k] - edge.times[k - 1]),
                                 level);
      std::sort(crossings.begin(), crossings.end());
      for (const auto& [time, level] : crossings) {
        cornered.times.push_back(time);
        cornered.volts.push_back(level);
      }
    }
    cornered.times.push_back(edge.times[k]);
    cornered.volts.push_back(edge.volts[k]);
  }
  return cornered;
}

double edge_step(double full) { return std::clamp(full / 50.0, 0.1e-12, 2e-12) * step_scale; }

std::string pwl_vector(const Edge& edge, double start) {
  std::ostringstream text;
  text << "[ 0 " << number(edge.volts.front());
  for (size_t k = 0; k < edge.times.size(); ++k)
    text << " " << number(start + edge.times[k] - edge.times.front()) << " "
         << number(edge.volts[k]);
  text << " ]";
  return text.str();
}

double edge_crossing(const Edge& edge, double start, double level) {
  for (size_t j = 0; j + 1 < edge.times.size(); ++j) {
    const double v0 = edge.volts[j], v1 = edge.volts[j + 1];
    if ((level - v0) * (level - v1) > 0 || v0 == v1) continue;
    return start + edge.times[j] - edge.times.front() +
           (level - v0) / (v1 - v0) * (edge.times[j + 1] - edge.times[j]);
  }
  throw Error("input edge never crosses " + number(level) + " V");
}

std::string dc_vector(double volts) {
  return "[ 0 " + number(volts) + " 1 " + number(volts) + " ]";
}

std::vector<std::string> three_state_outputs(const arcs::CellArcs& cell_arcs) {
  std::vector<std::string> outputs;
  for (const auto& pin : cell_arcs.pins)
    if (pin.direction == "output" && !pin.three_state.empty()) outputs.push_back(pin.name);
  return outputs;
}

std::optional<std::pair<size_t, size_t>> find_pin_edge_arc(const arcs::CellArcs& cell_arcs,
                                                           const std::string& input, bool rise) {
  for (bool disable : {false, true})
    for (size_t a = 0; a < cell_arcs.arcs.size(); ++a) {
      const auto& arc = cell_arcs.arcs[a];
      if (arc.related_pin != input || arc.disable() != disable) continue;
      for (size_t s = 0; s < arc.states.size(); ++s) {
        const auto edges = arcs::input_edges(arc, arc.states[s]);
        if (std::find(edges.begin(), edges.end(), rise) != edges.end())
          return std::make_pair(a, s);
      }
    }
  return std::nullopt;
}

std::pair<size_t, size_t> pin_edge_arc(const arcs::CellArcs& cell_arcs, const std::string& input,
                                       bool rise) {
  const auto found = find_pin_edge_arc(cell_arcs, input, rise);
  if (!found)
    throw Error("pin " + input + " has no arc with a " + (rise ? "rising" : "falling") + " edge");
  return *found;
}

const arcs::SideState& other_level_state(const std::string& cell, const arcs::Arc& arc,
                                         const arcs::SideState& state) {
  for (const auto& other : arc.states)
    if (other.driven_high != state.driven_high) return other;
  throw Error(cell + ": enable arc " + arc.related_pin + " to " + arc.pin +
              " has no state of the other level to prepare " + arcs::when_string(state.inputs) +
              " from");
}

std::string enable_preload_vector(const EnablePreload& preload, const std::string& cell,
                                  const arcs::Arc& arc, const arcs::SideState& state,
                                  const std::string& input, double vdd,
                                  const std::vector<std::pair<double, double>>& measured) {
  if (arc.timing_type != "three_state_enable")
    throw Error(cell + ": " + arc.timing_type + " arc " + arc.related_pin + " to " + arc.pin +
                " has no enable preload");
  bool from = false, to = false;
  double at = preload.move;
  if (input == arc.related_pin) {
    // enabled first, disabled for the preload, the measured edge enables
    from = arcs::input_edges(arc, state).front();
    to = !from;
    at = preload.disable;
  } else {
    const auto level = state.inputs.find(input);
    const auto& other = other_level_state(cell, arc, state);
    const auto before = other.inputs.find(input);
    if (level == state.inputs.end() || before == other.inputs.end())
      throw Error(cell + ": enable states of " + arc.pin + " give no level for input " + input);
    from = before->second;
    to = level->second;
  }
  auto volts = [&](bool high) { return high ? vdd : 0.0; };
  std::vector<std::pair<double, double>> points{{0.0, volts(from)}, {at, volts(from)},
                                                {at + preload.ramp, volts(to)}};
  for (const auto& point : measured) {
    if (point.first < points.back().first + 1e-15)
      throw Error(cell + ": measured edge of " + input + " starts before its preload ends");
    points.push_back(point);
  }
  std::ostringstream text;
  text << "[";
  for (const auto& [time, value] : points) text << " " << number(time) << " " << number(value);
  text << " ]";
  return text.str();
}

std::string hold_elements(const std::vector<std::string>& outputs) {
  std::ostringstream lines;
  for (const auto& output : outputs)
    lines << "Vhold_" << output << " hold_" << output << " 0 dc 0\n"
          << "Vholdon_" << output << " holdon_" << output << " 0 pwl(0 0 1 0)\n"
          << "Bhold_" << output << " " << output << " 0 I = v(holdon_" << output << ") * (v("
          << output << ") - v(hold_" << output << ")) * " << number(hold_conductance) << "\n";
  return lines.str();
}


namespace {

// Time at which an input edge crosses its delay threshold, the reference
// time of its current vectors.
double reference_crossing(const liberty::KitHeader& header, const Edge& edge, double start,
                          bool rise, double vdd) {
  const double level =
      (rise ? header.thresholds.input_rise : header.thresholds.input_fall) / 100.0 * vdd;
  return edge_crossing(edge, start, level);
}


// A point's maximum step is a twenty-fifth of the output transition at the
// nearest smaller slew of its load already run, within these bounds. The
// input ramp needs no small step because its corners are breakpoints.
constexpr double edge_steps = 25;
constexpr double least_step = 0.1e-12;
constexpr double largest_step = 20e-12;

// The probe only needs the settling time, so it takes coarse steps.
double probe_step(double full) { return std::clamp(full / 50.0, 1e-12, 50e-12) * step_scale; }

// ----------------------------------------------------------------------------
// deck
// ----------------------------------------------------------------------------
struct Sweep {
  const CharContext& context;
  const arcs::CellArcs& cell_arcs;
  const spice::Subcircuit& cell;
  std::filesystem::path netlist;
  double vdd;
  std::vector<std::string> power_ports;
  std::vector<std::string> held_outputs;   // three-state outputs, held before an enable,
                                           // and register outputs, held in their state
  std::vector<std::string> state_nets;     // internal nets of a register or of a cell
                                           // with enable arcs, held in a prepared state
};

// A sequential point starts from a state that a preload transient loaded
// once for each state and deck (load_lines). A point holds every internal net
// at its read voltage through 1 S, and every output at its loaded level
// through 10 mS, until 5 ps before its input edge, so its operating point is
// that state and its outputs start at the rail whatever their load. The
// preload is thus run once, not before every point.
constexpr double register_hold = 10;   // times hold_conductance
constexpr double state_conductance = 1;   // S

std::vector<std::string> internal_nets(const spice::Subcircuit& cell) {
  std::set<std::string> nets;
  for (const auto& device : cell.devices)
    for (size_t k = 0; k + 1 < device.nodes.size(); ++k)
      if (!contains(cell.ports, device.nodes[k])) nets.insert(device.nodes[k]);
  return {nets.begin(), nets.end()};
}

// The state a point of a sequential state starts from: its inputs, the
// related pin before its edge, and the preload.
arcs::SideState loaded_state(const arcs::Arc& arc, const arcs::SideState& state) {
  arcs::SideState loaded = state;
  loaded.inputs[arc.related_pin] = !arcs::input_edges(arc, state).front();
  return loaded;
}

// Points that start from a state a preload transient prepared: sequential
// arcs, and enable arcs, whose disabled driver holds nodes between two
// devices that are both off.
bool prepared(const arcs::Arc& arc) {
  return arc.sequential() || arc.timing_type == "three_state_enable";
}

std::string static_inputs(const Sweep& sweep, const arcs::Vector& levels) {
  std::ostringstream body;
  for (const auto& [name, value] : levels)
    body << "alter @vin_" << lower(name) << "[pwl] = " << dc_vector(value ? sweep.vdd : 0.0)
         << "\n";
  return body.str();
}

// An enable point starts with its output at the opposite rail of its driven
// level, held there by a 1 mS pull whose control ramps to zero 5 ps before
// the input edge starts. A floating output would start wherever leakage left
// it. The hold is off in every other run.

std::string hold_lines(const Sweep& sweep, const arcs::Arc* arc, const arcs::SideState* state) {
  std::ostringstream body;
  for (const auto& output : sweep.held_outputs) {
    const std::string name = lower(output);
    if (arc && state && arc->sequential()) {
      const auto& reg = sweep.cell_arcs.reg;
      const bool level =
          arcs::stored_level(reg, sweep.cell_arcs, output, state->preload.at(reg.data));
      const double off = start_time - hold_release;
      const std::string on = number(register_hold);
      body << "alter vhold_" << name << " dc = " << number(level ? sweep.vdd : 0.0) << "\n"
           << "alter @vholdon_" << name << "[pwl] = [ 0 " << on << " "
           << number(off - hold_ramp) << " " << on << " " << number(off) << " 0 ]\n";
    } else if (arc && state && arc->timing_type == "three_state_enable" && arc->pin == output) {
      const double off = start_time - hold_release;
      body << "alter vhold_" << name << " dc = " << number(state->driven_high ? 0.0 : sweep.vdd)
           << "\n"
           << "alter @vholdon_" << name << "[pwl] = [ 0 1 " << number(off - hold_ramp) << " 1 "
           << number(off) << " 0 ]\n";
    } else {
      body << "alter @vholdon_" << name << "[pwl] = " << dc_vector(0.0) << "\n";
    }
  }
  if (!arc && !sweep.state_nets.empty())
    body << "alter @vstateon[pwl] = " << dc_vector(0.0) << "\n";
  return body.str();
}

std::string point_setup(const Sweep& sweep, const arcs::Arc& arc, const arcs::SideState& state,
                        const std::string& loaded = "") {
  std::string lines = static_inputs(sweep, state.inputs) + hold_lines(sweep, &arc, &state);
  if (sweep.state_nets.empty()) return lines;
  std::ostringstream body;
  const double off = start_time - hold_release;
  for (size_t k = 0; k < sweep.state_nets.size(); ++k) {
    const std::string value = prepared(arc) ? "$" + loaded + "_" + std::to_string(k) : "0";
    body << "alter vstate_" << k << " dc = " << value << "\n";
  }
  if (prepared(arc))
    body << "alter @vstateon[pwl] = [ 0 1 " << number(off - hold_ramp) << " 1 " << number(off)
         << " 0 ]\n";
  else
    body << "alter @vstateon[pwl] = " << dc_vector(0.0) << "\n";
  return lines + body.str();
}


// Settling time after the input edge, the longer of the largest and the
// smallest slew, and the output transition of the smallest slew between the
// slew thresholds, for one arc, state, input edge and load.
struct Probe {
  double span = 0;         // s
  double transition = 0;   // s, not derated
};
using ProbeKey = std::tuple<size_t, size_t, bool, double>;
using Probes = std::map<ProbeKey, Probe>;

Sweep make_sweep(const CharContext& context, const arcs::CellArcs& cell_arcs,
                 const spice::Subcircuit& cell, const std::filesystem::path& netlist) {
  Sweep sweep{context, cell_arcs, cell, std::filesystem::absolute(netlist),
              context.header.nom_voltage * context.header.units.voltage, {}, {}, {}};
  for (const auto& port : cell.ports)
    if (contains(context.kit.power_supplies, port)) sweep.power_ports.push_back(port);
  if (sweep.power_ports.empty()) throw Error(cell.name + ": no power supply port");
  sweep.held_outputs = three_state_outputs(cell_arcs);
  if (!cell_arcs.reg.empty()) sweep.held_outputs = cell_arcs.outputs;
  const bool enables = std::any_of(cell_arcs.arcs.begin(), cell_arcs.arcs.end(),
                                   [](const arcs::Arc& arc) { return prepared(arc); });
  if (enables) sweep.state_nets = internal_nets(cell);
  return sweep;
}

// Probe names, measure edges and threshold levels of one run.
struct PointLevels {
  std::string in, out;               // v(a), v(y)
  std::string in_edge, out_edge;     // " rise=1" or " fall=1"
  double input = 0, output = 0;      // delay thresholds, V
  double lower = 0, upper = 0;       // output slew thresholds, V
};

PointLevels point_levels(const Sweep& sweep, const arcs::Arc& arc, bool input_rise,
                         bool output_rise) {
  const auto& th = sweep.context.header.thresholds;
  return {"v(" + lower(arc.related_pin) + ")",
          "v(" + lower(arc.pin) + ")",
          input_rise ? " rise=1" : " fall=1",
          output_rise ? " rise=1" : " fall=1",
          (input_rise ? th.input_rise : th.input_fall) / 100.0 * sweep.vdd,
          (output_rise ? th.output_rise : th.output_fall) / 100.0 * sweep.vdd,
          (output_rise ? th.slew_lower_rise : th.slew_lower_fall) / 100.0 * sweep.vdd,
          (output_rise ? th.slew_upper_rise : th.slew_upper_fall) / 100.0 * sweep.vdd};
}

// Columns of one point's wrdata file.
struct CcsColumns {
  std::string load, pin_voltage, pin_current;
  bool input_rise = true;
};

struct DeckJobs {
  std::vector<PointKey> points;
  bool leakage = false;
  bool ccs = false;                                       // load current and receiver pieces
  Probes probes;                                          // run by an earlier deck
  std::map<size_t, std::pair<double, double>> slew_range; // probe slews of an arc
  std::map<PointKey, double> known_transition;            // at a smaller slew, not derated
};

struct DeckResults {
  Results points;
  std::map<arcs::Vector, double> leakage;   // W
  Probes probes;                            // run by this deck
  std::map<std::string, double> values;     // printed by the part's preamble
};

// Several parts share one deck and one model load. Each part's alter lines
// come first (the shift sources of one stress time, say), and its names carry
// the part's prefix.
struct DeckPart {
  DeckJobs jobs;
  std::string preamble;
  std::vector<std::string> read;   // values the preamble prints
  double step_fraction = 1.0;      // of each point's maximum step, times the context's
};

// Preload transient of one loaded state: every input follows the sequence
// with holds off and the smallest load, and each internal net is kept as the
// variable NAME_K, read 1 ps before the sequence's edge time and again 0.5 ns
// earlier (NAME_K_EARLY), which must agree within settled_fraction of VDD. Each
// output's level is printed as NAME_OUTPUT, so the state is checked.
constexpr double settle_check = 0.5e-9;
// A floating node between stacked devices drifts by leakage for
// microseconds (a_561_413# of sky130 dfxtp_1 sat at 2.18 V and moved 7.5 mV
// over the last 0.5 ns), so the bound is a fraction of the supply, far below
// the hundreds of millivolts of a node that has not settled.
constexpr double settled_fraction = 0.01;   // of VDD


// every internal net at the given time and 0.5 ns earlier, kept as NAME_K
std::string read_state_lines(const Sweep& sweep, const std::string& name, double at) {
  std::ostringstream body;
  for (size_t k = 0; k < sweep.state_nets.size(); ++k)
    body << "meas tran " << name << "_" << k << " find v(x1." << sweep.state_nets[k]
         << ") at=" << number(at) << "\n"
         << "meas tran " << name << "_" << k << "_early find v(x1." << sweep.state_nets[k]
         << ") at=" << number(at - settle_check) << "\n"
         << "set " << name << "_" << k << " = \"$&" << name << "_" << k << "\"\n";
  return body.str();
}

std::string load_lines(const Sweep& sweep, const arcs::SideState& loaded, const std::string& name) {
  std::ostringstream body;
  const arcs::Sequence sequence;
  const double at = sequence.edge - 1e-12;
  body << "* loaded state " << name << "\n" << hold_lines(sweep, nullptr, nullptr);
  for (const auto& output : sweep.cell_arcs.outputs)
    body << "alter cload_" << lower(output) << " = 1e-15\n";
  for (const auto& input : sweep.cell_arcs.inputs)
    body << "alter @vin_" << lower(input) << "[pwl] = "
         << arcs::sequence_vector(sequence, sweep.cell_arcs.reg, loaded, input, sweep.vdd, {})
         << "\n";
  body << "tran " << number(step_scale * 1e-12) << " " << number(sequence.edge) << " 0 "
       << number(step_scale * 1e-12) << "\n"
       << read_state_lines(sweep, name, at);
  for (const auto& output : sweep.cell_arcs.outputs)
    body << "meas tran " << name << "_" << lower(output) << " find v(" << lower(output)
         << ") at=" << number(at) << "\n";
  body << "destroy all\n";
  return body.str();
}

// Preload transient of one enable state, as EnablePreload gives it. Every
// internal net is read as for a loaded state. A bus keeps a driver disabled
// for nanoseconds to a few cycles, while the leakage equilibrium of a node
// between two devices that are both off (net2 of sg13g2_ebufn_2) takes far
// longer, so the operating point would start such a node where no bus
// leaves it.
std::string enable_preload_lines(const Sweep& sweep, const arcs::Arc& arc,
                                 const arcs::SideState& state, const std::string& name) {
  const EnablePreload preload;
  const std::string level = number(state.driven_high ? 0.0 : sweep.vdd);
  std::ostringstream body;
  body << "* prepared enable state " << name << "\n" << hold_lines(sweep, nullptr, nullptr);
  for (const auto& output : sweep.cell_arcs.outputs)
    body << "alter cload_" << lower(output) << " = " << number(other_output_load) << "\n";
  body << "alter vhold_" << lower(arc.pin) << " dc = " << level << "\n"
       << "alter @vholdon_" << lower(arc.pin) << "[pwl] = [ 0 0 " << number(preload.hold)
       << " 0 " << number(preload.hold + hold_ramp) << " 1 ]\n";
  for (const auto& input : sweep.cell_arcs.inputs)
    body << "alter @vin_" << lower(input) << "[pwl] = "
         << enable_preload_vector(preload, sweep.cell.name, arc, state, input, sweep.vdd, {})
         << "\n";
  body << "tran " << number(step_scale * preload.step) << " " << number(preload.read) << " 0 "
       << number(step_scale * preload.step) << "\n";
  const double at = preload.read - 1e-12;
  body << read_state_lines(sweep, name, at);
  body << "meas tran " << name << "_driven find v(" << lower(arc.pin)
       << ") at=" << number(preload.disable - 1e-12) << "\n"
       << "meas tran " << name << "_held find v(" << lower(arc.pin) << ") at=" << number(at)
       << "\n"
       << "destroy all\n";
  return body.str();
}

// The measured output drives the point's load and every other output a fixed
// one, so a point never inherits the load of the point before it.
std::string load_line(const Sweep& sweep, const std::string& pin, double load) {
  std::ostringstream text;
  for (const auto& output : sweep.cell_arcs.outputs)
    text << "alter cload_" << lower(output) << " = "
         << number(output == pin ? load : other_output_load) << "\n";
  return text.str();
}

std::vector<DeckResults> run_sweeps(const Sweep& sweep, const std::vector<DeckPart>& parts) {
  const auto& context = sweep.context;
  const auto& header = context.header;
  const auto& th = header.thresholds;
  std::ostringstream models, sources, loads, body;
  for (const auto& line : context.kit.model_lines) models << line << "\n";
  sources << spice::supply_sources(context.kit, sweep.cell.ports, sweep.vdd);
  for (const auto& input : sweep.cell_arcs.inputs)
    sources << "Vin_" << input << " " << input << " 0 pwl(0 0 1 0)\n";
  // Each load is reached through a 0 V source, whose current is the CCS
  // output current.
  for (const auto& output : sweep.cell_arcs.outputs)
    loads << "Vload_" << output << " " << output << " " << output << "_load 0\n"
          << "Cload_" << output << " " << output << "_load 0 1e-15\n";
  loads << hold_elements(sweep.held_outputs);
  if (!sweep.state_nets.empty()) {
    loads << "Vstateon stateon 0 pwl(0 0 1 0)\n";
    for (size_t k = 0; k < sweep.state_nets.size(); ++k) {
      const std::string net = "x1." + sweep.state_nets[k];
      loads << "Vstate_" << k << " state_" << k << " 0 dc 0\n"
            << "Bstate_" << k << " " << net << " 0 I = v(stateon) * (v(" << net << ") - v(state_"
            << k << ")) * " << number(state_conductance) << "\n";
    }
  }

  std::vector<std::string> expected;
  std::vector<std::string> files;
  std::map<std::string, CcsColumns> runs_ccs;   // by file
  std::vector<std::map<ProbeKey, std::string>> part_probe_names;
  std::vector<std::pair<arcs::SideState, std::string>> all_loaded;
  std::vector<std::pair<const arcs::SideState*, std::string>> all_enables;
  std::vector<std::vector<ProbeKey>> part_new_probes;
  for (size_t part_index = 0; part_index < parts.size(); ++part_index) {
    const DeckJobs& jobs = parts[part_index].jobs;
    const std::string prefix = parts.size() == 1 ? "" : "v" + std::to_string(part_index) + "_";
    body << parts[part_index].preamble;
    expected.insert(expected.end(), parts[part_index].read.begin(),
                    parts[part_index].read.end());

    // one preload transient for each loaded state of the part's sequential
    // points and each state of its enable points, its nets kept as variables
    // for the points' holds
    std::map<std::pair<size_t, size_t>, std::string> loaded_names;
    std::vector<std::pair<arcs::SideState, std::string>> loaded_states;
    for (const auto& key : jobs.points) {
      const auto& arc = sweep.cell_arcs.arcs[key.arc];
      if (!prepared(arc) || loaded_names.count({key.arc, key.state})) continue;
      if (!arc.sequential()) {
        const std::string name = prefix + "enable" + std::to_string(all_enables.size());
        body << enable_preload_lines(sweep, arc, arc.states[key.state], name);
        all_enables.emplace_back(&arc.states[key.state], name);
        expected.insert(expected.end(), {name + "_driven", name + "_held"});
        for (size_t n = 0; n < sweep.state_nets.size(); ++n)
          expected.insert(expected.end(), {name + "_" + std::to_string(n),
                                           name + "_" + std::to_string(n) + "_early"});
        loaded_names[{key.arc, key.state}] = name;
        continue;
      }
      const auto loaded = loaded_state(arc, arc.states[key.state]);
      std::string name;
      for (const auto& [known, known_name] : loaded_states)
        if (known.inputs == loaded.inputs && known.preload == loaded.preload) name = known_name;
      if (name.empty()) {
        name = prefix + "loaded" + std::to_string(loaded_states.size());
        loaded_states.emplace_back(loaded, name);
        body << load_lines(sweep, loaded, name);
        for (const auto& output : sweep.cell_arcs.outputs)
          expected.push_back(name + "_" + lower(output));
        for (size_t n = 0; n < sweep.state_nets.size(); ++n)
          expected.insert(expected.end(), {name + "_" + std::to_string(n),
                                           name + "_" + std::to_string(n) + "_early"});
      }
      loaded_names[{key.arc, key.state}] = name;
    }
    all_loaded.insert(all_loaded.end(), loaded_states.begin(), loaded_states.end());
    const auto loaded_of = [&](size_t arc, size_t state) {
      const auto found = loaded_names.find({arc, state});
      return found == loaded_names.end() ? std::string() : found->second;
    };

    // probes, one for each arc, state, edge and load, unless an earlier deck
    // of the same cell ran them
    std::map<ProbeKey, std::string> probe_names;
    std::map<std::tuple<size_t, size_t, bool>, double> largest_slew, smallest_slew;
    for (const auto& key : jobs.points) {
      const auto range = jobs.slew_range.find(key.arc);
      const double low = range == jobs.slew_range.end() ? key.slew : range->second.first;
      const double high = range == jobs.slew_range.end() ? key.slew : range->second.second;
      auto& slew = largest_slew[{key.arc, key.state, key.input_rise}];
      slew = std::max(slew, high);
      auto& least = smallest_slew.emplace(std::make_tuple(key.arc, key.state, key.input_rise),
                                          low).first->second;
      least = std::min(least, low);
    }
    std::vector<ProbeKey> new_probes;
    for (const auto& key : jobs.points) {
      const ProbeKey probe_key{key.arc, key.state, key.input_rise, key.load};
      if (probe_names.count(probe_key)) continue;
      const std::string name = prefix + "span" + std::to_string(probe_names.size());
      probe_names[probe_key] = name;

      const auto known = jobs.probes.find(probe_key);
      if (known != jobs.probes.end()) {
        body << "* probe " << name << " from an earlier deck\n"
             << "set " << name << " = " << number(known->second.span) << "\n"
             << "set " << name << "_fast_slew = " << number(known->second.transition) << "\n";
        continue;
      }
      new_probes.push_back(probe_key);

      const auto& arc = sweep.cell_arcs.arcs[key.arc];
      const auto& state = arc.states[key.state];
      const bool output_rise = arcs::output_rises(arc, state, key.input_rise);
      const double slew = largest_slew[{key.arc, key.state, key.input_rise}];
      const Edge edge = input_edge(header, slew, key.input_rise);
      const Edge fast = input_edge(header, smallest_slew[{key.arc, key.state, key.input_rise}],
                                   key.input_rise);
      const double level = output_rise ? (1.0 - settle_fraction) * sweep.vdd
                                       : settle_fraction * sweep.vdd;
      const auto [in, out, in_edge, out_edge, in_level, out_level, lower_level, upper_level] =
          point_levels(sweep, arc, key.input_rise, output_rise);
      const std::string settled = "stop when " + in + (key.input_rise ? " > " : " < ") +
                                  number(in_level) + " when " + out +
                                  (output_rise ? " > " : " < ") + number(level) + "\n";

      // Both probes stop where the output settles once the input has crossed
      // its delay threshold, so probe_span only limits an output that never
      // does. A condition on time is not used, because ngspice drops it as a
      // breakpoint in the past in every run after the first. A stop condition
      // outlives its run and even destroy all, so it is deleted at once.
      body << "* probe " << name << "\n"
           << point_setup(sweep, arc, state, loaded_of(key.arc, key.state))
           << "alter @vin_" << lower(arc.related_pin) << "[pwl] = " << pwl_vector(edge, start_time)
           << "\n"
           << load_line(sweep, arc.pin, key.load)
           << settled
           << "tran " << number(probe_step(edge.full)) << " "
           << number(start_time + edge.full + probe_span) << " 0 " << number(probe_step(edge.full))
           << "\n"
           << "delete all\n"
           << "meas tran " << name << "_at when " << out << "=" << number(level) << out_edge << "\n"
           << "let " << name << "_slow = " << name << "_at - " << number(start_time + edge.full)
           << "\n"
           << "set " << name << "_slow = \"$&" << name << "_slow\"\n"
           << "destroy all\n";

      // The fast probe gives the settling after the fast edge and the step.
      // Settling after the end of the input edge shortens as the input slows,
      // so the longer of the two ends bounds every slew between them.
      const std::string fast_trig = output_rise ? number(lower_level) : number(upper_level);
      const std::string fast_targ = output_rise ? number(upper_level) : number(lower_level);
      body << "alter @vin_" << lower(arc.related_pin) << "[pwl] = " << pwl_vector(fast, start_time)
           << "\n"
           << settled
           << "tran " << number(edge_step(fast.full)) << " "
           << number(start_time + fast.full + probe_span) << " 0 " << number(edge_step(fast.full))
           << "\n"
           << "delete all\n"
           << "meas tran " << name << "_fast_in when " << in << "=" << number(in_level) << in_edge
           << "\n"
           << "meas tran " << name << "_fast_at when " << out << "=" << number(level) << out_edge
           << "\n"
           << "meas tran " << name << "_fast_slew trig " << out << " val=" << fast_trig << out_edge
           << " targ " << out << " val=" << fast_targ << out_edge << "\n"
           << "let " << name << " = " << name << "_fast_at - " << number(start_time + fast.full)
           << "\n"
           << "let slow_tail = $" << name << "_slow\n"
           << "if slow_tail > " << name << "\nlet " << name << " = slow_tail\nend\n"
           << "if " << name << " < 0\nlet " << name << " = 0\nend\n"
           << "print " << name << "\n"
           << "set " << name << " = \"$&" << name << "\"\n"
           << "set " << name << "_fast_slew = \"$&" << name << "_fast_slew\"\n"
           << "destroy all\n";
      expected.insert(expected.end(), {name + "_at", name + "_fast_in", name + "_fast_at",
                                       name + "_fast_slew", name});
    }

    // Grid and midpoint runs, by rising slew at each load. The output
    // transition grows with the input slew, so the last transition measured at
    // a smaller slew of the same load sets the step of the next point.
    std::vector<size_t> order(jobs.points.size());
    for (size_t k = 0; k < order.size(); ++k) order[k] = k;
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) {
      const auto& x = jobs.points[a];
      const auto& y = jobs.points[b];
      return std::tie(x.arc, x.state, x.input_rise, x.load, x.slew) <
             std::tie(y.arc, y.state, y.input_rise, y.load, y.slew);
    });
    for (const auto& [probe_key, name] : probe_names) body << "set " << name << "_last = 0\n";
    for (const size_t k : order) {
      const auto& key = jobs.points[k];
      const auto& arc = sweep.cell_arcs.arcs[key.arc];
      const auto& state = arc.states[key.state];
      const bool output_rise = arcs::output_rises(arc, state, key.input_rise);
      const Edge edge = input_edge(header, key.slew, key.input_rise);
      const std::string id = prefix + std::to_string(k);
      const std::string probe = probe_names.at({key.arc, key.state, key.input_rise, key.load});
      const auto [in, out, in_edge, out_edge, in_level, out_level, lower_level, upper_level] =
          point_levels(sweep, arc, key.input_rise, output_rise);

      body << "* point " << id << "\n" << point_setup(sweep, arc, state, loaded_of(key.arc, key.state))
           << "alter @vin_" << lower(arc.related_pin) << "[pwl] = " << pwl_vector(edge, start_time) << "\n"
           << load_line(sweep, arc.pin, key.load)
           << "let stop_time = " << number(start_time + edge.full + tail_time) << " + "
           << settle_margin << " * $" << probe << "\n"
           << "let w" << id << " = stop_time - " << number(start_time) << "\n"
           << "print w" << id << "\n"
           << "let point_t = $" << probe << "_fast_slew\n"
           << "if $" << probe << "_last > point_t\nlet point_t = $" << probe << "_last\nend\n";
      const auto known = jobs.known_transition.find(key);
      if (known != jobs.known_transition.end())
        body << "if " << number(known->second) << " > point_t\nlet point_t = "
             << number(known->second) << "\nend\n";
      body << "let point_step = point_t / " << edge_steps << "\n"
           << "if point_step < " << number(least_step) << "\nlet point_step = "
           << number(least_step) << "\nend\n"
           << "if point_step > " << number(largest_step) << "\nlet point_step = "
           << number(largest_step) << "\nend\n"
           << "let point_step = point_step * "
           << number(step_scale * context.step_fraction * parts[part_index].step_fraction) << "\n"
           << "tran $&point_step $&stop_time 0 $&point_step\n"
           << "meas tran d" << id << " trig " << in << " val=" << number(in_level) << in_edge
           << " targ " << out << " val=" << number(out_level) << out_edge << "\n";
      if (output_rise)
        body << "meas tran s" << id << " trig " << out << " val=" << number(lower_level) << out_edge
             << " targ " << out << " val=" << number(upper_level) << out_edge << "\n";
      else
        body << "meas tran s" << id << " trig " << out << " val=" << number(upper_level) << out_edge
             << " targ " << out << " val=" << number(lower_level) << out_edge << "\n";
      // The output one step before the stop time also proves that the run was
      // not cut short. At the stop time itself the rounded time can fall
      // outside.
      body << "let final_time = stop_time - point_step\n"
           << "meas tran f" << id << " find " << out << " at=$&final_time\n"
           << "set " << probe << "_last = \"$&s" << id << "\"\n"
           << "meas tran c" << id << " integ i(vin_" << lower(arc.related_pin)
           << ") from=" << number(start_time) << "\n";
      expected.insert(expected.end(),
                      {"w" + id, "d" + id, "s" + id, "f" + id, "c" + id});
      for (size_t p = 0; p < sweep.power_ports.size(); ++p) {
        const std::string name = "q" + id + "n" + std::to_string(p);
        body << "meas tran " << name << " integ i(vsupply_" << lower(sweep.power_ports[p])
             << ") from=" << number(start_time) << "\n";
        expected.push_back(name);
      }
      // The supply also charges the fixed load of every other output that
      // rises, which is no internal energy of the arc.
      for (size_t o = 0; o < sweep.cell_arcs.outputs.size(); ++o) {
        if (sweep.cell_arcs.outputs[o] == arc.pin) continue;
        const std::string name = "o" + id + "n" + std::to_string(o);
        body << "meas tran " << name << " integ i(vload_" << lower(sweep.cell_arcs.outputs[o])
             << ") from=" << number(start_time) << "\n";
        expected.push_back(name);
      }

      // CCS: ngspice's own charge and half-charge time of the load current,
      // the current itself, and the two receiver pieces of the related pin
      if (jobs.ccs) {
        const std::string load = "i(vload_" + lower(arc.pin) + ")";
        const std::string pin = lower(arc.related_pin);
        body << "meas tran h" << id << " integ " << load << "\n"
             << "let charge_run = integ(" << load << ")\n"
             << "let half_charge = charge_run[length(charge_run) - 1] / 2\n"
             << "meas tran t" << id << " when charge_run=$&half_charge\n"
             << "wrdata i" << id << ".txt " << load << " v(" << pin << ") i(vin_" << pin
             << ")\n";
        expected.insert(expected.end(), {"h" + id, "t" + id});
        files.push_back("i" + id + ".txt");
        runs_ccs["i" + id + ".txt"] = {load, "v(" + pin + ")", "i(vin_" + pin + ")",
                                       key.input_rise};
      }

      // Every finished plot is freed, because ngspice slows down as stored
      // plots accumulate over a long deck.
      body << "destroy all\n";
    }

    // leakage in every input state, at gmin and at half of it; a register
    // takes whichever stored state its operating point settles in
    const auto& inputs = sweep.cell_arcs.inputs;
    const size_t count = size_t(1) << inputs.size();
    if (jobs.leakage) {
      body << hold_lines(sweep, nullptr, nullptr);
      for (size_t v = 0; v < count; ++v) {
        arcs::Vector vector;
        for (size_t i = 0; i < inputs.size(); ++i) vector[inputs[i]] = (v >> i) & 1;
        body << "* leakage " << v << "\n" << static_inputs(sweep, vector);
        for (const auto& [suffix, gmin] : {std::make_pair("g", leakage_gmin),
                                           std::make_pair("h", 0.5 * leakage_gmin)}) {
          body << "option gmin=" << number(gmin) << "\nop\n";
          for (size_t p = 0; p < sweep.power_ports.size(); ++p) {
            const std::string name =
                "l" + prefix + std::to_string(v) + "n" + std::to_string(p) + suffix;
            body << "let " << name << " = -i(vsupply_" << lower(sweep.power_ports[p]) << ")\n"
                 << "print " << name << "\n";
            expected.push_back(name);
          }
          body << "destroy all\n";
        }
        body << "option gmin=" << number(default_gmin) << "\n";
      }
    }

    part_probe_names.push_back(probe_names);
    part_new_probes.push_back(new_probes);
  }

  std::string ports;
  for (const auto& port : sweep.cell.ports) ports += port + " ";
  spice::Deck deck;
  deck.text = spice::render(spice::load_template(context.decks, "arc_sweep"),
                            {{"cell", sweep.cell.name},
                             {"models", models.str()},
                             {"netlist", sweep.netlist.string()},
                             {"temperature", number(header.nom_temperature)},
                             {"sources", sources.str()},
                             {"ports", ports},
                             {"loads", loads.str()},
                             {"body", body.str()}});
  deck.includes.push_back(sweep.netlist);
  // Each load current is cut and reduced, and the receiver pieces are taken
  // from the pin's own waveforms, before the run is cached, so the cache holds
  // written figures and never raw waveforms.
  const auto reduce_current = [&](const std::string& name, const std::string& text) {
    const auto& run = runs_ccs.at(name);
    const auto vector = ccs::extract_vector(ccs::read_wrdata(text, run.load, name),
                                            ccs::ReductionLimits{});
    const auto pin_voltage = ccs::read_wrdata(text, run.pin_voltage, name);
    auto pin_current = ccs::read_wrdata(text, run.pin_current, name);
    for (double& value : pin_current.value) value = -value;   // from the source into the pin
    const auto pieces = ccs::receiver_capacitance(
        pin_voltage, pin_current, sweep.vdd, run.input_rise,
        (run.input_rise ? th.slew_lower_rise : th.slew_lower_fall) / 100.0,
        (run.input_rise ? th.input_rise : th.input_fall) / 100.0,
        (run.input_rise ? th.slew_upper_rise : th.slew_upper_fall) / 100.0);
    char line[96];
    std::snprintf(line, sizeof line, "receiver %.12e %.12e\n", pieces.first, pieces.second);
    return std::string(line) + ccs::format_vector(vector);
  };
  const auto output =
      files.empty() ? context.runner.run(deck, expected)
                    : context.runner.run(deck, expected, files, reduce_current, "ccs-vector-7");

  // every prepared enable state must have settled, with its output driven to
  // the opposite rail and held there
  for (const auto& [state, name] : all_enables) {
    for (size_t n = 0; n < sweep.state_nets.size(); ++n) {
      const double late = output.measures.at(name + "_" + std::to_string(n));
      const double early = output.measures.at(name + "_" + std::to_string(n) + "_early");
      if (std::fabs(late - early) > settled_fraction * sweep.vdd)
        throw Error(sweep.cell.name + ": enable preload " + arcs::when_string(state->inputs) +
                    " leaves net " + sweep.state_nets[n] + " moving from " + number(early) +
                    " to " + number(late) + " V over its last 0.5 ns");
    }
    const double rail = state->driven_high ? 0.0 : sweep.vdd;
    for (const char* when : {"_driven", "_held"}) {
      const double volts = output.measures.at(name + when);
      if (std::fabs(volts - rail) > 0.1 * sweep.vdd)
        throw Error(sweep.cell.name + ": enable preload " + arcs::when_string(state->inputs) +
                    " leaves the output at " + number(volts) + " V, not at " + number(rail) +
                    " V" + (std::string(when) == "_driven" ? " while driven" : " while held"));
    }
  }

  // every loaded state must have settled and hold its stored level at its
  // outputs
  for (const auto& [loaded, name] : all_loaded) {
    const auto& reg = sweep.cell_arcs.reg;
    for (size_t n = 0; n < sweep.state_nets.size(); ++n) {
      const double late = output.measures.at(name + "_" + std::to_string(n));
      const double early = output.measures.at(name + "_" + std::to_string(n) + "_early");
      if (std::fabs(late - early) > settled_fraction * sweep.vdd)
        throw Error(sweep.cell.name + ": preload " + arcs::when_string(loaded.inputs) +
                    " leaves net " + sweep.state_nets[n] + " moving from " + number(early) +
                    " to " + number(late) + " V over its last 0.5 ns");
    }
    const bool stored = loaded.preload.at(reg.data);
    for (const auto& pin : sweep.cell_arcs.outputs) {
      const double volts = output.measures.at(name + "_" + lower(pin));
      const double rail = arcs::stored_level(reg, sweep.cell_arcs, pin, stored) ? sweep.vdd : 0.0;
      if (std::fabs(volts - rail) > 0.1 * sweep.vdd)
        throw Error(sweep.cell.name + ": preload " + arcs::when_string(loaded.inputs) + " leaves " +
                    pin + " at " + number(volts) + " V, not at its loaded level");
    }
  }

  std::vector<DeckResults> all_results;
  for (size_t part_index = 0; part_index < parts.size(); ++part_index) {
    const DeckJobs& jobs = parts[part_index].jobs;
    const std::string prefix = parts.size() == 1 ? "" : "v" + std::to_string(part_index) + "_";
    const auto& probe_names = part_probe_names[part_index];
    const auto& new_probes = part_new_probes[part_index];
    const auto& inputs = sweep.cell_arcs.inputs;
    const size_t count = size_t(1) << inputs.size();
    DeckResults results;
    for (const auto& name : parts[part_index].read)
      results.values[name] = output.measures.at(name);
    for (const auto& key : new_probes) {
      const std::string& name = probe_names.at(key);
      results.probes[key] = {output.measures.at(name), output.measures.at(name + "_fast_slew")};
    }
    for (size_t k = 0; k < jobs.points.size(); ++k) {
      const std::string id = prefix + std::to_string(k);
      PointResult point;
      point.delay = output.measures.at("d" + id);
      point.transition = output.measures.at("s" + id) / header.thresholds.slew_derate;
      point.window = output.measures.at("w" + id);
      point.final_output = output.measures.at("f" + id);
      point.input_charge = output.measures.at("c" + id);
      if (jobs.ccs) {
        const auto& key = jobs.points[k];
        const Edge edge = input_edge(header, key.slew, key.input_rise);
        point.charge = output.measures.at("h" + id);
        point.half_time = output.measures.at("t" + id);
        point.reference_time =
            reference_crossing(header, edge, start_time, key.input_rise, sweep.vdd);
        const std::string file = "i" + id + ".txt";
        const std::string& text = output.files.at(file);
        const size_t first_line = text.find('\n');
        std::istringstream receiver(text.substr(0, first_line));
        std::string word;
        if (first_line == std::string::npos || !(receiver >> word >> point.receiver1 >>
                                                 point.receiver2) || word != "receiver")
          throw Error(sweep.cell.name + ": cached figures of " + file + " are garbled");
        point.current = ccs::parse_vector(text.substr(first_line + 1), file);
      }
      for (size_t p = 0; p < sweep.power_ports.size(); ++p)
        point.energy -= sweep.vdd * output.measures.at("q" + id + "n" + std::to_string(p));
      const auto& point_arc = sweep.cell_arcs.arcs[jobs.points[k].arc];
      for (size_t o = 0; o < sweep.cell_arcs.outputs.size(); ++o)
        if (sweep.cell_arcs.outputs[o] != point_arc.pin)
          point.other_charge +=
              std::max(0.0, output.measures.at("o" + id + "n" + std::to_string(o)));
      if (!(point.transition > 0))
        throw Error(sweep.cell.name + ": transition not positive at point " + id);

      // a stop time too short for the output shows here
      const auto& key = jobs.points[k];
      const auto& arc = sweep.cell_arcs.arcs[key.arc];
      if (!output_settled(point.final_output,
                          arcs::output_rises(arc, arc.states[key.state], key.input_rise),
                          sweep.vdd))
        throw Error(sweep.cell.name + ": output at " + number(point.final_output) +
                    " V at the end of point " + id + ", not settled at its rail");
      results.points[jobs.points[k]] = point;
    }
    if (jobs.leakage) {
      for (size_t v = 0; v < count; ++v) {
        arcs::Vector vector;
        for (size_t i = 0; i < inputs.size(); ++i) vector[inputs[i]] = (v >> i) & 1;
        double power = 0;
        for (size_t p = 0; p < sweep.power_ports.size(); ++p) {
          const std::string name = "l" + prefix + std::to_string(v) + "n" + std::to_string(p);
          power += sweep.vdd * without_gmin(output.measures.at(name + "g"),
                                            output.measures.at(name + "h"));
        }
        results.leakage[vector] = power;
      }
    }
    all_results.push_back(results);
  }
  return all_results;
}

DeckResults run_sweep(const Sweep& sweep, const DeckJobs& jobs) {
  return run_sweeps(sweep, {DeckPart{jobs, "", {}, 1.0}}).front();
}

// ----------------------------------------------------------------------------
// refinement
// ----------------------------------------------------------------------------
std::vector<PointKey> needed_points(const arcs::CellArcs& cell_arcs,
                                    const std::vector<ArcGrid>& grids, bool midpoints) {
  std::vector<PointKey> points;
  for (size_t a = 0; a < cell_arcs.arcs.size(); ++a) {
    const auto& grid = grids[a];
    const auto& slews = grid.slews.values;
    const auto& loads = grid.loads.values;
    std::vector<std::pair<double, double>> pairs;
    for (double slew : slews)
      for (double load : loads) pairs.emplace_back(slew, load);
    if (midpoints) {
      for (size_t i = 0; i + 1 < slews.size(); ++i)
        for (size_t j = 0; j + 1 < loads.size(); ++j) {
          const std::pair<double, double> centre{0.5 * (slews[i] + slews[i + 1]),
                                                 0.5 * (loads[j] + loads[j + 1])};
          if (!grid.checked_cells.count(centre)) pairs.push_back(centre);
        }
    }
    if (midpoints && grid.check_lines) {
      for (size_t i = 0; i + 1 < slews.size(); ++i) {
        if (grid.checked_slews.count({slews[i], slews[i + 1]})) continue;
        for (double load : loads) pairs.emplace_back(0.5 * (slews[i] + slews[i + 1]), load);
      }
      for (size_t j = 0; j + 1 < loads.size(); ++j) {
        if (grid.checked_loads.count({loads[j], loads[j + 1]})) continue;
        for (double slew : slews) pairs.emplace_back(slew, 0.5 * (loads[j] + loads[j + 1]));
      }
    }
    const auto& arc = cell_arcs.arcs[a];
    if (arc.disable()) continue;
    for (size_t s = 0; s < arc.states.size(); ++s)
      for (bool rise : arcs::input_edges(arc, arc.states[s]))
        for (const auto& [slew, load] : pairs) points.push_back({a, s, rise, slew, load});
  }
  return points;
}

// Largest error of any quantity, state and edge at the midpoint between
// (first) and (second), over its bound; negative where a point was not run.
double midpoint_error(const Results& results, size_t arc, const arcs::Arc& arc_def,
                      const PointKey& first, const PointKey& second, const PointKey& middle,
                      const RefineLimits& limits) {
  double worst = -1;
  for (size_t s = 0; s < arc_def.states.size(); ++s) {
    for (bool rise : arcs::input_edges(arc_def, arc_def.states[s])) {
      auto at = [&](PointKey key) -> const PointResult* {
        key.arc = arc;
        key.state = s;
        key.input_rise = rise;
        const auto found = results.find(key);
        return found == results.end() ? nullptr : &found->second;
      };
      const auto *a = at(first), *b = at(second), *m = at(middle);
      if (!a || !b || !m) return -1;
      worst = std::max({worst, interval_error(0.5 * (a->delay + b->delay), m->delay, limits),
                        interval_error(0.5 * (a->transition + b->transition), m->transition, limits),
                        receiver_error(0.5 * (a->receiver1 + b->receiver1), m->receiver1, limits),
                        receiver_error(0.5 * (a->receiver2 + b->receiver2), m->receiver2, limits)});
    }
  }
  return worst;
}

// True when any quantity of any state and edge misses at the midpoint
// between (first) and (second), all of which must have been run.
bool midpoint_misses(const Results& results, size_t arc, const arcs::Arc& arc_def,
                     const PointKey& first, const PointKey& second, const PointKey& middle,
                     const RefineLimits& limits) {
  const double error = midpoint_error(results, arc, arc_def, first, second, middle, limits);
  if (error < 0) throw Error("midpoint test of arc " + std::to_string(arc) + " on a point not run");
  return error > 1;
}

// True when any quantity of any state and edge misses at the centre of a
// grid cell, where bilinear interpolation is the mean of the four corners.
bool centre_misses(const Results& results, size_t arc, const arcs::Arc& arc_def,
                   double slew_low, double slew_high, double load_low, double load_high,
                   const RefineLimits& limits) {
  for (size_t s = 0; s < arc_def.states.size(); ++s) {
    for (bool rise : arcs::input_edges(arc_def, arc_def.states[s])) {
      auto at = [&](double slew, double load) -> const PointResult& {
        return results.at(PointKey{arc, s, rise, slew, load});
      };
      const auto &a = at(slew_low, load_low), &b = at(slew_low, load_high);
      const auto &c = at(slew_high, load_low), &d = at(slew_high, load_high);
      const auto& m = at(0.5 * (slew_low + slew_high), 0.5 * (load_low + load_high));
      if (interval_misses(0.25 * (a.delay + b.delay + c.delay + d.delay), m.delay, limits))
        return true;
      if (interval_misses(0.25 * (a.transition + b.transition + c.transition + d.transition),
                          m.transition, limits))
        return true;
      if (receiver_misses(0.25 * (a.receiver1 + b.receiver1 + c.receiver1 + d.receiver1),
                          m.receiver1, limits))
        return true;
      if (receiver_misses(0.25 * (a.receiver2 + b.receiver2 + c.receiver2 + d.receiver2),
                          m.receiver2, limits))
        return true;
    }
  }
  return false;
}

liberty::Table make_table(const ArcGrid& grid) {
  liberty::Table table;
  table.index_1 = grid.slews.values;
  table.index_2 = grid.loads.values;
  table.values.assign(table.index_1.size(), std::vector<double>(table.index_2.size(), 0.0));
  return table;
}

bool tables_close(const TableSet& a, const TableSet& b) {
  using Member = liberty::Table TableSet::*;
  for (Member member : {&TableSet::cell_rise, &TableSet::cell_fall, &TableSet::rise_transition,
                        &TableSet::fall_transition}) {
    const auto& x = a.*member;
    const auto& y = b.*member;
    for (size_t i = 0; i < x.values.size(); ++i)
      for (size_t j = 0; j < x.values[i].size(); ++j) {
        const double bound = std::max(group_fraction * std::fabs(y.values[i][j]), group_floor);
        if (std::fabs(x.values[i][j] - y.values[i][j]) > bound) return false;
      }
  }
  return true;
}

// Entry by entry the greatest of every table. Each current vector is the one
// of the state with the greatest delay at that entry, so that it belongs to
// the delay that is written.
TableSet worst_set(const std::vector<const TableSet*>& sets) {
  TableSet worst;
  for (auto member : {&TableSet::cell_rise, &TableSet::cell_fall, &TableSet::rise_transition,
                      &TableSet::fall_transition, &TableSet::rise_power, &TableSet::fall_power,
                      &TableSet::receiver1_rise, &TableSet::receiver2_rise,
                      &TableSet::receiver1_fall, &TableSet::receiver2_fall}) {
    std::vector<liberty::Table> tables;
    for (const auto* set : sets) tables.push_back(set->*member);
    worst.*member = worst_of(tables);
  }
  using Vectors = VectorGrid TableSet::*;
  using Delays = liberty::Table TableSet::*;
  for (const auto& [vectors, delays] : {std::pair<Vectors, Delays>{&TableSet::current_rise,
                                                                   &TableSet::cell_rise},
                                        std::pair<Vectors, Delays>{&TableSet::current_fall,
                                                                   &TableSet::cell_fall}}) {
    worst.*vectors = sets.front()->*vectors;
    for (size_t i = 0; i < (worst.*vectors).size(); ++i)
      for (size_t j = 0; j < (worst.*vectors)[i].size(); ++j) {
        const TableSet* slowest = sets.front();
        for (const auto* set : sets)
          if ((set->*delays).values[i][j] > (slowest->*delays).values[i][j]) slowest = set;
        (worst.*vectors)[i][j] = (slowest->*vectors)[i][j];
      }
  }
  return worst;
}

// A three-state or sequential state gives one input edge and one output
// edge, so each table is the greatest over the states that give it.
TableSet single_edge_set(const arcs::Arc& arc, const std::vector<TableSet>& per_state) {
  TableSet set = per_state.front();
  const auto edge = [&](size_t s) -> bool { return arcs::input_edges(arc, arc.states[s]).front(); };
  for (bool output_rise : {true, false}) {
    std::vector<const TableSet*> members;
    for (size_t s = 0; s < arc.states.size(); ++s)
      if (arcs::output_rises(arc, arc.states[s], edge(s)) == output_rise)
        members.push_back(&per_state[s]);
    if (members.empty()) continue;
    const TableSet worst = worst_set(members);
    if (output_rise) {
      set.cell_rise = worst.cell_rise;
      set.rise_transition = worst.rise_transition;
      set.rise_power = worst.rise_power;
      set.current_rise = worst.current_rise;
    } else {
      set.cell_fall = worst.cell_fall;
      set.fall_transition = worst.fall_transition;
      set.fall_power = worst.fall_power;
      set.current_fall = worst.current_fall;
    }
  }
  for (bool input_rise : {true, false}) {
    std::vector<const TableSet*> members;
    for (size_t s = 0; s < arc.states.size(); ++s)
      if (edge(s) == input_rise) members.push_back(&per_state[s]);
    if (members.empty()) continue;
    const TableSet worst = worst_set(members);
    if (input_rise) {
      set.receiver1_rise = worst.receiver1_rise;
      set.receiver2_rise = worst.receiver2_rise;
    } else {
      set.receiver1_fall = worst.receiver1_fall;
      set.receiver2_fall = worst.receiver2_fall;
    }
  }
  return set;
}

using DisableKey = std::tuple<size_t, size_t, double>;   // arc, state, slew

// Disable delays of every disable arc, its slew axis refined as the sweep
// refines its grids, and the first receiver piece of the given pin runs.
std::map<DisableKey, DisableResult> run_disables(const CharContext& context,
                                                 const arcs::CellArcs& cell_arcs,
                                                 const spice::Subcircuit& cell,
                                                 const std::filesystem::path& netlist,
                                                 std::vector<ArcGrid>& grids, int rounds,
                                                 const std::vector<DisableRequest>& pins,
                                                 std::vector<DisableResult>& pin_results) {
  std::map<DisableKey, DisableResult> delays;
  std::map<size_t, std::set<std::pair<double, double>>> checked;
  for (int round = 0; round <= rounds; ++round) {
    const bool last = round == rounds;
    std::vector<DisableRequest> requests = round == 0 ? pins : std::vector<DisableRequest>{};
    std::vector<DisableKey> keys;
    for (size_t a = 0; a < cell_arcs.arcs.size(); ++a) {
      const auto& arc = cell_arcs.arcs[a];
      if (!arc.disable()) continue;
      const auto& slews = grids[a].slews.values;
      std::vector<double> wanted = slews;
      for (size_t i = 0; !last && i + 1 < slews.size(); ++i)
        if (!checked[a].count({slews[i], slews[i + 1]}))
          wanted.push_back(0.5 * (slews[i] + slews[i + 1]));
      for (size_t s = 0; s < arc.states.size(); ++s)
        for (double slew : wanted)
          if (!delays.count({a, s, slew}) &&
              std::find(keys.begin(), keys.end(), DisableKey{a, s, slew}) == keys.end()) {
            keys.emplace_back(a, s, slew);
            requests.push_back({a, s, slew, grids[a].loads.values.front()});
          }
    }
    if (!requests.empty()) {
      const auto results = disable_points(context, cell_arcs, cell, netlist, requests);
      const size_t offset = round == 0 ? pins.size() : 0;
      if (round == 0) pin_results.assign(results.begin(), results.begin() + pins.size());
      for (size_t k = 0; k < keys.size(); ++k) delays[keys[k]] = results[offset + k];
    }
    if (last) break;

    bool changed = false;
    for (size_t a = 0; a < cell_arcs.arcs.size(); ++a) {
      const auto& arc = cell_arcs.arcs[a];
      if (!arc.disable()) continue;
      auto& axis = grids[a].slews;
      const auto slews = axis.values;
      std::vector<bool> missed(slews.size() - 1, false);
      for (size_t i = 0; i + 1 < slews.size(); ++i) {
        if (checked[a].count({slews[i], slews[i + 1]})) continue;
        const double middle = 0.5 * (slews[i] + slews[i + 1]);
        for (size_t s = 0; s < arc.states.size(); ++s)
          missed[i] = missed[i] ||
                      interval_misses(0.5 * (delays.at({a, s, slews[i]}).delay +
                                             delays.at({a, s, slews[i + 1]}).delay),
                                      delays.at({a, s, middle}).delay, context.limits);
        checked[a].insert({slews[i], slews[i + 1]});
      }
      const auto refined = insert_midpoints(axis, missed, context.limits.points_per_axis);
      axis.added += int(refined.size() - slews.size());
      changed = changed || refined.size() != slews.size();
      axis.values = refined;
    }
    if (!changed) break;
  }
  return delays;
}

// Disable tables: the delay of each slew for every load, zero transitions.
TableSet disable_set(const arcs::Arc& arc, size_t a, const ArcGrid& grid,
                     const std::map<DisableKey, DisableResult>& delays) {
  TableSet set;
  for (auto member : {&TableSet::cell_rise, &TableSet::cell_fall, &TableSet::rise_transition,
                      &TableSet::fall_transition, &TableSet::rise_power, &TableSet::fall_power,
                      &TableSet::receiver1_rise, &TableSet::receiver2_rise,
                      &TableSet::receiver1_fall, &TableSet::receiver2_fall})
    set.*member = make_table(grid);
  std::map<bool, std::vector<liberty::Table>> by_edge;
  for (size_t s = 0; s < arc.states.size(); ++s) {
    const bool output_rise = arcs::output_rises(arc, arc.states[s], arc.states[s].positive);
    liberty::Table table = make_table(grid);
    for (size_t i = 0; i < grid.slews.values.size(); ++i) {
      const double delay = delays.at({a, s, grid.slews.values[i]}).delay;
      for (double& value : table.values[i]) value = delay;
    }
    by_edge[output_rise].push_back(table);
  }
  for (const auto& [output_rise, tables] : by_edge)
    (output_rise ? set.cell_rise : set.cell_fall) = worst_of(tables);
  return set;
}

}  // namespace

// ----------------------------------------------------------------------------
// cell
// ----------------------------------------------------------------------------
CellResult characterise(const CharContext& context, const liberty::KitCell& kit_cell,
                        const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
                        const std::filesystem::path& netlist, double area) {
  const auto& units = context.header.units;
  const Sweep sweep = make_sweep(context, cell_arcs, cell, netlist);

  // kit grids, or the fresh corner's refined ones, which an aged corner
  // tests once more at every cell centre
  std::vector<ArcGrid> grids;
  const int rounds = context.fixed_grids.empty() ? context.limits.rounds : 1;
  for (const auto& arc : cell_arcs.arcs) {
    const auto* kit_grid = kit_cell.grid(arc.related_pin, arc.pin, arc.timing_type);
    if (!kit_grid)
      throw Error(cell.name + ": the kit has no timing table for " + arc.related_pin + " to " +
                  arc.pin);
    if (!context.fixed_grids.empty()) {
      const auto found = context.fixed_grids.find({arc.related_pin, arc.pin, arc.timing_type});
      if (found == context.fixed_grids.end())
        throw Error(cell.name + ": the given grids have no arc " + arc.related_pin + " to " +
                    arc.pin);
      ArcGrid grid;
      grid.slews.values = found->second.first;
      grid.loads.values = found->second.second;
      grid.slews.added = int(grid.slews.values.size() - kit_grid->index_1.size());
      grid.loads.added = int(grid.loads.values.size() - kit_grid->index_2.size());
      grid.check_lines = false;
      grids.push_back(grid);
      continue;
    }
    ArcGrid grid;
    for (double slew : kit_grid->index_1) grid.slews.values.push_back(slew * units.time);
    for (double load : kit_grid->index_2) grid.loads.values.push_back(load * units.capacitance);
    grids.push_back(grid);
  }

  // refinement rounds; every probe runs once, at the extreme slews of its
  // arc, which refinement never moves
  Results results;
  Probes probes;
  std::map<arcs::Vector, double> leakage;
  for (int round = 0; round <= rounds; ++round) {
    const bool last = round == rounds;
    DeckJobs jobs;
    jobs.leakage = round == 0;
    jobs.ccs = true;
    jobs.probes = probes;
    for (size_t a = 0; a < grids.size(); ++a)
      jobs.slew_range[a] = {grids[a].slews.values.front(), grids[a].slews.values.back()};
    for (const auto& key : needed_points(cell_arcs, grids, !last))
      if (!results.count(key)) jobs.points.push_back(key);
    for (const auto& key : jobs.points)
      for (const auto& [known, point] : results)
        if (known.arc == key.arc && known.state == key.state &&
            known.input_rise == key.input_rise && known.load == key.load && known.slew < key.slew) {
          double& floor = jobs.known_transition[key];
          floor = std::max(floor, point.transition * context.header.thresholds.slew_derate);
        }
    if (!jobs.points.empty() || jobs.leakage) {
      auto deck = run_sweep(sweep, jobs);
      results.insert(deck.points.begin(), deck.points.end());
      probes.insert(deck.probes.begin(), deck.probes.end());
      if (jobs.leakage) leakage = deck.leakage;
    }
    if (last) break;

    bool changed = false;
    for (size_t a = 0; a < grids.size(); ++a) {
      auto& grid = grids[a];
      const auto& arc_def = cell_arcs.arcs[a];
      if (arc_def.disable()) continue;
      const auto slews = grid.slews.values;
      const auto loads = grid.loads.values;

      std::vector<bool> slew_missed(slews.size() - 1, false);
      std::vector<bool> load_missed(loads.size() - 1, false);
      for (size_t i = 0; i + 1 < slews.size(); ++i)
        for (size_t j = 0; j + 1 < loads.size(); ++j) {
          const std::pair<double, double> centre{0.5 * (slews[i] + slews[i + 1]),
                                                 0.5 * (loads[j] + loads[j + 1])};
          if (grid.checked_cells.count(centre)) continue;
          if (centre_misses(results, a, arc_def, slews[i], slews[i + 1], loads[j], loads[j + 1],
                            context.limits)) {
            // split on the axis that explains the miss
            const double slew_middle = 0.5 * (slews[i] + slews[i + 1]);
            const double load_middle = 0.5 * (loads[j] + loads[j + 1]);
            double slew_error = -1, load_error = -1;
            for (double load : {loads[j], loads[j + 1]})
              slew_error = std::max(
                  slew_error, midpoint_error(results, a, arc_def, {a, 0, true, slews[i], load},
                                             {a, 0, true, slews[i + 1], load},
                                             {a, 0, true, slew_middle, load}, context.limits));
            for (double slew : {slews[i], slews[i + 1]})
              load_error = std::max(
                  load_error, midpoint_error(results, a, arc_def, {a, 0, true, slew, loads[j]},
                                             {a, 0, true, slew, loads[j + 1]},
                                             {a, 0, true, slew, load_middle}, context.limits));
            const auto [split_slew, split_load] = centre_split(slew_error, load_error);
            slew_missed[i] = slew_missed[i] || split_slew;
            load_missed[j] = load_missed[j] || split_load;
          }
          grid.checked_cells.insert(centre);
        }
      for (size_t i = 0; i + 1 < slews.size() && grid.check_lines; ++i) {
        if (grid.checked_slews.count({slews[i], slews[i + 1]})) continue;
        const double middle = 0.5 * (slews[i] + slews[i + 1]);
        for (double load : loads)
          slew_missed[i] = slew_missed[i] ||
                           midpoint_misses(results, a, arc_def, {a, 0, true, slews[i], load},
                                           {a, 0, true, slews[i + 1], load},
                                           {a, 0, true, middle, load}, context.limits);
        grid.checked_slews.insert({slews[i], slews[i + 1]});
      }
      for (size_t j = 0; j + 1 < loads.size() && grid.check_lines; ++j) {
        if (grid.checked_loads.count({loads[j], loads[j + 1]})) continue;
        const double middle = 0.5 * (loads[j] + loads[j + 1]);
        for (double slew : slews)
          load_missed[j] = load_missed[j] ||
                           midpoint_misses(results, a, arc_def, {a, 0, true, slew, loads[j]},
                                           {a, 0, true, slew, loads[j + 1]},
                                           {a, 0, true, slew, middle}, context.limits);
        grid.checked_loads.insert({loads[j], loads[j + 1]});
      }

      const auto new_slews = insert_midpoints(grid.slews, slew_missed, context.limits.points_per_axis);
      const auto new_loads = insert_midpoints(grid.loads, load_missed, context.limits.points_per_axis);
      grid.slews.added += int(new_slews.size() - slews.size());
      grid.loads.added += int(new_loads.size() - loads.size());
      changed = changed || new_slews.size() != slews.size() || new_loads.size() != loads.size();
      grid.slews.values = new_slews;
      grid.loads.values = new_loads;
    }
    if (!changed) {
      // every grid point is simulated already
      break;
    }
  }

  CellResult result;
  result.cell = cell.name;
  result.area = area;
  for (const auto& [vector, power] : leakage) result.leakage.emplace_back(vector, power);

  // disable arcs and the input edges that only they give, on a bench of
  // their own
  std::vector<DisableRequest> pin_requests;
  std::vector<std::pair<std::string, bool>> disable_edges, bench_edges;
  std::vector<PinEdgeRequest> bench_requests;
  for (const auto& input : cell_arcs.inputs)
    for (bool rise : {true, false}) {
      const auto found = find_pin_edge_arc(cell_arcs, input, rise);
      if (!found) {
        // at the middle slew of the cell's first arc
        const auto& first = cell_arcs.arcs.front();
        const auto* kit_grid = kit_cell.grid(first.related_pin, first.pin, first.timing_type);
        bench_requests.push_back(
            {input, rise, kit_grid->index_1[kit_grid->index_1.size() / 2] * units.time});
        bench_edges.emplace_back(input, rise);
        continue;
      }
      const auto [a, s] = *found;
      const auto& arc = cell_arcs.arcs[a];
      if (!arc.disable()) continue;
      const auto* kit_grid = kit_cell.grid(input, arc.pin, arc.timing_type);
      pin_requests.push_back({a, s, kit_grid->index_1[kit_grid->index_1.size() / 2] * units.time,
                              kit_grid->index_2[kit_grid->index_2.size() / 2] * units.capacitance});
      disable_edges.emplace_back(input, rise);
    }
  std::vector<DisableResult> pin_results;
  const auto disables =
      run_disables(context, cell_arcs, cell, netlist, grids, rounds, pin_requests, pin_results);
  const auto bench_results = bench_requests.empty()
                                 ? std::vector<PinEdgeResult>{}
                                 : pin_edges(context, cell_arcs, cell, netlist, bench_requests);

  // tables per state
  for (size_t a = 0; a < cell_arcs.arcs.size(); ++a) {
    const auto& arc = cell_arcs.arcs[a];
    const auto& grid = grids[a];
    if (arc.disable()) {
      result.arcs.push_back({arc, {}, disable_set(arc, a, grid, disables)});
      continue;
    }
    std::vector<TableSet> per_state;
    for (size_t s = 0; s < arc.states.size(); ++s) {
      TableSet set;
      for (auto member : {&TableSet::cell_rise, &TableSet::cell_fall, &TableSet::rise_transition,
                          &TableSet::fall_transition, &TableSet::rise_power,
                          &TableSet::fall_power, &TableSet::receiver1_rise,
                          &TableSet::receiver2_rise, &TableSet::receiver1_fall,
                          &TableSet::receiver2_fall})
        set.*member = make_table(grid);
      for (auto member : {&TableSet::current_rise, &TableSet::current_fall})
        (set.*member)
            .assign(grid.slews.values.size(), std::vector<CcsPoint>(grid.loads.values.size()));
      for (bool input_rise : arcs::input_edges(arc, arc.states[s])) {
        const bool output_rise = arcs::output_rises(arc, arc.states[s], input_rise);
        arcs::Vector final_state = arc.states[s].inputs;
        final_state[arc.related_pin] = input_rise;
        const auto found_leakage = leakage.find(final_state);
        if (found_leakage == leakage.end())
          throw Error(cell.name + ": no leakage state " + arcs::when_string(final_state));
        const double final_leakage = found_leakage->second;
        for (size_t i = 0; i < grid.slews.values.size(); ++i)
          for (size_t j = 0; j < grid.loads.values.size(); ++j) {
            const double load = grid.loads.values[j];
            const auto& point = results.at({a, s, input_rise, grid.slews.values[i], load});
            // The supply energy that charged the load is VDD times the charge
            // that ngspice integrated into the load over the run, because a
            // run that stops at settling leaves the load a few millivolts
            // short of the rail.
            double energy = point.energy - final_leakage * point.window -
                            sweep.vdd * point.other_charge;
            if (output_rise) energy -= sweep.vdd * point.charge;
            (output_rise ? set.cell_rise : set.cell_fall).values[i][j] = point.delay;
            (output_rise ? set.rise_transition : set.fall_transition).values[i][j] =
                point.transition;
            (output_rise ? set.rise_power : set.fall_power).values[i][j] = energy;
            (input_rise ? set.receiver1_rise : set.receiver1_fall).values[i][j] =
                point.receiver1;
            (input_rise ? set.receiver2_rise : set.receiver2_fall).values[i][j] =
                point.receiver2;

            // vector times from the start of the input edge
            CcsPoint vector{point.current, point.reference_time - start_time, point.charge,
                            point.half_time - start_time};
            for (double& time : vector.current.current.time) time -= start_time;
            (output_rise ? set.current_rise : set.current_fall)[i][j] = vector;
          }
      }
      per_state.push_back(set);
    }

    if (arc.three_state() || arc.sequential()) {
      result.arcs.push_back({arc, {}, single_edge_set(arc, per_state)});
      continue;
    }

    // side-state groups
    std::vector<std::vector<size_t>> groups;
    for (size_t s = 0; s < per_state.size(); ++s) {
      bool placed = false;
      for (auto& group : groups)
        if (tables_close(per_state[s], per_state[group.front()]) &&
            tables_close(per_state[group.front()], per_state[s])) {
          group.push_back(s);
          placed = true;
          break;
        }
      if (!placed) groups.push_back({s});
    }
    if (groups.size() > 1) {
      for (const auto& group : groups) {
        ArcTables conditional;
        conditional.arc = arc;
        std::vector<const TableSet*> members;
        for (size_t s : group) {
          members.push_back(&per_state[s]);
          conditional.when.push_back(arc.states[s].inputs);
        }
        conditional.tables = worst_set(members);
        result.arcs.push_back(conditional);
      }
    }
    ArcTables unconditional;
    unconditional.arc = arc;
    std::vector<const TableSet*> members;
    for (const auto& set : per_state) members.push_back(&set);
    unconditional.tables = worst_set(members);
    result.arcs.push_back(unconditional);
  }

  // receiver pieces at every grid-cell centre that refinement ran
  for (size_t a = 0; a < cell_arcs.arcs.size(); ++a) {
    const auto& arc = cell_arcs.arcs[a];
    const auto& slews = grids[a].slews.values;
    const auto& loads = grids[a].loads.values;
    if (arc.disable()) continue;
    for (size_t s = 0; s < arc.states.size(); ++s)
      for (bool rise : arcs::input_edges(arc, arc.states[s]))
        for (size_t i = 0; i + 1 < slews.size(); ++i)
          for (size_t j = 0; j + 1 < loads.size(); ++j) {
            const double slew = 0.5 * (slews[i] + slews[i + 1]);
            const double load = 0.5 * (loads[j] + loads[j + 1]);
            const auto centre = results.find({a, s, rise, slew, load});
            if (centre == results.end()) continue;
            auto at = [&](size_t x, size_t y) -> const PointResult& {
              return results.at({a, s, rise, slews[x], loads[y]});
            };
            char where[160];
            std::snprintf(where, sizeof where, "%s/%s-%s%s/input %s/%.4g ps %.4g fF",
                          cell.name.c_str(), arc.related_pin.c_str(), arc.pin.c_str(),
                          arc.states.size() > 1 ? (":" + arcs::when_string(arc.states[s].inputs)).c_str() : "",
                          rise ? "rise" : "fall", slew * 1e12, load * 1e15);
            using Piece = double PointResult::*;
            for (const auto& [name, piece] : {std::make_pair("receiver_capacitance1", Piece(&PointResult::receiver1)),
                                              std::make_pair("receiver_capacitance2", Piece(&PointResult::receiver2))}) {
              const double mean = 0.25 * (at(i, j).*piece + at(i, j + 1).*piece +
                                          at(i + 1, j).*piece + at(i + 1, j + 1).*piece);
              const double direct = centre->second.*piece;
              result.receiver_centres.push_back({std::string(where) + "/" + name, mean, direct,
                                                 ccs::capacitance_bound(direct)});
            }
          }
  }

  // Pin capacitance at the kit's middle slew and load for each edge follows
  // the context's definition, the first receiver piece unless a study asks
  // for another. The charge over the whole swing depends only on the end
  // states and loses the Miller charge of each edge, but it is what a power
  // estimate needs, so it stays as the pin's capacitance. An edge that only a
  // disable arc gives takes its first piece from the disable bench under
  // every definition, and the swing charge then comes from the other edge.
  const auto edge_capacitance = [&](double receiver1, double receiver2, double edge_swing) {
    return characterise::pin_capacitance(context.pin_capacitance, context.header.thresholds,
                                         receiver1, receiver2, edge_swing);
  };
  for (const auto& input : cell_arcs.inputs) {
    double swing = 0;
    int swings = 0;
    for (bool rise : {true, false}) {
      auto& written = rise ? result.rise_capacitance : result.fall_capacitance;
      const auto from_disable = std::find(disable_edges.begin(), disable_edges.end(),
                                          std::make_pair(input, rise));
      if (from_disable != disable_edges.end()) {
        written[input] = pin_results.at(size_t(from_disable - disable_edges.begin())).receiver1;
        continue;
      }
      const auto from_bench = std::find(bench_edges.begin(), bench_edges.end(),
                                        std::make_pair(input, rise));
      if (from_bench != bench_edges.end()) {
        const auto& bench = bench_results.at(size_t(from_bench - bench_edges.begin()));
        written[input] = edge_capacitance(bench.receiver1, bench.receiver2, bench.swing);
        swing += bench.swing;
        ++swings;
        continue;
      }
      const auto [a, s] = pin_edge_arc(cell_arcs, input, rise);
      const auto& arc = cell_arcs.arcs[a];
      const auto* kit_grid = kit_cell.grid(input, arc.pin, arc.timing_type);
      const double slew = kit_grid->index_1[kit_grid->index_1.size() / 2] * units.time;
      const double load = kit_grid->index_2[kit_grid->index_2.size() / 2] * units.capacitance;
      const auto& point = results.at({a, s, rise, slew, load});
      const double edge_swing = (rise ? -point.input_charge : point.input_charge) / sweep.vdd;
      written[input] = edge_capacitance(point.receiver1, point.receiver2, edge_swing);
      swing += edge_swing;
      ++swings;
    }
    if (swings == 0) throw Error(cell.name + ": pin " + input + " has no swept edge");
    result.swing_capacitance[input] = swing / swings;
  }

  // three-state outputs with the driver off, the greatest over the states
  for (const auto& pin : cell_arcs.pins) {
    if (pin.direction != "output" || pin.three_state.empty()) continue;
    const arcs::Arc* disable = nullptr;
    for (const auto& arc : cell_arcs.arcs)
      if (arc.disable() && arc.pin == pin.name && !disable) disable = &arc;
    if (!disable) throw Error(cell.name + ": three-state pin " + pin.name + " has no disable arc");
    const auto* kit_grid = kit_cell.grid(disable->related_pin, pin.name, disable->timing_type);
    const double slew = kit_grid->index_1[kit_grid->index_1.size() / 2] * units.time;
    double greatest = 0;
    for (const auto& [vector, value] :
         off_state_capacitance(context, cell_arcs, cell, netlist, pin.name, slew))
      greatest = std::max(greatest, value);
    result.output_capacitance[pin.name] = greatest;
  }

  // setup, hold, recovery and removal, on a deck of their own
  if (!cell_arcs.constraints.empty())
    result.constraints = characterise_constraints(context, kit_cell, cell_arcs, cell, netlist,
                                                  context.fresh_constraints);
  return result;
}

// ----------------------------------------------------------------------------
// single benches
// ----------------------------------------------------------------------------
std::map<arcs::Vector, double> leakage_states(const CharContext& context,
                                              const arcs::CellArcs& cell_arcs,
                                              const spice::Subcircuit& cell,
                                              const std::filesystem::path& netlist) {
  DeckJobs jobs;
  jobs.leakage = true;
  return run_sweep(make_sweep(context, cell_arcs, cell, netlist), jobs).leakage;
}

std::vector<PointResult> run_points(const CharContext& context, const arcs::CellArcs& cell_arcs,
                                    const spice::Subcircuit& cell,
                                    const std::filesystem::path& netlist,
                                    const std::vector<PointRequest>& requests) {
  return run_points_at_steps(context, cell_arcs, cell, netlist, requests, {1.0}).front();
}

std::vector<std::vector<PointResult>> run_points_at_steps(
    const CharContext& context, const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
    const std::filesystem::path& netlist, const std::vector<PointRequest>& requests,
    const std::vector<double>& step_fractions) {
  DeckJobs jobs;
  jobs.ccs = true;
  for (const auto& request : requests) {
    if (request.arc >= cell_arcs.arcs.size() ||
        request.state >= cell_arcs.arcs[request.arc].states.size())
      throw Error(cell.name + ": point request names no arc or state");
    jobs.points.push_back(
        {request.arc, request.state, request.input_rise, request.slew, request.load});
    auto range = jobs.slew_range.emplace(request.arc, request.slew_range).first;
    if (range->second != request.slew_range)
      throw Error(cell.name + ": two probe slew ranges for one arc");
  }
  if (step_fractions.empty()) throw Error(cell.name + ": no step fraction for the points");
  std::vector<DeckPart> parts;
  for (double fraction : step_fractions) parts.push_back(DeckPart{jobs, "", {}, fraction});
  const auto decks = run_sweeps(make_sweep(context, cell_arcs, cell, netlist), parts);
  std::vector<std::vector<PointResult>> results(decks.size());
  for (size_t part = 0; part < decks.size(); ++part)
    for (const auto& key : jobs.points) results[part].push_back(decks[part].points.at(key));
  return results;
}

// ----------------------------------------------------------------------------
// side states of asynchronous arcs
// ----------------------------------------------------------------------------
std::vector<size_t> slowest_states(const std::vector<std::vector<double>>& delays,
                                   const std::vector<std::vector<double>>& transitions) {
  if (delays.empty() || delays.size() != transitions.size())
    throw Error("state probes: no states, or delays and transitions of unequal count");
  const size_t probes = delays.front().size();
  for (size_t s = 0; s < delays.size(); ++s)
    if (delays[s].size() != probes || transitions[s].size() != probes || probes == 0)
      throw Error("state probes: a state with a different number of probes");
  const auto tolerance = [](double value) {
    return std::max(group_fraction * std::fabs(value), group_floor);
  };
  std::vector<double> sums(delays.size(), 0.0);
  for (size_t s = 0; s < delays.size(); ++s)
    for (double delay : delays[s]) sums[s] += delay;
  std::vector<size_t> order(delays.size());
  for (size_t s = 0; s < order.size(); ++s) order[s] = s;
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return sums[a] > sums[b]; });

  std::vector<size_t> kept;
  for (size_t s : order) {
    bool covered = !kept.empty();
    for (size_t p = 0; p < probes && covered; ++p) {
      double delay = -1e300, transition = -1e300;
      for (size_t k : kept) {
        delay = std::max(delay, delays[k][p]);
        transition = std::max(transition, transitions[k][p]);
      }
      if (delays[s][p] > delay + tolerance(delay) ||
          transitions[s][p] > transition + tolerance(transition))
        covered = false;
    }
    if (!covered) kept.push_back(s);
  }
  std::sort(kept.begin(), kept.end());
  return kept;
}

arcs::CellArcs drop_covered_states(const CharContext& context, const liberty::KitCell& kit_cell,
                                   const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
                                   const std::filesystem::path& netlist) {
  const auto& units = context.header.units;
  std::vector<PointRequest> requests;
  std::vector<size_t> probed;
  for (size_t a = 0; a < cell_arcs.arcs.size(); ++a) {
    const auto& arc = cell_arcs.arcs[a];
    if ((arc.timing_type != "clear" && arc.timing_type != "preset") || arc.states.size() < 2)
      continue;
    const auto* grid = kit_cell.grid(arc.related_pin, arc.pin, arc.timing_type);
    if (!grid) throw Error(cell.name + ": the kit has no table for " + arc.related_pin + " to " +
                           arc.pin);
    std::vector<std::pair<double, double>> probes;
    for (double slew : {grid->index_1.front(), grid->index_1.back()})
      for (double load : {grid->index_2.front(), grid->index_2.back()})
        probes.emplace_back(slew * units.time, load * units.capacitance);
    probes.emplace_back(grid->index_1[grid->index_1.size() / 2] * units.time,
                        grid->index_2[grid->index_2.size() / 2] * units.capacitance);
    const std::pair<double, double> range{grid->index_1.front() * units.time,
                                          grid->index_1.back() * units.time};
    for (size_t s = 0; s < arc.states.size(); ++s)
      for (const auto& [slew, load] : probes)
        requests.push_back({a, s, arcs::input_edges(arc, arc.states[s]).front(), slew, load,
                            range});
    probed.push_back(a);
  }
  if (probed.empty()) return cell_arcs;

  const auto results = run_points(context, cell_arcs, cell, netlist, requests);
  arcs::CellArcs pruned = cell_arcs;
  size_t k = 0;
  for (size_t a : probed) {
    auto& arc = pruned.arcs[a];
    std::vector<std::vector<double>> delays(arc.states.size()), transitions(arc.states.size());
    for (size_t s = 0; s < arc.states.size(); ++s)
      for (size_t p = 0; p < 5; ++p, ++k) {
        delays[s].push_back(results.at(k).delay);
        transitions[s].push_back(results.at(k).transition);
      }
    std::vector<arcs::SideState> kept;
    for (size_t s : slowest_states(delays, transitions)) kept.push_back(arc.states[s]);
    arc.states = kept;
  }
  return pruned;
}

// ----------------------------------------------------------------------------
// grids of a written cell
// ----------------------------------------------------------------------------
GridMap read_grids(const std::filesystem::path& cell_fragment, const liberty::Units& units) {
  const auto cell = liberty::parse_file(cell_fragment);
  GridMap grids;
  for (const auto* pin : cell.groups_of("pin")) {
    for (const auto* timing : pin->groups_of("timing")) {
      if (timing->value("when")) continue;
      const auto* type = timing->value("timing_type");
      arcs::Arc kind;
      kind.timing_type = type ? *type : "combinational";
      if (kind.constraint()) continue;
      const auto* related = timing->value("related_pin");
      // a clear or preset arc has only the edge it drives
      auto tables = timing->groups_of("cell_rise");
      if (tables.empty()) tables = timing->groups_of("cell_fall");
      const auto* table = tables.empty() ? nullptr : tables.front();
      if (!related || !table || !table->value("index_1") || !table->value("index_2"))
        throw Error(cell_fragment.string() + ": timing group of pin " + pin->name() +
                    " without related_pin or indexed delay table");
      std::vector<double> slews, loads;
      for (double value : liberty::parse_number_list(*table->value("index_1")))
        slews.push_back(value * units.time);
      for (double value : liberty::parse_number_list(*table->value("index_2")))
        loads.push_back(value * units.capacitance);
      grids[{*related, pin->name(), kind.timing_type}] = {slews, loads};
    }
  }
  if (grids.empty()) throw Error(cell_fragment.string() + ": no timing group");
  return grids;
}

// ----------------------------------------------------------------------------
// middle point
// ----------------------------------------------------------------------------
std::vector<std::vector<MiddleDelay>> middle_delays(
    const CharContext& context, const liberty::KitCell& kit_cell,
    const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
    const std::filesystem::path& netlist,
    const std::vector<std::map<std::string, double>>& source_values) {
  const auto& units = context.header.units;
  const Sweep sweep = make_sweep(context, cell_arcs, cell, netlist);

  DeckJobs jobs;
  for (size_t a = 0; a < cell_arcs.arcs.size(); ++a) {
    const auto& arc = cell_arcs.arcs[a];
    const auto* grid = kit_cell.grid(arc.related_pin, arc.pin, arc.timing_type);
    if (!grid)
      throw Error(cell.name + ": the kit has no timing table for " + arc.related_pin + " to " +
                  arc.pin);
    const double slew = grid->index_1[grid->index_1.size() / 2] * units.time;
    const double load = grid->index_2[grid->index_2.size() / 2] * units.capacitance;
    // Disable arcs have a bench of their own and no point of the sweep.
    if (arc.disable()) continue;
    for (size_t s = 0; s < arc.states.size(); ++s)
      for (bool rise : arcs::input_edges(arc, arc.states[s]))
        jobs.points.push_back({a, s, rise, slew, load});
  }

  // one part for each set of source values, on the instance X1 of the deck
  if (source_values.empty()) throw Error(cell.name + ": no shift sources to set");
  // Each source is read back after its alter, so a source the alter missed
  // stops the fit.
  std::vector<DeckPart> parts;
  for (size_t k = 0; k < source_values.size(); ++k) {
    DeckPart part{jobs, "", {}, 1.0};
    std::ostringstream preamble;
    for (const auto& [device, value] : source_values[k]) {
      const std::string source = "@v.x1.vdvth_" + lower(device) + "[dc]";
      const std::string name = "gate" + std::to_string(k) + "_" + lower(device);
      preamble << "alter " << source << " = " << number(value) << "\n"
               << "let " << name << " = " << source << "\nprint " << name << "\n";
      part.read.push_back(name);
    }
    part.preamble = preamble.str();
    parts.push_back(part);
  }
  const auto results = run_sweeps(sweep, parts);
  for (size_t k = 0; k < source_values.size(); ++k)
    for (const auto& [device, value] : source_values[k]) {
      const double read = results[k].values.at("gate" + std::to_string(k) + "_" + lower(device));
      if (std::fabs(read - value) > 1e-6)
        throw Error(cell.name + ": gate source of " + device + " reads " + number(read) +
                    " V after its alter to " + number(value) + " V");
    }

  std::vector<std::vector<MiddleDelay>> all_delays;
  for (const auto& part : results) {
    std::vector<MiddleDelay> delays;
    for (const auto& key : jobs.points) {
      const auto& arc = cell_arcs.arcs[key.arc];
      std::string name = arc.related_pin + "-" + arc.pin;
      if (arc.three_state())
        name += "~" + arc.timing_type.substr(std::string("three_state_").size());
      if (arc.states.size() > 1) name += ":" + arcs::when_string(arc.states[key.state].inputs);
      delays.push_back({name, arcs::output_rises(arc, arc.states[key.state], key.input_rise),
                        part.points.at(key).delay});
    }
    all_delays.push_back(delays);
  }
  return all_delays;
}

}  // namespace ogive::characterise
