// ----------------------------------------------------------------------------
// characterise.cpp  arc sweeps, grid refinement, capacitance, power
// ----------------------------------------------------------------------------
#include "characterise/characterise.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <sstream>
#include <tuple>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/parser.hpp"
#include "spice/deck.hpp"

namespace ogive::characterise {

namespace {

constexpr double start_time = 10e-12;       // input edge starts here
constexpr double probe_span = 30e-9;        // probe runs this long past the edge
// A point runs for its input edge and 1.5 times the probe's time from the
// input threshold to settling, which bounds the response at any smaller slew.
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
bool interval_misses(double interpolated, double direct, const RefineLimits& limits) {
  if (!std::isfinite(interpolated) || !std::isfinite(direct))
    throw Error("interval test on a value that is not finite");
  const double bound = std::max(limits.fraction * std::fabs(direct), limits.floor_seconds);
  return std::fabs(interpolated - direct) > bound;
}

std::vector<double> insert_midpoints(const Axis& axis, const std::vector<bool>& missed,
                                     int budget) {
  if (missed.size() + 1 != axis.values.size())
    throw Error("interval list does not match its axis");
  std::vector<double> values = axis.values;
  int room = budget - axis.added;
  for (size_t i = 0; i < missed.size() && room > 0; ++i) {
    if (!missed[i]) continue;
    values.push_back(0.5 * (axis.values[i] + axis.values[i + 1]));
    --room;
  }
  std::sort(values.begin(), values.end());
  return values;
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
  return edge;
}

std::string pwl_vector(const Edge& edge, double start) {
  std::ostringstream text;
  text << "[ 0 " << number(edge.volts.front());
  for (size_t k = 0; k < edge.times.size(); ++k)
    text << " " << number(start + edge.times[k] - edge.times.front()) << " "
         << number(edge.volts[k]);
  text << " ]";
  return text.str();
}


namespace {

std::string dc_vector(double volts) {
  return "[ 0 " + number(volts) + " 1 " + number(volts) + " ]";
}

// The output edge can be far faster than a slow input edge (a buffer at a
// small load), so the step is capped at 2 ps as well as at a fiftieth of the input edge.
// ngspice-45 stops with "timestep too small" at the stop time of some runs
// when the maximum step is a round number (2 ps, 0.62 ps) and the time points
// fall on the decimal grid of the edges and the stop time, so every step is
// scaled by an irregular factor.
constexpr double step_scale = 0.98713;

double max_step(double full) { return std::clamp(full / 50.0, 0.1e-12, 2e-12) * step_scale; }

// A point's maximum step is a fiftieth of the output's settling time after
// the input threshold at the smallest slew of its load, within these bounds.
// The input ramp needs no small step because its corners are breakpoints.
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
};

std::string static_inputs(const Sweep& sweep, const arcs::Vector& levels) {
  std::ostringstream body;
  for (const auto& [name, value] : levels)
    body << "alter @vin_" << lower(name) << "[pwl] = " << dc_vector(value ? sweep.vdd : 0.0)
         << "\n";
  return body.str();
}

struct DeckJobs {
  std::vector<PointKey> points;
  bool leakage = false;
};

struct DeckResults {
  Results points;
  std::map<arcs::Vector, double> leakage;   // W
};

DeckResults run_sweep(const Sweep& sweep, const DeckJobs& jobs) {
  const auto& context = sweep.context;
  const auto& header = context.header;
  const auto& th = header.thresholds;
  std::ostringstream models, sources, loads, body;
  for (const auto& line : context.kit.model_lines) models << line << "\n";
  for (const auto& port : sweep.cell.ports) {
    if (contains(context.kit.power_supplies, port))
      sources << "Vsupply_" << port << " " << port << " 0 " << number(sweep.vdd) << "\n";
    else if (contains(context.kit.ground_supplies, port))
      sources << "Vsupply_" << port << " " << port << " 0 0\n";
  }
  for (const auto& input : sweep.cell_arcs.inputs)
    sources << "Vin_" << input << " " << input << " 0 pwl(0 0 1 0)\n";
  for (const auto& output : sweep.cell_arcs.outputs)
    loads << "Cload_" << output << " " << output << " 0 1e-15\n";

  std::vector<std::string> expected;

  // probes, one for each arc, state, edge and load at the largest slew
  std::map<std::tuple<size_t, size_t, bool, double>, std::string> probe_names;
  std::map<std::tuple<size_t, size_t, bool>, double> largest_slew, smallest_slew;
  for (const auto& key : jobs.points) {
    auto& slew = largest_slew[{key.arc, key.state, key.input_rise}];
    slew = std::max(slew, key.slew);
    auto& least = smallest_slew.emplace(std::make_tuple(key.arc, key.state, key.input_rise),
                                        key.slew).first->second;
    least = std::min(least, key.slew);
  }
  for (const auto& key : jobs.points) {
    const auto probe_key = std::make_tuple(key.arc, key.state, key.input_rise, key.load);
    if (probe_names.count(probe_key)) continue;
    const std::string name = "span" + std::to_string(probe_names.size());
    probe_names[probe_key] = name;

    const auto& arc = sweep.cell_arcs.arcs[key.arc];
    const auto& state = arc.states[key.state];
    const bool output_rise = key.input_rise == state.positive;
    const double slew = largest_slew[{key.arc, key.state, key.input_rise}];
    const Edge edge = input_edge(header, slew, key.input_rise);
    const Edge fast = input_edge(header, smallest_slew[{key.arc, key.state, key.input_rise}],
                                 key.input_rise);
    const double level = output_rise ? (1.0 - settle_fraction) * sweep.vdd
                                     : settle_fraction * sweep.vdd;
    const double in_level =
        (key.input_rise ? th.input_rise : th.input_fall) / 100.0 * sweep.vdd;
    const std::string in_edge = key.input_rise ? " rise=1" : " fall=1";
    const std::string out_edge = output_rise ? " rise=1" : " fall=1";
    const std::string in = "v(" + lower(arc.related_pin) + ")";
    const std::string out = "v(" + lower(arc.pin) + ")";

    // settling after the input threshold at the largest slew bounds the run time
    body << "* probe " << name << "\n" << static_inputs(sweep, state.inputs)
         << "alter @vin_" << lower(arc.related_pin) << "[pwl] = " << pwl_vector(edge, start_time)
         << "\n"
         << "alter cload_" << lower(arc.pin) << " = " << number(key.load) << "\n"
         << "tran " << number(probe_step(edge.full)) << " "
         << number(start_time + edge.full + probe_span) << " 0 " << number(probe_step(edge.full))
         << "\n"
         << "meas tran " << name << "_in when " << in << "=" << number(in_level) << in_edge << "\n"
         << "meas tran " << name << "_at when " << out << "=" << number(level) << out_edge << "\n"
         << "let " << name << " = " << name << "_at - " << name << "_in\n"
         << "set " << name << " = \"$&" << name << "\"\n";

    // settling at the smallest slew sets the step of every slew at this load
    body << "alter @vin_" << lower(arc.related_pin) << "[pwl] = " << pwl_vector(fast, start_time)
         << "\n"
         << "let stop_time = " << number(start_time + fast.full + tail_time) << " + "
         << settle_margin << " * $" << name << "\n"
         << "tran " << number(max_step(fast.full)) << " $&stop_time 0 "
         << number(max_step(fast.full)) << "\n"
         << "meas tran " << name << "_fast_in when " << in << "=" << number(in_level) << in_edge
         << "\n"
         << "meas tran " << name << "_fast_at when " << out << "=" << number(level) << out_edge
         << "\n"
         << "let point_step = (" << name << "_fast_at - " << name << "_fast_in) / 50\n"
         << "if point_step < " << number(least_step) << "\nlet point_step = "
         << number(least_step) << "\nend\n"
         << "if point_step > " << number(largest_step) << "\nlet point_step = "
         << number(largest_step) << "\nend\n"
         << "let point_step = point_step * " << step_scale << "\n"
         << "set " << name << "_step = \"$&point_step\"\n";
    expected.push_back(name + "_fast_in");
    expected.push_back(name + "_fast_at");
    expected.push_back(name + "_in");
    expected.push_back(name + "_at");
  }

  // grid and midpoint runs
  for (size_t k = 0; k < jobs.points.size(); ++k) {
    const auto& key = jobs.points[k];
    const auto& arc = sweep.cell_arcs.arcs[key.arc];
    const auto& state = arc.states[key.state];
    const bool output_rise = key.input_rise == state.positive;
    const Edge edge = input_edge(header, key.slew, key.input_rise);
    const std::string id = std::to_string(k);
    const std::string probe = probe_names.at({key.arc, key.state, key.input_rise, key.load});
    const std::string in = "v(" + lower(arc.related_pin) + ")";
    const std::string out = "v(" + lower(arc.pin) + ")";
    const double in_level = (key.input_rise ? th.input_rise : th.input_fall) / 100.0 * sweep.vdd;
    const double out_level = (output_rise ? th.output_rise : th.output_fall) / 100.0 * sweep.vdd;
    const double lower_level =
        (output_rise ? th.slew_lower_rise : th.slew_lower_fall) / 100.0 * sweep.vdd;
    const double upper_level =
        (output_rise ? th.slew_upper_rise : th.slew_upper_fall) / 100.0 * sweep.vdd;
    const std::string in_edge = key.input_rise ? " rise=1" : " fall=1";
    const std::string out_edge = output_rise ? " rise=1" : " fall=1";

    body << "* point " << id << "\n" << static_inputs(sweep, state.inputs)
         << "alter @vin_" << lower(arc.related_pin) << "[pwl] = " << pwl_vector(edge, start_time) << "\n"
         << "alter cload_" << lower(arc.pin) << " = " << number(key.load) << "\n"
         << "let stop_time = " << number(start_time + edge.full + tail_time) << " + "
         << settle_margin << " * $" << probe << "\n"
         << "let w" << id << " = stop_time - " << number(start_time) << "\n"
         << "print w" << id << "\n"
         << "tran $" << probe << "_step $&stop_time 0 $" << probe << "_step\n"
         << "meas tran d" << id << " trig " << in << " val=" << number(in_level) << in_edge
         << " targ " << out << " val=" << number(out_level) << out_edge << "\n";
    if (output_rise)
      body << "meas tran s" << id << " trig " << out << " val=" << number(lower_level) << out_edge
           << " targ " << out << " val=" << number(upper_level) << out_edge << "\n";
    else
      body << "meas tran s" << id << " trig " << out << " val=" << number(upper_level) << out_edge
           << " targ " << out << " val=" << number(lower_level) << out_edge << "\n";
    body << "meas tran c" << id << " integ i(vin_" << lower(arc.related_pin)
         << ") from=" << number(start_time) << "\n";
    expected.insert(expected.end(), {"w" + id, "d" + id, "s" + id, "c" + id});
    for (size_t p = 0; p < sweep.power_ports.size(); ++p) {
      const std::string name = "q" + id + "n" + std::to_string(p);
      body << "meas tran " << name << " integ i(vsupply_" << lower(sweep.power_ports[p])
           << ") from=" << number(start_time) << "\n";
      expected.push_back(name);
    }
  }

  // leakage in every input state
  const auto& inputs = sweep.cell_arcs.inputs;
  const size_t count = size_t(1) << inputs.size();
  if (jobs.leakage) {
    for (size_t v = 0; v < count; ++v) {
      arcs::Vector vector;
      for (size_t i = 0; i < inputs.size(); ++i) vector[inputs[i]] = (v >> i) & 1;
      body << "* leakage " << v << "\n" << static_inputs(sweep, vector) << "op\n";
      for (size_t p = 0; p < sweep.power_ports.size(); ++p) {
        const std::string name = "l" + std::to_string(v) + "n" + std::to_string(p);
        body << "let " << name << " = -i(vsupply_" << lower(sweep.power_ports[p]) << ")\n"
             << "print " << name << "\n";
        expected.push_back(name);
      }
    }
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
  const auto output = context.runner.run(deck, expected);

  DeckResults results;
  for (size_t k = 0; k < jobs.points.size(); ++k) {
    const std::string id = std::to_string(k);
    PointResult point;
    point.delay = output.measures.at("d" + id);
    point.transition = output.measures.at("s" + id) / header.thresholds.slew_derate;
    point.input_charge = output.measures.at("c" + id);
    point.window = output.measures.at("w" + id);
    for (size_t p = 0; p < sweep.power_ports.size(); ++p)
      point.energy -= sweep.vdd * output.measures.at("q" + id + "n" + std::to_string(p));
    if (!(point.transition > 0))
      throw Error(sweep.cell.name + ": transition not positive at point " + id);
    results.points[jobs.points[k]] = point;
  }
  if (jobs.leakage) {
    for (size_t v = 0; v < count; ++v) {
      arcs::Vector vector;
      for (size_t i = 0; i < inputs.size(); ++i) vector[inputs[i]] = (v >> i) & 1;
      double power = 0;
      for (size_t p = 0; p < sweep.power_ports.size(); ++p)
        power += sweep.vdd * output.measures.at("l" + std::to_string(v) + "n" + std::to_string(p));
      results.leakage[vector] = power;
    }
  }
  return results;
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
    for (size_t s = 0; s < cell_arcs.arcs[a].states.size(); ++s)
      for (bool rise : {true, false})
        for (const auto& [slew, load] : pairs) points.push_back({a, s, rise, slew, load});
  }
  return points;
}

// True when any quantity of any state and edge misses at the midpoint
// between (first) and (second).
bool midpoint_misses(const Results& results, size_t arc, size_t states, const PointKey& first,
                     const PointKey& second, const PointKey& middle, const RefineLimits& limits) {
  for (size_t s = 0; s < states; ++s) {
    for (bool rise : {true, false}) {
      auto at = [&](PointKey key) {
        key.arc = arc;
        key.state = s;
        key.input_rise = rise;
        return results.at(key);
      };
      const auto a = at(first), b = at(second), m = at(middle);
      if (interval_misses(0.5 * (a.delay + b.delay), m.delay, limits)) return true;
      if (interval_misses(0.5 * (a.transition + b.transition), m.transition, limits)) return true;
    }
  }
  return false;
}

// True when any quantity of any state and edge misses at the centre of a
// grid cell, where bilinear interpolation is the mean of the four corners.
bool centre_misses(const Results& results, size_t arc, size_t states, double slew_low,
                   double slew_high, double load_low, double load_high,
                   const RefineLimits& limits) {
  for (size_t s = 0; s < states; ++s) {
    for (bool rise : {true, false}) {
      auto at = [&](double slew, double load) {
        return results.at(PointKey{arc, s, rise, slew, load});
      };
      const auto a = at(slew_low, load_low), b = at(slew_low, load_high);
      const auto c = at(slew_high, load_low), d = at(slew_high, load_high);
      const auto m = at(0.5 * (slew_low + slew_high), 0.5 * (load_low + load_high));
      if (interval_misses(0.25 * (a.delay + b.delay + c.delay + d.delay), m.delay, limits))
        return true;
      if (interval_misses(0.25 * (a.transition + b.transition + c.transition + d.transition),
                          m.transition, limits))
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

TableSet worst_set(const std::vector<const TableSet*>& sets) {
  TableSet worst;
  for (auto member : {&TableSet::cell_rise, &TableSet::cell_fall, &TableSet::rise_transition,
                      &TableSet::fall_transition, &TableSet::rise_power, &TableSet::fall_power}) {
    std::vector<liberty::Table> tables;
    for (const auto* set : sets) tables.push_back(set->*member);
    worst.*member = worst_of(tables);
  }
  return worst;
}

}  // namespace

// ----------------------------------------------------------------------------
// cell
// ----------------------------------------------------------------------------
CellResult characterise(const CharContext& context, const liberty::KitCell& kit_cell,
                        const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
                        const std::filesystem::path& netlist, double area) {
  const auto& units = context.header.units;
  Sweep sweep{context, cell_arcs, cell, std::filesystem::absolute(netlist),
              context.header.nom_voltage * units.voltage, {}};
  for (const auto& port : cell.ports)
    if (contains(context.kit.power_supplies, port)) sweep.power_ports.push_back(port);
  if (sweep.power_ports.empty()) throw Error(cell.name + ": no power supply port");

  // kit grids, or the fresh corner's refined ones, which an aged corner
  // tests once more at every cell centre
  std::vector<ArcGrid> grids;
  const int rounds = context.fixed_grids.empty() ? context.limits.rounds : 1;
  for (const auto& arc : cell_arcs.arcs) {
    const auto* kit_grid = kit_cell.grid(arc.related_pin, arc.pin);
    if (!kit_grid)
      throw Error(cell.name + ": the kit has no timing table for " + arc.related_pin + " to " +
                  arc.pin);
    if (!context.fixed_grids.empty()) {
      const auto found = context.fixed_grids.find({arc.related_pin, arc.pin});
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

  // refinement rounds
  Results results;
  std::map<arcs::Vector, double> leakage;
  for (int round = 0; round <= rounds; ++round) {
    const bool last = round == rounds;
    DeckJobs jobs;
    jobs.leakage = round == 0;
    for (const auto& key : needed_points(cell_arcs, grids, !last))
      if (!results.count(key)) jobs.points.push_back(key);
    if (!jobs.points.empty() || jobs.leakage) {
      auto deck = run_sweep(sweep, jobs);
      results.insert(deck.points.begin(), deck.points.end());
      if (jobs.leakage) leakage = deck.leakage;
    }
    if (last) break;

    bool changed = false;
    for (size_t a = 0; a < grids.size(); ++a) {
      auto& grid = grids[a];
      const size_t states = cell_arcs.arcs[a].states.size();
      const auto slews = grid.slews.values;
      const auto loads = grid.loads.values;

      std::vector<bool> slew_missed(slews.size() - 1, false);
      std::vector<bool> load_missed(loads.size() - 1, false);
      for (size_t i = 0; i + 1 < slews.size(); ++i)
        for (size_t j = 0; j + 1 < loads.size(); ++j) {
          const std::pair<double, double> centre{0.5 * (slews[i] + slews[i + 1]),
                                                 0.5 * (loads[j] + loads[j + 1])};
          if (grid.checked_cells.count(centre)) continue;
          if (centre_misses(results, a, states, slews[i], slews[i + 1], loads[j], loads[j + 1],
                            context.limits)) {
            slew_missed[i] = true;
            load_missed[j] = true;
          }
          grid.checked_cells.insert(centre);
        }
      for (size_t i = 0; i + 1 < slews.size() && grid.check_lines; ++i) {
        if (grid.checked_slews.count({slews[i], slews[i + 1]})) continue;
        const double middle = 0.5 * (slews[i] + slews[i + 1]);
        for (double load : loads)
          slew_missed[i] = slew_missed[i] ||
                           midpoint_misses(results, a, states, {a, 0, true, slews[i], load},
                                           {a, 0, true, slews[i + 1], load},
                                           {a, 0, true, middle, load}, context.limits);
        grid.checked_slews.insert({slews[i], slews[i + 1]});
      }
      for (size_t j = 0; j + 1 < loads.size() && grid.check_lines; ++j) {
        if (grid.checked_loads.count({loads[j], loads[j + 1]})) continue;
        const double middle = 0.5 * (loads[j] + loads[j + 1]);
        for (double slew : slews)
          load_missed[j] = load_missed[j] ||
                           midpoint_misses(results, a, states, {a, 0, true, slew, loads[j]},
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

  // tables per state
  for (size_t a = 0; a < cell_arcs.arcs.size(); ++a) {
    const auto& arc = cell_arcs.arcs[a];
    const auto& grid = grids[a];
    std::vector<TableSet> per_state;
    for (size_t s = 0; s < arc.states.size(); ++s) {
      TableSet set;
      for (auto member : {&TableSet::cell_rise, &TableSet::cell_fall, &TableSet::rise_transition,
                          &TableSet::fall_transition, &TableSet::rise_power,
                          &TableSet::fall_power})
        set.*member = make_table(grid);
      for (bool input_rise : {true, false}) {
        const bool output_rise = input_rise == arc.states[s].positive;
        arcs::Vector final_state = arc.states[s].inputs;
        final_state[arc.related_pin] = input_rise;
        const double final_leakage = leakage.at(final_state);
        for (size_t i = 0; i < grid.slews.values.size(); ++i)
          for (size_t j = 0; j < grid.loads.values.size(); ++j) {
            const double load = grid.loads.values[j];
            const auto& point = results.at({a, s, input_rise, grid.slews.values[i], load});
            double energy = point.energy - final_leakage * point.window;
            if (output_rise) energy -= load * sweep.vdd * sweep.vdd;
            (output_rise ? set.cell_rise : set.cell_fall).values[i][j] = point.delay;
            (output_rise ? set.rise_transition : set.fall_transition).values[i][j] =
                point.transition;
            (output_rise ? set.rise_power : set.fall_power).values[i][j] = energy;
          }
      }
      per_state.push_back(set);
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

  // pin capacitance at the kit's middle slew and load
  for (const auto& input : cell_arcs.inputs) {
    size_t a = 0;
    while (a < cell_arcs.arcs.size() && cell_arcs.arcs[a].related_pin != input) ++a;
    if (a == cell_arcs.arcs.size())
      throw Error(cell.name + ": pin " + input + " has no arc to measure its capacitance");
    const auto* kit_grid = kit_cell.grid(input, cell_arcs.arcs[a].pin);
    const double slew = kit_grid->index_1[kit_grid->index_1.size() / 2] * units.time;
    const double load = kit_grid->index_2[kit_grid->index_2.size() / 2] * units.capacitance;
    const auto& rise = results.at({a, 0, true, slew, load});
    const auto& fall = results.at({a, 0, false, slew, load});
    result.rise_capacitance[input] = -rise.input_charge / sweep.vdd;
    result.fall_capacitance[input] = fall.input_charge / sweep.vdd;
  }
  return result;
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
      const auto* related = timing->value("related_pin");
      const auto* table = timing->groups_of("cell_rise").empty()
                              ? nullptr
                              : timing->groups_of("cell_rise").front();
      if (!related || !table || !table->value("index_1") || !table->value("index_2"))
        throw Error(cell_fragment.string() + ": timing group of pin " + pin->name() +
                    " without related_pin or indexed cell_rise");
      std::vector<double> slews, loads;
      for (double value : liberty::parse_number_list(*table->value("index_1")))
        slews.push_back(value * units.time);
      for (double value : liberty::parse_number_list(*table->value("index_2")))
        loads.push_back(value * units.capacitance);
      grids[{*related, pin->name()}] = {slews, loads};
    }
  }
  if (grids.empty()) throw Error(cell_fragment.string() + ": no timing group");
  return grids;
}

// ----------------------------------------------------------------------------
// middle point
// ----------------------------------------------------------------------------
std::vector<MiddleDelay> middle_delays(const CharContext& context,
                                       const liberty::KitCell& kit_cell,
                                       const arcs::CellArcs& cell_arcs,
                                       const spice::Subcircuit& cell,
                                       const std::filesystem::path& netlist) {
  const auto& units = context.header.units;
  Sweep sweep{context, cell_arcs, cell, std::filesystem::absolute(netlist),
              context.header.nom_voltage * units.voltage, {}};
  for (const auto& port : cell.ports)
    if (contains(context.kit.power_supplies, port)) sweep.power_ports.push_back(port);

  DeckJobs jobs;
  for (size_t a = 0; a < cell_arcs.arcs.size(); ++a) {
    const auto& arc = cell_arcs.arcs[a];
    const auto* grid = kit_cell.grid(arc.related_pin, arc.pin);
    if (!grid)
      throw Error(cell.name + ": the kit has no timing table for " + arc.related_pin + " to " +
                  arc.pin);
    const double slew = grid->index_1[grid->index_1.size() / 2] * units.time;
    const double load = grid->index_2[grid->index_2.size() / 2] * units.capacitance;
    for (size_t s = 0; s < arc.states.size(); ++s)
      for (bool rise : {true, false}) jobs.points.push_back({a, s, rise, slew, load});
  }
  const auto results = run_sweep(sweep, jobs);

  std::vector<MiddleDelay> delays;
  for (const auto& key : jobs.points) {
    const auto& arc = cell_arcs.arcs[key.arc];
    std::string name = arc.related_pin + "-" + arc.pin;
    if (arc.states.size() > 1) name += ":" + arcs::when_string(arc.states[key.state].inputs);
    delays.push_back({name, key.input_rise == arc.states[key.state].positive,
                      results.points.at(key).delay});
  }
  return delays;
}

}  // namespace ogive::characterise
