// ----------------------------------------------------------------------------
// ccs_points.cpp  step convergence and receiver capacitance off the grid
// ----------------------------------------------------------------------------
#include "characterise/characterise.hpp"

#include <algorithm>
#include <cstdio>

#include "common/error.hpp"
#include "liberty/parser.hpp"

namespace ogive::characterise {

namespace {

const liberty::Group* timing_group(const liberty::Group& cell, const arcs::Arc& arc) {
  const auto* pin = cell.group("pin", arc.pin);
  if (!pin) return nullptr;
  for (const auto* timing : pin->groups_of("timing")) {
    const auto* related = timing->value("related_pin");
    if (related && *related == arc.related_pin && !timing->value("when")) return timing;
  }
  return nullptr;
}

std::string label(const std::string& cell, const arcs::Arc& arc, bool input_rise, double slew,
                  double load) {
  char text[64];
  std::snprintf(text, sizeof text, "%.4g ps %.4g fF", slew * 1e12, load * 1e15);
  return cell + "/" + arc.related_pin + "-" + arc.pin + "/input " +
         (input_rise ? "rise" : "fall") + "/" + text;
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
  std::vector<const liberty::Group*> timings;
  for (size_t a = 0; a < cell_arcs.arcs.size(); ++a) {
    const auto& arc = cell_arcs.arcs[a];
    const auto* timing = timing_group(written_cell, arc);
    if (!timing) throw Error(cell.name + ": no written timing group for " + arc.related_pin +
                             " to " + arc.pin);
    const auto grid = read_written_table(*timing->groups_of("cell_rise").at(0), units, 1.0,
                                 cell.name + " cell_rise");
    const auto& slews = grid.index_1;
    const auto& loads = grid.index_2;
    if (slews.size() < 2 || loads.size() < 2)
      throw Error(cell.name + ": grid of " + arc.related_pin + " to " + arc.pin + " too small");
    const std::pair<double, double> range{slews.front(), slews.back()};
    const double off_slew = 0.5 * (slews[slews.size() - 2] + slews.back());
    const double off_load = 0.5 * (loads[loads.size() - 2] + loads.back());
    for (bool rise : {true, false}) {
      requests.push_back({a, 0, rise, slews.back(), loads.back(), range});
      requests.push_back({a, 0, rise, slews.front(), loads.front(), range});
      requests.push_back({a, 0, rise, slews.front(), loads.back(), range});
      off_grid.push_back(requests.size());
      requests.push_back({a, 0, rise, off_slew, off_load, range});
    }
    timings.push_back(timing);
  }

  CharContext quarter_context = context;
  quarter_context.step_fraction = 0.25;
  const auto normal = run_points(context, cell_arcs, cell, netlist, requests);
  const auto quarter = run_points(quarter_context, cell_arcs, cell, netlist, requests);

  CcsPointCheck check;
  for (size_t k = 0; k < requests.size(); ++k) {
    const auto& request = requests[k];
    const auto& arc = cell_arcs.arcs[request.arc];
    const std::string item = label(cell.name, arc, request.input_rise, request.slew, request.load);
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

    // receiver pieces of the written tables at the off-grid point
    if (std::find(off_grid.begin(), off_grid.end(), k) == off_grid.end()) continue;
    const auto* timing = timings[request.arc];
    const std::string edge = request.input_rise ? "rise" : "fall";
    for (const auto& [piece, direct] :
         {std::make_pair(1, normal[k].receiver1), std::make_pair(2, normal[k].receiver2)}) {
      const std::string kind = "receiver_capacitance" + std::to_string(piece) + "_" + edge;
      const auto groups = timing->groups_of(kind);
      if (groups.empty()) throw Error(item + ": no " + kind);
      const auto table = read_written_table(*groups.front(), units, units.capacitance, item + " " + kind);
      check.receiver.push_back({item + "/" + kind, table.at(request.slew, request.load), direct,
                                ccs::capacitance_bound(direct)});
    }
  }
  return check;
}

}  // namespace ogive::characterise
