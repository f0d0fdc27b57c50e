// ----------------------------------------------------------------------------
// shift.cpp  gate-series shift sources in cell netlists
// ----------------------------------------------------------------------------
#include "ageing/shift.hpp"

#include <algorithm>
#include <cctype>
#include <set>
#include <sstream>
#include <utility>

#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/deck.hpp"

namespace ogive::ageing {

namespace {

const std::string source_prefix = "vdvth_";

// Start and end of each whitespace-separated token of a line.
std::vector<std::pair<std::size_t, std::size_t>> token_spans(const std::string& line) {
  std::vector<std::pair<std::size_t, std::size_t>> spans;
  std::size_t position = 0;
  while (true) {
    std::size_t start = line.find_first_not_of(" \t", position);
    if (start == std::string::npos)
      break;
    std::size_t end = line.find_first_of(" \t", start);
    if (end == std::string::npos)
      end = line.size();
    spans.emplace_back(start, end);
    position = end;
  }
  return spans;
}

// The card with its gate token replaced; the gate is the third token.
std::string replace_gate(const spice::Device& device, const std::string& gate) {
  auto spans = token_spans(device.line);
  if (device.nodes.size() < 2 || spans.size() < 3)
    throw Error("device " + device.name + " has no gate node: " + device.line);
  const auto [start, end] = spans[2];
  if (device.line.substr(start, end - start) != device.nodes[1])
    throw Error("device " + device.name + ": gate token is not where the card reader put it: " +
                device.line);
  return device.line.substr(0, start) + gate + device.line.substr(end);
}

}  // namespace

// ----------------------------------------------------------------------------
// shifted netlist
// ----------------------------------------------------------------------------
std::string shifted_subcircuit(const spice::Subcircuit& cell,
                               const std::map<std::string, DeviceShift>& shifts) {
  std::map<std::string, const spice::Device*> devices;
  for (const spice::Device& device : cell.devices)
    devices[device.name] = &device;

  for (const auto& [name, shift] : shifts) {
    if (!devices.count(name))
      throw Error("cell " + cell.name + ": shift given for " + name + ", which is not a device");
  }
  for (const spice::Device& device : cell.devices) {
    if (!shifts.count(device.name))
      throw Error("cell " + cell.name + ": device " + device.name + " has no shift");
  }

  // every name already in use, compared without case
  std::set<std::string> taken;
  for (const std::string& port : cell.ports)
    taken.insert(lower(port));
  for (std::size_t i = 1; i + 1 < cell.lines.size(); ++i) {
    for (const std::string& token : split(cell.lines[i])) {
      if (token.find('=') == std::string::npos)
        taken.insert(lower(token));
    }
  }

  std::ostringstream text;
  for (std::size_t i = 0; i < cell.lines.size(); ++i) {
    const std::string& line = cell.lines[i];
    std::vector<std::string> tokens = split(line);
    auto found = i > 0 && i + 1 < cell.lines.size() && !tokens.empty()
                     ? devices.find(tokens.front())
                     : devices.end();
    if (found == devices.end() || found->second->line != line) {
      text << line << "\n";
      continue;
    }

    const spice::Device& device = *found->second;
    const std::string gate = device.name + "_g";
    const std::string source = "Vdvth_" + device.name;
    if (taken.count(lower(gate)))
      throw Error("cell " + cell.name + ": net " + gate + " already exists");
    if (taken.count(lower(source)))
      throw Error("cell " + cell.name + ": element " + source + " already exists");

    // Adding zero turns an NMOS -0 into 0.
    const DeviceShift& shift = shifts.at(device.name);
    double value = gate_source_value(shift.kind, shift.shift) + 0.0;
    text << replace_gate(device, gate) << "\n"
         << source << " " << gate << " " << device.nodes[1] << " DC "
         << spice::spice_number(value) << "\n";
  }
  return text.str();
}

// ----------------------------------------------------------------------------
// gate sources of a written netlist
// ----------------------------------------------------------------------------
std::map<std::string, double> read_gate_sources(const spice::Subcircuit& cell) {
  std::map<std::string, const spice::Device*> devices;
  for (const spice::Device& device : cell.devices)
    devices[lower(device.name)] = &device;

  std::map<std::string, double> values;
  for (const std::string& line : cell.lines) {
    std::vector<std::string> tokens = split(line);
    if (tokens.empty() || lower(tokens[0]).rfind(source_prefix, 0) != 0)
      continue;
    if (tokens.size() != 5 || lower(tokens[3]) != "dc")
      throw Error("cell " + cell.name + ": gate source can't be read: " + line);

    auto device = devices.find(lower(tokens[0].substr(source_prefix.size())));
    if (device == devices.end())
      throw Error("cell " + cell.name + ": gate source " + tokens[0] + " names no device");
    const spice::Device& card = *device->second;
    if (card.nodes.size() < 2 || lower(card.nodes[1]) != lower(tokens[1]))
      throw Error("cell " + cell.name + ": gate source " + tokens[0] + " does not drive the gate of " +
                  card.name);
    if (values.count(card.name))
      throw Error("cell " + cell.name + ": device " + card.name + " has two gate sources");
    values[card.name] = spice::parse_spice_number(tokens[4]);
  }
  return values;
}

}  // namespace ogive::ageing
