// ----------------------------------------------------------------------------
// deck.cpp  template rendering for ngspice decks
// ----------------------------------------------------------------------------
#include "spice/deck.hpp"

#include "common/text.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include "common/error.hpp"

namespace ogive::spice {

std::string render(const std::string& template_text,
                   const std::map<std::string, std::string>& values) {
  std::string result;
  std::set<std::string> used;
  std::size_t position = 0;

  while (true) {
    std::size_t open = template_text.find("{{", position);
    if (open == std::string::npos) {
      result.append(template_text, position, std::string::npos);
      break;
    }
    std::size_t close = template_text.find("}}", open + 2);
    if (close == std::string::npos)
      throw Error("deck template has an unclosed {{ at offset " + std::to_string(open));

    std::string key = template_text.substr(open + 2, close - open - 2);
    auto value = values.find(key);
    if (value == values.end())
      throw Error("deck template key {{" + key + "}} has no value");
    used.insert(key);

    result.append(template_text, position, open - position);
    result += value->second;
    position = close + 2;
  }

  for (const auto& [key, value] : values) {
    if (!used.count(key))
      throw Error("value '" + key + "' has no {{" + key + "}} in the deck template");
  }
  return result;
}

std::string load_template(const std::filesystem::path& decks_folder, const std::string& kind) {
  std::filesystem::path path = decks_folder / (kind + ".sp");
  std::ifstream file(path, std::ios::binary);
  if (!file)
    throw Error("deck template " + path.string() + " can't be read");
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

std::string spice_number(double value) {
  if (!std::isfinite(value))
    throw Error("non-finite number for a deck");
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.9e", value);
  return buffer;
}

std::string supply_sources(const Kit& kit, const std::vector<std::string>& ports, double vdd) {
  std::string lines;
  for (const auto& port : ports) {
    if (contains(kit.power_supplies, port))
      lines += "Vsupply_" + port + " " + port + " 0 " + spice_number(vdd) + "\n";
    else if (contains(kit.ground_supplies, port))
      lines += "Vsupply_" + port + " " + port + " 0 0\n";
  }
  return lines;
}

}  // namespace ogive::spice
