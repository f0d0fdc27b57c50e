// ----------------------------------------------------------------------------
// ogive.cpp  command line of the characterisation flow
// ----------------------------------------------------------------------------
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "arcs/search.hpp"
#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "liberty/header.hpp"
#include "liberty/lef.hpp"
#include "liberty/parser.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace fs = std::filesystem;
using namespace ogive;

namespace {

const char* usage =
    "usage: ogive COMMAND --kit kits/KIT/kit.toml [options]\n"
    "  header --corner C --out FILE\n"
    "  cells [--sample]\n"
    "  libname\n"
    "  shift  --corner C --cell CELL --out FILE\n"
    "  arcs   --cell CELL --netlist FILE --out FILE\n"
    "  char   --corner C --cell CELL --arcs FILE --netlist FILE --out FILE --templates FILE\n"
    "options: --build DIR (build), --decks DIR (decks)\n";

struct Options {
  std::string command;
  std::map<std::string, std::string> values;
  bool sample = false;

  const std::string& get(const std::string& key) const {
    const auto found = values.find(key);
    if (found == values.end()) throw Error("missing option --" + key);
    return found->second;
  }
  std::string get_or(const std::string& key, const std::string& fallback) const {
    const auto found = values.find(key);
    return found == values.end() ? fallback : found->second;
  }
};

Options parse_options(int argc, char** argv) {
  if (argc < 2) throw Error(usage);
  Options options;
  options.command = argv[1];
  for (int k = 2; k < argc; ++k) {
    const std::string word = argv[k];
    if (word == "--sample") {
      options.sample = true;
      continue;
    }
    if (word.rfind("--", 0) != 0 || k + 1 >= argc) throw Error("bad option " + word + "\n" + usage);
    options.values[word.substr(2)] = argv[++k];
  }
  return options;
}

void write_file(const fs::path& path, const std::string& text) {
  if (path.has_parent_path()) fs::create_directories(path.parent_path());
  const fs::path temporary = path.string() + ".tmp";
  {
    std::ofstream file(temporary);
    file << text;
    if (!file) throw Error("can't write " + temporary.string());
  }
  fs::rename(temporary, path);
}

std::string full_cell_name(const Kit& kit, const std::string& cell) {
  if (cell.rfind(kit.cell_prefix, 0) == 0) return cell;
  return kit.cell_prefix + cell;
}

spice::RunnerOptions runner_options(const Options& options, const Kit& kit,
                                    const std::string& worker) {
  const fs::path build = options.get_or("build", "build");
  spice::RunnerOptions runner;
  runner.run_folder = fs::absolute(build / "run" / (kit.name + "-" + worker));
  runner.cache_folder = fs::absolute(build / "cache");
  return runner;
}

// ----------------------------------------------------------------------------
// commands
// ----------------------------------------------------------------------------
int command_header(const Options& options, const Kit& kit) {
  const auto library = liberty::parse_file(kit.liberty);
  liberty::read_header(library);
  write_file(options.get("out"), liberty::write_header(library, options.get("corner"),
                                                       kit.power_supplies, kit.ground_supplies));
  return 0;
}

int command_cells(const Options& options, const Kit& kit) {
  for (const auto& cell : options.sample ? kit.sample : kit.cells) std::cout << cell << "\n";
  return 0;
}

int command_libname(const Kit& kit) {
  const auto library = liberty::parse_file(kit.liberty);
  if (library.name().empty()) throw Error(kit.liberty.string() + ": library has no name");
  std::cout << library.name() << "\n";
  return 0;
}

int command_shift(const Options& options, const Kit& kit) {
  const std::string corner = options.get("corner");
  const std::string cell = full_cell_name(kit, options.get("cell"));
  if (!kit.stress_hours.count(corner)) throw Error("corner " + corner + " is not in the kit file");
  if (kit.stress_hours.at(corner) != 0.0)
    throw Error("corner " + corner + ": the ageing engine is not built yet");
  const auto subcircuit = spice::read_subcircuit(kit.netlist, cell);
  write_file(options.get("out"), "* " + cell + " at corner " + corner +
                                     ", the kit subcircuit unchanged (ogive shift)\n" +
                                     subcircuit.text() + "\n");
  return 0;
}

int command_arcs(const Options& options, const Kit& kit) {
  const std::string cell = full_cell_name(kit, options.get("cell"));
  const auto library = liberty::parse_file(kit.liberty);
  const auto header = liberty::read_header(library);
  const auto kit_cell = liberty::read_kit_cell(library, cell);
  const fs::path netlist = options.get("netlist");
  const auto subcircuit = spice::read_subcircuit(netlist, cell);
  spice::Runner runner(kit, runner_options(options, kit, cell + "-arcs"));
  arcs::SearchContext context{kit, header, options.get_or("decks", "decks"), runner};
  const auto result = arcs::search(context, kit_cell, subcircuit, netlist);
  arcs::write_arcs(options.get("out"), result);
  return 0;
}

int command_char(const Options& options, const Kit& kit) {
  const std::string cell = full_cell_name(kit, options.get("cell"));
  const std::string corner = options.get("corner");
  const auto library = liberty::parse_file(kit.liberty);
  const auto header = liberty::read_header(library);
  const auto kit_cell = liberty::read_kit_cell(library, cell);
  const fs::path netlist = options.get("netlist");
  const auto subcircuit = spice::read_subcircuit(netlist, cell);
  const auto cell_arcs = arcs::read_arcs(options.get("arcs"));
  if (cell_arcs.cell != cell) throw Error("arcs file is for " + cell_arcs.cell + ", not " + cell);
  const double area = liberty::lef_area(kit.lef, cell);

  spice::Runner runner(kit, runner_options(options, kit, corner + "-" + cell + "-char"));
  characterise::CharContext context{kit, header, options.get_or("decks", "decks"), runner, {}};
  const auto result =
      characterise::characterise(context, kit_cell, cell_arcs, subcircuit, netlist, area);
  const auto text = characterise::write_cell(result, cell_arcs, header);

  std::string templates;
  for (const auto& line : text.templates) templates += "  " + line + "\n";
  write_file(options.get("templates"), templates);
  write_file(options.get("out"), text.cell);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    const auto options = parse_options(argc, argv);
    const auto kit = load_kit(options.get("kit"));
    if (options.command == "header") return command_header(options, kit);
    if (options.command == "cells") return command_cells(options, kit);
    if (options.command == "libname") return command_libname(kit);
    if (options.command == "shift") return command_shift(options, kit);
    if (options.command == "arcs") return command_arcs(options, kit);
    if (options.command == "char") return command_char(options, kit);
    throw Error("unknown command " + options.command + "\n" + usage);
  } catch (const std::exception& error) {
    std::cerr << "ogive: " << error.what() << "\n";
    return 1;
  }
}
