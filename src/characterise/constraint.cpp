// ----------------------------------------------------------------------------
// constraint.cpp  setup, hold, recovery and removal searches
// ----------------------------------------------------------------------------
#include "characterise/constraint.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/parser.hpp"
#include "spice/deck.hpp"

namespace ogive::characterise {

namespace {

constexpr double start_time = 10e-12;      // first edge of a run starts here
constexpr double step_scale = 0.98713;     // off the decimal grid, as in the arc sweep
constexpr double probe_unit = 0.3e-9;      // preload unit of the probe
constexpr double probe_step = 5e-12;
constexpr double delay_steps = 25;         // maximum step: clock-to-output delay over this
constexpr int edge_sources = 4;            // in series with each input's level
// Points that refinement may add to an axis of a two-axis constraint table.
// Three rounds at ten points gave sky130 dfxtp_1 13 by 13 tables, whose
// aged corners cost more searches than the two-core CI can run.
constexpr int table_points_per_axis = 6;
constexpr int pulse_rounds = 10;           // refinement rounds of a pulse-width table
constexpr double settle_transitions = 3;   // a run ends this many transitions after its limit
// Every edge point and every delay lies on a grid of 10 fs. ngspice keeps
// a delay set by alter to 7 digits, and two corners of different sources that
// should coincide then differ by about 1e-16 s, which hung ngspice-45 at that
// time with no error (setup at a 5 ps offset with both slews 10 ps, where the
// data edge's 80 % corner meets the clock's delay-threshold corner). On the
// grid they are equal and ngspice merges them.
constexpr double time_grid = 1e-14;

std::string number(double value) { return spice::spice_number(value); }

}  // namespace

// ----------------------------------------------------------------------------
// definition and bisection
// ----------------------------------------------------------------------------
ConstraintKind constraint_kind(const std::string& timing_type) {
  const std::pair<const char*, ConstraintKind> stems[] = {{"setup_", ConstraintKind::setup},
                                                          {"hold_", ConstraintKind::hold},
                                                          {"recovery_", ConstraintKind::recovery},
                                                          {"removal_", ConstraintKind::removal}};
  for (const auto& [stem, kind] : stems)
    if (timing_type.rfind(stem, 0) == 0) return kind;
  if (timing_type == "min_pulse_width") return ConstraintKind::pulse;
  throw Error("timing type " + timing_type + " is no constraint");
}

int bisection_steps(double width) {
  if (!std::isfinite(width) || !(width > 0))
    throw Error("bisection over a width of " + number(width) + " s");
  // A width of exactly 2^n times the resolution takes n steps, so the
  // comparison allows for rounding in the last bits.
  int steps = 0;
  while (width > search_resolution * (1 + 1e-9)) {
    width /= 2;
    ++steps;
  }
  return steps;
}

double estimate_half_width(double estimate) {
  if (!std::isfinite(estimate)) throw Error("constraint estimate is not finite");
  return std::max(estimate_fraction * std::fabs(estimate), least_half_width);
}

Bracket full_bracket() { return {-full_half_range, full_half_range, full_steps}; }

EstimatePlan estimate_plan(double estimate) {
  EstimatePlan plan;
  plan.estimate = estimate;
  plan.half_width = estimate_half_width(estimate);
  double reach = plan.half_width;
  for (int k = 0; k <= most_widenings; ++k, reach *= 2) {
    plan.below.push_back(estimate - reach);
    plan.above.push_back(estimate + reach);
  }
  auto bracket = [](double failing, double passing) {
    return Bracket{failing, passing, bisection_steps(passing - failing)};
  };
  plan.direct = bracket(plan.below[0], plan.above[0]);
  for (int k = 1; k <= most_widenings; ++k) {
    plan.widened_below.push_back(bracket(plan.below[k], plan.below[k - 1]));
    plan.widened_above.push_back(bracket(plan.above[k - 1], plan.above[k]));
  }
  return plan;
}

SearchTrace trace_search(const std::optional<double>& estimate,
                         const std::function<bool(double)>& passes) {
  SearchTrace trace;
  auto run = [&](double offset) {
    ++trace.runs;
    return passes(offset);
  };

  bool ready = false;
  if (estimate) {
    const EstimatePlan plan = estimate_plan(*estimate);
    const bool low = run(plan.below[0]);
    const bool high = run(plan.above[0]);
    if (!low && high) {
      trace.bracket = plan.direct;
      trace.path = SearchPath::direct;
      ready = true;
    } else if (low == high) {
      // both pass: look below; both fail: look above
      const auto& offsets = low ? plan.below : plan.above;
      const auto& brackets = low ? plan.widened_below : plan.widened_above;
      for (int k = 1; k <= most_widenings && !ready; ++k)
        if (run(offsets[k]) != low) {
          trace.bracket = brackets[k - 1];
          trace.path = SearchPath(k);
          ready = true;
        }
    }
  }
  if (!ready) {
    trace.bracket = full_bracket();
    trace.path = SearchPath::full_range;
  }

  double failing = trace.bracket.failing, passing = trace.bracket.passing;
  for (int step = 0; step < trace.bracket.steps; ++step) {
    const double middle = 0.5 * (failing + passing);
    (run(middle) ? passing : failing) = middle;
  }
  trace.value = passing;
  trace.failing = failing;
  return trace;
}

// ----------------------------------------------------------------------------
// bench
// ----------------------------------------------------------------------------
namespace {

// An edge in series with an input's level: zero until its delay, then the
// input edge's change from its first level.
struct Shape {
  std::string pwl;
  double crossing = 0;   // s after the delay, at the delay threshold
  double full = 0;       // s
};

const Shape no_edge{"[ 0 0 1 0 ]", 0, 0};

double on_grid(double time) { return std::round(time / time_grid) * time_grid; }

Shape edge_shape(const liberty::KitHeader& header, double slew, bool rise, double vdd) {
  const Edge edge = input_edge(header, slew, rise);
  const auto& th = header.thresholds;
  Edge placed;
  for (size_t k = 0; k < edge.times.size(); ++k) {
    const double time = on_grid(edge.times[k] - edge.times.front());
    if (!placed.times.empty() && time <= placed.times.back()) continue;
    placed.times.push_back(time);
    placed.volts.push_back(edge.volts[k]);
  }
  Shape shape;
  std::ostringstream text;
  text << "[";
  for (size_t k = 0; k < placed.times.size(); ++k)
    text << " " << number(placed.times[k]) << " " << number(placed.volts[k] - placed.volts.front());
  text << " ]";
  shape.pwl = text.str();
  shape.crossing = edge_crossing(placed, 0, (rise ? th.input_rise : th.input_fall) / 100.0 * vdd);
  shape.full = placed.times.back();
  return shape;
}

}  // namespace

double full_swing_width(const liberty::KitHeader& header, double slew, bool high, double vdd) {
  const Shape leading = edge_shape(header, slew, high, vdd);
  const Shape trailing = edge_shape(header, slew, !high, vdd);
  return leading.full - leading.crossing + trailing.crossing;
}

namespace {

// alter of a delay, rounded onto the grid inside ngspice
std::string delay_line(const std::string& source, const std::string& expression) {
  return "let cs_at = floor((" + expression + ") / " + number(time_grid) + " + 0.5) * " +
         number(time_grid) + "\nalter @" + source + "[td] = cs_at\n";
}

// One input in one search: its level at time zero and its four edges, each
// with the ngspice expression of its delay.
struct PinDrive {
  bool level = false;
  std::array<Shape, edge_sources> edges{no_edge, no_edge, no_edge, no_edge};
  std::array<std::string, edge_sources> delays{"0", "0", "0", "0"};
};

// What one constraint arc and state asks of the bench.
struct Roles {
  ConstraintKind kind = ConstraintKind::setup;
  std::string clock, pin;
  bool clock_rises = true;       // active edge
  bool pin_rises = true;         // constrained edge; a pulse's leading edge
  arcs::Vector side;             // every other input
  bool before = false;           // output level before the measured clock edge
  bool after = false;            // output level that passes, at the end of the run
};

struct Bench {
  const CharContext& context;
  const arcs::CellArcs& cell_arcs;
  const spice::Subcircuit& cell;
  std::filesystem::path netlist;
  double vdd = 0;
  double load = 0;
  std::string output;            // register output
  bool inverted = false;         // output carries the inverse state
  double fast_slew = 0;          // preload, prepare and reference edges
};

std::string signal(const std::string& pin) { return "v(" + lower(pin) + ")"; }

double clock_level(const Bench& bench, bool rise) {
  const auto& th = bench.context.header.thresholds;
  return (rise ? th.input_rise : th.input_fall) / 100.0 * bench.vdd;
}

double output_level(const Bench& bench, bool rise) {
  const auto& th = bench.context.header.thresholds;
  return (rise ? th.output_rise : th.output_fall) / 100.0 * bench.vdd;
}

double rail(const Bench& bench, bool high) { return high ? bench.vdd : 0.0; }

bool asserts_reset(const arcs::Register& reg, const arcs::Vector& levels) {
  for (const auto& [pin, level] : {std::make_pair(reg.clear, reg.clear_level),
                                   std::make_pair(reg.preset, reg.preset_level)})
    if (!pin.empty() && levels.count(pin) && levels.at(pin) == level) return true;
  return false;
}

// A clock pulse stores the data level of its state; a pulse on an
// asynchronous pin asserts it from the opposite state with the clock at rest.
Roles pulse_roles(const Bench& bench, const arcs::Arc& arc, const arcs::SideState& state) {
  const auto& reg = bench.cell_arcs.reg;
  const std::string where = bench.cell.name + ": " + arc.timing_type + " of " + arc.pin;
  if (arc.related_pin != arc.pin) throw Error(where + ": a pulse is related to its own pin");
  Roles roles;
  roles.kind = ConstraintKind::pulse;
  roles.clock = reg.clock;
  roles.pin = arc.pin;
  roles.clock_rises = reg.rising;
  roles.pin_rises = state.positive;
  for (const auto& input : bench.cell_arcs.inputs) {
    if (input == roles.pin) continue;
    const auto found = state.inputs.find(input);
    if (found == state.inputs.end()) throw Error(where + ": the state leaves " + input + " open");
    roles.side[input] = found->second;
  }
  if (asserts_reset(reg, roles.side)) throw Error(where + ": an asynchronous pin is asserted");
  const auto data = roles.side.find(reg.data);
  if (data == roles.side.end()) throw Error(where + ": the state leaves the data pin open");
  if (arc.pin == reg.clock) {
    roles.before = !data->second;
    roles.after = data->second;
  } else {
    const bool clear = arc.pin == reg.clear;
    if (!clear && arc.pin != reg.preset)
      throw Error(where + ": " + arc.pin + " is neither the clock nor an asynchronous pin");
    if (state.positive != (clear ? reg.clear_level : reg.preset_level))
      throw Error(where + ": the pulse does not assert the pin");
    if (roles.side.at(reg.clock) == reg.rising)
      throw Error(where + ": the clock is not at rest during the pulse");
    const bool reset_state = !clear;
    if (data->second == reset_state)
      throw Error(where + ": the data pin holds the asserted state, so the pulse moves nothing");
    roles.before = !reset_state;
    roles.after = reset_state;
  }
  if (bench.inverted) {
    roles.before = !roles.before;
    roles.after = !roles.after;
  }
  return roles;
}

Roles roles_of(const Bench& bench, const arcs::Arc& arc, const arcs::SideState& state) {
  const auto& reg = bench.cell_arcs.reg;
  const std::string where = bench.cell.name + ": " + arc.timing_type + " of " + arc.pin;
  if (reg.empty()) throw Error(where + ": the cell has no register");
  if (constraint_kind(arc.timing_type) == ConstraintKind::pulse)
    return pulse_roles(bench, arc, state);
  if (arc.related_pin != reg.clock)
    throw Error(where + ": related pin " + arc.related_pin + " is not the clock " + reg.clock);

  Roles roles;
  roles.kind = constraint_kind(arc.timing_type);
  roles.clock = arc.related_pin;
  roles.pin = arc.pin;
  roles.clock_rises = reg.rising;
  roles.pin_rises = state.positive;
  for (const auto& input : bench.cell_arcs.inputs) {
    if (input == roles.clock || input == roles.pin) continue;
    const auto found = state.inputs.find(input);
    if (found == state.inputs.end()) throw Error(where + ": the state leaves " + input + " open");
    roles.side[input] = found->second;
  }

  const bool asynchronous =
      roles.kind == ConstraintKind::recovery || roles.kind == ConstraintKind::removal;
  auto asserted = [&](const arcs::Vector& levels) { return asserts_reset(reg, levels); };
  bool captured = false;
  if (!asynchronous) {
    if (arc.pin != reg.data)
      throw Error(where + ": only the register's data pin " + reg.data + " is searched");
    if (asserted(roles.side)) throw Error(where + ": an asynchronous pin is asserted");
    captured = roles.kind == ConstraintKind::setup ? state.positive : !state.positive;
    roles.before = !captured;
    roles.after = captured;
  } else {
    const bool clear = arc.pin == reg.clear;
    if (!clear && arc.pin != reg.preset)
      throw Error(where + ": " + arc.pin + " is neither the clear nor the preset pin");
    const bool asserted_level = clear ? reg.clear_level : reg.preset_level;
    if (state.positive == asserted_level)
      throw Error(where + ": the state's edge asserts the pin instead of releasing it");
    if (asserted(roles.side)) throw Error(where + ": another asynchronous pin is asserted");
    const auto data = roles.side.find(reg.data);
    if (data == roles.side.end()) throw Error(where + ": the state leaves the data pin open");
    const bool reset_state = !clear;
    if (data->second == reset_state)
      throw Error(where + ": the data pin holds the asserted state, so the clock cannot move "
                          "the output");
    captured = data->second;
    roles.before = reset_state;
    roles.after = roles.kind == ConstraintKind::recovery ? captured : reset_state;
  }
  if (bench.inverted) {
    roles.before = !roles.before;
    roles.after = !roles.after;
  }
  return roles;
}

// ngspice text of one deck
struct Body {
  std::ostringstream body;
  std::vector<std::string> expected;
};

std::string pin_lines(const Bench& bench, const std::string& pin, const PinDrive& drive) {
  std::ostringstream text;
  const std::string name = lower(pin);
  text << "alter @vin_" << name << "[pwl] = " << dc_vector(drive.level ? bench.vdd : 0.0) << "\n";
  for (int k = 0; k < edge_sources; ++k) {
    const std::string source = "vedge" + std::to_string(k + 1) + "_" + name;
    text << "alter @" << source << "[pwl] = " << drive.edges[k].pwl << "\n"
         << delay_line(source, drive.delays[k]);
  }
  return text.str();
}

// Levels and edges of every input; pins not given sit at their side level.
std::string drive_lines(const Bench& bench, const arcs::Vector& side,
                        const std::map<std::string, PinDrive>& drives) {
  std::string text;
  for (const auto& input : bench.cell_arcs.inputs) {
    const auto found = drives.find(input);
    if (found != drives.end()) {
      text += pin_lines(bench, input, found->second);
      continue;
    }
    const auto level = side.find(input);
    if (level == side.end()) throw Error(bench.cell.name + ": no level for input " + input);
    PinDrive drive;
    drive.level = level->second;
    text += pin_lines(bench, input, drive);
  }
  return text;
}

// After a run: cs_pass from the output. Where the output passes by level, the
// clock-to-output delay must be positive and within cs_lim. An output that is
// not at its level before the measured clock edge counts in cs_bad.
std::string judge_lines(const Bench& bench, const Roles& roles) {
  const double band = level_band * bench.vdd;
  const std::string out = signal(bench.output);
  const bool asynchronous_pulse = roles.kind == ConstraintKind::pulse && roles.pin != roles.clock;
  const std::string& launch = asynchronous_pulse ? roles.pin : roles.clock;
  const bool launch_rises = asynchronous_pulse ? roles.pin_rises : roles.clock_rises;
  std::ostringstream text;
  text << "let cs_pass = 0\n";
  if (roles.kind == ConstraintKind::removal) {
    text << "let cs_dev = vecmax(abs(" << out << " - " << number(rail(bench, roles.after))
         << "))\n"
         << "if cs_dev <= " << number(band) << "\nlet cs_pass = 1\nend\n";
    return text.str();
  }
  text << "meas tran cs_qpre find " << out << " at=$&cs_tfree\n"
       << "if abs(cs_qpre - " << number(rail(bench, roles.before)) << ") > " << number(band)
       << "\nlet cs_bad = cs_bad + 1\nend\n"
       << "let cs_qend = " << out << "[length(" << out << ") - 1]\n"
       << "if abs(cs_qend - " << number(rail(bench, roles.after)) << ") <= " << number(band)
       << "\n"
       << "meas tran cs_tout when " << out << "=" << number(output_level(bench, roles.after))
       << (roles.after ? " rise=LAST" : " fall=LAST") << "\n"
       << "meas tran cs_tclock when " << signal(launch) << "="
       << number(clock_level(bench, launch_rises)) << (launch_rises ? " rise=LAST" : " fall=LAST")
       << "\n"
       << "let cs_delay = cs_tout - cs_tclock\n"
       << "if cs_delay > 0 & cs_delay <= cs_lim\nlet cs_pass = 1\nend\n"
       << "end\n";
  return text.str();
}

std::string transient_lines() {
  return "tran $&cs_step $&cs_tstop 0 $&cs_step\n";
}

// The measured edges of one search: the clock edge and the constrained edge,
// placed from cs_o so that neither starts before cs_tfree.
struct Measured {
  Shape clock, pin;
};

std::string search_run(const Bench& bench, const Roles& roles, const Measured& measured) {
  const bool leads = roles.kind == ConstraintKind::setup || roles.kind == ConstraintKind::recovery;
  const std::string clock = lower(roles.clock), pin = lower(roles.pin);
  const double tail = measured.pin.full - measured.pin.crossing;
  std::ostringstream text;
  text << (leads ? "let cs_s = cs_o\n" : "let cs_s = 0 - cs_o\n")
       << "let cs_td = cs_tfree + " << number(measured.pin.crossing) << "\n"
       << "let cs_x = cs_tfree + " << number(measured.clock.crossing) << " - cs_s\n"
       << "if cs_x > cs_td\nlet cs_td = cs_x\nend\n"
       << "let cs_tc = cs_td + cs_s\n"
       << delay_line("vedge3_" + pin, "cs_td - " + number(measured.pin.crossing))
       << delay_line("vedge3_" + clock, "cs_tc - " + number(measured.clock.crossing))
       << "let cs_tstop = cs_tc + cs_span\n";
  // A constrained edge that follows the clock by less than the span can still
  // move the output, so the run then lasts until the span after that edge ends.
  if (leads)
    text << "if cs_td > cs_tc & cs_td < cs_tc + cs_span\n";
  else
    text << "if cs_td > cs_tc\n";
  text << "let cs_tstop = cs_td + " << number(tail) << " + cs_span\nend\n"
       << transient_lines() << judge_lines(bench, roles) << "destroy all\n";
  return text.str();
}

// Bisection and bracket choice, from the C++ plan.
std::string bracket_lines(const Bracket& bracket, SearchPath path) {
  std::ostringstream text;
  text << "let cs_lo = " << number(bracket.failing) << "\n"
       << "let cs_hi = " << number(bracket.passing) << "\n"
       << "let cs_n = " << bracket.steps << "\n"
       << "let cs_path = " << int(path) << "\n"
       << "let cs_ready = 1\n";
  return text.str();
}

std::string widen_lines(const std::string& run, const EstimatePlan& plan, bool below, int level) {
  if (level > most_widenings) return "";
  const auto& offsets = below ? plan.below : plan.above;
  const auto& brackets = below ? plan.widened_below : plan.widened_above;
  std::ostringstream text;
  text << "let cs_o = " << number(offsets[level]) << "\n" << run
       << "if cs_pass = " << (below ? 0 : 1) << "\n"
       << bracket_lines(brackets[level - 1], SearchPath(level));
  const std::string further = widen_lines(run, plan, below, level + 1);
  if (!further.empty()) text << "else\n" << further;
  text << "end\n";
  return text.str();
}

std::string search_lines(const std::string& run, const std::optional<double>& estimate) {
  std::ostringstream text;
  text << "let cs_ready = 0\n";
  if (estimate) {
    const EstimatePlan plan = estimate_plan(*estimate);
    text << "let cs_o = " << number(plan.below[0]) << "\n" << run << "let cs_plow = cs_pass\n"
         << "let cs_o = " << number(plan.above[0]) << "\n" << run << "let cs_phigh = cs_pass\n"
         << "if cs_plow = 0 & cs_phigh = 1\n" << bracket_lines(plan.direct, SearchPath::direct)
         << "end\n"
         << "if cs_plow = 1 & cs_phigh = 1\n" << widen_lines(run, plan, true, 1) << "end\n"
         << "if cs_plow = 0 & cs_phigh = 0\n" << widen_lines(run, plan, false, 1) << "end\n";
  }
  text << "if cs_ready = 0\n" << bracket_lines(full_bracket(), SearchPath::full_range) << "end\n"
       << "let cs_k = 0\n"
       << "while cs_k < cs_n\n"
       << "let cs_o = (cs_lo + cs_hi) / 2\n"
       << run
       << "if cs_pass = 1\nlet cs_hi = cs_o\nelse\nlet cs_lo = cs_o\nend\n"
       << "let cs_k = cs_k + 1\n"
       << "end\n";
  return text.str();
}

// Reference runs: one for each family, side state, captured level and clock
// slew.
struct ReferenceKey {
  bool asynchronous = false;
  arcs::Vector side;
  bool after = false;            // output level after the clock edge
  double clock_slew = 0;
  bool operator<(const ReferenceKey& other) const {
    return std::tie(asynchronous, side, after, clock_slew) <
           std::tie(other.asynchronous, other.side, other.after, other.clock_slew);
  }
};

// Every vector that the body updates exists in the constant plot before the
// first transient, so that a let inside a transient plot changes it there.
const char* const state_vectors[] = {
    "cs_u",  "cs_slew", "cs_clockq", "cs_step", "cs_bad",   "cs_pass",  "cs_delay", "cs_o",
    "cs_s",  "cs_td",   "cs_tc",   "cs_x",     "cs_tstop", "cs_tfree", "cs_lim",
    "cs_span", "cs_lo", "cs_hi",   "cs_n",     "cs_k",     "cs_ready", "cs_path",
    "cs_plow", "cs_phigh", "cs_at"};

std::string probe_lines(const Bench& bench, const arcs::Vector& side, Body& deck) {
  const auto& reg = bench.cell_arcs.reg;
  const auto& header = bench.context.header;
  const double vdd = bench.vdd;
  const bool active = reg.rising;
  const Edge rise = input_edge(header, bench.fast_slew, true);
  const Edge fall = input_edge(header, bench.fast_slew, false);
  const double full = std::max(rise.full, fall.full);
  const double period = 2 * full + 4 * probe_unit;

  // three clock pulses, the data pin at 1, 0 and 1 for them
  std::vector<double> clock_times{0}, clock_volts{active ? 0.0 : vdd};
  std::vector<double> data_times{0}, data_volts{vdd};
  auto append = [](std::vector<double>& times, std::vector<double>& volts, const Edge& edge,
                   double start) {
    for (size_t k = 0; k < edge.times.size(); ++k) {
      times.push_back(start + edge.times[k] - edge.times.front());
      volts.push_back(edge.volts[k]);
    }
  };
  for (int pulse = 0; pulse < 3; ++pulse) {
    const double begin = start_time + pulse * period;
    append(clock_times, clock_volts, active ? rise : fall, begin);
    if (pulse < 2) append(data_times, data_volts, pulse == 0 ? fall : rise, begin + full + probe_unit);
    append(clock_times, clock_volts, active ? fall : rise, begin + full + 2 * probe_unit);
  }
  const double stop = start_time + 2 * period + full + 3 * probe_unit;
  auto vector = [](const std::vector<double>& times, const std::vector<double>& volts) {
    std::string text = "[";
    for (size_t k = 0; k < times.size(); ++k) text += " " + number(times[k]) + " " + number(volts[k]);
    return text + " ]";
  };

  std::map<std::string, PinDrive> drives{{reg.clock, PinDrive{}}, {reg.data, PinDrive{}}};
  std::ostringstream text;
  text << "* probe\n" << drive_lines(bench, side, drives)
       << "alter @vin_" << lower(reg.clock) << "[pwl] = " << vector(clock_times, clock_volts) << "\n"
       << "alter @vin_" << lower(reg.data) << "[pwl] = " << vector(data_times, data_volts) << "\n"
       << "tran " << number(probe_step * step_scale) << " " << number(stop) << " 0 "
       << number(probe_step * step_scale) << "\n";

  // The second pulse takes 0 and the third 1, which the output shows
  // inverted where it carries the inverse state.
  const std::string out = signal(bench.output);
  const std::string clock = signal(reg.clock) + " val=" + number(clock_level(bench, active)) +
                            (active ? " rise=" : " fall=");
  const auto& th = header.thresholds;
  for (const bool output_rise : {false, true}) {
    const bool data = output_rise != bench.inverted;
    const std::string name = output_rise ? "cs_probe_rise" : "cs_probe_fall";
    const std::string edge = output_rise ? " rise=LAST" : " fall=LAST";
    const double lower_level = (output_rise ? th.slew_lower_rise : th.slew_lower_fall) / 100 * vdd;
    const double upper_level = (output_rise ? th.slew_upper_rise : th.slew_upper_fall) / 100 * vdd;
    text << "meas tran " << name << " trig " << clock << (data ? 3 : 2) << " targ " << out
         << " val=" << number(output_level(bench, output_rise)) << edge << "\n"
         << "meas tran " << name << "_slew trig " << out << " val="
         << number(output_rise ? lower_level : upper_level) << edge << " targ " << out
         << " val=" << number(output_rise ? upper_level : lower_level) << edge << "\n";
    deck.expected.insert(deck.expected.end(), {name, name + "_slew"});
  }
  text << "let cs_clockq = cs_probe_rise\n"
       << "if cs_probe_fall > cs_clockq\nlet cs_clockq = cs_probe_fall\nend\n"
       << "let cs_slew = cs_probe_rise_slew\n"
       << "if cs_probe_fall_slew < cs_slew\nlet cs_slew = cs_probe_fall_slew\nend\n"
       << "let cs_u = cs_clockq + 2 * cs_slew\n"
       << "let cs_step = cs_clockq * " << number(step_scale * bench.context.step_fraction / delay_steps)
       << "\n"
       << "destroy all\n"
       << "print cs_clockq cs_slew cs_u cs_step\n";
  deck.expected.insert(deck.expected.end(), {"cs_clockq", "cs_slew", "cs_u", "cs_step"});
  return text.str();
}

struct SearchLayout {
  Roles roles;
  std::map<std::string, PinDrive> drives;   // clock and constrained pin
  Measured measured;
  std::string free;                         // earliest start of the measured edges
};

// Preload, prepare and measured edges of one search. Setup and hold runs
// load the opposite state with a clock pulse of fast edges; hold runs then
// take the data pin to the captured level. Recovery and removal runs start
// with the asynchronous pin asserted, which the operating point holds.
SearchLayout layout(const Bench& bench, const Roles& roles, double clock_slew,
                    double constrained_slew, bool reference) {
  const auto& header = bench.context.header;
  SearchLayout result;
  result.roles = roles;
  PinDrive clock, pin;
  clock.level = !roles.clock_rises;
  const Shape fast_on = edge_shape(header, bench.fast_slew, roles.clock_rises, bench.vdd);
  const Shape fast_off = edge_shape(header, bench.fast_slew, !roles.clock_rises, bench.vdd);
  const double fast_full = std::max(fast_on.full, fast_off.full);
  result.measured.clock = edge_shape(header, clock_slew, roles.clock_rises, bench.vdd);

  const bool asynchronous =
      roles.kind == ConstraintKind::recovery || roles.kind == ConstraintKind::removal;
  if (!asynchronous) {
    // output at roles.before after the pulse, so the data pin sits at that
    // level (through the inversion) while it is taken
    const bool preload_data = roles.before != bench.inverted;
    pin.level = preload_data;
    clock.edges[0] = fast_on;
    clock.delays[0] = number(start_time);
    clock.edges[1] = fast_off;
    clock.delays[1] = number(start_time + fast_full) + " + cs_u";
    // the level that the measured edge starts from, or for a reference run
    // the captured level, is taken after the preload clock edge
    const bool captured = roles.after != bench.inverted;
    const bool settled = reference ? captured : !roles.pin_rises;
    // The master takes a level that moved during the pulse only once the
    // clock has returned, so it then gets two units to settle instead of one.
    const bool prepared = settled != preload_data;
    if (prepared) {
      pin.edges[0] = edge_shape(header, bench.fast_slew, settled, bench.vdd);
      pin.delays[0] = number(start_time + fast_full) + " + 0.5 * cs_u";
    }
    result.free = number(start_time + 2 * fast_full) + (prepared ? " + 3 * cs_u" : " + 2 * cs_u");
    if (!reference) {
      result.measured.pin = edge_shape(header, constrained_slew, roles.pin_rises, bench.vdd);
      pin.edges[2] = result.measured.pin;
    }
  } else {
    result.free = number(start_time);
    pin.level = !roles.pin_rises;
    result.measured.pin =
        edge_shape(header, reference ? bench.fast_slew : constrained_slew, roles.pin_rises, bench.vdd);
    pin.edges[2] = result.measured.pin;
  }
  clock.edges[2] = result.measured.clock;
  result.drives[roles.clock] = clock;
  result.drives[roles.pin] = pin;
  return result;
}

// Preload and pulse of one pulse-width run. A clock pulse that leads with
// the active edge follows a preload pulse with the data moved to its level
// while the clock is high; one that ends with it follows a preload edge that
// leaves the clock high while the data moves. An asynchronous pulse follows a
// preload pulse and leaves the clock at rest. The second edge of the pulse
// starts cs_o after the first ends.
struct PulseLayout {
  std::map<std::string, PinDrive> drives;
  std::string free;
  Shape leading, trailing;
  std::string second_source;   // source of the pulse's second edge
  std::string second_start;    // ngspice expression of its delay
  std::string launch;          // of the launching edge's delay-threshold crossing
};

PulseLayout pulse_layout(const Bench& bench, const Roles& roles, double slew) {
  const auto& header = bench.context.header;
  const auto& reg = bench.cell_arcs.reg;
  PulseLayout result;
  const Shape fast_on = edge_shape(header, bench.fast_slew, roles.clock_rises, bench.vdd);
  const Shape fast_off = edge_shape(header, bench.fast_slew, !roles.clock_rises, bench.vdd);
  const double fast_full = std::max(fast_on.full, fast_off.full);
  result.leading = edge_shape(header, slew, roles.pin_rises, bench.vdd);
  result.trailing = edge_shape(header, slew, !roles.pin_rises, bench.vdd);
  result.second_start = "cs_tfree + " + number(result.leading.full) + " + cs_o";
  const std::string pin = lower(roles.pin);

  PinDrive clock;
  clock.level = !roles.clock_rises;
  clock.edges[0] = fast_on;
  clock.delays[0] = number(start_time);
  if (roles.pin == roles.clock) {
    const bool data = roles.side.at(reg.data);
    PinDrive data_drive;
    data_drive.level = !data;
    data_drive.edges[0] = edge_shape(header, bench.fast_slew, data, bench.vdd);
    if (roles.pin_rises == roles.clock_rises) {
      clock.edges[1] = fast_off;
      clock.delays[1] = number(start_time + fast_full) + " + cs_u";
      data_drive.delays[0] = number(start_time + fast_full) + " + 0.5 * cs_u";
      result.free = number(start_time + 2 * fast_full) + " + 3 * cs_u";
      clock.edges[2] = result.leading;
      clock.delays[2] = "cs_tfree";
      clock.edges[3] = result.trailing;
      result.second_source = "vedge4_" + pin;
      result.launch = "cs_tfree + " + number(result.leading.crossing);
    } else {
      data_drive.delays[0] = number(start_time + fast_full) + " + cs_u";
      result.free = number(start_time + 2 * fast_full) + " + 2 * cs_u";
      clock.edges[1] = result.leading;
      clock.delays[1] = "cs_tfree";
      clock.edges[2] = result.trailing;
      result.second_source = "vedge3_" + pin;
      result.launch = result.second_start + " + " + number(result.trailing.crossing);
    }
    result.drives[reg.data] = data_drive;
  } else {
    clock.edges[1] = fast_off;
    clock.delays[1] = number(start_time + fast_full) + " + cs_u";
    result.free = number(start_time + 2 * fast_full) + " + 2 * cs_u";
    PinDrive asserted;
    asserted.level = !roles.pin_rises;
    asserted.edges[0] = result.leading;
    asserted.delays[0] = "cs_tfree";
    asserted.edges[1] = result.trailing;
    result.second_source = "vedge2_" + pin;
    result.launch = "cs_tfree + " + number(result.leading.crossing);
    result.drives[roles.pin] = asserted;
  }
  result.drives[roles.clock] = clock;
  return result;
}

// One pulse-width run at the width beyond full swing cs_o. The run lasts
// until cs_span after the later of the launching edge and the pulse's end.
std::string pulse_run(const Bench& bench, const Roles& roles, const PulseLayout& plan) {
  std::ostringstream text;
  text << "if cs_o < 0\nlet cs_pass = 0\nelse\n"
       << delay_line(plan.second_source, plan.second_start)
       << "let cs_tstop = " << plan.launch << " + cs_span\n"
       << "let cs_x = " << plan.second_start << " + " << number(plan.trailing.full) << " + cs_span\n"
       << "if cs_x > cs_tstop\nlet cs_tstop = cs_x\nend\n"
       << transient_lines() << judge_lines(bench, roles) << "destroy all\n"
       << "end\n";
  return text.str();
}

}  // namespace

ConstraintBench constraint_bench(const liberty::KitCell& kit_cell, const arcs::CellArcs& cell_arcs,
                                 const liberty::Units& units) {
  const auto& reg = cell_arcs.reg;
  if (reg.empty()) throw Error(kit_cell.name + ": no register for a constraint bench");
  ConstraintBench result;
  for (const auto& pin : cell_arcs.pins) {
    if (pin.direction != "output" || (pin.function != reg.state && pin.function != reg.inverse))
      continue;
    const auto* grid =
        kit_cell.grid(reg.clock, pin.name, reg.rising ? "rising_edge" : "falling_edge");
    if (!grid || grid->index_2.empty())
      throw Error(kit_cell.name + ": the kit has no clock-to-output table for " + pin.name);
    result.load = grid->index_2.front() * units.capacitance;
    break;
  }
  if (!(result.load > 0)) throw Error(kit_cell.name + ": no output carries the register state");
  for (const auto& arc : cell_arcs.constraints) {
    const auto* grid = kit_cell.grid(arc.related_pin, arc.pin, arc.timing_type);
    const bool pulse = constraint_kind(arc.timing_type) == ConstraintKind::pulse;
    if (!grid || grid->index_1.empty() || (grid->index_2.empty() != pulse))
      throw Error(kit_cell.name + ": the kit has no constraint table for " + arc.timing_type +
                  " of " + arc.pin);
    for (const auto* index : {&grid->index_1, &grid->index_2}) {
      if (index->empty()) continue;
      const double least = *std::min_element(index->begin(), index->end()) * units.time;
      if (!(result.fast_slew > 0) || least < result.fast_slew) result.fast_slew = least;
    }
  }
  if (!(result.fast_slew > 0)) throw Error(kit_cell.name + ": no constraint table gives a slew");
  return result;
}

std::vector<ConstraintResult> search_constraints(const CharContext& context,
                                                 const arcs::CellArcs& cell_arcs,
                                                 const spice::Subcircuit& cell,
                                                 const std::filesystem::path& netlist,
                                                 const ConstraintBench& setting,
                                                 const std::vector<ConstraintRequest>& requests,
                                                 ConstraintProbe* probe) {
  if (requests.empty()) throw Error(cell.name + ": no constraint search requested");
  const auto& reg = cell_arcs.reg;
  if (reg.empty()) throw Error(cell.name + ": constraint search on a cell without a register");
  if (!(setting.load > 0) || !(setting.fast_slew > 0))
    throw Error(cell.name + ": constraint bench without a load or a preload slew");
  Bench bench{context,      cell_arcs, cell, std::filesystem::absolute(netlist),
              context.header.nom_voltage * context.header.units.voltage,
              setting.load, "",        false, setting.fast_slew};
  for (const auto& pin : cell_arcs.pins) {
    if (pin.direction != "output") continue;
    if (pin.function == reg.state) {
      bench.output = pin.name;
      bench.inverted = false;
      break;
    }
    if (pin.function == reg.inverse && bench.output.empty()) {
      bench.output = pin.name;
      bench.inverted = true;
    }
  }
  if (bench.output.empty()) throw Error(cell.name + ": no output carries the register state");

  // roles of every request
  std::vector<Roles> roles;
  const arcs::Vector* probe_side = nullptr;
  for (const auto& request : requests) {
    if (request.constraint >= cell_arcs.constraints.size() ||
        request.state >= cell_arcs.constraints[request.constraint].states.size())
      throw Error(cell.name + ": constraint request names no arc or state");
    if (!(request.clock_slew > 0) || !(request.constrained_slew > 0))
      throw Error(cell.name + ": constraint request with a slew that is not positive");
    const auto& arc = cell_arcs.constraints[request.constraint];
    roles.push_back(roles_of(bench, arc, arc.states[request.state]));
  }
  for (const auto& arc : cell_arcs.constraints) {
    const auto kind = constraint_kind(arc.timing_type);
    if ((kind == ConstraintKind::setup || kind == ConstraintKind::hold) && !arc.states.empty()) {
      probe_side = &arc.states.front().inputs;
      break;
    }
  }
  if (!probe_side) throw Error(cell.name + ": the probe needs a setup or hold arc");
  arcs::Vector side = *probe_side;
  side.erase(reg.clock);
  side.erase(reg.data);

  Body deck;
  auto& body = deck.body;
  for (const char* name : state_vectors) body << "let " << name << " = 0\n";
  body << probe_lines(bench, side, deck);

  // references
  std::map<ReferenceKey, std::string> references;
  auto reference_of = [&](const Roles& role, double clock_slew) {
    ReferenceKey key;
    key.asynchronous = role.kind == ConstraintKind::recovery || role.kind == ConstraintKind::removal;
    key.side = role.side;
    key.clock_slew = clock_slew;
    Roles capture = role;
    if (role.kind == ConstraintKind::removal) {
      capture.kind = ConstraintKind::recovery;
      capture.after = !role.after;
    }
    key.after = capture.after;
    const auto found = references.find(key);
    if (found != references.end()) return found->second;

    const std::string name = "cs_ref" + std::to_string(references.size());
    references[key] = name;
    const auto plan = layout(bench, capture, clock_slew, 0, true);
    const auto& clock = plan.measured.clock;
    std::string clock_start;
    if (key.asynchronous) {
      // the release ends and two units pass before the clock edge starts
      const double release = plan.measured.pin.full;
      clock_start = number(start_time + release) + " + 2 * cs_u";
      auto drives = plan.drives;
      drives[capture.pin].delays[2] = number(start_time);
      drives[capture.clock].delays[2] = clock_start;
      body << "* reference " << name << "\n"
           << "let cs_tfree = " << plan.free << "\n"
           << drive_lines(bench, capture.side, drives);
    } else {
      clock_start = "cs_tfree";
      auto drives = plan.drives;
      drives[capture.clock].delays[2] = clock_start;
      body << "* reference " << name << "\n"
           << "let cs_tfree = " << plan.free << "\n"
           << drive_lines(bench, capture.side, drives);
    }
    body << "let cs_lim = 1\n"
         << "let cs_tstop = " << clock_start << " + " << number(clock.full) << " + 3 * cs_u\n"
         << transient_lines() << judge_lines(bench, capture) << "destroy all\n"
         << "let " << name << " = -1\n"
         << "if cs_pass = 1\nlet " << name << " = cs_delay\nend\n"
         << "print " << name << "\n";
    deck.expected.push_back(name);
    return name;
  };
  // A pulse's reference is the same run with the pulse four units longer
  // than full swing, judged by level alone.
  std::map<std::tuple<std::string, bool, arcs::Vector, double>, std::string> pulse_references;
  auto pulse_reference_of = [&](const Roles& role, double slew) {
    const auto key = std::make_tuple(role.pin, role.pin_rises, role.side, slew);
    const auto found = pulse_references.find(key);
    if (found != pulse_references.end()) return found->second;
    const std::string name = "cs_pref" + std::to_string(pulse_references.size());
    pulse_references[key] = name;
    const auto plan = pulse_layout(bench, role, slew);
    body << "* reference " << name << "\n"
         << "let cs_tfree = " << plan.free << "\n"
         << drive_lines(bench, role.side, plan.drives)
         << "let cs_o = 4 * cs_u\n"
         << "let cs_lim = 1\n"
         << "let cs_span = 3 * cs_u\n"
         << pulse_run(bench, role, plan)
         << "let " << name << " = -1\n"
         << "if cs_pass = 1\nlet " << name << " = cs_delay\nend\n"
         << "print " << name << "\n";
    deck.expected.push_back(name);
    return name;
  };
  std::vector<std::string> request_references;
  for (size_t k = 0; k < requests.size(); ++k)
    request_references.push_back(roles[k].kind == ConstraintKind::pulse
                                     ? pulse_reference_of(roles[k], requests[k].clock_slew)
                                     : reference_of(roles[k], requests[k].clock_slew));
  std::vector<double> pulse_floor(requests.size(), 0.0);   // full-swing width, s
  for (size_t k = 0; k < requests.size(); ++k)
    if (roles[k].kind == ConstraintKind::pulse)
      pulse_floor[k] =
          full_swing_width(context.header, requests[k].clock_slew, roles[k].pin_rises, bench.vdd);

  // searches
  for (size_t k = 0; k < requests.size(); ++k) {
    const auto& request = requests[k];
    const auto& role = roles[k];
    const std::string id = std::to_string(k);
    if (role.kind == ConstraintKind::pulse) {
      if (request.clock_slew != request.constrained_slew)
        throw Error(cell.name + ": a pulse-width request with two slews");
      const auto plan = pulse_layout(bench, role, request.clock_slew);
      std::optional<double> beyond;
      if (request.estimate) beyond = *request.estimate - pulse_floor[k];
      body << "* search " << id << ": min_pulse_width " << role.pin
           << (role.pin_rises ? " high" : " low") << ", slew " << number(request.clock_slew)
           << " s\n"
           << "let cs_tfree = " << plan.free << "\n"
           << drive_lines(bench, role.side, plan.drives)
           << "let cs_lim = " << number(push_out) << " * " << request_references[k] << "\n"
           << "let cs_span = cs_lim + " << number(settle_transitions) << " * cs_slew\n"
           << search_lines(pulse_run(bench, role, plan), beyond)
           << "let cs_value" << id << " = cs_hi\n"
           << "let cs_failing" << id << " = cs_lo\n"
           << "let cs_path" << id << " = cs_path\n"
           << "print cs_value" << id << " cs_failing" << id << " cs_path" << id << "\n";
      deck.expected.insert(deck.expected.end(),
                           {"cs_value" + id, "cs_failing" + id, "cs_path" + id});
      continue;
    }
    const auto plan = layout(bench, role, request.clock_slew, request.constrained_slew, false);
    body << "* search " << id << ": " << cell_arcs.constraints[request.constraint].timing_type
         << " " << role.pin << (role.pin_rises ? " rise" : " fall") << ", clock "
         << number(request.clock_slew) << " s, pin " << number(request.constrained_slew)
         << " s\n"
         << "let cs_tfree = " << plan.free << "\n"
         << drive_lines(bench, role.side, plan.drives)
         << "let cs_lim = " << number(push_out) << " * " << request_references[k] << "\n"
         << "let cs_span = cs_lim + " << number(settle_transitions) << " * cs_slew\n"
         << search_lines(search_run(bench, role, plan.measured), request.estimate)
         << "let cs_value" << id << " = cs_hi\n"
         << "let cs_failing" << id << " = cs_lo\n"
         << "let cs_path" << id << " = cs_path\n"
         << "print cs_value" << id << " cs_failing" << id << " cs_path" << id << "\n";
    deck.expected.insert(deck.expected.end(),
                         {"cs_value" + id, "cs_failing" + id, "cs_path" + id});
  }
  body << "print cs_bad\n";
  deck.expected.push_back("cs_bad");

  // deck text
  std::ostringstream models, supplies, inputs, loads;
  for (const auto& line : context.kit.model_lines) models << line << "\n";
  supplies << spice::supply_sources(context.kit, cell.ports, bench.vdd);
  for (const auto& input : cell_arcs.inputs) {
    inputs << "Vin_" << input << " " << input << " " << input << "_e1 pwl(0 0 1 0)\n";
    for (int k = 1; k <= edge_sources; ++k)
      inputs << "Vedge" << k << "_" << input << " " << input << "_e" << k << " "
             << (k < edge_sources ? input + "_e" + std::to_string(k + 1) : std::string("0"))
             << " pwl(0 0 1 0) td=0\n";
  }
  for (const auto& output : cell_arcs.outputs)
    loads << "Cload_" << output << " " << output << " 0 " << number(bench.load) << "\n";
  std::string ports;
  for (const auto& port : cell.ports) ports += port + " ";
  spice::Deck text;
  text.text = spice::render(spice::load_template(context.decks, "constraint_search"),
                            {{"cell", cell.name},
                             {"models", models.str()},
                             {"netlist", bench.netlist.string()},
                             {"temperature", number(context.header.nom_temperature)},
                             {"supplies", supplies.str()},
                             {"inputs", inputs.str()},
                             {"ports", ports},
                             {"loads", loads.str()},
                             {"body", body.str()}});
  text.includes.push_back(bench.netlist);
  const auto output = context.runner.run(text, deck.expected);
  const auto& measures = output.measures;

  if (probe) {
    probe->delay = measures.at("cs_clockq");
    probe->transition = measures.at("cs_slew");
    probe->step = measures.at("cs_step");
  }
  if (!(measures.at("cs_clockq") > 0) || !(measures.at("cs_slew") > 0))
    throw Error(cell.name + ": the constraint probe gave no clock-to-output delay or transition");
  for (const auto& [key, name] : references)
    if (!(measures.at(name) > 0))
      throw Error(cell.name + ": reference " + name + " of the constraint deck left the output "
                  "short of its level");
  for (const auto& [key, name] : pulse_references)
    if (!(measures.at(name) > 0))
      throw Error(cell.name + ": pulse reference " + name + " of the constraint deck left the "
                  "output short of its level");
  if (measures.at("cs_bad") != 0)
    throw Error(cell.name + ": " + number(measures.at("cs_bad")) +
                " constraint runs found the output off its preloaded level before the clock");

  std::vector<ConstraintResult> results;
  for (size_t k = 0; k < requests.size(); ++k) {
    const std::string id = std::to_string(k);
    ConstraintResult result;
    result.value = measures.at("cs_value" + id);
    result.failing = measures.at("cs_failing" + id);
    const double path = measures.at("cs_path" + id);
    if (path != 0 && path != 1 && path != 2 && path != 3)
      throw Error(cell.name + ": constraint search " + id + " reports path " + number(path));
    result.path = SearchPath(int(path));
    result.reference_delay = measures.at(request_references[k]);
    const std::string where = cell.name + ": " +
                              cell_arcs.constraints[requests[k].constraint].timing_type +
                              " search " + id;
    if (!(result.value > result.failing) ||
        result.value - result.failing > search_resolution * (1 + 1e-6))
      throw Error(where + " ended on " + number(result.failing) + " to " + number(result.value) +
                  " s");
    // The ends of the full range are taken and never run, so a search that
    // stays at one of them has found no constraint inside it.
    const double tolerance = 1e-6 * search_resolution;
    if (result.path == SearchPath::full_range &&
        (std::fabs(result.failing + full_half_range) < tolerance ||
         std::fabs(result.value - full_half_range) < tolerance))
      throw Error(where + ": no constraint within " + number(full_half_range) + " s");
    result.value += pulse_floor[k];
    result.failing += pulse_floor[k];
    results.push_back(result);
  }
  return results;
}

// ----------------------------------------------------------------------------
// tables
// ----------------------------------------------------------------------------
std::vector<std::string> constraint_variables(const liberty::KitHeader& header,
                                              const std::string& template_name) {
  const std::string related = "related_pin_transition";
  const std::string constrained = "constrained_pin_transition";
  for (const auto& shape : header.templates) {
    if (shape.name != template_name) continue;
    if (shape.variables == std::vector<std::string>{related, constrained} ||
        shape.variables == std::vector<std::string>{constrained, related} ||
        shape.variables == std::vector<std::string>{related} ||
        shape.variables == std::vector<std::string>{constrained})
      return shape.variables;
    break;
  }
  throw Error("template " + template_name + " is not a constraint template of transitions");
}

bool related_first(const ConstraintTables& tables) {
  if (tables.variables.size() == 1) return true;
  if (tables.variables.size() != 2)
    throw Error(tables.arc.timing_type + " of " + tables.arc.pin + " has not two index variables");
  return tables.variables[0] == "related_pin_transition";
}

namespace {

// A grid of one axis (a pulse width) has an empty second axis, and its
// points sit at index_2 = 0.
struct ArcGrid {
  Axis first, second;      // index_1 and index_2, s
  std::vector<std::string> variables;
  bool related_first = true;
  std::vector<double> seconds() const {
    return second.values.empty() ? std::vector<double>{0.0} : second.values;
  }
};

using PointKey = std::tuple<size_t, size_t, double, double>;   // arc, state, index_1, index_2
using Values = std::map<PointKey, double>;

ConstraintRequest request_at(size_t arc, size_t state, const ArcGrid& grid, double x1, double x2,
                             std::optional<double> estimate) {
  ConstraintRequest request;
  request.constraint = arc;
  request.state = state;
  const bool pulse = grid.second.values.empty();
  request.clock_slew = pulse || grid.related_first ? x1 : x2;
  request.constrained_slew = pulse || !grid.related_first ? x1 : x2;
  request.estimate = estimate;
  return request;
}

double linear(double x, double x0, double x1, double y0, double y1) {
  return y0 + (x - x0) / (x1 - x0) * (y1 - y0);
}

}  // namespace

std::vector<ConstraintTables> characterise_constraints(
    const CharContext& context, const liberty::KitCell& kit_cell, const arcs::CellArcs& cell_arcs,
    const spice::Subcircuit& cell, const std::filesystem::path& netlist,
    const std::vector<ConstraintTables>& fresh) {
  const auto& units = context.header.units;
  const ConstraintBench setting = constraint_bench(kit_cell, cell_arcs, units);
  const bool aged = !fresh.empty();

  // grids: the kit's, or the fresh corner's
  std::vector<ArcGrid> grids;
  for (const auto& arc : cell_arcs.constraints) {
    const bool pulse = constraint_kind(arc.timing_type) == ConstraintKind::pulse;
    const auto* kit_grid = kit_cell.grid(arc.related_pin, arc.pin, arc.timing_type);
    if (!kit_grid || kit_grid->index_1.size() < 2 || (kit_grid->index_2.size() < 2 && !pulse))
      throw Error(cell.name + ": the kit has no constraint table for " + arc.timing_type + " of " +
                  arc.pin);
    ArcGrid grid;
    grid.variables = constraint_variables(context.header, kit_grid->template_name);
    if (grid.variables.size() != (pulse ? 1u : 2u))
      throw Error(cell.name + ": the kit template of " + arc.timing_type + " of " + arc.pin +
                  " has " + std::to_string(grid.variables.size()) + " index variables");
    grid.related_first = grid.variables[0] == "related_pin_transition";
    if (aged) {
      const ConstraintTables* found = nullptr;
      for (const auto& tables : fresh)
        if (tables.arc.related_pin == arc.related_pin && tables.arc.pin == arc.pin &&
            tables.arc.timing_type == arc.timing_type)
          found = &tables;
      if (!found)
        throw Error(cell.name + ": the fresh tables have no " + arc.timing_type + " of " + arc.pin);
      const auto& table = found->rise.values.empty() ? found->fall : found->rise;
      if (found->variables != grid.variables)
        throw Error(cell.name + ": the fresh tables of " + arc.pin + " have the other index order");
      grid.first.values = table.index_1;
      grid.second.values = table.index_2;
    } else {
      for (double value : kit_grid->index_1) grid.first.values.push_back(value * units.time);
      if (!pulse)
        for (double value : kit_grid->index_2) grid.second.values.push_back(value * units.time);
    }
    grids.push_back(grid);
  }

  auto fresh_value = [&](size_t a, size_t s, double x1, double x2) -> std::optional<double> {
    if (!aged) return std::nullopt;
    const auto& arc = cell_arcs.constraints[a];
    for (const auto& tables : fresh)
      if (tables.arc.related_pin == arc.related_pin && tables.arc.pin == arc.pin &&
          tables.arc.timing_type == arc.timing_type) {
        const auto& table = arc.states[s].positive ? tables.rise : tables.fall;
        if (table.values.empty())
          throw Error(cell.name + ": the fresh " + arc.timing_type + " of " + arc.pin +
                      " has no " + (arc.states[s].positive ? "rise" : "fall") + " table");
        return table.at(x1, x2);
      }
    return std::nullopt;
  };

  // Points are keyed by index_1 and index_2 of the arc's table and turned into
  // slews here.
  Values values;
  auto run = [&](const std::vector<std::pair<PointKey, std::optional<double>>>& points) {
    if (points.empty()) return;
    std::vector<ConstraintRequest> requests;
    for (const auto& [key, estimate] : points) {
      const auto& [a, s, x1, x2] = key;
      requests.push_back(request_at(a, s, grids[a], x1, x2, estimate));
    }
    const auto results = search_constraints(context, cell_arcs, cell, netlist, setting, requests);
    for (size_t k = 0; k < points.size(); ++k) values[points[k].first] = results[k].value;
  };

  // grid points
  std::vector<std::pair<PointKey, std::optional<double>>> points;
  for (size_t a = 0; a < grids.size(); ++a)
    for (size_t s = 0; s < cell_arcs.constraints[a].states.size(); ++s)
      for (double x1 : grids[a].first.values)
        for (double x2 : grids[a].seconds())
          points.push_back({{a, s, x1, x2}, fresh_value(a, s, x1, x2)});
  run(points);

  // Refinement of a fresh grid at geometric midpoints: every interval on
  // every grid line and every cell centre, each estimated by the table as it
  // stands there. The slew axes grow geometrically and the tables bend hard
  // at small slews, where an arithmetic midpoint lands on the straight part.
  std::set<PointKey> tested;
  // A pulse-width table refines until no midpoint misses, because the
  // corner where the cell's own width meets the full-swing width is a kink
  // that each round only brackets more closely.
  auto budget = [&](const ArcGrid& grid) {
    return grid.second.values.empty() ? context.limits.points_per_axis
                                      : std::min(context.limits.points_per_axis, table_points_per_axis);
  };
  auto rounds_of = [&](const ArcGrid& grid) {
    if (aged) return 0;
    return grid.second.values.empty() ? std::max(context.limits.rounds, pulse_rounds)
                                      : context.limits.rounds;
  };
  int rounds = 0;
  for (const auto& grid : grids) rounds = std::max(rounds, rounds_of(grid));
  for (int round = 0; round < rounds; ++round) {
    std::vector<std::pair<PointKey, std::optional<double>>> midpoints;
    std::vector<std::pair<PointKey, double>> interpolated;
    std::vector<bool> refining(grids.size(), false);
    for (size_t a = 0; a < grids.size(); ++a) {
      const auto& first = grids[a].first.values;
      const auto& second = grids[a].second.values;
      if (round >= rounds_of(grids[a]) ||
          (grids[a].first.added >= budget(grids[a]) &&
           (second.empty() || grids[a].second.added >= budget(grids[a]))))
        continue;
      refining[a] = true;
      for (size_t s = 0; s < cell_arcs.constraints[a].states.size(); ++s) {
        auto value = [&](double x1, double x2) { return values.at({a, s, x1, x2}); };
        auto add = [&](double x1, double x2, double estimate) {
          const PointKey key{a, s, x1, x2};
          if (tested.count(key) || values.count(key)) return;
          tested.insert(key);
          midpoints.push_back({key, estimate});
          interpolated.push_back({key, estimate});
        };
        for (size_t i = 0; i + 1 < first.size(); ++i) {
          const double middle = midpoint(first[i], first[i + 1], Midpoint::geometric);
          for (double x2 : grids[a].seconds())
            add(middle, x2,
                linear(middle, first[i], first[i + 1], value(first[i], x2), value(first[i + 1], x2)));
        }
        for (size_t j = 0; j + 1 < second.size(); ++j) {
          const double middle = midpoint(second[j], second[j + 1], Midpoint::geometric);
          for (double x1 : first)
            add(x1, middle,
                linear(middle, second[j], second[j + 1], value(x1, second[j]), value(x1, second[j + 1])));
        }
        for (size_t i = 0; i + 1 < first.size(); ++i)
          for (size_t j = 0; j + 1 < second.size(); ++j) {
            const double m1 = midpoint(first[i], first[i + 1], Midpoint::geometric);
            const double m2 = midpoint(second[j], second[j + 1], Midpoint::geometric);
            const double low = linear(m2, second[j], second[j + 1], value(first[i], second[j]),
                                      value(first[i], second[j + 1]));
            const double high = linear(m2, second[j], second[j + 1], value(first[i + 1], second[j]),
                                       value(first[i + 1], second[j + 1]));
            add(m1, m2, linear(m1, first[i], first[i + 1], low, high));
          }
      }
    }
    if (midpoints.empty()) break;
    run(midpoints);

    // each interval's largest miss over the bound, the largest kept first
    // where the budget of its axis runs out
    bool changed = false;
    for (size_t a = 0; a < grids.size(); ++a) {
      if (!refining[a]) continue;
      auto& grid = grids[a];
      const auto first = grid.first.values, second = grid.second.values;
      std::vector<double> first_error(first.size() - 1, 0.0);
      std::vector<double> second_error(second.empty() ? 0 : second.size() - 1, 0.0);
      for (const auto& [key, estimate] : interpolated) {
        const auto& [arc, state, x1, x2] = key;
        if (arc != a) continue;
        const double error = interval_error(estimate, values.at(key), context.limits);
        if (error <= 1) continue;
        const auto in_first = std::find(first.begin(), first.end(), x1) == first.end();
        const auto in_second = !second.empty() && std::find(second.begin(), second.end(), x2) == second.end();
        for (size_t i = 0; in_first && i + 1 < first.size(); ++i)
          if (x1 > first[i] && x1 < first[i + 1]) first_error[i] = std::max(first_error[i], error);
        for (size_t j = 0; in_second && j + 1 < second.size(); ++j)
          if (x2 > second[j] && x2 < second[j + 1]) second_error[j] = std::max(second_error[j], error);
      }
      const auto new_first = insert_worst_midpoints(grid.first, first_error, budget(grid), Midpoint::geometric);
      const auto new_second =
          second.empty() ? second
                         : insert_worst_midpoints(grid.second, second_error, budget(grid), Midpoint::geometric);
      if (new_first.size() != first.size() || new_second.size() != second.size()) changed = true;
      grid.first.added += int(new_first.size() - first.size());
      grid.second.added += int(new_second.size() - second.size());
      grid.first.values = new_first;
      grid.second.values = new_second;
    }
    if (!changed) break;

    // A split line whose other axis was split elsewhere meets it at points
    // that no midpoint of this round ran.
    std::vector<std::pair<PointKey, std::optional<double>>> missing;
    for (size_t a = 0; a < grids.size(); ++a)
      for (size_t s = 0; s < cell_arcs.constraints[a].states.size(); ++s)
        for (double x1 : grids[a].first.values)
          for (double x2 : grids[a].seconds())
            if (!values.count({a, s, x1, x2})) missing.push_back({{a, s, x1, x2}, std::nullopt});
    run(missing);
  }

  // tables
  std::vector<ConstraintTables> result;
  for (size_t a = 0; a < grids.size(); ++a) {
    const auto& arc = cell_arcs.constraints[a];
    ConstraintTables tables;
    tables.arc = arc;
    tables.variables = grids[a].variables;
    for (const bool rise : {true, false}) {
      std::vector<liberty::Table> states;
      for (size_t s = 0; s < arc.states.size(); ++s) {
        if (arc.states[s].positive != rise) continue;
        liberty::Table table;
        table.index_1 = grids[a].first.values;
        table.index_2 = grids[a].second.values;
        for (double x1 : table.index_1) {
          table.values.emplace_back();
          for (double x2 : grids[a].seconds()) table.values.back().push_back(values.at({a, s, x1, x2}));
        }
        states.push_back(table);
      }
      if (!states.empty()) (rise ? tables.rise : tables.fall) = worst_of(states);
    }
    result.push_back(tables);
  }
  return result;
}

// ----------------------------------------------------------------------------
// written tables
// ----------------------------------------------------------------------------
namespace {

liberty::Table read_time_table(const liberty::Group& group, const liberty::Units& units,
                               const std::string& where) {
  const auto* index_1 = group.value("index_1");
  const auto* index_2 = group.value("index_2");
  const auto* values = group.attribute("values");
  if (!index_1 || !values) throw Error(where + ": table without indices or values");
  liberty::Table table;
  for (double value : liberty::parse_number_list(*index_1)) table.index_1.push_back(value * units.time);

  // one axis: a single row of values, held as one value a row
  if (!index_2) {
    if (values->values.size() != 1) throw Error(where + ": a table of one axis with several rows");
    for (double value : liberty::parse_number_list(values->values.front().text))
      table.values.push_back({value * units.time});
    if (table.values.size() != table.index_1.size() || table.index_1.size() < 2)
      throw Error(where + ": wrong number of values or indices");
    return table;
  }

  for (double value : liberty::parse_number_list(*index_2)) table.index_2.push_back(value * units.time);
  for (const auto& row : values->values) {
    std::vector<double> line;
    for (double value : liberty::parse_number_list(row.text)) line.push_back(value * units.time);
    if (line.size() != table.index_2.size()) throw Error(where + ": a row of the wrong length");
    table.values.push_back(line);
  }
  if (table.values.size() != table.index_1.size() || table.index_1.size() < 2 ||
      table.index_2.size() < 2)
    throw Error(where + ": wrong number of rows or indices");
  return table;
}

const liberty::Group* constraint_group(const liberty::Group& cell, const arcs::Arc& arc) {
  const auto* pin = cell.group("pin", arc.pin);
  if (!pin) return nullptr;
  for (const auto* timing : pin->groups_of("timing")) {
    const auto* related = timing->value("related_pin");
    const auto* type = timing->value("timing_type");
    if (related && type && *related == arc.related_pin && *type == arc.timing_type &&
        !timing->value("when"))
      return timing;
  }
  return nullptr;
}

}  // namespace

std::vector<ConstraintTables> read_constraint_tables(const liberty::Group& written_cell,
                                                     const liberty::KitCell& kit_cell,
                                                     const liberty::KitHeader& header,
                                                     const arcs::CellArcs& cell_arcs) {
  std::vector<ConstraintTables> result;
  for (const auto& arc : cell_arcs.constraints) {
    const std::string where = written_cell.name() + " " + arc.timing_type + " of " + arc.pin;
    const auto* timing = constraint_group(written_cell, arc);
    if (!timing) throw Error(where + ": no timing group written");
    const auto* kit_grid = kit_cell.grid(arc.related_pin, arc.pin, arc.timing_type);
    if (!kit_grid) throw Error(where + ": the kit has no such table");
    ConstraintTables tables;
    tables.arc = arc;
    tables.variables = constraint_variables(header, kit_grid->template_name);
    for (const bool rise : {true, false}) {
      const bool filled = std::any_of(arc.states.begin(), arc.states.end(),
                                      [&](const arcs::SideState& state) { return state.positive == rise; });
      if (!filled) continue;
      const std::string kind = rise ? "rise_constraint" : "fall_constraint";
      const auto groups = timing->groups_of(kind);
      if (groups.empty()) throw Error(where + ": no " + kind);
      (rise ? tables.rise : tables.fall) = read_time_table(*groups.front(), header.units, where + " " + kind);
    }
    result.push_back(tables);
  }
  return result;
}

// ----------------------------------------------------------------------------
// own check
// ----------------------------------------------------------------------------
double constraint_bound(double direct) { return std::max(0.05 * std::fabs(direct), 2e-12); }

std::vector<ccs::Comparison> compare_constraints(const std::string& cell,
                                                 const std::vector<ConstraintTables>& written,
                                                 const arcs::CellArcs& cell_arcs,
                                                 const std::vector<CheckPoint>& points) {
  // states that share a table and point
  using Key = std::tuple<size_t, bool, double, double>;
  std::map<Key, std::vector<size_t>> groups;
  for (size_t k = 0; k < points.size(); ++k) {
    const auto& point = points[k];
    if (point.constraint >= cell_arcs.constraints.size() || point.constraint >= written.size() ||
        point.state >= cell_arcs.constraints[point.constraint].states.size())
      throw Error(cell + ": check point names no constraint arc or state");
    const bool rise = cell_arcs.constraints[point.constraint].states[point.state].positive;
    groups[{point.constraint, rise, point.clock_slew, point.constrained_slew}].push_back(k);
  }

  std::vector<ccs::Comparison> comparisons;
  for (const auto& [key, members] : groups) {
    const auto& [constraint, rise, clock_slew, constrained_slew] = key;
    const auto& tables = written[constraint];
    const auto& arc = cell_arcs.constraints[constraint];
    const auto& table = rise ? tables.rise : tables.fall;
    const std::string kind = rise ? "rise_constraint" : "fall_constraint";
    if (table.values.empty())
      throw Error(cell + ": no written " + kind + " for " + arc.timing_type + " of " + arc.pin);
    std::vector<double> direct;
    for (size_t k : members) direct.push_back(points[k].direct);
    const double worst = direct[greatest_index(direct)];
    const bool pulse = table.index_2.empty();
    const double x1 = related_first(tables) ? clock_slew : constrained_slew;
    const double x2 = pulse ? 0.0 : related_first(tables) ? constrained_slew : clock_slew;
    char text[64];
    if (pulse)
      std::snprintf(text, sizeof text, "%.4g ps", x1 * 1e12);
    else
      std::snprintf(text, sizeof text, "%.4g ps %.4g ps", x1 * 1e12, x2 * 1e12);
    const std::string item =
        cell + "/" + arc.pin + "-" + arc.related_pin + "~" + arc.timing_type + "/" + kind + "/" + text;
    comparisons.push_back({item, table.at(x1, x2), worst, constraint_bound(worst)});
  }
  return comparisons;
}

std::vector<ccs::Comparison> check_constraints(const CharContext& context,
                                               const liberty::KitCell& kit_cell,
                                               const arcs::CellArcs& cell_arcs,
                                               const spice::Subcircuit& cell,
                                               const std::filesystem::path& netlist,
                                               const liberty::Group& written_cell) {
  const auto written = read_constraint_tables(written_cell, kit_cell, context.header, cell_arcs);
  std::vector<CheckPoint> points;
  std::vector<ConstraintRequest> requests;
  for (size_t a = 0; a < cell_arcs.constraints.size(); ++a) {
    const auto& arc = cell_arcs.constraints[a];
    const auto& tables = written[a];
    for (size_t s = 0; s < arc.states.size(); ++s) {
      const auto& table = arc.states[s].positive ? tables.rise : tables.fall;
      const auto& first = table.index_1;
      const auto& second = table.index_2;
      const bool pulse = second.empty();
      const size_t n = first.size(), m = second.size();
      std::vector<std::pair<double, double>> at;
      if (pulse) {
        at = {{first[0], 0.0}};
        for (size_t i = 0; i + 1 < n; ++i) at.push_back({0.5 * (first[i] + first[i + 1]), 0.0});
      } else
        at = {{first[0], second[0]},
              {0.5 * (first[0] + first[1]), 0.5 * (second[0] + second[1])},
              {0.5 * (first[n - 2] + first[n - 1]), 0.5 * (second[m - 2] + second[m - 1])}};
      for (const auto& [x1, x2] : at) {
        CheckPoint point;
        point.constraint = a;
        point.state = s;
        point.clock_slew = pulse || related_first(tables) ? x1 : x2;
        point.constrained_slew = pulse || !related_first(tables) ? x1 : x2;
        points.push_back(point);
        requests.push_back({a, s, point.clock_slew, point.constrained_slew, table.at(x1, x2)});
      }
    }
  }
  const auto setting = constraint_bench(kit_cell, cell_arcs, context.header.units);
  const auto results = search_constraints(context, cell_arcs, cell, netlist, setting, requests);
  for (size_t k = 0; k < points.size(); ++k) points[k].direct = results[k].value;
  return compare_constraints(cell.name, written, cell_arcs, points);
}

}  // namespace ogive::characterise
