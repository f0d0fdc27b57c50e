// ----------------------------------------------------------------------------
// header.cpp  kit Liberty header items and cell facts
// ----------------------------------------------------------------------------
#include "liberty/header.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "common/error.hpp"
#include "liberty/parser.hpp"

namespace ogive::liberty {
namespace {

// ----------------------------------------------------------------------------
// values
// ----------------------------------------------------------------------------
std::string where(const Group& group) {
  return group.type + " (" + group.name() + ") line " + std::to_string(group.line);
}

double to_number(const std::string& text, const std::string& item) {
  const char* begin = text.c_str();
  char* stop = nullptr;
  errno = 0;
  double number = std::strtod(begin, &stop);
  while (stop != nullptr && (*stop == ' ' || *stop == '\t')) ++stop;
  if (stop == begin || *stop != '\0' || errno == ERANGE || !std::isfinite(number))
    throw Error(item + " value \"" + text + "\" is not a number");
  return number;
}

const std::string& required_text(const Group& library, const std::string& item) {
  const std::string* text = library.value(item);
  if (text == nullptr) throw Error("kit library " + library.name() + " has no " + item);
  return *text;
}

double required_number(const Group& library, const std::string& item) {
  return to_number(required_text(library, item), item);
}

// Scale of an SI prefix written before the base unit.
double prefix_scale(const std::string& prefix, bool& known) {
  known = true;
  if (prefix.empty()) return 1;
  if (prefix == "f") return 1e-15;
  if (prefix == "p") return 1e-12;
  if (prefix == "n") return 1e-9;
  if (prefix == "u") return 1e-6;
  if (prefix == "m") return 1e-3;
  if (prefix == "k" || prefix == "K") return 1e3;
  if (prefix == "M") return 1e6;
  known = false;
  return 0;
}

bool ends_with_nocase(const std::string& text, const std::string& suffix) {
  if (text.size() < suffix.size()) return false;
  return std::equal(suffix.rbegin(), suffix.rend(), text.rbegin(), [](char a, char b) {
    return std::tolower(static_cast<unsigned char>(a)) == std::tolower(static_cast<unsigned char>(b));
  });
}

// Multiplier and prefixed unit, as in "1ns" or "10ps"; base is the SI unit.
double unit_scale(const std::string& multiplier, const std::string& unit, const std::string& base,
                  const std::string& item) {
  const std::string written = multiplier + unit;
  if (!ends_with_nocase(unit, base))
    throw Error(item + " \"" + written + "\" is not a unit of " + base);
  bool known = false;
  double scale = prefix_scale(unit.substr(0, unit.size() - base.size()), known);
  if (!known) throw Error(item + " \"" + written + "\" has an unknown prefix");
  double factor = multiplier.empty() ? 1.0 : to_number(multiplier, item);
  if (factor <= 0) throw Error(item + " \"" + written + "\" is not positive");
  return factor * scale;
}

double simple_unit(const Group& library, const std::string& item, const std::string& base) {
  const std::string& text = required_text(library, item);
  std::size_t split = text.find_first_not_of("0123456789.+-eE");
  // An exponent letter followed by no digit belongs to the unit.
  while (split != std::string::npos && split > 0 && (text[split - 1] == 'e' || text[split - 1] == 'E'))
    --split;
  if (split == std::string::npos) throw Error(item + " \"" + text + "\" has no unit");
  return unit_scale(text.substr(0, split), text.substr(split), base, item);
}

double capacitance_unit(const Group& library) {
  const std::string item = "capacitive_load_unit";
  const Attribute* attribute = library.attribute(item);
  if (attribute == nullptr) throw Error("kit library " + library.name() + " has no " + item);
  if (attribute->values.size() != 2) throw Error(item + " needs a value and a unit");
  return unit_scale(attribute->values[0].text, attribute->values[1].text, "f", item);
}

std::vector<double> numbers_of(const Group& group, const std::string& item) {
  const Attribute* attribute = group.attribute(item);
  if (attribute == nullptr) return {};
  std::vector<double> numbers;
  try {
    for (const Value& value : attribute->values) {
      std::vector<double> part = parse_number_list(value.text);
      numbers.insert(numbers.end(), part.begin(), part.end());
    }
  } catch (const Error& error) {
    throw Error(where(group) + ", " + item + ": " + error.what());
  }
  return numbers;
}

std::vector<std::vector<double>> rows_of(const Group& group, const std::string& item) {
  std::vector<std::vector<double>> rows;
  const Attribute* attribute = group.attribute(item);
  if (attribute == nullptr) return rows;
  try {
    for (const Value& value : attribute->values) rows.push_back(parse_number_list(value.text));
  } catch (const Error& error) {
    throw Error(where(group) + ", " + item + ": " + error.what());
  }
  return rows;
}

// ----------------------------------------------------------------------------
// header groups
// ----------------------------------------------------------------------------
Template read_template(const Group& group) {
  Template result;
  result.kind = group.type;
  result.name = group.name();
  for (int i = 1; i <= 3; ++i) {
    const std::string* variable = group.value("variable_" + std::to_string(i));
    if (variable == nullptr) break;
    result.variables.push_back(*variable);
  }
  for (std::size_t i = 1; i <= result.variables.size(); ++i)
    result.indices.push_back(numbers_of(group, "index_" + std::to_string(i)));
  return result;
}

const Template* find_template(const std::vector<Template>& templates, const std::string& name) {
  for (const Template& item : templates)
    if (item.name == name && item.kind == "lu_table_template") return &item;
  return nullptr;
}

DriverWaveform read_waveform(const Group& group, const std::vector<Template>& templates) {
  DriverWaveform waveform;
  const std::string* name = group.value("driver_waveform_name");
  waveform.name = name != nullptr ? *name : std::string();
  waveform.slews = numbers_of(group, "index_1");
  waveform.voltages = numbers_of(group, "index_2");

  // Indices left out of the group come from its template.
  if (waveform.slews.empty() || waveform.voltages.empty()) {
    const Template* shape = find_template(templates, group.name());
    if (shape == nullptr || shape->indices.size() < 2)
      throw Error(where(group) + ": no indices and no two-axis template " + group.name());
    if (waveform.slews.empty()) waveform.slews = shape->indices[0];
    if (waveform.voltages.empty()) waveform.voltages = shape->indices[1];
  }

  waveform.times = rows_of(group, "values");
  if (waveform.times.size() != waveform.slews.size())
    throw Error(where(group) + ": " + std::to_string(waveform.times.size()) + " rows for " +
                std::to_string(waveform.slews.size()) + " slews");
  for (const auto& row : waveform.times)
    if (row.size() != waveform.voltages.size())
      throw Error(where(group) + ": a row does not hold one time per voltage");
  return waveform;
}

// ----------------------------------------------------------------------------
// writer
// ----------------------------------------------------------------------------
bool starts_with(const std::string& text, const std::string& prefix) {
  return text.compare(0, prefix.size(), prefix) == 0;
}

bool ends_with(const std::string& text, const std::string& suffix) {
  return text.size() >= suffix.size() &&
         text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

bool header_attribute(const std::string& name) {
  static const char* const kept[] = {
      "technology",          "delay_model",           "capacitive_load_unit",
      "slew_derate_from_library",                     "nom_voltage",
      "nom_temperature",     "nom_process",           "default_operating_conditions",
      "voltage_map",         "library_features",      "in_place_swap_mode",
      "define"};
  for (const char* item : kept)
    if (name == item) return true;
  if (ends_with(name, "_unit")) return true;
  return starts_with(name, "input_threshold_pct_") || starts_with(name, "output_threshold_pct_") ||
         starts_with(name, "slew_lower_threshold_pct_") ||
         starts_with(name, "slew_upper_threshold_pct_");
}

bool header_group(const std::string& type) {
  return type == "operating_conditions" || type == "lu_table_template" ||
         type == "power_lut_template" || type == "normalized_driver_waveform";
}

std::string quoted_if(const Value& value) {
  return value.quoted ? "\"" + value.text + "\"" : value.text;
}

void write_attribute(std::ostringstream& out, const Attribute& attribute, const std::string& indent) {
  if (!attribute.complex) {
    out << indent << attribute.name << " : "
        << (attribute.values.empty() ? std::string("\"\"") : quoted_if(attribute.values.front()))
        << ";\n";
    return;
  }

  // Lists of quoted rows are continued one row a line.
  bool rows = attribute.values.size() > 1 &&
              std::all_of(attribute.values.begin(), attribute.values.end(), [](const Value& value) {
                return value.quoted && value.text.find(',') != std::string::npos;
              });
  out << indent << attribute.name << " (";
  for (std::size_t i = 0; i < attribute.values.size(); ++i) {
    if (i > 0) out << (rows ? ", \\\n" + indent + "  " : std::string(", "));
    out << quoted_if(attribute.values[i]);
  }
  out << ");\n";
}

// One attribute or group, placed by its kit line.
struct Item {
  int line = 0;
  const Attribute* attribute = nullptr;
  const Group* group = nullptr;
};

template <typename Keep>
std::vector<Item> kit_order(const Group& parent, Keep keep) {
  std::vector<Item> items;
  for (const Attribute& attribute : parent.attributes)
    if (keep(attribute.name)) items.push_back({attribute.line, &attribute, nullptr});
  for (const Group& group : parent.groups)
    if (keep(group.type)) items.push_back({group.line, nullptr, &group});
  std::stable_sort(items.begin(), items.end(),
                   [](const Item& a, const Item& b) { return a.line < b.line; });
  return items;
}

void write_group(std::ostringstream& out, const Group& group, const std::string& indent);

void write_item(std::ostringstream& out, const Item& item, const std::string& indent) {
  if (item.group != nullptr)
    write_group(out, *item.group, indent);
  else
    write_attribute(out, *item.attribute, indent);
}

void write_group(std::ostringstream& out, const Group& group, const std::string& indent) {
  out << indent << group.type << " (";
  for (std::size_t i = 0; i < group.names.size(); ++i)
    out << (i > 0 ? ", " : "") << quoted_if(group.names[i]);
  out << ") {\n";

  for (const Item& item : kit_order(group, [](const std::string&) { return true; }))
    write_item(out, item, indent + "  ");
  out << indent << "}\n";
}

}  // namespace

// ----------------------------------------------------------------------------
// driver waveform
// ----------------------------------------------------------------------------
std::vector<double> DriverWaveform::times_at(double slew) const {
  if (slews.empty() || times.size() != slews.size())
    throw Error("driver waveform " + name + " has no usable slews");
  if (slews.size() == 1) return times.front();

  std::size_t low = 0;
  while (low + 2 < slews.size() && slew > slews[low + 1]) ++low;
  const double weight = (slew - slews[low]) / (slews[low + 1] - slews[low]);
  std::vector<double> result(voltages.size());
  for (std::size_t j = 0; j < voltages.size(); ++j)
    result[j] = times[low][j] + weight * (times[low + 1][j] - times[low][j]);
  return result;
}

// ----------------------------------------------------------------------------
// read_header
// ----------------------------------------------------------------------------
KitHeader read_header(const Group& library) {
  KitHeader header;
  header.library_name = library.name();

  // Thresholds
  Thresholds& thresholds = header.thresholds;
  thresholds.input_rise = required_number(library, "input_threshold_pct_rise");
  thresholds.input_fall = required_number(library, "input_threshold_pct_fall");
  thresholds.output_rise = required_number(library, "output_threshold_pct_rise");
  thresholds.output_fall = required_number(library, "output_threshold_pct_fall");
  thresholds.slew_lower_rise = required_number(library, "slew_lower_threshold_pct_rise");
  thresholds.slew_lower_fall = required_number(library, "slew_lower_threshold_pct_fall");
  thresholds.slew_upper_rise = required_number(library, "slew_upper_threshold_pct_rise");
  thresholds.slew_upper_fall = required_number(library, "slew_upper_threshold_pct_fall");
  // Liberty defines 1.0 for a library that leaves slew_derate_from_library out.
  if (library.value("slew_derate_from_library") != nullptr)
    thresholds.slew_derate = required_number(library, "slew_derate_from_library");
  else
    thresholds.slew_derate = 1.0;

  // Units
  Units& units = header.units;
  units.time = simple_unit(library, "time_unit", "s");
  units.voltage = simple_unit(library, "voltage_unit", "V");
  units.current = simple_unit(library, "current_unit", "A");
  units.capacitance = capacitance_unit(library);
  units.leakage_power = simple_unit(library, "leakage_power_unit", "W");
  units.resistance = simple_unit(library, "pulling_resistance_unit", "ohm");

  // Nominal corner
  header.nom_voltage = required_number(library, "nom_voltage");
  header.nom_temperature = required_number(library, "nom_temperature");
  header.nom_process = required_number(library, "nom_process");

  // Templates
  for (const Group& group : library.groups)
    if (group.type == "lu_table_template" || group.type == "power_lut_template")
      header.templates.push_back(read_template(group));

  // Driver waveform, the default one (no driver_waveform_name) first
  std::vector<const Group*> waveforms = library.groups_of("normalized_driver_waveform");
  if (!waveforms.empty()) {
    const Group* chosen = waveforms.front();
    for (const Group* group : waveforms)
      if (group->attribute("driver_waveform_name") == nullptr) {
        chosen = group;
        break;
      }
    header.driver_waveform = read_waveform(*chosen, header.templates);
  }

  // Voltage map
  for (const Attribute& attribute : library.attributes) {
    if (attribute.name != "voltage_map") continue;
    if (attribute.values.size() != 2)
      throw Error("voltage_map at line " + std::to_string(attribute.line) + " needs a name and a value");
    header.voltage_map.emplace_back(attribute.values[0].text,
                                    to_number(attribute.values[1].text, "voltage_map"));
  }
  return header;
}

// ----------------------------------------------------------------------------
// write_header
// ----------------------------------------------------------------------------
std::string write_header(const Group& library, const std::string& corner,
                         const std::vector<std::string>& power_supplies,
                         const std::vector<std::string>& ground_supplies) {
  std::ostringstream out;
  out << "library (" << library.name() << "__" << corner << ") {\n";

  // define statements first, so every later item is declared
  for (const Attribute& attribute : library.attributes)
    if (attribute.name == "define") write_attribute(out, attribute, "  ");

  // Kit order
  auto keep = [](const std::string& name) {
    return name != "define" && (header_attribute(name) || header_group(name));
  };
  for (const Item& item : kit_order(library, keep)) write_item(out, item, "  ");

  // Supplies when the kit has no voltage_map
  if (library.attribute("voltage_map") == nullptr) {
    const std::string& nominal = required_text(library, "nom_voltage");
    to_number(nominal, "nom_voltage");
    for (const std::string& supply : power_supplies)
      out << "  voltage_map (" << supply << ", " << nominal << ");\n";
    for (const std::string& supply : ground_supplies)
      out << "  voltage_map (" << supply << ", 0);\n";
  }

  // OpenSTA's CCS delay calculators (ccs_ceff, prima) take the supply from a
  // voltage_map entry named VDD and stop without one, so a kit whose supplies
  // have other names gets that entry at nom_voltage as well.
  bool has_vdd = false;
  for (const Attribute& attribute : library.attributes)
    if (attribute.name == "voltage_map" && !attribute.values.empty() &&
        attribute.values[0].text == "VDD")
      has_vdd = true;
  for (const std::string& supply : power_supplies) has_vdd = has_vdd || supply == "VDD";
  if (!has_vdd) {
    const std::string& nominal = required_text(library, "nom_voltage");
    to_number(nominal, "nom_voltage");
    out << "  voltage_map (VDD, " << nominal << ");\n";
  }
  return out.str();
}

// ----------------------------------------------------------------------------
// kit cells
// ----------------------------------------------------------------------------
const KitPin* KitCell::pin(const std::string& pin_name) const {
  for (const KitPin& item : pins)
    if (item.name == pin_name) return &item;
  return nullptr;
}

const KitGrid* KitCell::grid(const std::string& related_pin, const std::string& pin_name,
                             const std::string& timing_type) const {
  for (const KitGrid& item : grids)
    if (item.related_pin == related_pin && item.pin == pin_name &&
        (timing_type.empty() || item.timing_type == timing_type))
      return &item;
  return nullptr;
}

KitCell read_kit_cell(const Group& library, const std::string& cell_name) {
  const Group* cell = library.group("cell", cell_name);
  if (cell == nullptr) throw Error("cell " + cell_name + " not found in kit library " + library.name());

  KitCell result;
  result.name = cell_name;
  result.sequential = !cell->groups_of("ff").empty() || !cell->groups_of("latch").empty() ||
                      !cell->groups_of("ff_bank").empty() || !cell->groups_of("latch_bank").empty() ||
                      !cell->groups_of("statetable").empty();

  const auto flops = cell->groups_of("ff");
  if (flops.size() == 1) {
    const Group& flop = *flops.front();
    if (flop.names.size() != 2) throw Error(where(flop) + " of cell " + cell_name + " needs two variables");
    result.ff_state = flop.names[0].text;
    result.ff_inverse = flop.names[1].text;
    for (const auto& [key, into] : {std::make_pair("clocked_on", &result.clocked_on),
                                    std::make_pair("next_state", &result.next_state),
                                    std::make_pair("clear", &result.clear),
                                    std::make_pair("preset", &result.preset)})
      if (const std::string* text = flop.value(key)) *into = *text;
  }

  std::vector<Template> templates;
  for (const Group& group : library.groups)
    if (group.type == "lu_table_template") templates.push_back(read_template(group));

  for (const Group* pin : cell->groups_of("pin")) {
    KitPin kit_pin;
    kit_pin.name = pin->name();
    if (const std::string* text = pin->value("direction")) kit_pin.direction = *text;
    if (const std::string* text = pin->value("function")) kit_pin.function = *text;
    if (const std::string* text = pin->value("three_state")) kit_pin.three_state = *text;
    if (kit_pin.direction.empty()) throw Error(where(*pin) + " of cell " + cell_name + " has no direction");
    result.pins.push_back(kit_pin);

    for (const Group* timing : pin->groups_of("timing")) {
      KitGrid grid;
      grid.pin = kit_pin.name;
      if (const std::string* text = timing->value("related_pin")) grid.related_pin = *text;
      // Liberty's default timing_type is combinational.
      const std::string* type = timing->value("timing_type");
      grid.timing_type = type != nullptr ? *type : "combinational";
      if (grid.related_pin.empty())
        throw Error(where(*timing) + " of cell " + cell_name + " has no related_pin");

      // cell_rise, or else the first table
      const Group* table = nullptr;
      for (const Group& child : timing->groups)
        if (child.type == "cell_rise") table = &child;
      if (table == nullptr)
        for (const Group& child : timing->groups)
          if (child.attribute("values") != nullptr) {
            table = &child;
            break;
          }
      if (table != nullptr) {
        grid.template_name = table->name();
        grid.index_1 = numbers_of(*table, "index_1");
        grid.index_2 = numbers_of(*table, "index_2");
        if ((grid.index_1.empty() || grid.index_2.empty()) && table->name() != "scalar") {
          const Template* shape = find_template(templates, table->name());
          if (shape == nullptr)
            throw Error(where(*table) + " of cell " + cell_name + " uses unknown template " +
                        table->name());
          if (grid.index_1.empty() && shape->indices.size() > 0) grid.index_1 = shape->indices[0];
          if (grid.index_2.empty() && shape->indices.size() > 1) grid.index_2 = shape->indices[1];
        }
      }
      result.grids.push_back(grid);
    }
  }
  return result;
}

}  // namespace ogive::liberty
