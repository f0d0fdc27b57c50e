// ----------------------------------------------------------------------------
// three_state.cpp  disable delay and driver-off pin capacitance
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/deck.hpp"

namespace ogive::characterise {

namespace {

constexpr double start_time = 10e-12;          // input edge starts here
constexpr double step_scale = 0.98713;         // off the decimal grid, as in the arc sweep
constexpr double largest_disable_step = 0.5e-12;
constexpr double disable_span = 30e-9;         // a release slower than this fails
constexpr double sense_resistance = 1.0;       // pull of the capacitance ramp
constexpr double ramp_settle = 1e-9;

std::string number(double value) { return spice::spice_number(value); }

struct Bench {
  std::ostringstream body;
  std::vector<std::string> expected;
  double vdd = 0;
};

spice::RunOutput run_bench(const CharContext& context, const arcs::CellArcs& cell_arcs,
                           const spice::Subcircuit& cell, const std::filesystem::path& netlist,
                           const Bench& bench) {
  std::ostringstream models, sources, loads;
  for (const auto& line : context.kit.model_lines) models << line << "\n";
  sources << spice::supply_sources(context.kit, cell.ports, bench.vdd);
  for (const auto& input : cell_arcs.inputs)
    sources << "Vin_" << input << " " << input << " 0 pwl(0 0 1 0)\n";
  for (const auto& output : cell_arcs.outputs)
    loads << "Vsense_" << output << " " << output << "_net " << output << " 0\n"
          << "Cload_" << output << " " << output << "_net 0 1e-15\n"
          << "Rpull_" << output << " " << output << "_net pull_" << output << " "
          << number(disable_pull) << "\n"
          << "Vpull_" << output << " pull_" << output << " 0 pwl(0 0 1 0)\n";

  std::string ports;
  for (const auto& port : cell.ports) ports += port + " ";
  const auto absolute = std::filesystem::absolute(netlist);
  spice::Deck deck;
  deck.text = spice::render(spice::load_template(context.decks, "three_state"),
                            {{"cell", cell.name},
                             {"models", models.str()},
                             {"netlist", absolute.string()},
                             {"temperature", number(context.header.nom_temperature)},
                             {"sources", sources.str()},
                             {"ports", ports},
                             {"loads", loads.str()},
                             {"body", bench.body.str()}});
  deck.includes.push_back(absolute);
  return context.runner.run(deck, bench.expected);
}

std::string static_inputs(const arcs::Vector& levels, double vdd) {
  std::ostringstream body;
  for (const auto& [name, value] : levels)
    body << "alter @vin_" << lower(name) << "[pwl] = " << dc_vector(value ? vdd : 0.0) << "\n";
  return body.str();
}

}  // namespace

// ----------------------------------------------------------------------------
// disable delay
// ----------------------------------------------------------------------------
double disable_end_level(double start_level, bool driven_high, double vdd) {
  if (!std::isfinite(start_level)) throw Error("disable start level is not finite");
  const double level = driven_high ? start_level - disable_fraction * vdd
                                   : start_level + disable_fraction * vdd;
  if (level <= 0 || level >= vdd)
    throw Error("disable start level " + number(start_level) + " V leaves no room for " +
                number(disable_fraction * vdd) + " V of movement");
  return level;
}

std::vector<DisableResult> disable_points(const CharContext& context,
                                          const arcs::CellArcs& cell_arcs,
                                          const spice::Subcircuit& cell,
                                          const std::filesystem::path& netlist,
                                          const std::vector<DisableRequest>& requests) {
  const auto& header = context.header;
  const auto& th = header.thresholds;
  Bench bench;
  bench.vdd = header.nom_voltage * header.units.voltage;
  const double vdd = bench.vdd;
  auto& body = bench.body;

  for (size_t k = 0; k < requests.size(); ++k) {
    const auto& request = requests[k];
    if (request.arc >= cell_arcs.arcs.size() ||
        request.state >= cell_arcs.arcs[request.arc].states.size() ||
        !cell_arcs.arcs[request.arc].disable())
      throw Error(cell.name + ": disable request names no disable arc or state");
    const auto& arc = cell_arcs.arcs[request.arc];
    const auto& state = arc.states[request.state];
    const bool input_rise = state.positive;
    const Edge edge = input_edge(header, request.slew, input_rise);
    const std::string id = std::to_string(k);
    const std::string in = "v(" + lower(arc.related_pin) + ")";
    const std::string out = "v(" + lower(arc.pin) + ")";
    const std::string pin = lower(arc.pin);
    const double in_level = (input_rise ? th.input_rise : th.input_fall) / 100.0 * vdd;
    const double first =
        (input_rise ? th.slew_lower_rise : th.slew_upper_fall) / 100.0 * vdd;
    const double opposite = state.driven_high ? 0.0 : vdd;
    const double step =
        std::min(edge_step(edge.full), largest_disable_step * step_scale) * context.step_fraction;

    arcs::Vector before = state.inputs;
    before[arc.related_pin] = !input_rise;
    body << "* disable " << id << "\n" << static_inputs(before, vdd)
         << "alter cload_" << pin << " = " << number(request.load) << "\n"
         << "alter rpull_" << pin << " = " << number(disable_pull) << "\n"
         << "alter @vpull_" << pin << "[pwl] = " << dc_vector(opposite) << "\n"
         << "op\n"
         << "let start" << id << " = " << out << "\n"
         << "print start" << id << "\n";
    // The end level follows from the level just before the edge, which the
    // pull holds off the rail.
    if (state.driven_high)
      body << "let end_level = start" << id << " - " << number(disable_fraction * vdd) << "\n";
    else
      body << "let end_level = start" << id << " + " << number(disable_fraction * vdd) << "\n";
    body << "set end_level = \"$&end_level\"\ndestroy all\n"
         << "alter @vin_" << lower(arc.related_pin) << "[pwl] = " << pwl_vector(edge, start_time)
         << "\n"
         << "stop when " << in << (input_rise ? " > " : " < ") << number(in_level) << " when "
         << out << (state.driven_high ? " < " : " > ") << "$end_level\n"
         << "tran " << number(step) << " " << number(start_time + edge.full + disable_span)
         << " 0 " << number(step) << "\n"
         << "delete all\n"
         << "meas tran d" << id << " trig " << in << " val=" << number(in_level)
         << (input_rise ? " rise=1" : " fall=1") << " targ " << out << " val=$end_level"
         << (state.driven_high ? " fall=1" : " rise=1") << "\n"
         << "meas tran first" << id << " integ i(vin_" << lower(arc.related_pin)
         << ") from=" << number(edge_crossing(edge, start_time, first))
         << " to=" << number(edge_crossing(edge, start_time, in_level)) << "\n"
         << "let r1_" << id << " = -first" << id << " / " << number(in_level - first) << "\n"
         << "print r1_" << id << "\n"
         << "destroy all\n";
    bench.expected.insert(bench.expected.end(), {"start" + id, "d" + id, "r1_" + id});
  }

  const auto output = run_bench(context, cell_arcs, cell, netlist, bench);
  std::vector<DisableResult> results;
  for (size_t k = 0; k < requests.size(); ++k) {
    const std::string id = std::to_string(k);
    DisableResult result;
    result.start_level = output.measures.at("start" + id);
    result.delay = output.measures.at("d" + id);
    result.receiver1 = output.measures.at("r1_" + id);
    const auto& state = cell_arcs.arcs[requests[k].arc].states[requests[k].state];
    disable_end_level(result.start_level, state.driven_high, vdd);
    // A slow input edge can release the output before it reaches its own
    // delay threshold, so a negative delay is kept, as for any arc.
    if (!std::isfinite(result.delay))
      throw Error(cell.name + ": disable delay not finite at point " + id);
    results.push_back(result);
  }
  return results;
}

// ----------------------------------------------------------------------------
// driver-off capacitance
// ----------------------------------------------------------------------------
std::vector<std::pair<arcs::Vector, double>> off_state_capacitance(
    const CharContext& context, const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
    const std::filesystem::path& netlist, const std::string& output, double slew) {
  // input vectors with the output in high impedance, from its disable states
  std::set<arcs::Vector> vectors;
  for (const auto& arc : cell_arcs.arcs) {
    if (!arc.disable() || arc.pin != output) continue;
    for (const auto& state : arc.states) {
      arcs::Vector vector = state.inputs;
      vector[arc.related_pin] = state.positive;
      vectors.insert(vector);
    }
  }
  if (vectors.empty()) throw Error(cell.name + ": pin " + output + " has no disable state");

  Bench bench;
  bench.vdd = context.header.nom_voltage * context.header.units.voltage;
  const Edge ramp = input_edge(context.header, slew, true);
  const std::string pin = lower(output);
  const double stop = start_time + ramp.full + ramp_settle;
  const double step = edge_step(ramp.full);
  size_t k = 0;
  for (const auto& vector : vectors) {
    const std::string id = std::to_string(k++);
    bench.body << "* capacitance " << id << "\n" << static_inputs(vector, bench.vdd)
               << "alter cload_" << pin << " = 1e-18\n"
               << "alter rpull_" << pin << " = " << number(sense_resistance) << "\n"
               << "alter @vpull_" << pin << "[pwl] = " << pwl_vector(ramp, start_time) << "\n"
               << "tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n"
               << "meas tran q" << id << " integ i(vsense_" << pin << ") from=0\n"
               << "meas tran end" << id << " find v(" << pin << ") at="
               << number(stop - 2 * step) << "\n"
               << "destroy all\n";
    bench.expected.insert(bench.expected.end(), {"q" + id, "end" + id});
  }

  const auto result = run_bench(context, cell_arcs, cell, netlist, bench);
  std::vector<std::pair<arcs::Vector, double>> capacitance;
  k = 0;
  for (const auto& vector : vectors) {
    const std::string id = std::to_string(k++);
    const double end = result.measures.at("end" + id);
    if (std::fabs(end - bench.vdd) > 0.002 * bench.vdd)
      throw Error(cell.name + ": pin " + output + " ends its ramp at " + number(end) + " V");
    capacitance.emplace_back(vector, result.measures.at("q" + id) / bench.vdd);
  }
  return capacitance;
}

}  // namespace ogive::characterise
