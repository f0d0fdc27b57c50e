// ----------------------------------------------------------------------------
// search.cpp  vector search on the cell netlist
// ----------------------------------------------------------------------------
#include "arcs/search.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/function.hpp"
#include "spice/deck.hpp"

namespace ogive::arcs {

namespace {

constexpr double pull_resistance = 100e3;
constexpr double rail_fraction = 0.1;

std::string level_name(Level level) {
  switch (level) {
    case Level::low: return "0";
    case Level::high: return "1";
    default: return "Z";
  }
}

}  // namespace

// ----------------------------------------------------------------------------
// truth table
// ----------------------------------------------------------------------------
Level classify_level(double pulled_low, double pulled_high, double vdd) {
  const double low_limit = rail_fraction * vdd;
  const double high_limit = (1.0 - rail_fraction) * vdd;
  if (pulled_low < low_limit && pulled_high < low_limit) return Level::low;
  if (pulled_low > high_limit && pulled_high > high_limit) return Level::high;
  if (pulled_low < low_limit && pulled_high > high_limit) return Level::high_impedance;
  std::ostringstream message;
  message << "output level undetermined: " << pulled_low << " V pulled low, "
          << pulled_high << " V pulled high";
  throw Error(message.str());
}

std::string Arc::timing_sense() const {
  bool any_positive = false, any_negative = false;
  for (const auto& state : states) (state.positive ? any_positive : any_negative) = true;
  if (any_positive && any_negative) return "non_unate";
  return any_positive ? "positive_unate" : "negative_unate";
}

bool Arc::three_state() const {
  return timing_type == "three_state_enable" || timing_type == "three_state_disable";
}

bool Arc::disable() const { return timing_type == "three_state_disable"; }

bool Arc::sequential() const {
  return timing_type == "rising_edge" || timing_type == "falling_edge" ||
         timing_type == "clear" || timing_type == "preset";
}

bool Arc::constraint() const {
  for (const char* stem : {"setup_", "hold_", "recovery_", "removal_"})
    if (timing_type.rfind(stem, 0) == 0) return true;
  return timing_type == "min_pulse_width";
}

std::vector<bool> input_edges(const Arc& arc, const SideState& state) {
  if (arc.three_state() || arc.constraint()) return {state.positive};
  if (arc.timing_type == "rising_edge") return {true};
  if (arc.timing_type == "falling_edge") return {false};
  if (arc.sequential()) return {state.positive == state.driven_high};
  return {true, false};
}

bool output_rises(const Arc& arc, const SideState& state, bool input_rise) {
  if (arc.constraint()) throw Error("constraint " + arc.related_pin + " to " + arc.pin +
                                    " has no output edge");
  if (arc.sequential()) {
    const auto edges = input_edges(arc, state);
    if (input_rise != edges.front())
      throw Error("arc " + arc.related_pin + " to " + arc.pin + " has no " +
                  (input_rise ? "rising" : "falling") + " input edge in state " +
                  when_string(state.inputs));
    return state.driven_high;
  }
  if (!arc.three_state()) return input_rise == state.positive;
  if (input_rise != state.positive)
    throw Error("arc " + arc.related_pin + " to " + arc.pin + " has no " +
                (input_rise ? "rising" : "falling") + " input edge in state " +
                when_string(state.inputs));
  return arc.disable() ? !state.driven_high : state.driven_high;
}

std::vector<Arc> arcs_from_truth(const std::vector<std::string>& inputs,
                                 const std::vector<std::string>& outputs,
                                 const std::vector<Row>& rows) {
  std::map<Vector, const Row*> by_vector;
  for (const auto& row : rows) by_vector[row.inputs] = &row;
  if (by_vector.size() != (size_t(1) << inputs.size()))
    throw Error("truth table incomplete: " + std::to_string(by_vector.size()) + " of " +
                std::to_string(size_t(1) << inputs.size()) + " vectors");

  // One edge of the related pin between a driven level and high impedance
  // is an enable one way and a disable the other.
  std::vector<Arc> arcs;
  for (const auto& output : outputs) {
    for (const auto& related : inputs) {
      Arc arc, enable, disable;
      arc.related_pin = enable.related_pin = disable.related_pin = related;
      arc.pin = enable.pin = disable.pin = output;
      enable.timing_type = "three_state_enable";
      disable.timing_type = "three_state_disable";
      for (const auto& [vector, row] : by_vector) {
        if (vector.at(related)) continue;
        Vector raised = vector;
        raised[related] = true;
        const Level before = row->outputs.at(output);
        const Level after = by_vector.at(raised)->outputs.at(output);
        if (before == after) continue;
        SideState state;
        for (const auto& [name, value] : vector)
          if (name != related) state.inputs[name] = value;
        if (before == Level::high_impedance) {
          state.driven_high = after == Level::high;
          state.positive = true;
          enable.states.push_back(state);
          state.positive = false;
          disable.states.push_back(state);
        } else if (after == Level::high_impedance) {
          state.driven_high = before == Level::high;
          state.positive = false;
          enable.states.push_back(state);
          state.positive = true;
          disable.states.push_back(state);
        } else {
          state.positive = after == Level::high;
          arc.states.push_back(state);
        }
      }
      for (const auto* found : {&arc, &enable, &disable})
        if (!found->states.empty()) arcs.push_back(*found);
    }
  }
  return arcs;
}

// ----------------------------------------------------------------------------
// supplies
// ----------------------------------------------------------------------------
std::vector<PgPin> classify_supplies(const Kit& kit, const spice::Subcircuit& cell) {
  std::vector<PgPin> pg_pins;
  for (const auto& port : cell.ports) {
    if (!is_supply(kit, port)) continue;
    bool pmos_channel = false, nmos_channel = false, pmos_bulk = false, nmos_bulk = false;
    for (const auto& device : cell.devices) {
      const bool pmos = contains(kit.pmos_models, device.model);
      const bool nmos = contains(kit.nmos_models, device.model);
      if (!pmos && !nmos) throw Error(cell.name + ": unlisted device model " + device.model);
      if (device.nodes.size() != 4)
        throw Error(cell.name + ": device " + device.name + " has not four terminals");
      const bool channel = device.nodes[0] == port || device.nodes[2] == port;
      const bool bulk = device.nodes[3] == port;
      if (pmos) { pmos_channel |= channel; pmos_bulk |= bulk; }
      if (nmos) { nmos_channel |= channel; nmos_bulk |= bulk; }
    }
    PgPin pg{port, ""};
    if (pmos_channel && !nmos_channel) pg.type = "primary_power";
    else if (nmos_channel && !pmos_channel) pg.type = "primary_ground";
    else if (!pmos_channel && !nmos_channel && pmos_bulk && !nmos_bulk) pg.type = "nwell";
    else if (!pmos_channel && !nmos_channel && nmos_bulk && !pmos_bulk) pg.type = "pwell";
    else throw Error(cell.name + ": supply port " + port + " can't be classified");
    const bool listed_power = contains(kit.power_supplies, port);
    const bool power_type = pg.type == "primary_power" || pg.type == "nwell";
    if (listed_power != power_type)
      throw Error(cell.name + ": supply port " + port + " is " + pg.type +
                  " in the netlist but listed otherwise in the kit file");
    pg_pins.push_back(pg);
  }
  return pg_pins;
}

// ----------------------------------------------------------------------------
// function confirmation
// ----------------------------------------------------------------------------
void confirm_function(const liberty::KitCell& kit_cell, const std::vector<Row>& rows) {
  for (const auto& pin : kit_cell.pins) {
    if (pin.direction != "output" && pin.direction != "inout") continue;
    if (pin.function.empty()) continue;
    const auto function = liberty::Function::parse(pin.function);
    std::optional<liberty::Function> three_state;
    if (!pin.three_state.empty()) three_state = liberty::Function::parse(pin.three_state);
    for (const auto& row : rows) {
      const auto found = row.outputs.find(pin.name);
      if (found == row.outputs.end())
        throw Error(kit_cell.name + ": pin " + pin.name + " missing from the search");
      Level expected = function.evaluate(row.inputs) ? Level::high : Level::low;
      if (three_state && three_state->evaluate(row.inputs)) expected = Level::high_impedance;
      if (found->second != expected) {
        std::string vector;
        for (const auto& [name, value] : row.inputs) vector += name + "=" + (value ? "1 " : "0 ");
        throw Error(kit_cell.name + ": pin " + pin.name + " is " + level_name(found->second) +
                    " at " + vector + "where the kit function gives " + level_name(expected));
      }
    }
  }
}

// ----------------------------------------------------------------------------
// conditions
// ----------------------------------------------------------------------------
std::string when_string(const Vector& state) {
  std::string text;
  for (const auto& [name, value] : state) {
    if (!text.empty()) text += "&";
    text += (value ? "" : "!") + name;
  }
  return text;
}

std::string sdf_condition(const Vector& state) {
  std::string text;
  for (const auto& [name, value] : state) {
    if (!text.empty()) text += " && ";
    text += name + " == 1'b" + (value ? "1" : "0");
  }
  return text;
}

// ----------------------------------------------------------------------------
// simulation
// ----------------------------------------------------------------------------
std::vector<Row> solve_truth_table(const SearchContext& context,
                                   const spice::Subcircuit& cell,
                                   const std::filesystem::path& netlist,
                                   const std::vector<std::string>& inputs,
                                   const std::vector<std::string>& outputs) {
  const double vdd = context.header.nom_voltage * context.header.units.voltage;
  const std::string vdd_text = spice::spice_number(vdd);

  std::ostringstream sources, pulls, body, models;
  for (const auto& line : context.kit.model_lines) models << line << "\n";
  sources << spice::supply_sources(context.kit, cell.ports, vdd);
  for (const auto& input : inputs) sources << "Vin_" << input << " " << input << " 0 dc 0\n";
  for (const auto& output : outputs) {
    pulls << "Rpull_" << output << " " << output << " pull_" << output << " "
          << spice::spice_number(pull_resistance) << "\n";
    pulls << "Vpull_" << output << " pull_" << output << " 0 dc 0\n";
  }

  const size_t count = size_t(1) << inputs.size();
  std::vector<std::string> expected;
  for (size_t k = 0; k < count; ++k) {
    for (size_t i = 0; i < inputs.size(); ++i)
      body << "alter vin_" << lower(inputs[i]) << " dc = "
           << ((k >> i) & 1 ? vdd_text : std::string("0")) << "\n";
    for (int pull = 0; pull < 2; ++pull) {
      for (const auto& output : outputs)
        body << "alter vpull_" << lower(output) << " dc = " << (pull ? vdd_text : std::string("0"))
             << "\n";
      body << "op\n";
      for (const auto& output : outputs) {
        const std::string name = "v_" + std::to_string(k) + "_" + std::to_string(pull) + "_" +
                                 lower(output);
        body << "let " << name << " = v(" << lower(output) << ")\nprint " << name << "\n";
        expected.push_back(name);
      }
    }
  }

  std::string ports;
  for (const auto& port : cell.ports) ports += port + " ";
  spice::Deck deck;
  deck.text = spice::render(spice::load_template(context.decks, "vector_search"),
                            {{"cell", cell.name},
                             {"models", models.str()},
                             {"netlist", std::filesystem::absolute(netlist).string()},
                             {"temperature", spice::spice_number(context.header.nom_temperature)},
                             {"sources", sources.str()},
                             {"pulls", pulls.str()},
                             {"ports", ports},
                             {"body", body.str()}});
  deck.includes.push_back(std::filesystem::absolute(netlist));
  const auto output = context.runner.run(deck, expected);

  std::vector<Row> rows;
  for (size_t k = 0; k < count; ++k) {
    Row row;
    for (size_t i = 0; i < inputs.size(); ++i) row.inputs[inputs[i]] = (k >> i) & 1;
    for (const auto& pin : outputs) {
      const std::string stem = "v_" + std::to_string(k) + "_";
      const double low = output.measures.at(stem + "0_" + lower(pin));
      const double high = output.measures.at(stem + "1_" + lower(pin));
      try {
        row.outputs[pin] = classify_level(low, high, vdd);
      } catch (const Error& error) {
        throw Error(cell.name + ": pin " + pin + " at vector " + std::to_string(k) + ": " +
                    error.what());
      }
    }
    rows.push_back(row);
  }
  return rows;
}

CellArcs search(const SearchContext& context, const liberty::KitCell& kit_cell,
                const spice::Subcircuit& cell, const std::filesystem::path& netlist) {
  CellArcs result;
  result.cell = cell.name;
  result.ports = cell.ports;
  result.pg_pins = classify_supplies(context.kit, cell);

  for (const auto& port : cell.ports) {
    if (is_supply(context.kit, port)) continue;
    const auto* pin = kit_cell.pin(port);
    if (!pin) throw Error(cell.name + ": port " + port + " has no pin in the kit Liberty");
    if (pin->direction == "input") result.inputs.push_back(port);
    else if (pin->direction == "output") result.outputs.push_back(port);
    else throw Error(cell.name + ": pin " + port + " direction " + pin->direction +
                     " is not handled yet");
  }
  if (!kit_cell.sequential) {
    const auto rows = solve_truth_table(context, cell, netlist, result.inputs, result.outputs);
    confirm_function(kit_cell, rows);
    result.arcs = arcs_from_truth(result.inputs, result.outputs, rows);
  }

  std::string power, ground;
  for (const auto& pg : result.pg_pins) {
    if (pg.type == "primary_power" && power.empty()) power = pg.name;
    if (pg.type == "primary_ground" && ground.empty()) ground = pg.name;
  }
  if (power.empty() || ground.empty()) throw Error(cell.name + ": no primary supply pair");
  for (const auto& input : result.inputs) result.pins.push_back({input, "input", "", power, ground, ""});
  for (const auto& output : result.outputs) {
    const auto* pin = kit_cell.pin(output);
    result.pins.push_back({output, "output", pin->function, power, ground, pin->three_state});
  }
  if (kit_cell.sequential) search_register(context, kit_cell, cell, netlist, result);
  return result;
}

// ----------------------------------------------------------------------------
// arcs file
// ----------------------------------------------------------------------------
namespace {

toml::array string_array(const std::vector<std::string>& list) {
  toml::array array;
  for (const auto& item : list) array.push_back(item);
  return array;
}

std::vector<std::string> read_strings(const toml::node_view<const toml::node>& node,
                                      const std::string& key) {
  const auto* array = node[key].as_array();
  if (!array) throw Error("arcs file: missing list " + key);
  std::vector<std::string> list;
  for (const auto& item : *array) {
    const auto value = item.value<std::string>();
    if (!value) throw Error("arcs file: garbled list " + key);
    list.push_back(*value);
  }
  return list;
}

std::string read_string(const toml::node_view<const toml::node>& node, const std::string& key) {
  const auto value = node[key].value<std::string>();
  if (!value) throw Error("arcs file: missing " + key);
  return *value;
}

}  // namespace

void write_arcs(const std::filesystem::path& path, const CellArcs& arcs) {
  toml::table root;
  root.insert("cell", arcs.cell);
  root.insert("ports", string_array(arcs.ports));
  root.insert("inputs", string_array(arcs.inputs));
  root.insert("outputs", string_array(arcs.outputs));

  toml::array pins;
  for (const auto& pin : arcs.pins)
    pins.push_back(toml::table{{"name", pin.name}, {"direction", pin.direction},
                               {"function", pin.function}, {"related_power", pin.related_power},
                               {"related_ground", pin.related_ground},
                               {"three_state", pin.three_state}});
  root.insert("pin", pins);

  toml::array pg_pins;
  for (const auto& pg : arcs.pg_pins)
    pg_pins.push_back(toml::table{{"name", pg.name}, {"type", pg.type}});
  root.insert("pg_pin", pg_pins);

  const auto arc_array = [](const std::vector<Arc>& list) {
    toml::array arc_list;
    for (const auto& arc : list) {
      toml::array states;
      for (const auto& state : arc.states) {
        toml::table inputs, preload;
        for (const auto& [name, value] : state.inputs) inputs.insert(name, value);
        for (const auto& [name, value] : state.preload) preload.insert(name, value);
        states.push_back(toml::table{{"inputs", inputs}, {"positive", state.positive},
                                     {"driven_high", state.driven_high},
                                     {"preload", preload}});
      }
      arc_list.push_back(toml::table{{"related_pin", arc.related_pin}, {"pin", arc.pin},
                                     {"timing_type", arc.timing_type}, {"state", states}});
    }
    return arc_list;
  };
  root.insert("arc", arc_array(arcs.arcs));
  root.insert("constraint", arc_array(arcs.constraints));
  if (!arcs.reg.empty())
    root.insert("register",
                toml::table{{"state", arcs.reg.state}, {"inverse", arcs.reg.inverse},
                            {"clock", arcs.reg.clock}, {"rising", arcs.reg.rising},
                            {"data", arcs.reg.data}, {"clear", arcs.reg.clear},
                            {"preset", arcs.reg.preset}, {"clear_level", arcs.reg.clear_level},
                            {"preset_level", arcs.reg.preset_level}});

  std::filesystem::create_directories(path.parent_path());
  const auto temporary = path.string() + ".tmp";
  {
    std::ofstream file(temporary);
    file << "# written by ogive arcs\n" << root << "\n";
    if (!file) throw Error("can't write " + temporary);
  }
  std::filesystem::rename(temporary, path);
}

CellArcs read_arcs(const std::filesystem::path& path) {
  toml::table root;
  try {
    root = toml::parse_file(path.string());
  } catch (const toml::parse_error& error) {
    throw Error("arcs file " + path.string() + ": " + std::string(error.description()));
  }
  const toml::node_view<const toml::node> view{root};
  CellArcs arcs;
  arcs.cell = read_string(view, "cell");
  arcs.ports = read_strings(view, "ports");
  arcs.inputs = read_strings(view, "inputs");
  arcs.outputs = read_strings(view, "outputs");

  const auto* pins = root["pin"].as_array();
  const auto* pg_pins = root["pg_pin"].as_array();
  const auto* arc_list = root["arc"].as_array();
  const auto* constraint_list = root["constraint"].as_array();
  if (!pins || !pg_pins || !arc_list || !constraint_list)
    throw Error("arcs file " + path.string() + ": garbled");
  for (const auto& node : *pins) {
    const toml::node_view<const toml::node> pin{node};
    arcs.pins.push_back({read_string(pin, "name"), read_string(pin, "direction"),
                         read_string(pin, "function"), read_string(pin, "related_power"),
                         read_string(pin, "related_ground"), read_string(pin, "three_state")});
  }
  for (const auto& node : *pg_pins) {
    const toml::node_view<const toml::node> pg{node};
    arcs.pg_pins.push_back({read_string(pg, "name"), read_string(pg, "type")});
  }
  const auto read_list = [&](const toml::array& list, std::vector<Arc>& into) {
    for (const auto& node : list) {
      const toml::node_view<const toml::node> item{node};
      Arc arc;
      arc.related_pin = read_string(item, "related_pin");
      arc.pin = read_string(item, "pin");
      arc.timing_type = read_string(item, "timing_type");
      const auto* states = item["state"].as_array();
      if (!states) throw Error("arcs file " + path.string() + ": arc without states");
      for (const auto& state_node : *states) {
        const toml::node_view<const toml::node> state{state_node};
        SideState side;
        const auto positive = state["positive"].value<bool>();
        const auto driven_high = state["driven_high"].value<bool>();
        const auto* inputs = state["inputs"].as_table();
        const auto* preload = state["preload"].as_table();
        if (!positive || !driven_high || !inputs || !preload)
          throw Error("arcs file " + path.string() + ": garbled state");
        side.positive = *positive;
        side.driven_high = *driven_high;
        for (const auto& [table, vector] : {std::make_pair(inputs, &side.inputs),
                                            std::make_pair(preload, &side.preload)})
          for (const auto& [key, value] : *table) {
            const auto level = value.value<bool>();
            if (!level) throw Error("arcs file " + path.string() + ": garbled state input");
            (*vector)[std::string(key.str())] = *level;
          }
        arc.states.push_back(side);
      }
      into.push_back(arc);
    }
  };
  read_list(*arc_list, arcs.arcs);
  read_list(*constraint_list, arcs.constraints);

  if (const auto* reg = root["register"].as_table()) {
    const toml::node_view<const toml::node> item{*reg};
    arcs.reg.state = read_string(item, "state");
    arcs.reg.inverse = read_string(item, "inverse");
    arcs.reg.clock = read_string(item, "clock");
    arcs.reg.data = read_string(item, "data");
    arcs.reg.clear = read_string(item, "clear");
    arcs.reg.preset = read_string(item, "preset");
    const auto rising = item["rising"].value<bool>();
    const auto clear_level = item["clear_level"].value<bool>();
    const auto preset_level = item["preset_level"].value<bool>();
    if (!rising || !clear_level || !preset_level)
      throw Error("arcs file " + path.string() + ": garbled register");
    arcs.reg.rising = *rising;
    arcs.reg.clear_level = *clear_level;
    arcs.reg.preset_level = *preset_level;
    if (arcs.reg.clock.empty()) throw Error("arcs file " + path.string() + ": register without clock");
  }
  return arcs;
}

}  // namespace ogive::arcs
