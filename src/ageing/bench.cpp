// ----------------------------------------------------------------------------
// bench.cpp  duty-period runs of each arc
// ----------------------------------------------------------------------------
#include "ageing/bench.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

#include "ageing/duty.hpp"
#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/deck.hpp"

namespace ogive::ageing {

namespace {

constexpr double start_time = 10e-12;
constexpr double probe_span = 30e-9;
constexpr double period_per_transition = 20.0;
constexpr double least_edges_per_period = 8.0;
constexpr double step_scale = 0.98713;   // keeps steps off the decimal grid, as in the arc sweep

std::string number(double value) { return spice::spice_number(value); }

// ngspice name of a net of the cell instance X1
std::string probe_name(const spice::Subcircuit& cell, const std::string& net) {
  if (contains(cell.ports, net)) return "v(" + lower(net) + ")";
  return "v(x1." + lower(net) + ")";
}

std::string arc_name(const arcs::Arc& arc, size_t state) {
  std::string name = arc.related_pin + "-" + arc.pin;
  if (arc.three_state()) name += "~" + arc.timing_type.substr(std::string("three_state_").size());
  if (arc.states.size() > 1) name += ":" + arcs::when_string(arc.states[state].inputs);
  return name;
}

// columns of a wrdata file with its vector names on the first line
std::map<std::string, std::vector<double>> read_columns(const std::string& text,
                                                        const std::string& source) {
  std::istringstream lines(text);
  std::string header;
  if (!std::getline(lines, header)) throw Error(source + ": empty wrdata file");
  std::vector<std::string> names;
  std::istringstream words(header);
  for (std::string word; words >> word;) names.push_back(word);
  if (names.size() < 2 || names.front() != "time") throw Error(source + ": garbled wrdata header");

  std::map<std::string, std::vector<double>> columns;
  std::string line;
  size_t row = 1;
  while (std::getline(lines, line)) {
    ++row;
    std::istringstream values(line);
    std::vector<double> numbers;
    for (std::string word; values >> word;) {
      try {
        size_t used = 0;
        numbers.push_back(std::stod(word, &used));
        if (used != word.size()) throw Error("");
      } catch (const std::exception&) {
        throw Error(source + ": garbled value on line " + std::to_string(row));
      }
    }
    if (numbers.empty()) continue;
    if (numbers.size() != names.size())
      throw Error(source + ": line " + std::to_string(row) + " has " +
                  std::to_string(numbers.size()) + " values for " +
                  std::to_string(names.size()) + " columns");
    for (size_t k = 0; k < names.size(); ++k) columns[lower(names[k])].push_back(numbers[k]);
  }
  if (columns["time"].size() < 2) throw Error(source + ": fewer than two time points");
  return columns;
}

}  // namespace

// ----------------------------------------------------------------------------
// simulation
// ----------------------------------------------------------------------------
CellDuty simulate_duty(const DutyContext& context, const liberty::KitCell& kit_cell,
                       const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
                       const std::filesystem::path& netlist,
                       const std::map<std::string, double>& thresholds) {
  const auto& header = context.header;
  const auto& th = header.thresholds;
  const auto& units = header.units;
  const double vdd = header.nom_voltage * units.voltage;

  std::ostringstream models, sources, loads, body;
  for (const auto& line : context.kit.model_lines) models << line << "\n";
  for (const auto& port : cell.ports) {
    if (contains(context.kit.power_supplies, port))
      sources << "Vsupply_" << port << " " << port << " 0 " << number(vdd) << "\n";
    else if (contains(context.kit.ground_supplies, port))
      sources << "Vsupply_" << port << " " << port << " 0 0\n";
  }
  for (const auto& input : cell_arcs.inputs)
    sources << "Vin_" << input << " " << input << " 0 pwl(0 0 1 0)\n";
  for (const auto& output : cell_arcs.outputs)
    loads << "Cload_" << output << " " << output << " 0 1e-15\n";

  // While a three-state output is in high impedance a 1 mS hold pulls it to
  // the opposite rail of its driven level, as the other driver of a bus
  // would, so that it swings fully in every period.
  const auto held = characterise::three_state_outputs(cell_arcs);
  loads << characterise::hold_elements(held);

  // every net a device touches
  std::set<std::string> nets;
  for (const auto& device : cell.devices) {
    if (device.nodes.size() != 4) throw Error(cell.name + ": device " + device.name +
                                              " has not four terminals");
    for (size_t k = 0; k < 3; ++k) nets.insert(device.nodes[k]);
    if (!thresholds.count(device.name))
      throw Error(cell.name + ": no fresh threshold for device " + device.name);
  }
  std::string probes;
  for (const auto& net : nets) probes += " " + probe_name(cell, net);

  CellDuty duty;
  std::vector<std::string> expected, files;
  size_t index = 0;
  for (const auto& arc : cell_arcs.arcs) {
    // A disable state toggles the same vector as its enable state.
    if (arc.disable()) continue;
    const auto* grid = kit_cell.grid(arc.related_pin, arc.pin, arc.timing_type);
    if (!grid) throw Error(cell.name + ": the kit has no timing table for " + arc.related_pin +
                           " to " + arc.pin);
    const double slew = grid->index_1[grid->index_1.size() / 2] * units.time;
    const double load = grid->index_2[grid->index_2.size() / 2] * units.capacitance;
    const auto rise = characterise::input_edge(header, slew, true);
    const auto fall = characterise::input_edge(header, slew, false);
    const double step = std::clamp(rise.full / 50.0, 0.1e-12, 2e-12) * step_scale;

    for (size_t s = 0; s < arc.states.size(); ++s) {
      const auto& state = arc.states[s];
      const std::string id = std::to_string(index++);
      const std::string out = "v(" + lower(arc.pin) + ")";
      duty.arc_names.push_back(arc_name(arc, s));

      body << "* arc " << duty.arc_names.back() << "\n";
      for (const auto& [name, value] : state.inputs)
        body << "alter @vin_" << lower(name) << "[pwl] = [ 0 " << number(value ? vdd : 0.0)
             << " 1 " << number(value ? vdd : 0.0) << " ]\n";
      body << "alter cload_" << lower(arc.pin) << " = " << number(load) << "\n";

      // Hold controls of a three-state arc: off while the output is driven,
      // on over 1 ps after a disabling edge ends, off 5 ps before an
      // enabling edge starts.
      const bool three_state = arc.three_state();
      const std::string hold = "@vholdon_" + lower(arc.pin) + "[pwl]";
      for (const auto& output : held)
        body << "alter @vholdon_" << lower(output) << "[pwl] = [ 0 0 1 0 ]\n";
      if (three_state)
        body << "alter vhold_" << lower(arc.pin) << " dc = "
             << number(state.driven_high ? 0.0 : vdd) << "\n";
      auto hold_edge = [&](bool input_rise, const characterise::Edge& edge) {
        if (!three_state) return std::string();
        const bool enabling = input_rise == state.positive;
        using characterise::hold_ramp;
        const double off = start_time - characterise::hold_release;
        const double on = start_time + edge.full;
        return "alter " + hold + " = " +
               (enabling ? "[ 0 1 " + number(off - hold_ramp) + " 1 " + number(off) + " 0 ]"
                         : "[ 0 0 " + number(on) + " 0 " + number(on + hold_ramp) + " 1 ]") +
               "\n";
      };

      // output transitions of both edges
      for (bool input_rise : {true, false}) {
        const bool enabling = input_rise == state.positive;
        const bool output_rise = !three_state ? input_rise == state.positive
                                 : enabling   ? state.driven_high
                                              : !state.driven_high;
        const double lower_level =
            (output_rise ? th.slew_lower_rise : th.slew_lower_fall) / 100.0 * vdd;
        const double upper_level =
            (output_rise ? th.slew_upper_rise : th.slew_upper_fall) / 100.0 * vdd;
        const std::string edge_word = output_rise ? " rise=1" : " fall=1";
        const std::string name = (input_rise ? "tr" : "tf") + id;
        const auto& edge = input_rise ? rise : fall;
        body << "alter @vin_" << lower(arc.related_pin)
             << "[pwl] = " << characterise::pwl_vector(edge, start_time) << "\n"
             << hold_edge(input_rise, edge)
             << "tran " << number(step * 10) << " " << number(start_time + edge.full + probe_span)
             << " 0 " << number(step * 10) << "\n"
             << "meas tran " << name << " trig " << out << " val="
             << number(output_rise ? lower_level : upper_level) << edge_word << " targ " << out
             << " val=" << number(output_rise ? upper_level : lower_level) << edge_word << "\n"
             << "set " << name << " = \"$&" << name << "\"\n";
        expected.push_back(name);
      }

      // one period of the sensitised vector
      const double v_low = 0.0, v_high = vdd;
      body << "let slowest = ($tr" << id << " + $tf" << id << " + abs($tr" << id << " - $tf" << id
           << ")) / 2\n"
           << "let period" << id << " = " << period_per_transition << " * slowest\n"
           << "if period" << id << " < " << number(least_edges_per_period * rise.full) << "\n"
           << "let period" << id << " = " << number(least_edges_per_period * rise.full) << "\n"
           << "end\n"
           << "print period" << id << "\n"
           << "let t1 = period" << id << " / 4\n"
           << "let t2 = t1 + " << number(rise.full) << "\n"
           << "let t3 = 3 * period" << id << " / 4\n"
           << "let t4 = t3 + " << number(fall.full) << "\n"
           << "alter @vin_" << lower(arc.related_pin) << "[pwl] = [ 0 " << number(v_low)
           << " $&t1 " << number(v_low) << " $&t2 " << number(v_high) << " $&t3 "
           << number(v_high) << " $&t4 " << number(v_low) << " ]\n";
      if (three_state) {
        // high impedance after the rise where it disables, else before it
        // and after the fall
        body << "let h1 = t1 - " << number(characterise::hold_release) << "\n"
             << "let h0 = h1 - " << number(characterise::hold_ramp) << "\n"
             << "let h2 = t2 + " << number(characterise::hold_ramp) << "\n"
             << "let h3 = t3 - " << number(characterise::hold_release) << "\n"
             << "let h5 = h3 - " << number(characterise::hold_ramp) << "\n"
             << "let h4 = t4 + " << number(characterise::hold_ramp) << "\n";
        if (state.positive)
          body << "alter " << hold << " = [ 0 1 $&h0 1 $&h1 0 $&t4 0 $&h4 1 ]\n";
        else
          body << "alter " << hold << " = [ 0 0 $&t2 0 $&h2 1 $&h5 1 $&h3 0 ]\n";
      }
      body
           << "tran " << number(step) << " $&period" << id << " 0 " << number(step) << "\n"
           << "wrdata duty" << id << ".txt" << probes << "\n";
      expected.push_back("period" + id);
      files.push_back("duty" + id + ".txt");
    }
  }

  std::string ports;
  for (const auto& port : cell.ports) ports += port + " ";
  spice::Deck deck;
  const auto netlist_path = std::filesystem::absolute(netlist);
  deck.text = spice::render(spice::load_template(context.decks, "duty_period"),
                            {{"cell", cell.name},
                             {"models", models.str()},
                             {"netlist", netlist_path.string()},
                             {"temperature", number(header.nom_temperature)},
                             {"sources", sources.str()},
                             {"ports", ports},
                             {"loads", loads.str()},
                             {"body", body.str()}});
  deck.includes.push_back(netlist_path);
  const auto output = context.runner.run(deck, expected, files);

  // duty of every device in every arc
  for (size_t k = 0; k < files.size(); ++k) {
    const auto columns = read_columns(output.files.at(files[k]), cell.name + " " + files[k]);
    duty.period[duty.arc_names[k]] = output.measures.at("period" + std::to_string(k));
    const auto& time = columns.at("time");
    for (const auto& device : cell.devices) {
      const auto kind = device_kind(context.kit, device.model);
      auto column = [&](const std::string& net) -> const std::vector<double>& {
        const auto found = columns.find(probe_name(cell, net));
        if (found == columns.end())
          throw Error(cell.name + ": no waveform of net " + net + " in " + files[k]);
        return found->second;
      };
      const double value = duty_factor(kind, thresholds.at(device.name), time,
                                       column(device.nodes[0]), column(device.nodes[1]),
                                       column(device.nodes[2]));
      duty.per_arc[device.name].push_back(value);
    }
  }
  for (const auto& [device, values] : duty.per_arc)
    duty.used[device] = *std::max_element(values.begin(), values.end());
  return duty;
}

// ----------------------------------------------------------------------------
// duty file
// ----------------------------------------------------------------------------
void write_duty(const std::filesystem::path& path, const spice::Subcircuit& cell, const Kit& kit,
                const CellDuty& duty) {
  std::ostringstream text;
  text << "# duty of each device per arc, written by ogive duty\n";
  text << "device,kind,model,width,length";
  for (const auto& name : duty.arc_names) text << ",arc " << name;
  text << ",used\n";
  for (const auto& device : cell.devices) {
    text << device.name << "," << kind_name(device_kind(kit, device.model)) << "," << device.model
         << "," << device.width << "," << device.length;
    for (double value : duty.per_arc.at(device.name)) text << "," << value;
    text << "," << duty.used.at(device.name) << "\n";
  }
  text << "# period";
  for (const auto& name : duty.arc_names) text << "," << name << "=" << duty.period.at(name);
  text << "\n";

  std::filesystem::create_directories(path.parent_path());
  const auto temporary = path.string() + ".tmp";
  {
    std::ofstream file(temporary);
    file << text.str();
    if (!file) throw Error("can't write " + temporary);
  }
  std::filesystem::rename(temporary, path);
}

CellDuty read_duty(const std::filesystem::path& path) {
  std::ifstream file(path);
  if (!file) throw Error("can't read duty file " + path.string());
  CellDuty duty;
  std::string line;
  bool header_seen = false;
  size_t row = 0;
  while (std::getline(file, line)) {
    ++row;
    if (line.empty() || line[0] == '#') continue;
    std::vector<std::string> fields;
    std::istringstream split(line);
    for (std::string field; std::getline(split, field, ',');) fields.push_back(field);
    if (!header_seen) {
      if (fields.size() < 7 || fields[0] != "device" || fields.back() != "used")
        throw Error(path.string() + ": garbled header");
      for (size_t k = 5; k + 1 < fields.size(); ++k) {
        if (fields[k].rfind("arc ", 0) != 0) throw Error(path.string() + ": garbled header");
        duty.arc_names.push_back(fields[k].substr(4));
      }
      header_seen = true;
      continue;
    }
    if (fields.size() != duty.arc_names.size() + 6)
      throw Error(path.string() + ": line " + std::to_string(row) + " has the wrong field count");
    try {
      std::vector<double> values;
      for (size_t k = 5; k + 1 < fields.size(); ++k) values.push_back(std::stod(fields[k]));
      duty.per_arc[fields[0]] = values;
      duty.used[fields[0]] = std::stod(fields.back());
    } catch (const std::exception&) {
      throw Error(path.string() + ": garbled number on line " + std::to_string(row));
    }
  }
  if (!header_seen || duty.used.empty()) throw Error(path.string() + ": no devices");
  return duty;
}

}  // namespace ogive::ageing
