// ----------------------------------------------------------------------------
// path.cpp  timed paths, OpenSTA against ngspice
// ----------------------------------------------------------------------------
#include "paths/path.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <iomanip>
#include <optional>
#include <random>
#include <regex>
#include <sstream>

#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/text.hpp"
#include "spice/deck.hpp"

namespace ogive::paths {

namespace {

bool is_constant(const std::string& net) { return net == "1'b0" || net == "1'b1"; }

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

std::string without_comments(const std::string& text) {
  std::string out;
  for (size_t i = 0; i < text.size(); ++i) {
    if (text.compare(i, 2, "//") == 0) {
      while (i < text.size() && text[i] != '\n') ++i;
      out += '\n';
    } else if (text.compare(i, 2, "/*") == 0) {
      const auto end = text.find("*/", i + 2);
      if (end == std::string::npos) throw Error("verilog: unterminated comment");
      i = end + 1;
    } else {
      out += text[i];
    }
  }
  return out;
}

std::vector<std::string> names_of(const std::string& list) {
  std::vector<std::string> names;
  std::stringstream stream(list);
  std::string name;
  while (std::getline(stream, name, ',')) {
    name = trim(name);
    if (name.empty()) throw Error("verilog: empty name in '" + list + "'");
    names.push_back(name);
  }
  return names;
}

// Uniform draw from the generator's own bits, so the values do not depend
// on the standard library's distributions.
double draw(std::mt19937& generator, double low, double high) {
  const double unit = double(generator()) / 4294967296.0;
  return low + (high - low) * unit;
}

std::string format(double value, int digits = 6) {
  std::ostringstream out;
  out << std::setprecision(digits) << value;
  return out.str();
}

}  // namespace

// ----------------------------------------------------------------------------
// design
// ----------------------------------------------------------------------------
Design parse_verilog(const std::string& source) {
  const std::string text = without_comments(source);
  Design design;
  std::vector<std::string> statements;
  {
    std::string statement;
    for (char c : text) {
      if (c == ';') {
        statements.push_back(trim(statement));
        statement.clear();
      } else {
        statement += c;
      }
    }
    if (!trim(statement).empty() && trim(statement) != "endmodule")
      throw Error("verilog: text after the last statement: '" + trim(statement) + "'");
  }

  const std::regex module_re(R"(^module\s+(\w+)\s*\(([^)]*)\)$)");
  const std::regex port_re(R"(^(input|output|wire)\s+(.+)$)");
  const std::regex instance_re(R"(^(\w+)\s+(\w+)\s*\(([\s\S]*)\)$)");
  const std::regex pin_re(R"(^\.(\w+)\s*\(\s*([\w']*)\s*\)$)");
  bool in_module = false;
  for (auto statement : statements) {
    if (statement.empty()) continue;
    std::smatch match;
    if (std::regex_match(statement, match, module_re)) {
      if (in_module) throw Error("verilog: a second module in one file");
      in_module = true;
      design.top = match[1];
      continue;
    }
    if (!in_module) throw Error("verilog: statement before the module: '" + statement + "'");
    if (std::regex_match(statement, match, port_re)) {
      const auto names = names_of(match[2]);
      if (match[1] == "input") design.inputs.insert(design.inputs.end(), names.begin(), names.end());
      if (match[1] == "output")
        design.outputs.insert(design.outputs.end(), names.begin(), names.end());
      continue;
    }
    if (std::regex_match(statement, match, instance_re)) {
      Instance instance;
      instance.cell = match[1];
      instance.name = match[2];
      const std::string body = match[3];
      std::vector<std::string> connections;
      int depth = 0;
      std::string current;
      for (char c : body) {
        if (c == '(') ++depth;
        if (c == ')') --depth;
        if (c == ',' && depth == 0) {
          connections.push_back(trim(current));
          current.clear();
        } else {
          current += c;
        }
      }
      connections.push_back(trim(current));
      for (const auto& connection : connections) {
        std::smatch pin;
        if (!std::regex_match(connection, pin, pin_re))
          throw Error("verilog: connection '" + connection + "' of " + instance.name +
                      " is not .PIN(NET)");
        instance.pins.emplace_back(pin[1], pin[2]);
      }
      design.instances.push_back(instance);
      continue;
    }
    throw Error("verilog: statement not read: '" + statement + "'");
  }
  if (design.top.empty()) throw Error("verilog: no module");
  if (design.instances.empty()) throw Error("verilog: module " + design.top + " has no cells");
  return design;
}

// ----------------------------------------------------------------------------
// parasitics
// ----------------------------------------------------------------------------
std::vector<Net> rc_nets(const Design& design, const OutputPins& outputs, unsigned seed) {
  std::map<std::string, Net> by_name;
  std::vector<std::string> order;
  const auto net_of = [&](const std::string& name) -> Net& {
    auto found = by_name.find(name);
    if (found == by_name.end()) {
      order.push_back(name);
      found = by_name.emplace(name, Net{}).first;
      found->second.name = name;
    }
    return found->second;
  };
  for (const auto& port : design.inputs) net_of(port).driver = port;
  for (const auto& port : design.outputs) net_of(port).loads.push_back(port);
  for (const auto& instance : design.instances) {
    const auto cell_outputs = outputs.find(instance.cell);
    if (cell_outputs == outputs.end())
      throw Error("path: no pin directions for cell " + instance.cell);
    for (const auto& [pin, net] : instance.pins) {
      if (net.empty() || is_constant(net)) continue;
      const std::string node = instance.name + ":" + pin;
      Net& target = net_of(net);
      if (cell_outputs->second.count(pin)) {
        if (!target.driver.empty())
          throw Error("path: net " + net + " has two drivers, " + target.driver + " and " + node);
        target.driver = node;
      } else {
        target.loads.push_back(node);
      }
    }
  }

  std::mt19937 generator(seed);
  std::vector<Net> nets;
  for (const auto& name : order) {
    Net net = by_name.at(name);
    if (net.driver.empty()) throw Error("path: net " + name + " has no driver");
    if (net.loads.empty()) throw Error("path: net " + name + " has no load");

    // trunk of two segments, then a branch to each load
    const std::string trunk_1 = name + ":1", trunk_2 = name + ":2";
    net.resistors.push_back({net.driver, trunk_1, draw(generator, 20, 150)});
    net.resistors.push_back({trunk_1, trunk_2, draw(generator, 20, 150)});
    net.caps.emplace_back(trunk_1, draw(generator, 0.5e-15, 3e-15));
    net.caps.emplace_back(trunk_2, draw(generator, 0.5e-15, 3e-15));
    for (const auto& load : net.loads) {
      net.resistors.push_back({trunk_2, load, draw(generator, 20, 150)});
      net.caps.emplace_back(load, draw(generator, 0.1e-15, 0.5e-15));
    }
    nets.push_back(net);
  }
  return nets;
}

std::string write_spef(const Design& design, const std::vector<Net>& nets) {
  std::map<std::string, std::string> cell_of;
  for (const auto& instance : design.instances) cell_of[instance.name] = instance.cell;
  const auto is_port = [&](const std::string& node) { return node.find(':') == std::string::npos; };
  const auto connection = [&](const std::string& node, bool driver) {
    if (is_port(node)) return "*P " + node + (driver ? " I" : " O");
    const std::string instance = node.substr(0, node.find(':'));
    return "*I " + node + (driver ? " O" : " I") + " *D " + cell_of.at(instance);
  };

  std::ostringstream out;
  out << "*SPEF \"IEEE 1481-1998\"\n"
      << "// Generated by ogive path-spef from the design and its seed; not edited.\n"
      << "*DESIGN \"" << design.top << "\"\n"
      << "*DATE \"none\"\n"
      << "*VENDOR \"ogive-drift\"\n"
      << "*PROGRAM \"ogive path-spef\"\n"
      << "*VERSION \"1\"\n"
      << "*DESIGN_FLOW \"PIN_CAP NONE\"\n"
      << "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
      << "*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n";
  out << "*PORTS\n";
  for (const auto& port : design.inputs) out << port << " I\n";
  for (const auto& port : design.outputs) out << port << " O\n";
  for (const auto& net : nets) {
    double total = 0;
    for (const auto& [node, farads] : net.caps) total += farads;
    out << "\n*D_NET " << net.name << " " << format(total * 1e15) << "\n*CONN\n";
    out << connection(net.driver, true) << "\n";
    for (const auto& load : net.loads) out << connection(load, false) << "\n";
    out << "*CAP\n";
    int index = 1;
    for (const auto& [node, farads] : net.caps) out << index++ << " " << node << " " << format(farads * 1e15) << "\n";
    out << "*RES\n";
    index = 1;
    for (const auto& resistor : net.resistors)
      out << index++ << " " << resistor.from << " " << resistor.to << " " << format(resistor.ohms)
          << "\n";
    out << "*END\n";
  }
  return out.str();
}

std::vector<Net> parse_spef(const std::string& text) {
  std::vector<Net> nets;
  std::istringstream in(text);
  std::string line;
  double cap_unit = 0, res_unit = 0;
  enum class Section { none, conn, cap, res } section = Section::none;
  Net* net = nullptr;
  int number = 0;
  const auto unit_of = [&](const std::vector<std::string>& words, const std::string& what) {
    if (words.size() != 3) throw Error("spef: line " + std::to_string(number) + " is not a unit");
    const double scale = std::stod(words[1]);
    const std::string unit = words[2];
    if (what == "C" && unit == "FF") return scale * 1e-15;
    if (what == "C" && unit == "PF") return scale * 1e-12;
    if (what == "R" && unit == "OHM") return scale;
    if (what == "R" && unit == "KOHM") return scale * 1e3;
    throw Error("spef: unit " + unit + " not read");
  };
  while (std::getline(in, line)) {
    ++number;
    const auto words = split(line);
    if (words.empty() || words[0].rfind("//", 0) == 0) continue;
    const std::string& key = words[0];
    try {
      if (key == "*C_UNIT") { cap_unit = unit_of(words, "C"); continue; }
      if (key == "*R_UNIT") { res_unit = unit_of(words, "R"); continue; }
      if (key == "*D_NET") {
        if (words.size() != 3) throw Error("bad *D_NET");
        if (cap_unit == 0 || res_unit == 0) throw Error("*D_NET before the units");
        nets.emplace_back();
        net = &nets.back();
        net->name = words[1];
        section = Section::none;
        continue;
      }
      if (key == "*CONN") { section = Section::conn; continue; }
      if (key == "*CAP") { section = Section::cap; continue; }
      if (key == "*RES") { section = Section::res; continue; }
      if (key == "*END") {
        if (!net) throw Error("*END outside a net");
        if (net->driver.empty()) throw Error("net " + net->name + " has no driver");
        net = nullptr;
        section = Section::none;
        continue;
      }
      if (!net) continue;  // header lines
      if (section == Section::conn) {
        if ((key != "*P" && key != "*I") || words.size() < 3) throw Error("bad connection");
        const bool driver = (key == "*P" && words[2] == "I") || (key == "*I" && words[2] == "O");
        if (driver) {
          if (!net->driver.empty()) throw Error("net " + net->name + " has two drivers");
          net->driver = words[1];
        } else {
          net->loads.push_back(words[1]);
        }
      } else if (section == Section::cap) {
        if (words.size() != 3) throw Error("coupling or bad capacitance");
        net->caps.emplace_back(words[1], std::stod(words[2]) * cap_unit);
      } else if (section == Section::res) {
        if (words.size() != 4) throw Error("bad resistance");
        net->resistors.push_back({words[1], words[2], std::stod(words[3]) * res_unit});
      } else {
        throw Error("line outside a section");
      }
    } catch (const std::invalid_argument&) {
      throw Error("spef: line " + std::to_string(number) + " has a bad number: " + line);
    } catch (const Error& error) {
      throw Error("spef: line " + std::to_string(number) + ": " + error.what());
    }
  }
  if (net) throw Error("spef: net " + net->name + " has no *END");
  if (nets.empty()) throw Error("spef: no nets");
  return nets;
}

// ----------------------------------------------------------------------------
// stimulus
// ----------------------------------------------------------------------------
PathSetup read_setup(const std::filesystem::path& toml_path) {
  toml::table table;
  try {
    table = toml::parse_file(toml_path.string());
  } catch (const toml::parse_error& error) {
    throw Error(toml_path.string() + ": " + std::string(error.description()));
  }
  const auto where = toml_path.string();
  const auto text = [&](const char* key) {
    const auto value = table[key].value<std::string>();
    if (!value) throw Error(where + ": missing string " + key);
    return *value;
  };
  const auto number = [&](const char* key) {
    const auto value = table[key].value<double>();
    if (!value) throw Error(where + ": missing number " + key);
    return *value;
  };
  PathSetup setup;
  setup.kit = text("kit");
  setup.verilog = text("verilog");
  setup.spef = text("spef");
  const auto seed = table["seed"].value<int64_t>();
  if (!seed || *seed < 0) throw Error(where + ": missing seed");
  setup.seed = unsigned(*seed);
  setup.endpoint = text("endpoint");
  setup.launch = text("launch");
  const auto clocked = table["clocked"].value<bool>();
  if (!clocked) throw Error(where + ": missing clocked");
  setup.clocked = *clocked;
  setup.transition = number("transition") * 1e-9;
  setup.load = number("load") * 1e-12;
  setup.stop = number("stop") * 1e-9;
  setup.step = number("step") * 1e-12;
  const auto* ports = table["ports"].as_table();
  if (!ports) throw Error(where + ": missing [ports]");
  for (const auto& [name, node] : *ports) {
    const auto* levels = node.as_array();
    if (!levels) throw Error(where + ": port " + std::string(name.str()) + " is not a list");
    auto& list = setup.ports[std::string(name.str())];
    for (const auto& pair : *levels) {
      const auto* entry = pair.as_array();
      if (!entry || entry->size() != 2) throw Error(where + ": a level is not (ns, level)");
      const auto time = entry->get(0)->value<double>();
      const auto level = entry->get(1)->value<int64_t>();
      if (!time || !level || (*level != 0 && *level != 1))
        throw Error(where + ": a level is not (ns, 0 or 1)");
      if (!list.empty() && *time * 1e-9 <= list.back().first)
        throw Error(where + ": levels of a port must be in time order");
      list.emplace_back(*time * 1e-9, int(*level));
    }
  }
  const auto* timed = table["timed"].as_array();
  if (!timed || timed->empty()) throw Error(where + ": missing timed");
  for (const auto& node : *timed) {
    const auto value = node.value<double>();
    if (!value) throw Error(where + ": timed holds a value that is not a time");
    setup.timed.push_back(*value * 1e-9);
  }
  if (!setup.ports.count(setup.launch)) throw Error(where + ": no levels for " + setup.launch);
  for (double time : setup.timed) {
    const auto& levels = setup.ports.at(setup.launch);
    const bool edge = std::any_of(levels.begin() + 1, levels.end(),
                                  [&](const auto& level) { return std::abs(level.first - time) < 1e-15; });
    if (!edge) throw Error(where + ": no edge of " + setup.launch + " at a timed launch");
  }
  return setup;
}

std::string spice_node(const std::string& pin) {
  std::string node = pin;
  std::replace(node.begin(), node.end(), ':', '_');
  std::replace(node.begin(), node.end(), '/', '_');
  return node;
}

std::string pwl_of(const std::vector<std::pair<double, int>>& levels, double transition,
                   double lower, double upper, double vdd) {
  if (levels.empty()) throw Error("path: a port has no levels");
  const double ramp = transition / (upper - lower);
  std::ostringstream out;
  out << std::setprecision(10) << "pwl(0 " << levels.front().second * vdd;
  for (size_t i = 1; i < levels.size(); ++i) {
    const auto& [time, level] = levels[i];
    if (time - levels[i - 1].first <= ramp) throw Error("path: port edges closer than one ramp");
    out << " " << time << " " << levels[i - 1].second * vdd << " " << time + ramp << " "
        << level * vdd;
  }
  out << ")";
  return out.str();
}

// ----------------------------------------------------------------------------
// waveforms and reports
// ----------------------------------------------------------------------------
Crossing crossing_after(const std::vector<double>& time, const std::vector<double>& volts,
                        double after, const Thresholds& thresholds) {
  if (time.size() != volts.size() || time.size() < 2) throw Error("path: waveform too short");
  const double middle = thresholds.delay * thresholds.vdd;
  const double low = thresholds.lower * thresholds.vdd;
  const double high = thresholds.upper * thresholds.vdd;
  const auto at = [&](size_t i, double level) {
    const double fraction = (level - volts[i]) / (volts[i + 1] - volts[i]);
    return time[i] + fraction * (time[i + 1] - time[i]);
  };
  for (size_t i = 0; i + 1 < time.size(); ++i) {
    if (time[i + 1] <= after) continue;
    const bool rise = volts[i] < middle && volts[i + 1] >= middle;
    const bool fall = volts[i] > middle && volts[i + 1] <= middle;
    if (!rise && !fall) continue;
    Crossing crossing;
    crossing.rise = rise;
    crossing.time = at(i, middle);

    // slew thresholds on either side of the crossing
    const double first = rise ? low : high, second = rise ? high : low;
    std::optional<double> start, end;
    for (size_t j = i + 1; j-- > 0;) {
      const bool passed = rise ? volts[j] <= first : volts[j] >= first;
      if (passed) {
        start = at(j, first);
        break;
      }
    }
    for (size_t j = i; j + 1 < time.size(); ++j) {
      const bool passed = rise ? volts[j + 1] >= second : volts[j + 1] <= second;
      if (passed) {
        end = at(j, second);
        break;
      }
    }
    if (!start || !end) throw Error("path: an edge does not reach both slew thresholds");
    crossing.slew = (*end - *start) / thresholds.derate;
    return crossing;
  }
  throw Error("path: no crossing of the delay threshold after the launch");
}

StaPath parse_sta_path(const std::string& report, double time_unit) {
  std::istringstream in(report);
  std::string line;
  bool started = false, in_path = false, done = false, unconstrained = false;
  std::optional<double> reference;
  StaPath path;
  const std::regex point_re(R"(^\s*((?:-?[\d.]+\s+){2,3})(-?[\d.]+)\s+([v^])\s+(\S+)\s+\((.*)\)\s*$)");
  const std::regex arrival_re(R"(^\s*(-?[\d.]+)\s+data arrival time\s*$)");
  while (std::getline(in, line)) {
    if (line.find("No paths found") != std::string::npos) throw Error("sta: no path in the report");
    if (line.rfind("Startpoint:", 0) == 0) {
      if (started) break;
      started = true;
      continue;
    }
    if (!started || done) continue;
    if (line.find("Path Group: unconstrained") != std::string::npos) unconstrained = true;
    if (line.rfind("-----", 0) == 0) {
      in_path = true;
      continue;
    }
    if (!in_path || trim(line).empty()) continue;
    std::smatch match;
    if (std::regex_match(line, match, arrival_re)) {
      if (!reference) throw Error("sta: data arrival before any pin");
      path.arrival = (std::stod(match[1]) - *reference) * time_unit;
      done = true;
      continue;
    }
    if (std::regex_match(line, match, point_re)) {
      const auto numbers = split(match[1]);
      StaPoint point;
      point.pin = match[4];
      point.rise = match[3] == "^";
      const double time = std::stod(match[2]);
      point.slew = std::stod(numbers[numbers.size() - 2]) * time_unit;
      if (!reference) reference = time;
      point.arrival = (time - *reference) * time_unit;
      path.points.push_back(point);
      continue;
    }
    const std::string words = trim(line);
    if (words.find("clock") != std::string::npos || words.find("input external delay") != std::string::npos)
      continue;
    throw Error("sta: line not read: '" + line + "'");
  }
  if (!started) throw Error("sta: no path in the report");
  if (!done) throw Error("sta: no data arrival time");
  if (path.points.empty()) throw Error("sta: no pins on the path");
  path.unconstrained = unconstrained;
  path.endpoint_rise = path.points.back().rise;
  return path;
}

const PathResult& worst_path(const std::vector<PathResult>& results) {
  if (results.empty()) throw Error("path: no results");
  const PathResult* worst = &results.front();
  for (const auto& result : results)
    if (std::abs(result.error()) > std::abs(worst->error())) worst = &result;
  return *worst;
}

std::vector<PathResult> path_misses(const std::vector<PathResult>& results, double bound) {
  std::vector<PathResult> misses;
  for (const auto& result : results)
    if (!(std::abs(result.error()) <= bound)) misses.push_back(result);
  return misses;
}

}  // namespace ogive::paths

namespace ogive::paths {

// ----------------------------------------------------------------------------
// deck
// ----------------------------------------------------------------------------
PathDeck path_deck(const std::string& template_text, const Kit& kit, const PathSetup& setup,
                   const Design& design, const std::vector<Net>& nets,
                   const std::map<std::string, Cell>& cells, const Thresholds& thresholds,
                   double temperature) {
  PathDeck deck;
  const double vdd = thresholds.vdd;
  const auto number = [](double value) {
    std::ostringstream out;
    out << std::setprecision(10) << value;
    return out.str();
  };

  std::ostringstream models, includes, supplies, sources, instances, parasitics;
  for (const auto& line : kit.model_lines) models << line << "\n";
  for (const auto& supply : kit.power_supplies)
    supplies << "Vsupply_" << supply << " " << supply << " 0 " << number(vdd) << "\n";
  for (const auto& supply : kit.ground_supplies) supplies << "Vsupply_" << supply << " " << supply << " 0 0\n";

  // input ports
  for (const auto& port : design.inputs) {
    const auto levels = setup.ports.find(port);
    if (levels == setup.ports.end()) throw Error("path: no levels for input port " + port);
    sources << "Vin_" << port << " " << port << " 0 "
            << pwl_of(levels->second, setup.transition, thresholds.lower, thresholds.upper, vdd)
            << "\n";
  }
  for (const auto& port : design.outputs)
    sources << "Cout_" << port << " " << port << " 0 " << number(setup.load) << "\n";

  // every connected pin and port must be a node of the parasitics
  std::set<std::string> parasitic_pins;
  for (const auto& net : nets) {
    parasitic_pins.insert(net.driver);
    parasitic_pins.insert(net.loads.begin(), net.loads.end());
  }
  for (const auto& port : design.inputs)
    if (!parasitic_pins.count(port)) throw Error("path: port " + port + " is not in the SPEF");
  for (const auto& port : design.outputs)
    if (!parasitic_pins.count(port)) throw Error("path: port " + port + " is not in the SPEF");
  for (const auto& instance : design.instances)
    for (const auto& [pin, net] : instance.pins)
      if (!net.empty() && !is_constant(net) && !parasitic_pins.count(instance.name + ":" + pin))
        throw Error("path: pin " + instance.name + "/" + pin + " is not in the SPEF");

  // cells, each pin on a node of its own
  std::set<std::string> included;
  for (const auto& instance : design.instances) {
    const auto cell = cells.find(instance.cell);
    if (cell == cells.end()) throw Error("path: no netlist for cell " + instance.cell);
    if (included.insert(instance.cell).second) {
      includes << ".include \"" << std::filesystem::absolute(cell->second.netlist).string() << "\"\n";
      deck.includes.push_back(std::filesystem::absolute(cell->second.netlist));
    }
    instances << "X" << instance.name;
    for (const auto& port : cell->second.ports) {
      if (contains(kit.power_supplies, port) || contains(kit.ground_supplies, port)) {
        instances << " " << port;
        continue;
      }
      const auto pin = std::find_if(instance.pins.begin(), instance.pins.end(),
                                    [&](const auto& entry) { return entry.first == port; });
      if (pin == instance.pins.end())
        throw Error("path: pin " + port + " of " + instance.name + " is not connected");
      if (pin->second == "1'b1")
        instances << " " << kit.power_supplies.front();
      else if (pin->second == "1'b0")
        instances << " " << kit.ground_supplies.front();
      else
        instances << " " << spice_node(instance.name + ":" + port);
    }
    for (const auto& [pin, net] : instance.pins)
      if (!contains(cell->second.ports, pin))
        throw Error("path: cell " + instance.cell + " has no pin " + pin);
    instances << " " << instance.cell << "\n";
  }

  // RC of every connected net; ports keep their own name as their node
  std::set<std::string> probes;
  for (const auto& net : nets) {
    int index = 0;
    parasitics << "* " << net.name << "\n";
    for (const auto& resistor : net.resistors)
      parasitics << "R" << spice_node(net.name) << "_" << ++index << " " << spice_node(resistor.from)
                 << " " << spice_node(resistor.to) << " " << number(resistor.ohms) << "\n";
    index = 0;
    for (const auto& [node, farads] : net.caps)
      parasitics << "C" << spice_node(net.name) << "_" << ++index << " " << spice_node(node) << " 0 "
                 << number(farads) << "\n";
    probes.insert(net.driver);
    for (const auto& load : net.loads) probes.insert(load);
  }
  std::string probe_list;
  for (const auto& probe : probes) {
    deck.probes.push_back(probe);
    probe_list += " v(" + lower(spice_node(probe)) + ")";
  }

  deck.text = spice::render(template_text, {{"design", design.top},
                                            {"models", models.str()},
                                            {"includes", includes.str()},
                                            {"temperature", number(temperature)},
                                            {"supplies", supplies.str()},
                                            {"sources", sources.str()},
                                            {"instances", instances.str()},
                                            {"parasitics", parasitics.str()},
                                            {"step", number(setup.step)},
                                            {"stop", number(setup.stop)},
                                            {"probes", probe_list}});
  return deck;
}

}  // namespace ogive::paths
