// ----------------------------------------------------------------------------
// power_check.cpp  internal energy and leakage against a second deck
// ----------------------------------------------------------------------------
#include "characterise/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/deck.hpp"

namespace ogive::characterise {

namespace {

// The second deck runs every edge this long past its end, far beyond the
// settling of the largest sample load, and fails a point whose output is
// then still more than 0.2 % of the supply from its rail.
constexpr double settle_span = 20e-9;
constexpr double settled_fraction = 0.002;
constexpr double check_gmin = 1e-16;     // S
constexpr double edge_start = 10e-12;
// An enable point holds its output at the opposite rail until 5 ps before
// its edge, as the sweep does, but through a conductance of its own.
constexpr double hold_conductance = 1e-3;   // S
constexpr double hold_off = 5e-12;

std::string number(double value) { return spice::spice_number(value); }

struct PowerDeck {
  std::string text;
  std::vector<std::string> expected;
  std::vector<std::string> power_ports;
  double vdd = 0;
};

std::string static_levels(const arcs::Vector& levels, double vdd) {
  std::ostringstream body;
  for (const auto& [name, value] : levels)
    body << "alter @vin_" << lower(name) << "[pwl] = [ 0 " << number(value ? vdd : 0.0) << " 1 "
         << number(value ? vdd : 0.0) << " ]\n";
  return body.str();
}

PowerDeck power_deck(const CharContext& context, const arcs::CellArcs& cell_arcs,
                     const spice::Subcircuit& cell, const std::filesystem::path& netlist,
                     const std::vector<SettledEnergy>& points, bool leakage,
                     const std::vector<SettledEnergy>& pins = {}) {
  const auto& header = context.header;
  PowerDeck deck;
  deck.vdd = header.nom_voltage * header.units.voltage;
  std::ostringstream models, sources, loads, body;
  for (const auto& line : context.kit.model_lines) models << line << "\n";
  for (const auto& port : cell.ports) {
    if (contains(context.kit.power_supplies, port)) {
      sources << "Vsupply_" << port << " " << port << " 0 " << number(deck.vdd) << "\n";
      deck.power_ports.push_back(port);
    } else if (contains(context.kit.ground_supplies, port)) {
      sources << "Vsupply_" << port << " " << port << " 0 0\n";
    }
  }
  if (deck.power_ports.empty()) throw Error(cell.name + ": no power supply port");
  for (const auto& input : cell_arcs.inputs)
    sources << "Vin_" << input << " " << input << " 0 pwl(0 0 1 0)\n";
  for (const auto& output : cell_arcs.outputs)
    loads << "Vload_" << output << " " << output << " " << output << "_load 0\n"
          << "Cload_" << output << " " << output << "_load 0 1e-15\n";
  std::vector<std::string> held;
  for (const auto& pin : cell_arcs.pins)
    if (pin.direction == "output" && (!pin.three_state.empty() || !cell_arcs.reg.empty()))
      held.push_back(pin.name);
  for (const auto& output : held)
    loads << "Vhold_" << output << " hold_" << output << " 0 dc 0\n"
          << "Vholdon_" << output << " holdon_" << output << " 0 pwl(0 0 1 0)\n"
          << "Bhold_" << output << " " << output << " 0 I = v(holdon_" << output << ") * (v("
          << output << ") - v(hold_" << output << ")) * " << number(hold_conductance) << "\n";
  // A sequential point loads its state as the sweep does, with its outputs
  // held at the loaded levels through ten times that conductance, and an
  // enable point runs the enable preload with its output held.
  const arcs::Sequence sequence{};
  const EnablePreload preload{};
  const auto enable = [](const arcs::Arc& arc) { return arc.timing_type == "three_state_enable"; };
  auto begin_of = [&](const arcs::Arc& arc) {
    return arc.sequential() ? sequence.edge : enable(arc) ? preload.read : edge_start;
  };
  auto levels = [&](const arcs::Arc& arc, const arcs::SideState& state) {
    if (!arc.sequential() && !enable(arc)) return static_levels(state.inputs, deck.vdd);
    std::ostringstream lines;
    for (const auto& input : cell_arcs.inputs)
      if (input != arc.related_pin)
        lines << "alter @vin_" << lower(input) << "[pwl] = "
              << (enable(arc) ? enable_preload_vector(preload, cell.name, arc, state, input,
                                                      deck.vdd, {})
                              : arcs::sequence_vector(sequence, cell_arcs.reg, state, input,
                                                      deck.vdd, {}))
              << "\n";
    return lines.str();
  };
  auto related = [&](const arcs::Arc& arc, const arcs::SideState& state, const Edge& edge) {
    if (!arc.sequential() && !enable(arc)) return pwl_vector(edge, edge_start);
    std::vector<std::pair<double, double>> measured;
    for (size_t k = 0; k < edge.times.size(); ++k)
      measured.emplace_back(begin_of(arc) + edge.times[k] - edge.times.front(), edge.volts[k]);
    if (enable(arc))
      return enable_preload_vector(preload, cell.name, arc, state, arc.related_pin, deck.vdd,
                                   measured);
    return arcs::sequence_vector(sequence, cell_arcs.reg, state, arc.related_pin, deck.vdd,
                                 measured);
  };
  // measured output at its load, every other output at the fixed one
  auto load_lines = [&](const arcs::Arc& arc, double load) {
    std::ostringstream lines;
    for (const auto& output : cell_arcs.outputs)
      lines << "alter cload_" << lower(output) << " = "
            << number(output == arc.pin ? load : other_output_load) << "\n";
    return lines.str();
  };
  auto holds = [&](const arcs::Arc& arc, const arcs::SideState& state) {
    std::ostringstream lines;
    for (const auto& output : held) {
      if (enable(arc) && arc.pin == output) {
        const double off = preload.read - hold_off;
        lines << "alter vhold_" << lower(output) << " dc = "
              << number(state.driven_high ? 0.0 : deck.vdd) << "\n"
              << "alter @vholdon_" << lower(output) << "[pwl] = [ 0 0 " << number(preload.hold)
              << " 0 " << number(preload.hold + 1e-12) << " 1 " << number(off - 1e-12) << " 1 "
              << number(off) << " 0 ]\n";
      } else if (arc.sequential()) {
        const auto& reg = cell_arcs.reg;
        const bool level =
            arcs::stored_level(reg, cell_arcs, output, state.preload.at(reg.data));
        const double off = sequence.edge - hold_off;
        lines << "alter vhold_" << lower(output) << " dc = " << number(level ? deck.vdd : 0.0)
              << "\n"
              << "alter @vholdon_" << lower(output) << "[pwl] = [ 0 10 " << number(off - 1e-12)
              << " 10 " << number(off) << " 0 ]\n";
      } else
        lines << "alter @vholdon_" << lower(output) << "[pwl] = [ 0 0 1 0 ]\n";
    }
    return lines.str();
  };
  auto holds_off = [&] {
    std::ostringstream lines;
    for (const auto& output : held)
      lines << "alter @vholdon_" << lower(output) << "[pwl] = [ 0 0 1 0 ]\n";
    return lines.str();
  };

  // energy points
  for (size_t k = 0; k < points.size(); ++k) {
    const auto& point = points[k];
    const auto& arc = cell_arcs.arcs.at(point.arc);
    const auto& state = arc.states.at(point.state);
    const Edge edge = input_edge(header, point.slew, point.input_rise);
    const double begin = begin_of(arc);
    const double stop = begin + edge.full + settle_span;
    const double step = edge_step(edge.full);
    const std::string id = std::to_string(k);
    const std::string out = "v(" + lower(arc.pin) + ")";
    arcs::Vector final_state = state.inputs;
    final_state[arc.related_pin] = point.input_rise;

    body << "* energy " << id << "\n" << levels(arc, state)
         << holds(arc, state)
         << "alter @vin_" << lower(arc.related_pin) << "[pwl] = " << related(arc, state, edge)
         << "\n"
         << load_lines(arc, point.load)
         << "tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n"
         << "meas tran begin" << id << " find " << out << " at=" << number(begin) << "\n"
         << "meas tran end" << id << " find " << out << " at=" << number(stop - 1e-12) << "\n";
    deck.expected.insert(deck.expected.end(), {"begin" + id, "end" + id});
    for (size_t o = 0; o < cell_arcs.outputs.size(); ++o) {
      if (cell_arcs.outputs[o] == arc.pin) continue;
      const std::string other = "v(" + lower(cell_arcs.outputs[o]) + ")";
      const std::string name = std::to_string(k) + "n" + std::to_string(o);
      body << "meas tran other_begin" << name << " find " << other << " at=" << number(begin)
           << "\n"
           << "meas tran other_end" << name << " find " << other << " at=" << number(stop - 1e-12)
           << "\n";
      deck.expected.insert(deck.expected.end(), {"other_begin" + name, "other_end" + name});
    }
    for (size_t p = 0; p < deck.power_ports.size(); ++p) {
      const std::string name = "supply" + id + "n" + std::to_string(p);
      body << "meas tran " << name << " integ i(vsupply_" << lower(deck.power_ports[p])
           << ") from=" << number(begin) << "\n";
      deck.expected.push_back(name);
    }
    // the final state's leakage with every hold off
    body << "destroy all\n" << static_levels(final_state, deck.vdd) << holds_off()
         << "option gmin=" << number(check_gmin) << "\nop\n";
    for (size_t p = 0; p < deck.power_ports.size(); ++p) {
      const std::string name = "rest" + id + "n" + std::to_string(p);
      body << "let " << name << " = -i(vsupply_" << lower(deck.power_ports[p]) << ")\nprint "
           << name << "\n";
      deck.expected.push_back(name);
    }
    body << "option gmin=" << number(default_gmin) << "\ndestroy all\n";
  }

  // Pin capacitance of each edge: ngspice's own integral of the source
  // current between ngspice's own crossings of the first slew threshold and
  // the delay threshold, a route apart from the sweep's waveform reader.
  const auto& th = header.thresholds;
  for (size_t k = 0; k < pins.size(); ++k) {
    const auto& pin = pins[k];
    const Edge edge = input_edge(header, pin.slew, pin.input_rise);
    if (pin.arc >= cell_arcs.arcs.size()) {
      // an edge that no arc gives, with the other inputs quiet
      const std::string input = cell_arcs.inputs.at(pin.state);
      const double first =
          (pin.input_rise ? th.slew_lower_rise : th.slew_upper_fall) / 100.0 * deck.vdd;
      const double delay = (pin.input_rise ? th.input_rise : th.input_fall) / 100.0 * deck.vdd;
      const std::string id = std::to_string(k);
      const std::string in = "v(" + lower(input) + ")";
      const std::string edge_word = pin.input_rise ? " rise=1" : " fall=1";
      const double stop = edge_start + edge.full + settle_span;
      const double step = edge_step(edge.full);
      body << "* pin " << id << "\n" << static_levels(quiet_inputs(cell_arcs, input), deck.vdd)
           << holds_off()
           << "alter @vin_" << lower(input) << "[pwl] = " << pwl_vector(edge, edge_start) << "\n"
           << "tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n"
           << "meas tran pin_first" << id << " when " << in << "=" << number(first) << edge_word
           << "\n"
           << "meas tran pin_delay" << id << " when " << in << "=" << number(delay) << edge_word
           << "\n"
           << "meas tran pin_charge" << id << " integ i(vin_" << lower(input)
           << ") from=$&pin_first" << id << " to=$&pin_delay" << id << "\n"
           << "meas tran pin_swing" << id << " integ i(vin_" << lower(input) << ") from="
           << number(edge_start) << "\n"
           << "let pin_capacitance" << id << " = -pin_charge" << id << " / "
           << number(delay - first) << "\nprint pin_capacitance" << id << "\n"
           << "let pin_swing_capacitance" << id << " = abs(pin_swing" << id << ") / "
           << number(deck.vdd) << "\nprint pin_swing_capacitance" << id << "\ndestroy all\n";
      deck.expected.insert(deck.expected.end(),
                           {"pin_capacitance" + id, "pin_swing_capacitance" + id});
      continue;
    }
    const auto& arc = cell_arcs.arcs.at(pin.arc);
    const double first =
        (pin.input_rise ? th.slew_lower_rise : th.slew_upper_fall) / 100.0 * deck.vdd;
    const double delay = (pin.input_rise ? th.input_rise : th.input_fall) / 100.0 * deck.vdd;
    const std::string id = std::to_string(k);
    const std::string in = "v(" + lower(arc.related_pin) + ")";
    const std::string edge_word = pin.input_rise ? " rise=1" : " fall=1";
    const double begin = begin_of(arc);
    const std::string wait = arc.sequential() || enable(arc) ? " td=" + number(begin) : "";
    const double stop = begin + edge.full + settle_span;
    const double step = edge_step(edge.full);
    const auto& state = arc.states.at(pin.state);
    body << "* pin " << id << "\n" << levels(arc, state) << holds(arc, state)
         << "alter @vin_" << lower(arc.related_pin) << "[pwl] = " << related(arc, state, edge)
         << "\n"
         << load_lines(arc, pin.load)
         << "tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n"
         << "meas tran pin_first" << id << " when " << in << "=" << number(first) << edge_word
         << wait << "\n"
         << "meas tran pin_delay" << id << " when " << in << "=" << number(delay) << edge_word
         << wait << "\n"
         << "meas tran pin_charge" << id << " integ i(vin_" << lower(arc.related_pin)
         << ") from=$&pin_first" << id << " to=$&pin_delay" << id << "\n"
         << "meas tran pin_swing" << id << " integ i(vin_" << lower(arc.related_pin)
         << ") from=" << number(begin) << "\n"
         << "let pin_capacitance" << id << " = -pin_charge" << id << " / " << number(delay - first)
         << "\nprint pin_capacitance" << id << "\n"
         << "let pin_swing_capacitance" << id << " = abs(pin_swing" << id << ") / "
         << number(deck.vdd) << "\nprint pin_swing_capacitance" << id << "\ndestroy all\n";
    deck.expected.insert(deck.expected.end(),
                         {"pin_capacitance" + id, "pin_swing_capacitance" + id});
  }

  // leakage of every input state
  if (leakage) {
    const size_t count = size_t(1) << cell_arcs.inputs.size();
    body << holds_off() << "option gmin=" << number(check_gmin) << "\n";
    for (size_t v = 0; v < count; ++v) {
      arcs::Vector vector;
      for (size_t i = 0; i < cell_arcs.inputs.size(); ++i) vector[cell_arcs.inputs[i]] = (v >> i) & 1;
      body << "* leakage " << v << "\n" << static_levels(vector, deck.vdd) << "op\n";
      for (size_t p = 0; p < deck.power_ports.size(); ++p) {
        const std::string name = "leak" + std::to_string(v) + "n" + std::to_string(p);
        body << "let " << name << " = -i(vsupply_" << lower(deck.power_ports[p]) << ")\nprint "
             << name << "\n";
        deck.expected.push_back(name);
      }
      body << "destroy all\n";
    }
  }

  std::string ports;
  for (const auto& port : cell.ports) ports += port + " ";
  deck.text = spice::render(spice::load_template(context.decks, "power_check"),
                            {{"cell", cell.name},
                             {"models", models.str()},
                             {"netlist", std::filesystem::absolute(netlist).string()},
                             {"temperature", number(header.nom_temperature)},
                             {"sources", sources.str()},
                             {"ports", ports},
                             {"loads", loads.str()},
                             {"body", body.str()}});
  return deck;
}

spice::RunOutput run_power_deck(const CharContext& context, const PowerDeck& deck,
                                const std::filesystem::path& netlist) {
  spice::Deck run;
  run.text = deck.text;
  run.includes.push_back(std::filesystem::absolute(netlist));
  return context.runner.run(run, deck.expected);
}

const liberty::Group* power_group(const liberty::Group& cell, const arcs::Arc& arc) {
  const auto* pin = cell.group("pin", arc.pin);
  if (!pin) return nullptr;
  for (const auto* power : pin->groups_of("internal_power")) {
    const auto* related = power->value("related_pin");
    if (related && *related == arc.related_pin && !power->value("when")) return power;
  }
  return nullptr;
}

}  // namespace

double energy_bound(double direct) { return std::max(0.05 * std::fabs(direct), 0.5e-15); }

double greatest_energy(const std::vector<double>& energies, const std::vector<size_t>& members) {
  if (members.empty()) throw Error("greatest energy of no states");
  double greatest = -INFINITY;
  for (size_t k : members) {
    if (k >= energies.size()) throw Error("energy group names a point that was not run");
    greatest = std::max(greatest, energies[k]);
  }
  return greatest;
}

namespace {

// figures of one power deck
std::vector<PinCapacitance> pins_of(const spice::RunOutput& output, size_t count) {
  std::vector<PinCapacitance> capacitance;
  for (size_t k = 0; k < count; ++k)
    capacitance.push_back({output.measures.at("pin_capacitance" + std::to_string(k)),
                           output.measures.at("pin_swing_capacitance" + std::to_string(k))});
  return capacitance;
}

std::vector<double> energies_of(const CharContext& context, const arcs::CellArcs& cell_arcs,
                                const spice::Subcircuit& cell, const PowerDeck& deck,
                                const spice::RunOutput& output,
                                const std::vector<SettledEnergy>& points);

std::map<arcs::Vector, double> leakage_of(const arcs::CellArcs& cell_arcs, const PowerDeck& deck,
                                          const spice::RunOutput& output);

}  // namespace

std::vector<PinCapacitance> direct_pin_capacitance(const CharContext& context,
                                                   const arcs::CellArcs& cell_arcs,
                                                   const spice::Subcircuit& cell,
                                                   const std::filesystem::path& netlist,
                                                   const std::vector<SettledEnergy>& pins) {
  const PowerDeck deck = power_deck(context, cell_arcs, cell, netlist, {}, false, pins);
  return pins_of(run_power_deck(context, deck, netlist), pins.size());
}
double leakage_bound(double direct) { return 0.02 * std::fabs(direct); }

// ----------------------------------------------------------------------------
// second simulation
// ----------------------------------------------------------------------------
std::vector<double> settled_energies(const CharContext& context, const arcs::CellArcs& cell_arcs,
                                     const spice::Subcircuit& cell,
                                     const std::filesystem::path& netlist,
                                     const std::vector<SettledEnergy>& points) {
  const PowerDeck deck = power_deck(context, cell_arcs, cell, netlist, points, false);
  return energies_of(context, cell_arcs, cell, deck, run_power_deck(context, deck, netlist),
                     points);
}

std::map<arcs::Vector, double> low_gmin_leakage(const CharContext& context,
                                                const arcs::CellArcs& cell_arcs,
                                                const spice::Subcircuit& cell,
                                                const std::filesystem::path& netlist) {
  const PowerDeck deck = power_deck(context, cell_arcs, cell, netlist, {}, true);
  return leakage_of(cell_arcs, deck, run_power_deck(context, deck, netlist));
}

namespace {

std::vector<double> energies_of(const CharContext& context, const arcs::CellArcs& cell_arcs,
                                const spice::Subcircuit& cell, const PowerDeck& deck,
                                const spice::RunOutput& output,
                                const std::vector<SettledEnergy>& points) {
  std::vector<double> energies;
  for (size_t k = 0; k < points.size(); ++k) {
    const std::string id = std::to_string(k);
    const auto& point = points[k];
    const auto& arc = cell_arcs.arcs.at(point.arc);
    const bool output_rise = arcs::output_rises(arc, arc.states.at(point.state), point.input_rise);
    const Edge edge = input_edge(context.header, point.slew, point.input_rise);
    const double window = edge.full + settle_span;   // from the edge's start, sequential or not

    const double end = output.measures.at("end" + id);
    const double rail = output_rise ? deck.vdd : 0.0;
    if (std::fabs(end - rail) > settled_fraction * deck.vdd)
      throw Error(cell.name + ": power check point " + id + " ends at " + number(end) +
                  " V, not settled");
    double supply = 0, rest = 0;
    for (size_t p = 0; p < deck.power_ports.size(); ++p) {
      supply -= output.measures.at("supply" + id + "n" + std::to_string(p));
      rest += output.measures.at("rest" + id + "n" + std::to_string(p));
    }
    // The energy that charged the load comes from the load's own swing here,
    // a route apart from the sweep's integral of the load current.
    double energy = deck.vdd * supply - deck.vdd * rest * window;
    if (output_rise)
      energy -= deck.vdd * point.load * (end - output.measures.at("begin" + id));
    for (size_t o = 0; o < cell_arcs.outputs.size(); ++o) {
      if (cell_arcs.outputs[o] == arc.pin) continue;
      const std::string name = id + "n" + std::to_string(o);
      const double swing =
          output.measures.at("other_end" + name) - output.measures.at("other_begin" + name);
      energy -= deck.vdd * other_output_load * std::max(0.0, swing);
    }
    energies.push_back(energy);
  }
  return energies;
}

std::map<arcs::Vector, double> leakage_of(const arcs::CellArcs& cell_arcs, const PowerDeck& deck,
                                          const spice::RunOutput& output) {
  std::map<arcs::Vector, double> leakage;
  const size_t count = size_t(1) << cell_arcs.inputs.size();
  for (size_t v = 0; v < count; ++v) {
    arcs::Vector vector;
    for (size_t i = 0; i < cell_arcs.inputs.size(); ++i) vector[cell_arcs.inputs[i]] = (v >> i) & 1;
    double power = 0;
    for (size_t p = 0; p < deck.power_ports.size(); ++p)
      power += deck.vdd * output.measures.at("leak" + std::to_string(v) + "n" + std::to_string(p));
    leakage[vector] = power;
  }
  return leakage;
}

}  // namespace

// ----------------------------------------------------------------------------
// check against the written cell
// ----------------------------------------------------------------------------
PowerCheck check_power(const CharContext& context, const liberty::KitCell& kit_cell,
                       const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
                       const std::filesystem::path& netlist, const liberty::Group& written_cell) {
  const auto& units = context.header.units;

  // the centre of the middle grid cell of every arc, both edges
  std::vector<SettledEnergy> points;
  std::vector<std::vector<size_t>> entries;   // points of each written entry
  std::vector<double> written;
  std::vector<std::string> items;
  for (size_t a = 0; a < cell_arcs.arcs.size(); ++a) {
    const auto& arc = cell_arcs.arcs[a];
    const auto* power = power_group(written_cell, arc);
    if (!power) throw Error(cell.name + ": no written internal_power for " + arc.related_pin +
                            " to " + arc.pin);
    // Each output edge once, held to the greatest energy over every state
    // and input edge that gives it, because the unconditional table written
    // for that edge holds the greatest entries over them.
    if (arc.disable()) continue;
    std::vector<std::vector<std::pair<size_t, bool>>> cases;
    for (size_t s = 0; s < arc.states.size(); ++s)
      for (bool input_rise : arcs::input_edges(arc, arc.states[s])) {
        const bool output_rise = arcs::output_rises(arc, arc.states[s], input_rise);
        bool seen = false;
        for (auto& members : cases) {
          const auto& [other, other_rise] = members.front();
          if (arcs::output_rises(arc, arc.states[other], other_rise) != output_rise) continue;
          members.emplace_back(s, input_rise);
          seen = true;
        }
        if (!seen) cases.push_back({{s, input_rise}});
      }
    for (const auto& members : cases) {
      const auto& [state, input_rise] = members.front();
      const bool output_rise = arcs::output_rises(arc, arc.states[state], input_rise);
      const std::string kind = output_rise ? "rise_power" : "fall_power";
      const auto groups = power->groups_of(kind);
      if (groups.empty()) throw Error(cell.name + ": no " + kind + " for " + arc.related_pin);
      const auto table = read_written_table(*groups.front(), units, units.energy(),
                                            cell.name + " " + kind);
      if (table.index_1.size() < 2 || table.index_2.size() < 2)
        throw Error(cell.name + ": " + kind + " grid too small");
      const size_t i = (table.index_1.size() - 2) / 2, j = (table.index_2.size() - 2) / 2;
      const double slew = 0.5 * (table.index_1[i] + table.index_1[i + 1]);
      const double load = 0.5 * (table.index_2[j] + table.index_2[j + 1]);
      std::vector<size_t> group;
      for (const auto& [member, member_rise] : members) {
        group.push_back(points.size());
        points.push_back({a, member_rise, slew, load, member});
      }
      entries.push_back(group);
      written.push_back(table.at(slew, load));
      char where[160];
      std::snprintf(where, sizeof where, "%s/%s-%s/input %s/%.4g ps %.4g fF", cell.name.c_str(),
                    arc.related_pin.c_str(), arc.pin.c_str(), input_rise ? "rise" : "fall",
                    slew * 1e12, load * 1e15);
      items.push_back(where);
    }
  }

  // each edge of every input pin at the kit's middle slew and load
  std::vector<SettledEnergy> pins;
  std::vector<std::pair<std::string, double>> written_pins;
  // Each edge runs in the state that the written figure was measured in.
  for (size_t i = 0; i < cell_arcs.inputs.size(); ++i) {
    const auto& input = cell_arcs.inputs[i];
    const auto* pin = written_cell.group("pin", input);
    for (bool input_rise : {true, false}) {
      const std::string name = input_rise ? "rise_capacitance" : "fall_capacitance";
      if (!pin || !pin->value(name)) throw Error(cell.name + ": no written " + name + " of " + input);
      const auto found = find_pin_edge_arc(cell_arcs, input, input_rise);
      if (!found) {
        // the quiet-input bench of the characterisation, at the middle slew
        // of the cell's first arc; the input's index stands in the state
        const auto& first = cell_arcs.arcs.front();
        const auto* grid = kit_cell.grid(first.related_pin, first.pin, first.timing_type);
        if (!grid) throw Error(cell.name + ": the kit has no table for " + first.related_pin);
        pins.push_back({cell_arcs.arcs.size(), input_rise,
                        grid->index_1[grid->index_1.size() / 2] * units.time, 0.0, i});
        written_pins.emplace_back(cell.name + "/" + input + "/" + name,
                                  std::stod(*pin->value(name)) * units.capacitance);
        continue;
      }
      const auto [a, state] = *found;
      const auto* grid = kit_cell.grid(input, cell_arcs.arcs[a].pin, cell_arcs.arcs[a].timing_type);
      if (!grid) throw Error(cell.name + ": the kit has no table for pin " + input);
      const double slew = grid->index_1[grid->index_1.size() / 2] * units.time;
      const double load = grid->index_2[grid->index_2.size() / 2] * units.capacitance;
      pins.push_back({a, input_rise, slew, load, state});
      written_pins.emplace_back(cell.name + "/" + input + "/" + name,
                                std::stod(*pin->value(name)) * units.capacitance);
    }
  }
  // energy, pins and leakage in one deck, with one model load
  const PowerDeck deck = power_deck(context, cell_arcs, cell, netlist, points, true, pins);
  const auto output = run_power_deck(context, deck, netlist);

  PowerCheck check;
  const auto energies = energies_of(context, cell_arcs, cell, deck, output, points);
  for (size_t k = 0; k < entries.size(); ++k) {
    const double direct = greatest_energy(energies, entries[k]);
    check.energy.push_back({items[k], written[k], direct, energy_bound(direct)});
  }

  const auto direct_pins = pins_of(output, pins.size());
  for (size_t k = 0; k < pins.size(); ++k)
    check.pin.push_back({written_pins[k].first, written_pins[k].second, direct_pins[k].window,
                         ccs::capacitance_bound(direct_pins[k].window)});

  // capacitance, the charge over the whole swing, against the mean of both
  // edges' runs
  for (size_t k = 0; k + 1 < pins.size(); k += 2) {
    const std::string input = cell_arcs.inputs.at(k / 2);
    const auto* pin = written_cell.group("pin", input);
    if (!pin->value("capacitance")) throw Error(cell.name + ": no written capacitance of " + input);
    const double direct = 0.5 * (direct_pins[k].swing + direct_pins[k + 1].swing);
    check.pin.push_back({cell.name + "/" + input + "/capacitance",
                         std::stod(*pin->value("capacitance")) * units.capacitance, direct,
                         ccs::capacitance_bound(direct)});
  }

  // every leakage state of the written cell
  const auto states = leakage_of(cell_arcs, deck, output);
  const auto written_states = written_cell.groups_of("leakage_power");
  for (const auto& [vector, power] : states) {
    const std::string when = arcs::when_string(vector);
    const liberty::Group* found = nullptr;
    for (const auto* group : written_states) {
      const auto* text = group->value("when");
      if (text && *text == when) found = group;
    }
    if (!found || !found->value("value"))
      throw Error(cell.name + ": no written leakage_power for " + when);
    const double value = std::stod(*found->value("value")) * units.leakage_power;
    check.leakage.push_back({cell.name + "/leakage/" + when, value, power, leakage_bound(power)});
  }
  return check;
}

}  // namespace ogive::characterise
