// ----------------------------------------------------------------------------
// kit.hpp  kit description read from kits/KIT/kit.toml
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace ogive {

namespace fs = std::filesystem;

struct Kit {
  std::string name;                          // signoff kit name (sky130hd)
  std::string library;                       // cell library (sky130_fd_sc_hd)
  std::string cell_prefix;                   // prepended to short cell names
  fs::path liberty;                          // kit Liberty that supplies the header
  fs::path lef;
  fs::path netlist;                          // kit SPICE with every subcircuit
  std::vector<std::string> model_lines;      // model load, rendered into decks
  std::vector<fs::path> model_paths;         // files or folders fingerprinted
  fs::path spiceinit;                        // copied beside each deck (may be empty)
  std::map<std::string, std::string> environment;  // set for every ngspice run
  std::vector<std::string> power_supplies;   // port names tied to VDD
  std::vector<std::string> ground_supplies;  // port names tied to 0 V
  std::vector<std::string> nmos_models;
  std::vector<std::string> pmos_models;
  std::vector<std::string> cells;            // full cell names
  std::vector<std::string> sample;           // full cell names of the CI sample
  std::vector<std::string> left_out;         // CELL:TIMING_TYPE:EDGE, full cell names
  std::map<std::string, double> stress_hours;  // corner name to stress time
};

// Reads the kit file, expanding $VAR and ${VAR} from the environment.
// A missing key, an unset variable or a missing file is an Error.
Kit load_kit(const fs::path& toml_path);

// Expands $VAR and ${VAR}; an unset variable is an Error.
std::string expand_environment(const std::string& text);

bool is_supply(const Kit& kit, const std::string& port);

}  // namespace ogive
