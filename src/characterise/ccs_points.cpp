// ----------------------------------------------------------------------------
// ccs_points.cpp  step convergence and receiver capacitance off the grid
// ----------------------------------------------------------------------------
#include "characterise/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

#include "common/error.hpp"
#include "liberty/parser.hpp"

namespace ogive::characterise {

namespace {

const liberty::Group* timing_group(const liberty::Group& cell, const arcs::Arc& arc) {
  const auto* pin = cell.group("pin", arc.pin);
  if (!pin) return nullptr;
  for (const auto* timing : pin->groups_of("timing")) {
    const auto* related = timing->value("related_pin");
    const auto* type = timing->value("timing_type");
    if (related && *related == arc.related_pin && !timing->value("when") &&
        (type ? *type : "combinational") == arc.timing_type)
      return timing;
  }
  return nullptr;
}

std::string label(const std::string& cell, const arcs::Arc& arc, size_t state, bool input_rise,
                  double slew, double load) {
  char text[64];
  std::snprintf(text, sizeof text, "%.4g ps %.4g fF", slew * 1e12, load * 1e15);
  std::string name = arc.related_pin + "-" + arc.pin;
  if (arc.three_state())
    name += "~" + arc.timing_type.substr(std::string("three_state_").size()) + ":" +
            arcs::when_string(arc.states[state].inputs);
  else if (arc.sequential())
    name += "~" + arc.timing_type + ":" + arcs::when_string(arc.states[state].inputs);
  return cell + "/" + name + "/input " + (input_rise ? "rise" : "fall") + "/" + text;
}

}  // namespace

liberty::Table read_written_table(const liberty::Group& group, const liberty::Units& units,
                                  double scale, const std::string& where) {
  const auto* index_1 = group.value("index_1");
  const auto* index_2 = group.value("index_2");
  const auto* values = group.attribute("values");
  if (!index_1 || !index_2 || !values) throw Error(where + ": table without indices or values");
  liberty::Table table;
  for (double value : liberty::parse_number_list(*index_1))
    table.index_1.push_back(value * units.time);
  for (double value : liberty::parse_number_list(*index_2))
    table.index_2.push_back(value * units.capacitance);
  for (const auto& row : values->values) {
    std::vector<double> line;
    for (double value : liberty::parse_number_list(row.text)) line.push_back(value * scale);
    if (line.size() != table.index_2.size()) throw Error(where + ": a row of the wrong length");
    table.values.push_back(line);
  }
  if (table.values.size() != table.index_1.size()) throw Error(where + ": wrong number of rows");
  return table;
}

CcsPointCheck check_ccs_points(const CharContext& context, const arcs::CellArcs& cell_arcs,
                               const spice::Subcircuit& cell,
                               const std::filesystem::path& netlist,
                               const liberty::Group& written_cell) {
  const auto& units = context.header.units;

  // slowest and fastest grid points, the fastest slew at the largest load
  // (the largest step against the shortest threshold window) and the centre
  // of the last grid cell, off the grid in both axes, for every arc and edge
  std::vector<PointRequest> requests;
  std::vector<size_t> off_grid;   // request index of each last-cell centre
  std::vector<const liberty::Group*> timings(cell_arcs.arcs.size(), nullptr);
  std::vector<DisableRequest> disables;
  std::vector<std::pair<double, double>> disable_at;   // written slew and load
  for (size_t a = 0; a < cell_arcs.arcs.size(); ++a) {
    const auto& arc = cell_arcs.arcs[a];
    const auto* timing = timing_group(written_cell, arc);
    if (!timing) throw Error(cell.name + ": no written timing group for " + arc.related_pin +
                             " to " + arc.pin);
    // a clear or preset arc has one output edge
    auto delays = timing->groups_of("cell_rise");
    if (delays.empty()) delays = timing->groups_of("cell_fall");
    if (delays.empty()) throw Error(cell.name + ": no delay table for " + arc.related_pin +
                                    " to " + arc.pin);
    const auto grid = read_written_table(*delays.front(), units, 1.0, cell.name + " delay");
    const auto& slews = grid.index_1;
    const auto& loads = grid.index_2;
    if (slews.size() < 2 || loads.size() < 2)
      throw Error(cell.name + ": grid of " + arc.related_pin + " to " + arc.pin + " too small");
    const std::pair<double, double> range{slews.front(), slews.back()};
    const double off_slew = 0.5 * (slews[slews.size() - 2] + slews.back());
    const double off_load = 0.5 * (loads[loads.size() - 2] + loads.back());
    timings[a] = timing;

    // A disable arc is run on its own bench off the grid in the last and the
    // middle slew interval. Its tables are flat in load, so the written
    // point also lies off the grid in load.
    if (arc.disable()) {
      const size_t middle = (slews.size() - 2) / 2;
      for (size_t s = 0; s < arc.states.size(); ++s)
        for (const double slew : {off_slew, 0.5 * (slews[middle] + slews[middle + 1])}) {
          disables.push_back({a, s, slew, loads.front()});
          disable_at.emplace_back(slew, off_load);
        }
      continue;
    }

    // every edge of a combinational arc in its first state, every state of
    // a three-state arc in its one edge
    std::vector<std::pair<size_t, bool>> cases;
    if (arc.three_state() || arc.sequential())
      for (size_t s = 0; s < arc.states.size(); ++s)
        cases.emplace_back(s, arcs::input_edges(arc, arc.states[s]).front());
    else
      cases = {{0, true}, {0, false}};
    for (const auto& [state, rise] : cases) {
      requests.push_back({a, state, rise, slews.back(), loads.back(), range});
      requests.push_back({a, state, rise, slews.front(), loads.front(), range});
      requests.push_back({a, state, rise, slews.front(), loads.back(), range});
      off_grid.push_back(requests.size());
      requests.push_back({a, state, rise, off_slew, off_load, range});
    }
  }

  CharContext quarter_context = context;
  quarter_context.step_fraction = 0.25;
  const auto runs = run_points_at_steps(context, cell_arcs, cell, netlist, requests, {1.0, 0.25});
  const auto& normal = runs[0];
  const auto& quarter = runs[1];

  CcsPointCheck check;
  for (size_t k = 0; k < requests.size(); ++k) {
    const auto& request = requests[k];
    const auto& arc = cell_arcs.arcs[request.arc];
    const std::string item =
        label(cell.name, arc, request.state, request.input_rise, request.slew, request.load);
    check.charge.push_back({item, normal[k].charge, quarter[k].charge,
                            ccs::charge_bound(quarter[k].charge)});
    check.half_time.push_back({item, normal[k].half_time, quarter[k].half_time,
                               ccs::half_time_bound(normal[k].current.raw_step)});
    check.step_receiver.push_back({item + "/receiver_capacitance1", normal[k].receiver1,
                                   quarter[k].receiver1,
                                   ccs::capacitance_bound(quarter[k].receiver1)});
    check.step_receiver.push_back({item + "/receiver_capacitance2", normal[k].receiver2,
                                   quarter[k].receiver2,
                                   ccs::capacitance_bound(quarter[k].receiver2)});
  }

  // receiver pieces of the written tables at the off-grid point, against the
  // greatest over the states that share the arc and input edge, because a
  // three-state arc writes one table for all of them
  std::map<std::pair<size_t, bool>, std::vector<size_t>> off_grid_groups;
  for (size_t k : off_grid) off_grid_groups[{requests[k].arc, requests[k].input_rise}].push_back(k);
  for (const auto& [key, members] : off_grid_groups) {
    const auto& [arc_index, input_rise] = key;
    const auto* timing = timings[arc_index];
    const std::string edge = input_rise ? "rise" : "fall";
    for (int piece : {1, 2}) {
      auto value = [&](size_t k) { return piece == 1 ? normal[k].receiver1 : normal[k].receiver2; };
      std::vector<double> values;
      for (size_t k : members) values.push_back(value(k));
      const size_t worst = members[greatest_index(values)];
      const auto& request = requests[worst];
      const std::string item = label(cell.name, cell_arcs.arcs[arc_index], request.state,
                                     input_rise, request.slew, request.load);
      const std::string kind = "receiver_capacitance" + std::to_string(piece) + "_" + edge;
      const auto groups = timing->groups_of(kind);
      if (groups.empty()) throw Error(item + ": no " + kind);
      const auto table = read_written_table(*groups.front(), units, units.capacitance, item + " " + kind);
      check.receiver.push_back({item + "/" + kind, table.at(request.slew, request.load),
                                value(worst), ccs::capacitance_bound(value(worst))});
    }
  }

  // disable delays: the written table against a direct run, and the run
  // against one at a quarter of its step
  if (!disables.empty()) {
    const auto normal_disables = disable_points(context, cell_arcs, cell, netlist, disables);
    const auto quarter_disables =
        disable_points(quarter_context, cell_arcs, cell, netlist, disables);
    for (size_t k = 0; k < disables.size(); ++k) {
      const auto& request = disables[k];
      const auto& arc = cell_arcs.arcs[request.arc];
      const auto& state = arc.states[request.state];
      const bool output_rise = arcs::output_rises(arc, state, state.positive);
      const std::string kind = output_rise ? "cell_rise" : "cell_fall";
      const auto [slew, load] = disable_at[k];
      const std::string item =
          label(cell.name, arc, request.state, state.positive, slew, load) + "/" + kind;
      const auto groups = timings[request.arc]->groups_of(kind);
      if (groups.empty()) throw Error(item + ": not written");
      const auto table = read_written_table(*groups.front(), units, units.time, item);
      const double direct = normal_disables[k].delay;
      check.disable.push_back({item, table.at(slew, load), direct, disable_bound(direct)});
      check.step_disable.push_back({item, direct, quarter_disables[k].delay,
                                    step_disable_bound(quarter_disables[k].delay)});
    }
  }
  return check;
}

double disable_bound(double direct) { return std::max(0.05 * std::fabs(direct), 2e-12); }
double step_disable_bound(double direct) { return std::max(0.025 * std::fabs(direct), 1e-12); }

}  // namespace ogive::characterise
