// ----------------------------------------------------------------------------
// writer.cpp  Liberty cell groups
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <sstream>
#include <tuple>

#include "ccs/check.hpp"
#include "characterise/characterise.hpp"
#include "common/error.hpp"

namespace ogive::characterise {

namespace {

std::string format(double value) {
  if (!std::isfinite(value)) throw Error("value not finite in a Liberty table");
  char text[32];
  std::snprintf(text, sizeof text, "%.7g", value);
  return text;
}

std::string list(const std::vector<double>& values, double scale) {
  std::string text;
  for (size_t k = 0; k < values.size(); ++k) text += (k ? ", " : "") + format(values[k] / scale);
  return text;
}

std::string placeholders(size_t count) {
  std::string text;
  for (size_t k = 1; k <= count; ++k) text += (k > 1 ? ", " : "") + std::to_string(k);
  return text;
}

struct Writer {
  std::ostringstream out;
  std::vector<std::string> templates;
  const liberty::KitHeader& header;

  std::string delay_template(const liberty::Table& table) {
    const std::string name = "ogive_delay_" + std::to_string(table.index_1.size()) + "x" +
                             std::to_string(table.index_2.size());
    templates.push_back("lu_table_template (" + name +
                        ") { variable_1 : input_net_transition; variable_2 : "
                        "total_output_net_capacitance; index_1 (\"" +
                        placeholders(table.index_1.size()) + "\"); index_2 (\"" +
                        placeholders(table.index_2.size()) + "\"); }");
    return name;
  }

  std::string power_template(const liberty::Table& table) {
    const std::string name = "ogive_power_" + std::to_string(table.index_1.size()) + "x" +
                             std::to_string(table.index_2.size());
    templates.push_back("power_lut_template (" + name +
                        ") { variable_1 : input_transition_time; variable_2 : "
                        "total_output_net_capacitance; index_1 (\"" +
                        placeholders(table.index_1.size()) + "\"); index_2 (\"" +
                        placeholders(table.index_2.size()) + "\"); }");
    return name;
  }

  std::string constraint_template(const ConstraintTables& constraint,
                                  const liberty::Table& table) {
    if (constraint.variables.size() == 1 && table.index_2.empty()) {
      const bool related = constraint.variables[0] == "related_pin_transition";
      const std::string name = std::string("ogive_pulse_") + (related ? "r_" : "c_") +
                               std::to_string(table.index_1.size());
      templates.push_back("lu_table_template (" + name + ") { variable_1 : " +
                          constraint.variables[0] + "; index_1 (\"" +
                          placeholders(table.index_1.size()) + "\"); }");
      return name;
    }
    if (constraint.variables.size() != 2 || table.index_2.empty())
      throw Error("constraint " + constraint.arc.timing_type + " of " + constraint.arc.pin +
                  " has not two index variables");
    const bool related_first = constraint.variables[0] == "related_pin_transition";
    const std::string name = std::string("ogive_constraint_") + (related_first ? "rc_" : "cr_") +
                             std::to_string(table.index_1.size()) + "x" +
                             std::to_string(table.index_2.size());
    templates.push_back("lu_table_template (" + name + ") { variable_1 : " +
                        constraint.variables[0] + "; variable_2 : " + constraint.variables[1] +
                        "; index_1 (\"" + placeholders(table.index_1.size()) +
                        "\"); index_2 (\"" + placeholders(table.index_2.size()) + "\"); }");
    return name;
  }
  // Both axes of a constraint table are transitions; a pulse width has one.
  void constraint_table(const std::string& indent, const std::string& kind,
                        const std::string& name, const liberty::Table& table) {
    const auto& units = header.units;
    out << indent << kind << " (\"" << name << "\") {\n"
        << indent << "  index_1 (\"" << list(table.index_1, units.time) << "\");\n";
    if (table.index_2.empty()) {
      std::vector<double> row;
      for (const auto& values : table.values) row.push_back(values.at(0));
      out << indent << "  values ( \"" << list(row, units.time) << "\" );\n" << indent << "}\n";
      return;
    }
    out << indent << "  index_2 (\"" << list(table.index_2, units.time) << "\");\n"
        << indent << "  values ( \\\n";
    for (size_t i = 0; i < table.values.size(); ++i)
      out << indent << "    \"" << list(table.values[i], units.time) << "\""
          << (i + 1 < table.values.size() ? ", \\\n" : " \\\n");
    out << indent << "  );\n" << indent << "}\n";
  }
  std::string current_template() {
    templates.push_back("output_current_template (ogive_current) { variable_1 : "
                        "input_net_transition; variable_2 : total_output_net_capacitance; "
                        "variable_3 : time; }");
    return "ogive_current";
  }

  // One vector group for each slew and load, as Liberty's CCS driver model
  // asks; times are from the start of the input edge.
  void currents(const std::string& indent, const std::string& kind, const liberty::Table& grid,
                const VectorGrid& vectors) {
    const auto& units = header.units;
    const std::string name = current_template();
    out << indent << kind << " () {\n";
    for (size_t i = 0; i < grid.index_1.size(); ++i)
      for (size_t j = 0; j < grid.index_2.size(); ++j) {
        const auto& point = vectors.at(i).at(j);
        out << indent << "  vector (\"" << name << "\") {\n"
            << indent << "    reference_time : " << format(point.reference_time / units.time)
            << ";\n"
            << indent << "    index_1 (\"" << format(grid.index_1[i] / units.time) << "\");\n"
            << indent << "    index_2 (\"" << format(grid.index_2[j] / units.capacitance)
            << "\");\n"
            << indent << "    index_3 (\"" << list(point.current.current.time, units.time)
            << "\");\n"
            << indent << "    values (\"" << list(point.current.current.value, units.current)
            << "\");\n"
            << indent << "  }\n";
      }
    out << indent << "}\n";
  }

  void table(const std::string& indent, const std::string& kind, const std::string& name,
             const liberty::Table& table, double scale) {
    const auto& units = header.units;
    out << indent << kind << " (\"" << name << "\") {\n"
        << indent << "  index_1 (\"" << list(table.index_1, units.time) << "\");\n"
        << indent << "  index_2 (\"" << list(table.index_2, units.capacitance) << "\");\n"
        << indent << "  values ( \\\n";
    for (size_t i = 0; i < table.values.size(); ++i)
      out << indent << "    \"" << list(table.values[i], scale) << "\""
          << (i + 1 < table.values.size() ? ", \\\n" : " \\\n");
    out << indent << "  );\n" << indent << "}\n";
  }
};

std::string when_of(const std::vector<arcs::Vector>& states) {
  std::string text;
  for (const auto& state : states) {
    if (!text.empty()) text += " | ";
    text += states.size() > 1 ? "(" + arcs::when_string(state) + ")" : arcs::when_string(state);
  }
  return text;
}

std::string sdf_of(const std::vector<arcs::Vector>& states) {
  std::string text;
  for (const auto& state : states) {
    if (!text.empty()) text += " || ";
    text += states.size() > 1 ? "(" + arcs::sdf_condition(state) + ")" : arcs::sdf_condition(state);
  }
  return text;
}

// Output and input edges that the states of an arc give.
std::tuple<bool, bool, bool, bool> edges_of(const arcs::Arc& arc) {
  bool output_rise = false, output_fall = false, input_rise = false, input_fall = false;
  for (const auto& state : arc.states)
    for (bool rise : arcs::input_edges(arc, state)) {
      (rise ? input_rise : input_fall) = true;
      (arcs::output_rises(arc, state, rise) ? output_rise : output_fall) = true;
    }
  return {output_rise, output_fall, input_rise, input_fall};
}

}  // namespace

CellText write_cell(const CellResult& result, const arcs::CellArcs& cell_arcs,
                    const liberty::KitHeader& header) {
  Writer writer{{}, {}, header};
  auto& out = writer.out;
  const auto& units = header.units;

  out << "  cell (\"" << result.cell << "\") {\n";
  out << "    area : " << format(result.area) << ";\n";

  // leakage
  double total = 0;
  for (const auto& [state, power] : result.leakage) total += power;
  if (result.leakage.empty()) throw Error(result.cell + ": no leakage state");
  out << "    cell_leakage_power : " << format(total / result.leakage.size() / units.leakage_power)
      << ";\n";
  for (const auto& [state, power] : result.leakage)
    out << "    leakage_power () {\n      value : " << format(power / units.leakage_power)
        << ";\n      when : \"" << arcs::when_string(state) << "\";\n    }\n";

  // supplies
  for (const auto& pg : cell_arcs.pg_pins)
    out << "    pg_pin (\"" << pg.name << "\") {\n      pg_type : " << pg.type
        << ";\n      voltage_name : \"" << pg.name << "\";\n    }\n";

  // register
  const auto& reg = cell_arcs.reg;
  if (!reg.empty()) {
    out << "    ff (\"" << reg.state << "\", \"" << reg.inverse << "\") {\n"
        << "      clocked_on : \"" << reg.clock << "\";\n"
        << "      next_state : \"" << reg.data << "\";\n";
    if (!reg.clear.empty())
      out << "      clear : \"" << (reg.clear_level ? "" : "!") << reg.clear << "\";\n";
    if (!reg.preset.empty())
      out << "      preset : \"" << (reg.preset_level ? "" : "!") << reg.preset << "\";\n";
    out << "    }\n";
  }
  // pins
  for (const auto& pin : cell_arcs.pins) {
    out << "    pin (\"" << pin.name << "\") {\n      direction : " << pin.direction << ";\n"
        << "      related_power_pin : \"" << pin.related_power << "\";\n"
        << "      related_ground_pin : \"" << pin.related_ground << "\";\n";
    if (pin.direction == "input") {
      const double rise = result.rise_capacitance.at(pin.name);
      const double fall = result.fall_capacitance.at(pin.name);
      if (!reg.empty() && pin.name == reg.clock) out << "      clock : true;\n";
      out << "      capacitance : " << format(result.swing_capacitance.at(pin.name) / units.capacitance)
          << ";\n"
          << "      rise_capacitance : " << format(rise / units.capacitance) << ";\n"
          << "      fall_capacitance : " << format(fall / units.capacitance) << ";\n";
      for (const auto& constraint : result.constraints) {
        if (constraint.arc.pin != pin.name) continue;
        out << "      timing () {\n"
            << "        related_pin : \"" << constraint.arc.related_pin << "\";\n"
            << "        timing_type : " << constraint.arc.timing_type << ";\n";
        for (const auto& [kind, table] : {std::make_pair("rise_constraint", &constraint.rise),
                                          std::make_pair("fall_constraint", &constraint.fall)}) {
          if (table->values.empty()) continue;
          writer.constraint_table("        ", kind, writer.constraint_template(constraint, *table),
                                  *table);
        }
        out << "      }\n";
      }
      out << "    }\n";
      continue;
    }
    out << "      function : \"" << pin.function << "\";\n";
    if (!pin.three_state.empty())
      out << "      three_state : \"" << pin.three_state << "\";\n"
          << "      capacitance : "
          << format(result.output_capacitance.at(pin.name) / units.capacitance) << ";\n";
    double largest_load = 0;
    for (const auto& arc : result.arcs)
      if (arc.arc.pin == pin.name)
        largest_load = std::max(largest_load, arc.tables.cell_rise.index_2.back());
    if (largest_load > 0)
      out << "      max_capacitance : " << format(largest_load / units.capacitance) << ";\n";

    for (const auto& arc : result.arcs) {
      if (arc.arc.pin != pin.name) continue;
      const auto& tables = arc.tables;
      const std::string delay = writer.delay_template(tables.cell_rise);
      out << "      timing () {\n"
          << "        related_pin : \"" << arc.arc.related_pin << "\";\n"
          << "        timing_sense : " << arc.arc.timing_sense() << ";\n"
          << "        timing_type : " << arc.arc.timing_type << ";\n";
      if (!arc.when.empty())
        out << "        when : \"" << when_of(arc.when) << "\";\n"
            << "        sdf_cond : \"" << sdf_of(arc.when) << "\";\n";
      // A three-state state has one input and one output edge, and a disable
      // arc no receiver pieces or vectors.
      const auto [output_rise, output_fall, input_rise, input_fall] = edges_of(arc.arc);
      const bool driven = !arc.arc.disable();
      if (output_rise) {
        writer.table("        ", "cell_rise", delay, tables.cell_rise, units.time);
        writer.table("        ", "rise_transition", delay, tables.rise_transition, units.time);
      }
      if (output_fall) {
        writer.table("        ", "cell_fall", delay, tables.cell_fall, units.time);
        writer.table("        ", "fall_transition", delay, tables.fall_transition, units.time);
      }
      if (driven && input_rise) {
        writer.table("        ", "receiver_capacitance1_rise", delay, tables.receiver1_rise,
                     units.capacitance);
        writer.table("        ", "receiver_capacitance2_rise", delay, tables.receiver2_rise,
                     units.capacitance);
      }
      if (driven && input_fall) {
        writer.table("        ", "receiver_capacitance1_fall", delay, tables.receiver1_fall,
                     units.capacitance);
        writer.table("        ", "receiver_capacitance2_fall", delay, tables.receiver2_fall,
                     units.capacitance);
      }
      if (driven && output_rise)
        writer.currents("        ", "output_current_rise", tables.cell_rise, tables.current_rise);
      if (driven && output_fall)
        writer.currents("        ", "output_current_fall", tables.cell_fall, tables.current_fall);
      out << "      }\n";
    }
    for (const auto& arc : result.arcs) {
      if (arc.arc.pin != pin.name || !arc.when.empty() || arc.arc.disable()) continue;
      const auto [output_rise, output_fall, input_rise, input_fall] = edges_of(arc.arc);
      const std::string power = writer.power_template(arc.tables.rise_power);
      out << "      internal_power () {\n"
          << "        related_pin : \"" << arc.arc.related_pin << "\";\n";
      if (output_rise)
        writer.table("        ", "rise_power", power, arc.tables.rise_power, units.energy());
      if (output_fall)
        writer.table("        ", "fall_power", power, arc.tables.fall_power, units.energy());
      out << "      }\n";
    }
    out << "    }\n";
  }
  out << "  }\n";
  // ngspice's figures of every written vector, SI units
  std::ostringstream measures;
  for (const auto& arc : result.arcs) {
    if (arc.arc.disable()) continue;
    const auto [output_rise, output_fall, input_rise, input_fall] = edges_of(arc.arc);
    for (const auto& [edge, grid, vectors, present] :
         {std::make_tuple("rise", &arc.tables.cell_rise, &arc.tables.current_rise, output_rise),
          std::make_tuple("fall", &arc.tables.cell_fall, &arc.tables.current_fall, output_fall)})
      for (size_t i = 0; present && i < grid->index_1.size(); ++i)
        for (size_t j = 0; j < grid->index_2.size(); ++j) {
          const auto& point = vectors->at(i).at(j);
          char line[512];
          std::snprintf(line, sizeof line, "%s,%s,%s,%s,%s,%.9e,%.9e,%.9e,%.9e,%.9e,%.9e\n",
                        result.cell.c_str(), arc.arc.pin.c_str(), arc.arc.related_pin.c_str(),
                        when_of(arc.when).c_str(), edge, grid->index_1[i], grid->index_2[j],
                        point.reference_time, point.charge, point.half_time,
                        point.current.raw_step);
          measures << line;
        }
  }
  return {out.str(), writer.templates, measures.str(),
          ccs::comparison_rows("receiver_centre", result.receiver_centres)};
}

}  // namespace ogive::characterise
