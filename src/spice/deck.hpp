// ----------------------------------------------------------------------------
// deck.hpp  ngspice deck templates
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "common/kit.hpp"

namespace ogive::spice {

struct Deck {
  std::string text;                                // whole deck
  std::vector<std::filesystem::path> includes;     // every file the deck includes
};

// Replaces each {{key}} of a template from decks/; a key with no value or a
// value with no key is an ogive::Error.
std::string render(const std::string& template_text,
                   const std::map<std::string, std::string>& values);
std::string load_template(const std::filesystem::path& decks_folder, const std::string& kind);

// Engineering number for a deck ("1.25e-11").
std::string spice_number(double value);

// A source on every supply port of a cell: Vsupply_PORT at vdd on power
// ports, at 0 V on ground ports, in port order.
std::string supply_sources(const Kit& kit, const std::vector<std::string>& ports, double vdd);

}  // namespace ogive::spice
