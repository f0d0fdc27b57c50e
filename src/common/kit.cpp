// ----------------------------------------------------------------------------
// kit.cpp  kit file reader and environment expansion
// ----------------------------------------------------------------------------
#include "common/kit.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <optional>

#include <toml++/toml.hpp>

#include "common/error.hpp"

namespace ogive {

namespace {

bool is_name_start(char c) {
  return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool is_name_char(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
}

class KitReader {
public:
  KitReader(const toml::table& table, const fs::path& file) : table_(table), file_(file) {}

  const toml::node& node(const std::string& key) const {
    const toml::node* found = table_.get(key);
    if (!found)
      throw Error(where() + ": missing key '" + key + "'");
    return *found;
  }

  std::string text(const std::string& key) const {
    std::optional<std::string> value = node(key).value<std::string>();
    if (!value)
      throw Error(where() + ": key '" + key + "' must be a string");
    return expand_environment(*value);
  }

  std::vector<std::string> list(const std::string& key) const {
    const toml::array* array = node(key).as_array();
    if (!array)
      throw Error(where() + ": key '" + key + "' must be an array of strings");
    std::vector<std::string> values;
    for (const toml::node& element : *array) {
      std::optional<std::string> value = element.value<std::string>();
      if (!value)
        throw Error(where() + ": key '" + key + "' must be an array of strings");
      values.push_back(expand_environment(*value));
    }
    return values;
  }

  const toml::table& table(const std::string& key) const {
    const toml::table* found = node(key).as_table();
    if (!found)
      throw Error(where() + ": key '" + key + "' must be a table");
    return *found;
  }

  fs::path existing_path(const std::string& key, const std::string& value) const {
    fs::path path(value);
    if (!fs::exists(path))
      throw Error(where() + ": " + key + " '" + value + "' does not exist");
    return path;
  }

  fs::path existing_path(const std::string& key) const {
    return existing_path(key, text(key));
  }

  std::string where() const { return "kit " + file_.string(); }

private:
  const toml::table& table_;
  fs::path file_;
};

}  // namespace

// ----------------------------------------------------------------------------
// environment
// ----------------------------------------------------------------------------
std::string expand_environment(const std::string& text) {
  std::string result;
  std::size_t position = 0;
  while (position < text.size()) {
    char c = text[position];
    if (c != '$' || position + 1 >= text.size()) {
      result += c;
      ++position;
      continue;
    }

    std::string name;
    std::size_t next = position + 1;
    if (text[next] == '{') {
      std::size_t close = text.find('}', next);
      if (close == std::string::npos)
        throw Error("unterminated ${ in '" + text + "'");
      name = text.substr(next + 1, close - next - 1);
      if (name.empty() || !is_name_start(name[0]) ||
          !std::all_of(name.begin(), name.end(), is_name_char))
        throw Error("bad variable name '" + name + "' in '" + text + "'");
      next = close + 1;
    } else if (is_name_start(text[next])) {
      while (next < text.size() && is_name_char(text[next]))
        name += text[next++];
    } else {
      result += c;
      ++position;
      continue;
    }

    const char* value = std::getenv(name.c_str());
    if (!value)
      throw Error("environment variable " + name + " is not set (in '" + text + "')");
    result += value;
    position = next;
  }
  return result;
}

// ----------------------------------------------------------------------------
// kit file
// ----------------------------------------------------------------------------
Kit load_kit(const fs::path& toml_path) {
  if (!fs::is_regular_file(toml_path))
    throw Error("kit file " + toml_path.string() + " does not exist");

  toml::table table;
  try {
    table = toml::parse_file(toml_path.string());
  } catch (const toml::parse_error& error) {
    throw Error("kit " + toml_path.string() + ": " + std::string(error.description()));
  }
  KitReader reader(table, toml_path);

  Kit kit;
  kit.name = reader.text("name");
  kit.library = reader.text("library");
  kit.cell_prefix = reader.text("cell_prefix");
  kit.liberty = reader.existing_path("liberty");
  kit.lef = reader.existing_path("lef");
  kit.netlist = reader.existing_path("netlist");
  kit.model_lines = reader.list("model_lines");

  for (const std::string& path : reader.list("model_paths"))
    kit.model_paths.push_back(reader.existing_path("model path", path));

  std::string spiceinit = reader.text("spiceinit");
  if (!spiceinit.empty())
    kit.spiceinit = reader.existing_path("spiceinit", spiceinit);

  for (const auto& [key, value] : reader.table("environment")) {
    std::optional<std::string> text = value.value<std::string>();
    if (!text)
      throw Error(reader.where() + ": environment." + std::string(key.str()) +
                  " must be a string");
    kit.environment[std::string(key.str())] = expand_environment(*text);
  }

  kit.power_supplies = reader.list("power_supplies");
  kit.ground_supplies = reader.list("ground_supplies");
  kit.nmos_models = reader.list("nmos_models");
  kit.pmos_models = reader.list("pmos_models");

  // full cell names
  for (const std::string& cell : reader.list("cells"))
    kit.cells.push_back(kit.cell_prefix + cell);
  for (const std::string& cell : reader.list("sample")) {
    std::string full = kit.cell_prefix + cell;
    if (std::find(kit.cells.begin(), kit.cells.end(), full) == kit.cells.end())
      throw Error(reader.where() + ": sample cell '" + cell + "' is not in cells");
    kit.sample.push_back(full);
  }
  if (kit.cells.empty())
    throw Error(reader.where() + ": cells is empty");
  for (const std::string& entry : reader.list("left_out"))
    kit.left_out.push_back(kit.cell_prefix + entry);

  for (const auto& [key, value] : reader.table("stress_hours")) {
    std::optional<double> hours = value.value<double>();
    if (!hours)
      throw Error(reader.where() + ": stress_hours." + std::string(key.str()) +
                  " must be a number");
    kit.stress_hours[std::string(key.str())] = *hours;
  }
  if (kit.stress_hours.empty())
    throw Error(reader.where() + ": stress_hours is empty");

  return kit;
}

bool is_supply(const Kit& kit, const std::string& port) {
  auto contains = [&port](const std::vector<std::string>& names) {
    return std::find(names.begin(), names.end(), port) != names.end();
  };
  return contains(kit.power_supplies) || contains(kit.ground_supplies);
}

}  // namespace ogive
