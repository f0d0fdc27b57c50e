// ----------------------------------------------------------------------------
// deck.hpp  ngspice deck templates
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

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

}  // namespace ogive::spice
