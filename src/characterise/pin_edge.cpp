// ----------------------------------------------------------------------------
// pin_edge.cpp  input edges that no swept arc gives
// ----------------------------------------------------------------------------
#include <sstream>

#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/deck.hpp"

namespace ogive::characterise {

namespace {

constexpr double start_time = 10e-12;
constexpr double settle_time = 2e-9;   // internal nodes of a register settle

std::string number(double value) { return spice::spice_number(value); }

}  // namespace

arcs::Vector quiet_inputs(const arcs::CellArcs& cell_arcs, const std::string& pin) {
  const auto& reg = cell_arcs.reg;
  if (reg.empty()) throw Error(cell_arcs.cell + ": quiet inputs need a register");
  arcs::Vector levels;
  for (const auto& input : cell_arcs.inputs) {
    if (input == pin) continue;
    if (input == reg.clear) levels[input] = !reg.clear_level;
    else if (input == reg.preset) levels[input] = !reg.preset_level;
    else levels[input] = false;
  }
  return levels;
}

std::vector<PinEdgeResult> pin_edges(const CharContext& context, const arcs::CellArcs& cell_arcs,
                                     const spice::Subcircuit& cell,
                                     const std::filesystem::path& netlist,
                                     const std::vector<PinEdgeRequest>& requests) {
  const auto& header = context.header;
  const auto& th = header.thresholds;
  const double vdd = header.nom_voltage * header.units.voltage;

  std::ostringstream models, sources, loads, body;
  for (const auto& line : context.kit.model_lines) models << line << "\n";
  sources << spice::supply_sources(context.kit, cell.ports, vdd);
  for (const auto& input : cell_arcs.inputs)
    sources << "Vin_" << input << " " << input << " 0 pwl(0 0 1 0)\n";
  for (const auto& output : cell_arcs.outputs)
    loads << "Cload_" << output << " " << output << " 0 1e-15\n";

  std::vector<std::string> expected;
  for (size_t k = 0; k < requests.size(); ++k) {
    const auto& request = requests[k];
    const std::string id = std::to_string(k);
    const std::string pin = lower(request.pin);
    const Edge edge = input_edge(header, request.slew, request.rise);
    const double first =
        (request.rise ? th.slew_lower_rise : th.slew_upper_fall) / 100.0 * vdd;
    const double middle = (request.rise ? th.input_rise : th.input_fall) / 100.0 * vdd;
    const double last = (request.rise ? th.slew_upper_rise : th.slew_lower_fall) / 100.0 * vdd;
    const double t_first = edge_crossing(edge, start_time, first);
    const double t_middle = edge_crossing(edge, start_time, middle);
    const double t_last = edge_crossing(edge, start_time, last);
    const double stop = start_time + edge.full + settle_time;
    body << "* pin " << request.pin << (request.rise ? " rise" : " fall") << "\n";
    for (const auto& [name, value] : quiet_inputs(cell_arcs, request.pin))
      body << "alter @vin_" << lower(name) << "[pwl] = " << dc_vector(value ? vdd : 0.0) << "\n";
    body << "alter @vin_" << pin << "[pwl] = " << pwl_vector(edge, start_time) << "\n"
         << "tran " << number(edge_step(edge.full)) << " " << number(stop) << " 0 "
         << number(edge_step(edge.full)) << "\n"
         << "meas tran p" << id << "a integ i(vin_" << pin << ") from=" << number(t_first)
         << " to=" << number(t_middle) << "\n"
         << "meas tran p" << id << "b integ i(vin_" << pin << ") from=" << number(t_middle)
         << " to=" << number(t_last) << "\n"
         << "meas tran p" << id << "s integ i(vin_" << pin << ")\n"
         << "destroy all\n";
    expected.insert(expected.end(), {"p" + id + "a", "p" + id + "b", "p" + id + "s"});
  }

  std::string ports;
  for (const auto& port : cell.ports) ports += port + " ";
  spice::Deck deck;
  deck.text = spice::render(spice::load_template(context.decks, "arc_sweep"),
                            {{"cell", cell.name},
                             {"models", models.str()},
                             {"netlist", std::filesystem::absolute(netlist).string()},
                             {"temperature", number(header.nom_temperature)},
                             {"sources", sources.str()},
                             {"ports", ports},
                             {"loads", loads.str()},
                             {"body", body.str()}});
  deck.includes.push_back(std::filesystem::absolute(netlist));
  const auto output = context.runner.run(deck, expected);

  // The source current is positive into its plus node, so the charge into
  // the pin is its negated integral.
  std::vector<PinEdgeResult> results;
  for (size_t k = 0; k < requests.size(); ++k) {
    const auto& request = requests[k];
    const std::string id = std::to_string(k);
    const double sign = request.rise ? 1.0 : -1.0;
    const double first =
        (request.rise ? th.slew_lower_rise : th.slew_upper_fall) / 100.0 * vdd;
    const double middle = (request.rise ? th.input_rise : th.input_fall) / 100.0 * vdd;
    const double last = (request.rise ? th.slew_upper_rise : th.slew_lower_fall) / 100.0 * vdd;
    PinEdgeResult result;
    result.receiver1 = -output.measures.at("p" + id + "a") / (middle - first);
    result.receiver2 = -output.measures.at("p" + id + "b") / (last - middle);
    result.swing = -sign * output.measures.at("p" + id + "s") / vdd;
    if (!(result.receiver1 > 0) || !(result.receiver2 > 0) || !(result.swing > 0))
      throw Error(cell.name + ": pin " + request.pin + " takes no charge on its " +
                  (request.rise ? "rising" : "falling") + " edge");
    results.push_back(result);
  }
  return results;
}

}  // namespace ogive::characterise
