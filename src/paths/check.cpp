// ----------------------------------------------------------------------------
// check.cpp  path gate over every corner and delay calculator
// ----------------------------------------------------------------------------
#include "paths/check.hpp"

#include <algorithm>
#include <cstdlib>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "ccs/waveform.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/netlist.hpp"

namespace ogive::paths {

namespace {

std::string read_text(const std::filesystem::path& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read " + path.string());
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// Pins are inst/pin in OpenSTA and inst:pin in the SPEF and the probe list.
std::string spef_name(const std::string& pin) {
  std::string name = pin;
  std::replace(name.begin(), name.end(), '/', ':');
  return name;
}

std::string sta_name(const std::string& node) {
  std::string name = node;
  std::replace(name.begin(), name.end(), ':', '/');
  return name;
}

std::string instance_of(const std::string& pin) {
  const auto slash = pin.find('/');
  return slash == std::string::npos ? "" : pin.substr(0, slash);
}

std::string ps(double seconds, int precision = 1) {
  std::ostringstream out;
  out << std::fixed << std::setprecision(precision) << seconds * 1e12;
  return out.str();
}

std::string percent(double fraction) {
  std::ostringstream out;
  out << std::fixed << std::setprecision(2) << std::showpos << fraction * 100;
  return out.str();
}

}  // namespace

// ----------------------------------------------------------------------------
// ngspice side
// ----------------------------------------------------------------------------
std::vector<SpiceLaunch> spice_launches(const std::string& wrdata, const PathSetup& setup,
                                        const std::vector<std::string>& probes,
                                        const Thresholds& thresholds) {
  std::map<std::string, ccs::Waveform> waves;
  for (const auto& probe : probes)
    waves[probe] = ccs::read_wrdata(wrdata, "v(" + lower(spice_node(probe)) + ")", "path.txt");
  const auto wave = [&](const std::string& pin) -> const ccs::Waveform& {
    const auto found = waves.find(spef_name(pin));
    if (found == waves.end()) throw Error("path: pin " + pin + " was not written by ngspice");
    return found->second;
  };

  std::vector<SpiceLaunch> launches;
  for (double timed : setup.timed) {
    SpiceLaunch launch;
    const auto& port = wave(setup.launch);
    launch.launch = crossing_after(port.time, port.value, timed - 1e-15, thresholds);
    const auto& endpoint = wave(setup.endpoint);
    launch.endpoint = crossing_after(endpoint.time, endpoint.value, launch.launch.time, thresholds);
    for (const auto& probe : probes) {
      const auto& pin_wave = waves.at(probe);
      try {
        launch.pins[sta_name(probe)] = crossing_after(pin_wave.time, pin_wave.value, launch.launch.time - 1e-12, thresholds);
      } catch (const Error&) {
        // pins off the timed path (the launching flip-flop's D) may be still
      }
    }
    launches.push_back(launch);
  }
  return launches;
}

// ----------------------------------------------------------------------------
// comparison
// ----------------------------------------------------------------------------
CornerComparison compare_corner(const std::string& corner, const std::string& calculator,
                                const StaPath& sta, const std::vector<SpiceLaunch>& launches,
                                const std::string& endpoint_cell,
                                const std::vector<std::string>& left_out) {
  CornerComparison comparison;
  comparison.result.corner = corner;
  comparison.result.calculator = calculator;
  comparison.result.endpoint_rise = sta.endpoint_rise;
  const std::string edge = sta.endpoint_rise ? "rise" : "fall";
  if (sta.unconstrained) {
    const std::string table = endpoint_cell + ":setup_rising:" + edge;
    if (endpoint_cell.empty() || !contains(left_out, table))
      throw Error("path: OpenSTA reports the " + edge + " path to the endpoint as unconstrained");
    comparison.note = "unconstrained, because " + table + " is left out of the library";
  }

  const SpiceLaunch* match = nullptr;
  for (const auto& launch : launches)
    if (launch.endpoint.rise == sta.endpoint_rise) {
      if (match) throw Error("path: two timed launches end in the same endpoint edge");
      match = &launch;
    }
  if (!match) throw Error("path: no timed launch gives a " + edge + " edge at the endpoint");
  comparison.result.spice = match->endpoint.time - match->launch.time;
  comparison.result.sta = sta.arrival;

  for (const auto& point : sta.points) {
    const auto found = match->pins.find(point.pin);
    if (found == match->pins.end()) throw Error("path: ngspice has no edge at " + point.pin);
    if (found->second.rise != point.rise)
      throw Error("path: " + point.pin + " moves the other way in ngspice");
    StageRow row;
    row.pin = point.pin;
    row.rise = point.rise;
    row.spice_arrival = found->second.time - match->launch.time;
    row.sta_arrival = point.arrival;
    row.spice_slew = found->second.slew;
    row.sta_slew = point.slew;
    comparison.stages.push_back(row);
  }
  return comparison;
}

std::vector<ShiftRow> ageing_shifts(const std::vector<PathResult>& results) {
  std::vector<ShiftRow> rows;
  for (const auto& aged : results) {
    if (aged.corner == "fresh") continue;
    const auto fresh = std::find_if(results.begin(), results.end(), [&](const PathResult& result) {
      return result.corner == "fresh" && result.calculator == aged.calculator &&
             result.endpoint_rise == aged.endpoint_rise;
    });
    if (fresh == results.end()) throw Error("path: no fresh arrival for the ageing shift");
    ShiftRow row;
    row.corner = aged.corner;
    row.calculator = aged.calculator;
    row.endpoint_rise = aged.endpoint_rise;
    row.spice = aged.spice - fresh->spice;
    row.sta = aged.sta - fresh->sta;
    rows.push_back(row);
  }
  return rows;
}

std::string path_report(const std::string& kit, const std::string& endpoint,
                        const std::vector<CornerComparison>& comparisons,
                        const std::vector<ShiftRow>& shifts, double bound) {
  std::ostringstream out;
  out << "# Timed path of " << kit << "\n\n"
      << "Written by ogive path-check. Arrival at " << endpoint
      << " from the 50 % crossing of the launching port, OpenSTA against ngspice on the same "
         "corner netlists and RC; the bound is "
      << bound * 100 << " %.\n\n";
  out << "| Corner | Calculator | Endpoint edge | ngspice (ps) | OpenSTA (ps) | Error (%) | Note |\n"
      << "|---|---|---|---|---|---|---|\n";
  for (const auto& comparison : comparisons) {
    const auto& result = comparison.result;
    out << "| " << result.corner << " | " << result.calculator << " | "
        << (result.endpoint_rise ? "rise" : "fall") << " | " << ps(result.spice) << " | "
        << ps(result.sta) << " | " << percent(result.error()) << " | " << comparison.note << " |\n";
  }
  out << "\nAgeing shift, the arrival of an aged corner less the fresh one.\n\n"
      << "| Corner | Calculator | Endpoint edge | ngspice (ps) | OpenSTA (ps) | OpenSTA less ngspice (ps) |\n"
      << "|---|---|---|---|---|---|\n";
  for (const auto& shift : shifts)
    out << "| " << shift.corner << " | " << shift.calculator << " | "
        << (shift.endpoint_rise ? "rise" : "fall") << " | " << ps(shift.spice, 2) << " | "
        << ps(shift.sta, 2) << " | " << ps(shift.sta - shift.spice, 2) << " |\n";
  out << "\nStages, arrival from the launching port and slew at each pin.\n\n"
      << "| Corner | Calculator | Endpoint edge | Pin | Edge | ngspice arrival (ps) | OpenSTA arrival (ps) | "
         "ngspice slew (ps) | OpenSTA slew (ps) |\n"
      << "|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& comparison : comparisons)
    for (const auto& stage : comparison.stages)
      out << "| " << comparison.result.corner << " | " << comparison.result.calculator << " | "
          << (comparison.result.endpoint_rise ? "rise" : "fall") << " | " << stage.pin << " | "
          << (stage.rise ? "rise" : "fall") << " | " << ps(stage.spice_arrival) << " | "
          << ps(stage.sta_arrival) << " | " << ps(stage.spice_slew) << " | " << ps(stage.sta_slew)
          << " |\n";
  return out.str();
}

// ----------------------------------------------------------------------------
// whole check
// ----------------------------------------------------------------------------
int path_check(const PathCheckInputs& inputs, std::ostream& log) {
  const auto setup = read_setup(inputs.setup_file);
  const auto design = parse_verilog(read_text(setup.verilog));
  const auto nets = parse_spef(read_text(setup.spef));
  const auto& header = inputs.header;
  Thresholds thresholds;
  thresholds.delay = header.thresholds.input_rise / 100;
  thresholds.lower = header.thresholds.slew_lower_rise / 100;
  thresholds.upper = header.thresholds.slew_upper_rise / 100;
  thresholds.derate = header.thresholds.slew_derate;
  thresholds.vdd = header.nom_voltage;
  if (header.thresholds.input_fall != header.thresholds.input_rise ||
      header.thresholds.slew_lower_fall != header.thresholds.slew_lower_rise ||
      header.thresholds.slew_upper_fall != header.thresholds.slew_upper_rise)
    throw Error("path: the kit's rise and fall thresholds differ, which the path check does not handle");

  // endpoint cell, for a left-out constraint table
  std::string endpoint_cell;
  for (const auto& instance : design.instances)
    if (instance.name == instance_of(setup.endpoint)) endpoint_cell = instance.cell;

  std::vector<CornerComparison> comparisons;
  for (const auto& corner : inputs.corners) {
    std::map<std::string, Cell> cells;
    for (const auto& instance : design.instances) {
      if (cells.count(instance.cell)) continue;
      Cell cell;
      cell.netlist = inputs.build / inputs.kit.name / corner / "netlist" / (instance.cell + ".sp");
      cell.ports = spice::read_subcircuit(cell.netlist, instance.cell).ports;
      cells[instance.cell] = cell;
    }
    const auto deck = path_deck(inputs.deck_template, inputs.kit, setup, design, nets, cells,
                                thresholds, header.nom_temperature);
    spice::Deck run;
    run.text = deck.text;
    run.includes = deck.includes;
    auto runner = inputs.runner_for(corner);
    const auto output = runner->run(run, {}, {"path.txt"});
    const auto launches = spice_launches(output.files.at("path.txt"), setup, deck.probes, thresholds);

    for (const auto& calculator : inputs.calculators) {
      const auto prefix = inputs.reports / ("sta_" + corner + "_" + calculator);
      for (const std::string edge : {"rise", "fall"})
        std::filesystem::remove(prefix.string() + "_" + edge + ".txt");
      const std::map<std::string, std::string> environment{
          {"OGIVE_LIB", (inputs.build / inputs.kit.name / corner /
                         (header.library_name + "__" + corner + ".lib")).string()},
          {"OGIVE_VERILOG", setup.verilog.string()},
          {"OGIVE_TOP", design.top},
          {"OGIVE_SPEF", setup.spef.string()},
          {"OGIVE_LAUNCH", setup.launch},
          {"OGIVE_CLOCKED", setup.clocked ? "1" : "0"},
          {"OGIVE_ENDPOINT", setup.endpoint},
          {"OGIVE_TRANSITION", std::to_string(setup.transition / header.units.time)},
          {"OGIVE_LOAD", std::to_string(setup.load / header.units.capacitance)},
          {"OGIVE_CALCULATOR", calculator},
          {"OGIVE_OUT", prefix.string()}};
      std::string command;
      for (const auto& [name, value] : environment) command += name + "='" + value + "' ";
      const auto sta_log = prefix.string() + ".log";
      command += "sta -no_init -no_splash -exit " + inputs.sta_script.string() + " > '" + sta_log + "' 2>&1";
      if (std::system(command.c_str()) != 0)
        throw Error("path: OpenSTA failed on " + corner + " " + calculator + ", see " + sta_log);
      const auto sta_text = read_text(sta_log);
      if (sta_text.find("Error") != std::string::npos || sta_text.find("Warning") != std::string::npos)
        throw Error("path: OpenSTA printed an error or warning on " + corner + " " + calculator +
                    ", see " + sta_log);
      for (const std::string edge : {"rise", "fall"}) {
        const auto report = inputs.reports / ("sta_" + corner + "_" + calculator + "_" + edge + ".txt");
        const auto sta = parse_sta_path(read_text(report), header.units.time);
        if (sta.endpoint_rise != (edge == "rise"))
          throw Error("path: " + report.string() + " ends in the other edge");
        comparisons.push_back(compare_corner(corner, calculator, sta, launches, endpoint_cell,
                                             inputs.kit.left_out));
      }
    }
  }

  std::vector<PathResult> results;
  for (const auto& comparison : comparisons) results.push_back(comparison.result);
  const auto shifts = ageing_shifts(results);
  const std::string report = path_report(inputs.kit.name, setup.endpoint, comparisons, shifts, inputs.bound);
  std::ofstream(inputs.out) << report;
  std::ofstream csv(std::filesystem::path(inputs.out).replace_extension(".csv"));
  csv << "kind,corner,calculator,endpoint_edge,pin,edge,spice,sta\n" << std::setprecision(6);
  for (const auto& comparison : comparisons) {
    const auto& result = comparison.result;
    const std::string head = result.corner + "," + result.calculator + "," +
                             (result.endpoint_rise ? "rise" : "fall") + ",";
    csv << "arrival," << head << setup.endpoint << "," << (result.endpoint_rise ? "rise" : "fall")
        << "," << result.spice << "," << result.sta << "\n";
    for (const auto& stage : comparison.stages)
      csv << "slew," << head << stage.pin << "," << (stage.rise ? "rise" : "fall") << ","
          << stage.spice_slew << "," << stage.sta_slew << "\n";
  }
  for (const auto& shift : shifts)
    csv << "shift," << shift.corner << "," << shift.calculator << ","
        << (shift.endpoint_rise ? "rise" : "fall") << "," << setup.endpoint << ","
        << (shift.endpoint_rise ? "rise" : "fall") << "," << shift.spice << "," << shift.sta << "\n";

  const auto& worst = worst_path(results);
  log << inputs.kit.name << " timed path: worst arrival error " << percent(worst.error()) << " % at "
      << worst.corner << " " << worst.calculator << " " << (worst.endpoint_rise ? "rise" : "fall")
      << " (" << ps(worst.sta) << " ps against " << ps(worst.spice) << " ps), bound "
      << inputs.bound * 100 << " %\n";
  const auto misses = path_misses(results, inputs.bound);
  for (const auto& miss : misses)
    log << "  miss: " << miss.corner << " " << miss.calculator << " "
        << (miss.endpoint_rise ? "rise" : "fall") << " " << percent(miss.error()) << " %\n";
  return int(misses.size());
}

}  // namespace ogive::paths
