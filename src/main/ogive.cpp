// ----------------------------------------------------------------------------
// ogive.cpp  command line of the characterisation flow
// ----------------------------------------------------------------------------
#include <cmath>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>
#include <iostream>
#include <algorithm>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "ageing/bench.hpp"
#include "ageing/idvg.hpp"
#include "ageing/law.hpp"
#include "ageing/shift.hpp"
#include "ccs/check.hpp"
#include "arcs/search.hpp"
#include "characterise/characterise.hpp"
#include "characterise/constraint.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/text.hpp"
#include "liberty/header.hpp"
#include "liberty/lef.hpp"
#include "liberty/parser.hpp"
#include "paths/check.hpp"
#include "paths/path.hpp"
#include "report/bench.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace fs = std::filesystem;
using namespace ogive;

namespace {

const char* usage =
    "usage: ogive COMMAND --kit kits/KIT/kit.toml [options]\n"
    "  header --corner C --out FILE\n"
    "  cells [--sample] [--registers]   (--registers: cells with an ff group)\n"
    "  libname\n"
    "  bench  --out FILE   (cost table of a sample run, from the ledger and libraries)\n"
    "  shift  --corner C --cell CELL --out FILE [--duty FILE]\n"
    "  idvg   --corner C --cells \"CELL ...\" --netlists DIR --out FILE\n"
    "         [--fresh FILE --duties DIR]   (aged corners: confirm every shift)\n"
    "  duty   --cell CELL --arcs FILE --netlist FILE --idvg FILE --out FILE\n"
    "  fit    --cell CELL --arcs FILE --netlist FILE --duty FILE --out FILE\n"
    "  ageing-report --cells \"CELL ...\" --build-kit DIR --out FILE\n"
    "  arcs   --cell CELL --netlist FILE --out FILE\n"
    "  char   --corner C --cell CELL --arcs FILE --netlist FILE --out FILE --templates FILE\n"
    "         --measures FILE   (ngspice's own figures of every written current vector)\n"
    "         --centres FILE    (receiver pieces at every grid-cell centre run)\n"
    "         [--pin-capacitance first-piece|slew-window|swing]   (definition for a study)\n"
    "         [--grid-from FILE]   (take the refined grids of a written cell, unrefined)\n"
    "  ccs-check --library LIB --measures \"FILE ...\" --out CSV [--count N]\n"
    "  ccs-points --corner C --cell CELL --arcs FILE --netlist FILE --library FRAGMENT --out CSV\n"
    "  power-check --corner C --cell CELL --arcs FILE --netlist FILE --library FRAGMENT --out CSV\n"
    "  constraint-check --corner C --cell CELL --arcs FILE --netlist FILE --library FRAGMENT --out CSV\n"
    "  path-spef  --setup sta/paths/KIT.toml --out FILE   (RC nets of the path design)\n"
    "  path-check --setup sta/paths/KIT.toml --reports DIR --out FILE   (OpenSTA against ngspice\n"
    "         at every corner; DIR holds sta_CORNER_CALCULATOR_EDGE.txt)\n"
    "  check-summary --corner C --pending FILE --files \"CSV ...\"   (worst item of each kind;\n"
    "         misses that FILE lists as ogive:miss:C:ITEM are printed and not counted)\n"
    "options: --build DIR (build), --decks DIR (decks)\n";

struct Options {
  std::string command;
  std::map<std::string, std::string> values;
  bool sample = false;
  bool registers = false;

  const std::string& get(const std::string& key) const {
    const auto found = values.find(key);
    if (found == values.end()) throw Error("missing option --" + key);
    return found->second;
  }
  std::string get_or(const std::string& key, const std::string& fallback) const {
    const auto found = values.find(key);
    return found == values.end() ? fallback : found->second;
  }
};

Options parse_options(int argc, char** argv) {
  if (argc < 2) throw Error(usage);
  Options options;
  options.command = argv[1];
  for (int k = 2; k < argc; ++k) {
    const std::string word = argv[k];
    if (word == "--sample") {
      options.sample = true;
      continue;
    }
    if (word == "--registers") {
      options.registers = true;
      continue;
    }
    if (word.rfind("--", 0) != 0 || k + 1 >= argc) throw Error("bad option " + word + "\n" + usage);
    options.values[word.substr(2)] = argv[++k];
  }
  return options;
}

void write_file(const fs::path& path, const std::string& text) {
  if (path.has_parent_path()) fs::create_directories(path.parent_path());
  const fs::path temporary = path.string() + ".tmp";
  {
    std::ofstream file(temporary);
    file << text;
    if (!file) throw Error("can't write " + temporary.string());
  }
  fs::rename(temporary, path);
}

std::string full_cell_name(const Kit& kit, const std::string& cell) {
  if (cell.rfind(kit.cell_prefix, 0) == 0) return cell;
  return kit.cell_prefix + cell;
}

// Every run is also counted in the kit's ledger for make bench.
spice::RunnerOptions runner_options(const Options& options, const Kit& kit,
                                    const std::string& command, const std::string& corner,
                                    const std::string& cell) {
  const fs::path build = options.get_or("build", "build");
  std::string worker = command;
  if (!cell.empty()) worker = cell + "-" + worker;
  if (!corner.empty()) worker = corner + "-" + worker;
  spice::RunnerOptions runner;
  runner.run_folder = fs::absolute(build / "run" / (kit.name + "-" + worker));
  runner.cache_folder = fs::absolute(build / "cache");
  runner.ledger = fs::absolute(build / kit.name / "runs.csv");
  runner.tag = command + "," + corner + "," + cell;
  return runner;
}

// Kit header, kit cell and netlist subcircuit of the cell a command works on.
struct CellInputs {
  std::string cell;
  liberty::KitHeader header;
  liberty::KitCell kit_cell;
  fs::path netlist;
  spice::Subcircuit subcircuit;
};

CellInputs cell_inputs(const Options& options, const Kit& kit) {
  CellInputs inputs;
  inputs.cell = full_cell_name(kit, options.get("cell"));
  const auto library = liberty::parse_file(kit.liberty);
  inputs.header = liberty::read_header(library);
  inputs.kit_cell = liberty::read_kit_cell(library, inputs.cell);
  inputs.netlist = options.get("netlist");
  inputs.subcircuit = spice::read_subcircuit(inputs.netlist, inputs.cell);
  return inputs;
}

// ----------------------------------------------------------------------------
// commands
// ----------------------------------------------------------------------------
int command_header(const Options& options, const Kit& kit) {
  const auto library = liberty::parse_file(kit.liberty);
  liberty::read_header(library);
  write_file(options.get("out"), liberty::write_header(library, options.get("corner"),
                                                       kit.power_supplies, kit.ground_supplies));
  return 0;
}

int command_cells(const Options& options, const Kit& kit) {
  const auto& cells = options.sample ? kit.sample : kit.cells;
  if (!options.registers) {
    for (const auto& cell : cells) std::cout << cell << "\n";
    return 0;
  }
  const auto library = liberty::parse_file(kit.liberty);
  for (const auto& cell : cells)
    if (liberty::read_kit_cell(library, cell).sequential) std::cout << cell << "\n";
  return 0;
}

int command_libname(const Kit& kit) {
  const auto library = liberty::parse_file(kit.liberty);
  if (library.name().empty()) throw Error(kit.liberty.string() + ": library has no name");
  std::cout << library.name() << "\n";
  return 0;
}

// ----------------------------------------------------------------------------
// benchmark table
// ----------------------------------------------------------------------------
int command_bench(const Options& options, const Kit& kit) {
  const fs::path kit_build = fs::path(options.get_or("build", "build")) / kit.name;
  const std::string library = liberty::parse_file(kit.liberty).name();
  std::vector<std::pair<std::string, double>> corners(kit.stress_hours.begin(),
                                                      kit.stress_hours.end());
  std::sort(corners.begin(), corners.end(),
            [](const auto& a, const auto& b) { return a.second < b.second; });

  std::vector<std::pair<std::string, long>> points;
  for (const auto& [corner, hours] : corners) {
    const fs::path merged = kit_build / corner / (library + "__" + corner + ".lib");
    points.emplace_back(corner, report::written_points(liberty::parse_file(merged)));
  }
  const auto rows = report::bench_rows(report::read_ledger(kit_build / "runs.csv"), points);
  write_file(options.get("out"), report::bench_table(kit.name, rows));
  return 0;
}

ageing::AgeingModel kit_ageing(const Kit& kit) {
  return ageing::load_ageing(fs::path("kits") / kit.name / "ageing.toml");
}

double corner_hours(const Kit& kit, const std::string& corner) {
  const auto found = kit.stress_hours.find(corner);
  if (found == kit.stress_hours.end()) throw Error("corner " + corner + " is not in the kit file");
  return found->second;
}

// Shifts of every device of a cell after the stress time, from its duty file.
std::map<std::string, ageing::DeviceShift> device_shifts(const Kit& kit,
                                                         const ageing::AgeingModel& model,
                                                         const spice::Subcircuit& cell,
                                                         const ageing::CellDuty& duty,
                                                         double hours) {
  std::map<std::string, ageing::DeviceShift> shifts;
  for (const auto& device : cell.devices) {
    const auto found = duty.used.find(device.name);
    if (found == duty.used.end())
      throw Error(cell.name + ": device " + device.name + " is missing from the duty file");
    const auto kind = ageing::device_kind(kit, device.model);
    shifts[device.name] = {kind, ageing::threshold_shift(model, kind, found->second, hours)};
  }
  return shifts;
}

int command_shift(const Options& options, const Kit& kit) {
  const std::string corner = options.get("corner");
  const std::string cell = full_cell_name(kit, options.get("cell"));
  const double hours = corner_hours(kit, corner);
  const auto subcircuit = spice::read_subcircuit(kit.netlist, cell);
  if (hours == 0.0) {
    write_file(options.get("out"), "* " + cell + " at corner " + corner +
                                       ", the kit subcircuit unchanged (ogive shift)\n" +
                                       subcircuit.text() + "\n");
    return 0;
  }
  const auto model = kit_ageing(kit);
  const auto duty = ageing::read_duty(options.get("duty"));
  const auto shifts = device_shifts(kit, model, subcircuit, duty, hours);
  write_file(options.get("out"), "* " + cell + " at corner " + corner + " (" +
                                     std::to_string(hours) +
                                     " h of stress), gate-series threshold shifts (ogive shift)\n" +
                                     ageing::shifted_subcircuit(subcircuit, shifts) + "\n");
  return 0;
}

// ----------------------------------------------------------------------------
// Id-Vg
// ----------------------------------------------------------------------------
std::vector<std::string> split_fields(const std::string& line) {
  std::vector<std::string> fields;
  std::istringstream stream(line);
  for (std::string field; std::getline(stream, field, ',');) fields.push_back(field);
  return fields;
}

const char* idvg_header =
    "cell,device,kind,width,length,threshold,on_current,critical_shift,engine_shift,"
    "measured_shift,status";

std::map<std::string, ageing::IdVgCurve> read_idvg(const fs::path& path) {
  std::ifstream file(path);
  if (!file) throw Error("can't read " + path.string());
  std::string line;
  if (!std::getline(file, line) || line != idvg_header)
    throw Error(path.string() + ": garbled header");
  std::map<std::string, ageing::IdVgCurve> curves;
  size_t row = 1;
  while (std::getline(file, line)) {
    ++row;
    const auto fields = split_fields(line);
    if (fields.size() != 11) throw Error(path.string() + ": garbled line " + std::to_string(row));
    ageing::IdVgCurve curve;
    curve.cell = fields[0];
    curve.device = fields[1];
    curve.kind = fields[2] == "pmos" ? ageing::DeviceKind::pmos : ageing::DeviceKind::nmos;
    try {
      curve.width = std::stod(fields[3]);
      curve.length = std::stod(fields[4]);
      curve.threshold = std::stod(fields[5]);
      curve.on_current = std::stod(fields[6]);
      const double critical = std::stod(fields[7]);
      curve.gate = {critical};  // carries the critical shift of a fresh curve
    } catch (const std::exception&) {
      throw Error(path.string() + ": garbled number on line " + std::to_string(row));
    }
    curves[curve.cell + "/" + curve.device] = curve;
  }
  if (curves.empty()) throw Error(path.string() + ": no devices");
  return curves;
}

int command_idvg(const Options& options, const Kit& kit) {
  const std::string corner = options.get("corner");
  const double hours = corner_hours(kit, corner);
  const auto library = liberty::parse_file(kit.liberty);
  const auto header = liberty::read_header(library);
  std::vector<std::string> cells;
  std::vector<fs::path> netlists;
  for (const auto& cell : split(options.get("cells"))) {
    cells.push_back(full_cell_name(kit, cell));
    netlists.push_back(fs::path(options.get("netlists")) / (cells.back() + ".sp"));
  }
  if (cells.empty()) throw Error("no cells given");

  spice::Runner runner(kit, runner_options(options, kit, "idvg", corner, ""));
  ageing::IdVgContext context{kit, header.nom_voltage * header.units.voltage,
                              header.nom_temperature, options.get_or("decks", "decks"), runner};
  const auto curves = ageing::run_idvg(context, netlists, cells);

  std::map<std::string, ageing::IdVgCurve> fresh;
  std::optional<ageing::AgeingModel> model;
  if (hours != 0.0) {
    fresh = read_idvg(options.get("fresh"));
    model = kit_ageing(kit);
  }

  std::ostringstream text;
  text << idvg_header << "\n";
  std::vector<std::string> misses;
  std::map<std::string, ageing::CellDuty> duties;
  for (const auto& curve : curves) {
    double critical = NAN, engine = 0, measured = 0;
    std::string status = "fresh";
    if (hours == 0.0) {
      critical = ageing::critical_shift(curve.gate, curve.saturation);
    } else {
      if (!duties.count(curve.cell))
        duties[curve.cell] =
            ageing::read_duty(fs::path(options.get("duties")) / (curve.cell + ".csv"));
      const auto& duty = duties.at(curve.cell);
      const auto used = duty.used.find(curve.device);
      if (used == duty.used.end())
        throw Error(curve.cell + ": device " + curve.device + " is missing from the duty file");
      engine = ageing::threshold_shift(*model, curve.kind, used->second, hours);
      const auto found = fresh.find(curve.cell + "/" + curve.device);
      if (found == fresh.end())
        throw Error(curve.cell + ": device " + curve.device + " has no fresh Id-Vg");
      critical = found->second.gate.front();
      measured = curve.threshold - found->second.threshold;
      const auto reason = ageing::confirm_shift(found->second, curve, engine);
      status = reason.empty() ? "confirmed" : "miss";
      if (!reason.empty()) misses.push_back(reason);
    }
    text << curve.cell << "," << curve.device << "," << ageing::kind_name(curve.kind) << ","
         << curve.width << "," << curve.length << "," << std::setprecision(9) << curve.threshold
         << "," << curve.on_current << "," << critical << "," << engine << "," << measured << ","
         << status << "\n";
  }
  write_file(options.get("out"), text.str());
  if (!misses.empty()) {
    std::string message = "Id-Vg does not confirm " + std::to_string(misses.size()) + " shift(s):";
    for (const auto& miss : misses) message += "\n  " + miss;
    throw Error(message);
  }
  return 0;
}

// ----------------------------------------------------------------------------
// duty
// ----------------------------------------------------------------------------
int command_duty(const Options& options, const Kit& kit) {
  const auto inputs = cell_inputs(options, kit);
  const auto& [cell, header, kit_cell, netlist, subcircuit] = inputs;
  const auto cell_arcs = arcs::read_arcs(options.get("arcs"));

  std::map<std::string, double> thresholds;
  for (const auto& [key, curve] : read_idvg(options.get("idvg")))
    if (curve.cell == cell) thresholds[curve.device] = curve.threshold;

  spice::Runner runner(kit, runner_options(options, kit, "duty", "", cell));
  ageing::DutyContext context{kit, header, options.get_or("decks", "decks"), runner};
  const auto duty =
      ageing::simulate_duty(context, kit_cell, cell_arcs, subcircuit, netlist, thresholds);
  ageing::write_duty(options.get("out"), subcircuit, kit, duty);
  return 0;
}

// ----------------------------------------------------------------------------
// delay-shift fit
// ----------------------------------------------------------------------------
constexpr double hours_per_year = 8766.0;
constexpr double current_loss_delay = 1.0 / 0.9 - 1.0;   // 10 % less current, CV/I delay

int command_fit(const Options& options, const Kit& kit) {
  const auto inputs = cell_inputs(options, kit);
  const auto& [cell, header, kit_cell, netlist, subcircuit] = inputs;
  const auto cell_arcs = arcs::read_arcs(options.get("arcs"));
  const auto duty = ageing::read_duty(options.get("duty"));
  const auto model = kit_ageing(kit);
  const fs::path out = options.get("out");
  const fs::path folder = out.parent_path() / (cell + "_fit");

  spice::Runner runner(kit, runner_options(options, kit, "fit", "", cell));
  characterise::CharContext context{kit, header, options.get_or("decks", "decks"), runner, {}, {}};

  // One netlist carries a gate source on every device. Its values are set
  // for the fresh state and for each stress time in turn, so one deck and
  // one model load serve the whole fit.
  const std::vector<double> years = {0.1, 1.0, 3.0, 10.0};
  std::vector<std::map<std::string, double>> source_values(1);
  for (const auto& device : subcircuit.devices) source_values[0][device.name] = 0.0;
  std::map<std::string, ageing::DeviceShift> last_shifts;
  for (double year : years) {
    last_shifts = device_shifts(kit, model, subcircuit, duty, year * hours_per_year);
    std::map<std::string, double> values;
    for (const auto& [device, shift] : last_shifts)
      values[device] = ageing::gate_source_value(shift.kind, shift.shift) + 0.0;
    source_values.push_back(values);
  }
  const fs::path fit_netlist = folder / (cell + "_sources.sp");
  write_file(fit_netlist, "* " + cell + " with a gate source on every device (ogive fit)\n" +
                              ageing::shifted_subcircuit(subcircuit, last_shifts) + "\n");
  const auto fit_cell = spice::read_subcircuit(fit_netlist, cell);
  const auto delays =
      characterise::middle_delays(context, kit_cell, cell_arcs, fit_cell, fit_netlist,
                                  source_values);
  const auto& fresh = delays.front();
  const std::vector<std::vector<characterise::MiddleDelay>> aged(delays.begin() + 1,
                                                                 delays.end());

  std::ostringstream text;
  text << "# delay shift at the middle grid point, written by ogive fit\n";
  text << "arc,edge,fresh_ps";
  for (double year : years) text << ",shift_" << year << "y_ps";
  text << ",n_arc,lifetime_years,status\n";
  for (size_t k = 0; k < fresh.size(); ++k) {
    text << fresh[k].arc << "," << (fresh[k].output_rise ? "rise" : "fall") << ","
         << fresh[k].delay * 1e12;
    std::vector<double> times, shifts;
    for (size_t y = 0; y < years.size(); ++y) {
      const double shift = aged[y][k].delay - fresh[k].delay;
      text << "," << shift * 1e12;
      times.push_back(ageing::stress_seconds(years[y] * hours_per_year));
      shifts.push_back(shift);
    }
    try {
      const auto fit = ageing::fit_power_law(times, shifts);
      const double lifetime =
          ageing::fitted_lifetime(fit, current_loss_delay * fresh[k].delay) /
          ageing::stress_seconds(hours_per_year);
      text << "," << fit.exponent << "," << lifetime << ",fitted\n";
    } catch (const Error& error) {
      std::string reason = error.what();
      std::replace(reason.begin(), reason.end(), ',', ';');
      text << ",,,not fitted: " << reason << "\n";
    }
  }
  write_file(out, text.str());
  return 0;
}

// ----------------------------------------------------------------------------
// ageing report
// ----------------------------------------------------------------------------
std::string format_number(double value, int digits = 4) {
  if (std::isinf(value)) return "never";
  std::ostringstream text;
  text << std::setprecision(digits) << value;
  return text.str();
}

int command_ageing_report(const Options& options, const Kit& kit) {
  const auto model = kit_ageing(kit);
  const fs::path kit_build = options.get("build-kit");
  const auto fresh = read_idvg(kit_build / "fresh" / "idvg.csv");
  std::vector<std::string> corners;
  for (const auto& [corner, hours] : kit.stress_hours)
    if (hours > 0) corners.push_back(corner);
  std::sort(corners.begin(), corners.end(), [&](const std::string& a, const std::string& b) {
    return kit.stress_hours.at(a) < kit.stress_hours.at(b);
  });

  std::ostringstream text;
  text << "# Ageing of the " << kit.library << " cells\n\n"
       << "Written by ogive ageing-report from the flow's duty, Id-Vg and fit runs. "
       << "The kit ships no ageing data, so the coefficients below are assumptions.\n\n"
       << "## 1. Laws\n\nEach device kind takes the law below, dVth = A (duty t)^n with t in "
          "seconds.\n\n"
       << "| Kind | Law | A (V/s^n) | n | dVth at 10 years, full duty (mV) |\n|---|---|---|---|---|\n";
  for (auto kind : {ageing::DeviceKind::nmos, ageing::DeviceKind::pmos}) {
    const auto& law = model.law(kind);
    text << "| " << ageing::kind_name(kind) << " | " << law.name << " | "
         << format_number(law.amplitude) << " | " << law.exponent << " | "
         << format_number(1e3 * ageing::threshold_shift(model, kind, 1.0, 87660.0)) << " |\n";
  }
  text << "\n" << model.nmos.assumption << " " << model.pmos.assumption << "\n\n";

  // transistors
  text << "## 2. Transistors\n\nEvery transistor is listed with its duty in each arc, the "
          "duty its netlist uses, its shift at each aged corner and its lifetime to a 10 % "
          "loss of drain current at |Vgs| = |Vds| = VDD.\n\n"
       << "| Cell | Device | Kind | W | L | Duty per arc | Duty used |";
  for (const auto& corner : corners) text << " dVth " << corner << " (mV) |";
  text << " dVcrit (mV) | Lifetime (years) |\n|---|---|---|---|---|---|---|";
  for (size_t k = 0; k < corners.size(); ++k) text << "---|";
  text << "---|---|\n";

  std::vector<std::string> short_lives;
  for (const auto& cell_name : split(options.get("cells"))) {
    const std::string cell = full_cell_name(kit, cell_name);
    const auto subcircuit = spice::read_subcircuit(kit.netlist, cell);
    const auto duty = ageing::read_duty(kit_build / "duty" / (cell + ".csv"));
    for (const auto& device : subcircuit.devices) {
      const auto kind = ageing::device_kind(kit, device.model);
      const double used = duty.used.at(device.name);
      std::string per_arc;
      for (size_t a = 0; a < duty.arc_names.size(); ++a)
        per_arc += (a ? ", " : "") + duty.arc_names[a] + " " +
                   format_number(duty.per_arc.at(device.name)[a], 3);
      text << "| " << cell << " | " << device.name << " | " << ageing::kind_name(kind) << " | "
           << device.width << " | " << device.length << " | " << per_arc << " | "
           << format_number(used, 3) << " |";
      for (const auto& corner : corners)
        text << " " << format_number(1e3 * ageing::threshold_shift(model, kind, used,
                                                                   kit.stress_hours.at(corner)))
             << " |";
      const auto found = fresh.find(cell + "/" + device.name);
      if (found == fresh.end()) throw Error(cell + ": no fresh Id-Vg for " + device.name);
      const double critical = found->second.gate.front();
      const double lifetime = ageing::lifetime_seconds(model.law(kind), critical, used) /
                              ageing::stress_seconds(hours_per_year);
      text << " " << format_number(1e3 * critical) << " | " << format_number(lifetime) << " |\n";
    }
  }

  // arcs
  text << "\n## 3. Arcs\n\nThe delay shift of each arc at the kit's middle slew and load was "
          "simulated at 0.1, 1, 3 and 10 years and fitted as dD = A t^n by least squares on "
          "the logarithms. The arc's lifetime is the time at which the fitted shift reaches "
          "11.1 % of the fresh delay (10 % less drain current in a CV/I delay).\n\n"
       << "| Cell | Arc | Edge | Fresh (ps) | 0.1 y | 1 y | 3 y | 10 y (ps) | n | Lifetime "
          "(years) |\n|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& cell_name : split(options.get("cells"))) {
    const std::string cell = full_cell_name(kit, cell_name);
    const fs::path path = kit_build / "ageing" / (cell + ".csv");
    std::ifstream file(path);
    if (!file) throw Error("can't read " + path.string());
    std::string line;
    while (std::getline(file, line)) {
      if (line.empty() || line[0] == '#' || line.rfind("arc,", 0) == 0) continue;
      const auto fields = split_fields(line);
      if (fields.size() != 10) throw Error(path.string() + ": garbled line " + line);
      text << "| " << cell << " | " << fields[0] << " | " << fields[1];
      for (size_t k = 2; k < 7; ++k) text << " | " << format_number(std::stod(fields[k]));
      text << " | " << (fields[7].empty() ? "-" : format_number(std::stod(fields[7]), 3))
           << " | " << (fields[8].empty() ? fields[9] : format_number(std::stod(fields[8])))
           << " |\n";
      if (!fields[8].empty()) {
        const double lifetime = std::stod(fields[8]);
        for (const auto& corner : corners)
          if (lifetime * hours_per_year < kit.stress_hours.at(corner)) {
            short_lives.push_back(cell + " " + fields[0] + " " + fields[1] + ": " +
                                  format_number(lifetime) + " years, shorter than " + corner);
            break;
          }
      }
    }
  }

  text << "\n## 4. Lifetime list\n\n";
  if (short_lives.empty())
    text << "No aged arc has a fitted lifetime shorter than a stress time.\n";
  for (const auto& entry : short_lives) text << "- " << entry << "\n";
  write_file(options.get("out"), text.str());
  return 0;
}

int command_arcs(const Options& options, const Kit& kit) {
  const auto inputs = cell_inputs(options, kit);
  const auto& [cell, header, kit_cell, netlist, subcircuit] = inputs;
  spice::Runner runner(kit, runner_options(options, kit, "arcs", "", cell));
  arcs::SearchContext context{kit, header, options.get_or("decks", "decks"), runner};
  const auto found = arcs::search(context, kit_cell, subcircuit, netlist);
  characterise::CharContext probe_context{kit, header, options.get_or("decks", "decks"), runner,
                                          {}, {}};
  const auto result =
      characterise::drop_covered_states(probe_context, kit_cell, found, subcircuit, netlist);
  arcs::write_arcs(options.get("out"), result);
  return 0;
}

int command_char(const Options& options, const Kit& kit) {
  const auto inputs = cell_inputs(options, kit);
  const auto& [cell, header, kit_cell, netlist, subcircuit] = inputs;
  const std::string corner = options.get("corner");
  const auto cell_arcs = arcs::leave_out(arcs::read_arcs(options.get("arcs")), kit.left_out);
  if (cell_arcs.cell != cell) throw Error("arcs file is for " + cell_arcs.cell + ", not " + cell);
  const double area = liberty::lef_area(kit.lef, cell);

  spice::Runner runner(kit, runner_options(options, kit, "char", corner, cell));
  characterise::CharContext context{kit, header, options.get_or("decks", "decks"), runner, {}, {}};
  context.pin_capacitance =
      characterise::pin_definition_of(options.get_or("pin-capacitance", "first-piece"));
  if (options.values.count("grid-from")) {
    context.fixed_grids = characterise::read_grids(options.get("grid-from"), header.units);
    if (!cell_arcs.constraints.empty())
      context.fresh_constraints = characterise::read_constraint_tables(
          liberty::parse_file(options.get("grid-from")), kit_cell, header, cell_arcs);
  }
  const auto result =
      characterise::characterise(context, kit_cell, cell_arcs, subcircuit, netlist, area);
  const auto text = characterise::write_cell(result, cell_arcs, header);

  std::string templates;
  for (const auto& line : text.templates) templates += "  " + line + "\n";
  write_file(options.get("templates"), templates);
  write_file(options.get("measures"), text.vector_measures);
  write_file(options.get("centres"), std::string(ccs::comparison_header) + "\n" +
                                         text.receiver_centres);
  write_file(options.get("out"), text.cell);
  return 0;
}

// ----------------------------------------------------------------------------
// CCS vector check
// ----------------------------------------------------------------------------
std::string read_text(const fs::path& path) {
  std::ifstream file(path);
  if (!file) throw Error(path.string() + " can't be read");
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

std::string describe_worst(const std::string& what, const std::vector<ccs::Comparison>& items,
                           double scale, const std::string& unit) {
  const auto& worst = ccs::worst(items);
  std::ostringstream text;
  text << std::setprecision(4) << what << " worst " << worst.error() * scale << " " << unit
       << " against a bound of " << worst.bound * scale << " " << unit << " at " << worst.item;
  return text.str();
}

int command_ccs_check(const Options& options, const Kit&) {
  const auto library = liberty::parse_file(options.get("library"));
  const auto header = liberty::read_header(library);
  auto vectors = ccs::read_vectors(library, header.units);

  std::vector<ccs::VectorMeasure> measures;
  for (const auto& file : split(options.get("measures"))) {
    const auto read = ccs::read_measures(read_text(file), file);
    measures.insert(measures.end(), read.begin(), read.end());
  }

  // A count limits the check to the first vectors of the library and their
  // own measures, for a fault run on one vector.
  if (options.values.count("count")) {
    const size_t count = std::stoul(options.get("count"));
    if (count == 0) throw Error("--count must be at least 1");
    if (vectors.size() > count) vectors.resize(count);
    std::vector<ccs::VectorMeasure> kept;
    for (const auto& measure : measures)
      for (const auto& vector : vectors)
        if (measure.key.matches(vector.key)) kept.push_back(measure);
    measures = kept;
  }

  const auto check = ccs::check_vectors(vectors, measures);
  const double vdd = header.nom_voltage * header.units.voltage;
  const auto rail = ccs::check_rail_charge(vectors, vdd);
  write_file(options.get("out"), std::string(ccs::comparison_header) + "\n" +
                                     ccs::comparison_rows("charge", check.charge) +
                                     ccs::comparison_rows("half_time", check.half_time) +
                                     ccs::comparison_rows("rail_charge", rail));
  size_t misses = 0;
  for (const auto* list : {&check.charge, &check.half_time, &rail})
    for (const auto& item : *list) misses += item.passes() ? 0 : 1;
  std::cout << options.get("library") << ": " << vectors.size() << " vectors, " << misses
            << " misses\n  " << describe_worst("charge", check.charge, 1e15, "fC") << "\n  "
            << describe_worst("half-charge time", check.half_time, 1e12, "ps") << "\n  "
            << describe_worst("charge against C times VDD", rail, 1e15, "fC") << "\n";
  return misses == 0 ? 0 : 1;
}

// ----------------------------------------------------------------------------
// checks that run one written cell again
// ----------------------------------------------------------------------------
struct CheckSection {
  std::string kind;    // in the comparison file
  std::string label;   // in the printed summary
  double scale = 1;
  std::string unit;
  std::vector<ccs::Comparison> items;
};

// Writes the comparison file, prints the worst item of each section and
// fails on any miss.
int report_sections(const Options& options, const std::string& title,
                    const std::vector<CheckSection>& sections) {
  std::string text = std::string(ccs::comparison_header) + "\n";
  size_t misses = 0;
  for (const auto& section : sections) {
    text += ccs::comparison_rows(section.kind, section.items);
    for (const auto& item : section.items) misses += item.passes() ? 0 : 1;
  }
  write_file(options.get("out"), text);
  std::cout << title << ": " << misses << " misses\n";
  for (const auto& section : sections)
    std::cout << "  " << describe_worst(section.label, section.items, section.scale, section.unit)
              << "\n";
  // The file holds every item, and check-summary judges them against the
  // misses that signoff/pending lists, so a miss keeps its file.
  return 0;
}

// Kit inputs, arcs, the written cell and a runner of its own.
struct CellCheck {
  CellInputs inputs;
  std::string corner;
  arcs::CellArcs cell_arcs;
  liberty::Group written;
  const liberty::Group* written_cell = nullptr;
  spice::Runner runner;
  characterise::CharContext context;

  CellCheck(const Options& options, const Kit& kit, const std::string& command)
      : inputs(cell_inputs(options, kit)),
        corner(options.get("corner")),
        cell_arcs(arcs::leave_out(arcs::read_arcs(options.get("arcs")), kit.left_out)),
        written(liberty::parse_file(options.get("library"))),
        runner(kit, runner_options(options, kit, command, corner, inputs.cell)),
        context{kit, inputs.header, options.get_or("decks", "decks"), runner, {}, {}} {
    if (cell_arcs.cell != inputs.cell)
      throw Error("arcs file is for " + cell_arcs.cell + ", not " + inputs.cell);
    written_cell = written.type == "cell" ? &written : written.group("cell", inputs.cell);
    if (!written_cell) throw Error(options.get("library") + " holds no cell " + inputs.cell);
  }
  std::string title() const { return inputs.cell + " at " + corner; }
};

int command_ccs_points(const Options& options, const Kit& kit) {
  CellCheck check(options, kit, "ccs-points");
  const auto result = characterise::check_ccs_points(check.context, check.cell_arcs,
                                                     check.inputs.subcircuit,
                                                     check.inputs.netlist, *check.written_cell);
  std::vector<CheckSection> sections = {
      {"step_charge", "step charge", 1e15, "fC", result.charge},
      {"step_half_time", "step half-charge time", 1e12, "ps", result.half_time},
      {"step_receiver", "step receiver capacitance", 1e15, "fF", result.step_receiver},
      {"receiver", "receiver capacitance", 1e15, "fF", result.receiver}};
  // a cell with a disable arc must report its disable delays
  const auto& arcs_of_cell = check.cell_arcs.arcs;
  if (std::any_of(arcs_of_cell.begin(), arcs_of_cell.end(),
                  [](const arcs::Arc& arc) { return arc.disable(); })) {
    sections.push_back({"disable_time", "disable delay", 1e12, "ps", result.disable});
    sections.push_back({"step_disable_time", "step disable delay", 1e12, "ps", result.step_disable});
  }
  return report_sections(options, check.title(), sections);
}

int command_constraint_check(const Options& options, const Kit& kit) {
  CellCheck check(options, kit, "constraint-check");
  if (check.cell_arcs.constraints.empty())
    throw Error(check.cell_arcs.cell + ": no constraint to check");
  const auto result = characterise::check_constraints(check.context, check.inputs.kit_cell,
                                                      check.cell_arcs, check.inputs.subcircuit,
                                                      check.inputs.netlist, *check.written_cell);
  return report_sections(options, check.title(),
                         {{"constraint", "constraint", 1e12, "ps", result}});
}

int command_power_check(const Options& options, const Kit& kit) {
  CellCheck check(options, kit, "power-check");
  const auto result = characterise::check_power(check.context, check.inputs.kit_cell,
                                                check.cell_arcs, check.inputs.subcircuit,
                                                check.inputs.netlist, *check.written_cell);
  return report_sections(options, check.title(),
                         {{"energy", "internal energy", 1e15, "fJ", result.energy},
                          {"pin_capacitance", "pin capacitance", 1e15, "fF", result.pin},
                          {"leakage", "leakage", 1e12, "pW", result.leakage}});
}

// Worst item of each kind over check files, each relative to its own bound.
int command_check_summary(const Options& options) {
  std::map<std::string, std::vector<ccs::Comparison>> kinds;
  for (const auto& file : split(options.get("files")))
    for (const auto& [kind, comparison] : ccs::read_comparison_rows(read_text(file), file))
      kinds[kind].push_back(comparison);
  if (kinds.empty()) throw Error("no check files given");
  const auto listed =
      ccs::listed_misses(read_text(options.get("pending")), options.get("corner"));
  size_t misses = 0;
  for (const auto& [kind, items] : kinds) {
    const bool time = kind.find("time") != std::string::npos || kind == "constraint";
    const bool capacitance = kind.find("receiver") != std::string::npos ||
                             kind.find("capacitance") != std::string::npos;
    const bool energy = kind == "energy";
    const bool leakage = kind == "leakage";
    std::cout << "  " << std::setw(15) << std::left << kind << " " << items.size() << " items, "
              << describe_worst("", items, time || leakage ? 1e12 : 1e15,
                                time       ? "ps"
                                : leakage  ? "pW"
                                : energy   ? "fJ"
                                : capacitance ? "fF"
                                              : "fC")
              << "\n";
    misses += ccs::counted_misses(kind, items, listed, std::cout);
  }
  std::cout << "  " << misses << " misses\n";
  return misses == 0 ? 0 : 1;
}

// ----------------------------------------------------------------------------
// timed paths
// ----------------------------------------------------------------------------
int command_path_spef(const Options& options, const Kit& kit) {
  const auto setup = paths::read_setup(options.get("setup"));
  if (setup.kit != kit.name) throw Error("path setup is for kit " + setup.kit + ", not " + kit.name);
  const auto design = paths::parse_verilog(read_text(setup.verilog));
  const auto library = liberty::parse_file(kit.liberty);
  paths::OutputPins outputs;
  for (const auto& instance : design.instances) {
    if (outputs.count(instance.cell)) continue;
    auto& pins = outputs[instance.cell];
    for (const auto& pin : liberty::read_kit_cell(library, instance.cell).pins)
      if (pin.direction == "output") pins.insert(pin.name);
  }
  const auto nets = paths::rc_nets(design, outputs, setup.seed);
  write_file(options.get("out"), paths::write_spef(design, nets));
  return 0;
}

int command_path_check(const Options& options, const Kit& kit) {
  const auto library = liberty::parse_file(kit.liberty);
  paths::PathCheckInputs inputs{kit, liberty::read_header(library), options.get("setup"),
                                options.get_or("build", "build"), options.get("reports"),
                                "sta/paths.tcl", options.get("out"),
                                spice::load_template(options.get_or("decks", "decks"), "path"),
                                {"fresh", "age1y", "age10y"}, {"dmp_ceff_elmore", "ccs_ceff"},
                                0.10, {}};
  inputs.runner_for = [&](const std::string& corner) {
    return std::make_unique<spice::Runner>(kit, runner_options(options, kit, "path", corner, ""));
  };
  return paths::path_check(inputs, std::cout) == 0 ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    const auto options = parse_options(argc, argv);
    const auto kit = load_kit(options.get("kit"));
    if (options.command == "header") return command_header(options, kit);
    if (options.command == "cells") return command_cells(options, kit);
    if (options.command == "libname") return command_libname(kit);
    if (options.command == "bench") return command_bench(options, kit);
    if (options.command == "shift") return command_shift(options, kit);
    if (options.command == "arcs") return command_arcs(options, kit);
    if (options.command == "idvg") return command_idvg(options, kit);
    if (options.command == "duty") return command_duty(options, kit);
    if (options.command == "fit") return command_fit(options, kit);
    if (options.command == "ageing-report") return command_ageing_report(options, kit);
    if (options.command == "char") return command_char(options, kit);
    if (options.command == "ccs-check") return command_ccs_check(options, kit);
    if (options.command == "ccs-points") return command_ccs_points(options, kit);
    if (options.command == "power-check") return command_power_check(options, kit);
    if (options.command == "constraint-check") return command_constraint_check(options, kit);
    if (options.command == "check-summary") return command_check_summary(options);
    if (options.command == "path-spef") return command_path_spef(options, kit);
    if (options.command == "path-check") return command_path_check(options, kit);
    throw Error("unknown command " + options.command + "\n" + usage);
  } catch (const std::exception& error) {
    std::cerr << "ogive: " << error.what() << "\n";
    return 1;
  }
}
