// ----------------------------------------------------------------------------
// idvg.cpp  Id-Vg benches, thresholds and shift confirmation
// ----------------------------------------------------------------------------
#include "ageing/idvg.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <utility>

#include "ageing/shift.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/deck.hpp"

namespace ogive::ageing {

namespace {

const double threshold_current = 100e-9;   // A per square
const double linear_drain      = 50e-3;    // V
const int sweep_steps          = 960;

std::string figure(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.4g", value);
  return buffer;
}

void check_curve(const std::vector<double>& gate, const std::vector<double>& current,
                 const std::string& what) {
  if (gate.size() != current.size())
    throw Error(what + ": " + std::to_string(gate.size()) + " gate points but " +
                std::to_string(current.size()) + " currents");
  if (gate.size() < 2)
    throw Error(what + ": fewer than two points");
  for (std::size_t i = 0; i < gate.size(); ++i) {
    if (!std::isfinite(gate[i]) || !std::isfinite(current[i]))
      throw Error(what + ": non-finite point " + std::to_string(i));
    if (i > 0 && !(gate[i] > gate[i - 1]))
      throw Error(what + ": gate voltage does not rise at point " + std::to_string(i));
  }
}

double crossing(const std::vector<double>& gate, const std::vector<double>& current,
                std::size_t above, double target) {
  double below_current = current[above - 1];
  double fraction = (target - below_current) / (current[above] - below_current);
  return gate[above - 1] + fraction * (gate[above] - gate[above - 1]);
}

// The card with drain, gate, source and bulk replaced, every other byte kept.
std::string rename_nodes(const spice::Device& device, const std::vector<std::string>& nodes) {
  std::vector<std::pair<std::size_t, std::size_t>> spans;
  std::size_t position = 0;
  while (spans.size() < 5) {
    std::size_t start = device.line.find_first_not_of(" \t", position);
    if (start == std::string::npos)
      break;
    std::size_t end = std::min(device.line.find_first_of(" \t", start), device.line.size());
    spans.emplace_back(start, end);
    position = end;
  }
  if (device.nodes.size() != 4 || spans.size() != 5)
    throw Error("device " + device.name + " does not have four nodes: " + device.line);

  std::string card;
  std::size_t copied = 0;
  for (std::size_t i = 0; i < 4; ++i) {
    const auto [start, end] = spans[i + 1];
    if (device.line.substr(start, end - start) != device.nodes[i])
      throw Error("device " + device.name + ": node tokens can't be located in " + device.line);
    card += device.line.substr(copied, start - copied) + nodes[i];
    copied = end;
  }
  return card + device.line.substr(copied);
}

struct Bench {
  IdVgCurve curve;
  std::string file;
};

std::vector<std::vector<double>> read_columns(const std::string& text, const std::string& file) {
  std::vector<std::vector<double>> columns(3);
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    std::vector<std::string> tokens = split(line);
    if (tokens.empty())
      continue;
    if (tokens.size() != 3)
      throw Error("Id-Vg file " + file + ": expected three columns in '" + line + "'");
    for (std::size_t i = 0; i < 3; ++i) {
      char* end = nullptr;
      double value = std::strtod(tokens[i].c_str(), &end);
      if (end != tokens[i].c_str() + tokens[i].size() || !std::isfinite(value))
        throw Error("Id-Vg file " + file + ": bad number '" + tokens[i] + "'");
      columns[i].push_back(value);
    }
  }
  return columns;
}

}  // namespace

// ----------------------------------------------------------------------------
// curve figures
// ----------------------------------------------------------------------------
double constant_current_threshold(const std::vector<double>& gate,
                                  const std::vector<double>& current, double width_over_length) {
  check_curve(gate, current, "threshold curve");
  if (!(width_over_length > 0) || !std::isfinite(width_over_length))
    throw Error("W/L " + figure(width_over_length) + " must be positive");

  double target = threshold_current * width_over_length;
  if (current.front() >= target)
    throw Error("current " + figure(current.front()) + " A is already above " + figure(target) +
                " A at |Vgs| = " + figure(gate.front()) + " V");
  for (std::size_t i = 1; i < gate.size(); ++i) {
    if (current[i] >= target)
      return crossing(gate, current, i, target);
  }
  throw Error("current never reaches " + figure(target) + " A up to |Vgs| = " +
              figure(gate.back()) + " V");
}

double critical_shift(const std::vector<double>& gate, const std::vector<double>& saturation) {
  check_curve(gate, saturation, "saturation curve");
  double vdd = gate.back();
  double on_current = saturation.back();
  if (!(on_current > 0))
    throw Error("on-current " + figure(on_current) + " A is not positive");

  double target = 0.9 * on_current;
  for (std::size_t i = gate.size() - 1; i > 0; --i) {
    if (saturation[i - 1] <= target && saturation[i] >= target)
      return vdd - crossing(gate, saturation, i, target);
  }
  throw Error("saturation current never falls to 90 % of " + figure(on_current) + " A");
}

// ----------------------------------------------------------------------------
// Id-Vg deck
// ----------------------------------------------------------------------------
std::vector<IdVgCurve> run_idvg(const IdVgContext& context,
                                const std::vector<std::filesystem::path>& netlists,
                                const std::vector<std::string>& cells) {
  if (netlists.size() != cells.size())
    throw Error("Id-Vg run: " + std::to_string(netlists.size()) + " netlists but " +
                std::to_string(cells.size()) + " cells");
  if (netlists.empty())
    throw Error("Id-Vg run with no netlists");
  if (!(context.vdd > 0) || !std::isfinite(context.vdd))
    throw Error("Id-Vg run: VDD " + figure(context.vdd) + " V must be positive");

  const std::string vdd = spice::spice_number(context.vdd);
  std::ostringstream wrappers, benches, writes;
  std::vector<Bench> runs;
  std::vector<std::string> files;

  for (std::size_t n = 0; n < netlists.size(); ++n) {
    spice::Subcircuit cell = spice::read_subcircuit(netlists[n], cells[n]);
    read_gate_sources(cell);

    // source lines by device
    std::map<std::string, std::vector<std::string>> sources;
    for (const std::string& line : cell.lines) {
      std::vector<std::string> tokens = split(line);
      if (!tokens.empty() && lower(tokens[0]).rfind("vdvth_", 0) == 0)
        sources[lower(tokens[0].substr(6))] = tokens;
    }

    for (const spice::Device& device : cell.devices) {
      const std::string id = std::to_string(runs.size());
      Bench bench;
      bench.curve.cell = cell.name;
      bench.curve.device = device.name;
      bench.curve.kind = device_kind(context.kit, device.model);
      bench.curve.width = device.width;
      bench.curve.length = device.length;
      bench.file = "idvg_" + id + ".txt";
      if (!(device.width > 0) || !(device.length > 0))
        throw Error(netlists[n].string() + ": device " + device.name + " of " + cell.name +
                    " has no width or length");

      // wrapper
      wrappers << "* " << cell.name << " " << device.name << " from " << netlists[n].string()
               << "\n.subckt idvg_" << id << " d g s b\n";
      auto source = sources.find(lower(device.name));
      if (source == sources.end()) {
        wrappers << rename_nodes(device, {"d", "g", "s", "b"}) << "\n";
      } else {
        const std::string& inner = device.nodes[1];
        for (const char* port : {"d", "g", "s", "b"}) {
          if (lower(inner) == port)
            throw Error(cell.name + ": gate node " + inner + " of " + device.name +
                        " clashes with a wrapper port");
        }
        const std::vector<std::string>& tokens = source->second;
        wrappers << rename_nodes(device, {"d", inner, "s", "b"}) << "\n"
                 << tokens[0] << " " << inner << " g " << tokens[3] << " " << tokens[4] << "\n";
      }
      wrappers << ".ends\n";

      // benches at |Vds| of 50 mV and VDD
      if (bench.curve.kind == DeviceKind::nmos) {
        benches << "Xlin_" << id << " dlin_" << id << " gate_n 0 0 idvg_" << id << "\n"
                << "Vlin_" << id << " dlin_" << id << " 0 " << spice::spice_number(linear_drain)
                << "\n"
                << "Xsat_" << id << " dsat_" << id << " gate_n 0 0 idvg_" << id << "\n"
                << "Vsat_" << id << " dsat_" << id << " 0 " << vdd << "\n";
      } else {
        benches << "Xlin_" << id << " dlin_" << id << " gate_p supply supply idvg_" << id << "\n"
                << "Vlin_" << id << " dlin_" << id << " 0 "
                << spice::spice_number(context.vdd - linear_drain) << "\n"
                << "Xsat_" << id << " dsat_" << id << " gate_p supply supply idvg_" << id << "\n"
                << "Vsat_" << id << " dsat_" << id << " 0 0\n";
      }
      writes << "wrdata " << bench.file << " abs(i(vlin_" << id << ")) abs(i(vsat_" << id
             << "))\n";
      files.push_back(bench.file);
      runs.push_back(std::move(bench));
    }
  }
  if (runs.empty())
    throw Error("Id-Vg run: the cells hold no devices");

  std::ostringstream models;
  for (const std::string& line : context.kit.model_lines)
    models << line << "\n";

  spice::Deck deck;
  deck.text = spice::render(spice::load_template(context.decks, "idvg"),
                            {{"kit", context.kit.name},
                             {"models", models.str()},
                             {"temperature", spice::spice_number(context.temperature)},
                             {"wrappers", wrappers.str()},
                             {"vdd", vdd},
                             {"benches", benches.str()},
                             {"step", spice::spice_number(context.vdd / sweep_steps)},
                             {"writes", writes.str()}});
  deck.includes = netlists;
  spice::RunOutput output = context.runner.run(deck, {}, files);

  // curves and figures
  std::vector<IdVgCurve> curves;
  for (Bench& bench : runs) {
    auto columns = read_columns(output.files.at(bench.file), bench.file);
    IdVgCurve& curve = bench.curve;
    const std::string what = curve.cell + " " + curve.device;
    if (columns[0].size() != static_cast<std::size_t>(sweep_steps) + 1)
      throw Error(what + ": Id-Vg file holds " + std::to_string(columns[0].size()) +
                  " points, not " + std::to_string(sweep_steps + 1));
    double tolerance = 1e-3 * context.vdd / sweep_steps;
    if (std::fabs(columns[0].front()) > tolerance ||
        std::fabs(columns[0].back() - context.vdd) > tolerance)
      throw Error(what + ": gate sweep does not run from 0 to VDD");

    curve.gate = std::move(columns[0]);
    curve.linear = std::move(columns[1]);
    curve.saturation = std::move(columns[2]);
    try {
      curve.threshold =
          constant_current_threshold(curve.gate, curve.linear, curve.width / curve.length);
    } catch (const Error& error) {
      throw Error(what + ": " + error.what());
    }
    curve.on_current = curve.saturation.back();
    curves.push_back(std::move(curve));
  }
  return curves;
}

// ----------------------------------------------------------------------------
// confirmation
// ----------------------------------------------------------------------------
std::string confirm_shift(const IdVgCurve& fresh, const IdVgCurve& aged, double engine_shift) {
  const std::string what = aged.cell + " " + aged.device;
  if (fresh.cell != aged.cell || fresh.device != aged.device)
    return what + ": fresh curve is of " + fresh.cell + " " + fresh.device;
  if (!std::isfinite(engine_shift))
    return what + ": engine shift is not finite";

  double measured = aged.threshold - fresh.threshold;
  double tolerance = std::max(1e-3, 0.02 * std::fabs(engine_shift));
  std::string figures = "measured shift " + figure(measured * 1e3) + " mV, engine " +
                        figure(engine_shift * 1e3) + " mV, on-current " +
                        figure(fresh.on_current) + " A fresh and " + figure(aged.on_current) +
                        " A aged";

  if (std::fabs(measured - engine_shift) > tolerance)
    return what + ": shift off by more than " + figure(tolerance * 1e3) + " mV (" + figures + ")";
  if (engine_shift != 0) {
    if ((measured > 0) != (engine_shift > 0) || measured == 0)
      return what + ": shift has the wrong sign (" + figures + ")";
    if (!(aged.on_current < fresh.on_current))
      return what + ": aged on-current is not lower (" + figures + ")";
  } else if (!(std::fabs(aged.on_current - fresh.on_current) <= 1e-3 * fresh.on_current)) {
    return what + ": on-current changed without a shift (" + figures + ")";
  }
  return {};
}

}  // namespace ogive::ageing
