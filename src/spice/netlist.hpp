// ----------------------------------------------------------------------------
// netlist.hpp  cell subcircuits and their transistors
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace ogive::spice {

// Widths and lengths are kept as ngspice reads the card (650000u is 0.65).
// The sky130 cells rely on .option scale=1.0u from the sky130 model files, so
// their sizes are in micrometres, while sg13g2 writes metres (740.00n).
struct Device {
  std::string name;                 // instance name (X0, XN0)
  std::vector<std::string> nodes;   // drain, gate, source, bulk as written
  std::string model;
  std::map<std::string, std::string> parameters;  // lower-case keys
  double width = 0;                 // m, from w= (with the kit's u or n suffix)
  double length = 0;                // m
  std::string line;                 // the card as read, continuations joined
};

struct Subcircuit {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  std::vector<std::string> lines;   // .subckt to .ends, continuations joined
  std::string text() const;         // lines joined with newlines
};

// Finds the subcircuit (case-insensitive .subckt/.ends) in a kit netlist.
// A missing cell or a device card that can't be read is an ogive::Error.
Subcircuit read_subcircuit(const std::filesystem::path& netlist, const std::string& cell);
Subcircuit parse_subcircuit(const std::string& text, const std::string& cell);

// SPICE number with suffix (1e+06u, 650000u, 130.00n, 1.12u, 2p, 10meg).
double parse_spice_number(const std::string& text);

}  // namespace ogive::spice
