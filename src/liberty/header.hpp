// ----------------------------------------------------------------------------
// header.hpp  kit Liberty header items and cell facts
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "liberty/ast.hpp"

namespace ogive::liberty {

// Percentages as written in the kit file.
struct Thresholds {
  double input_rise = 0, input_fall = 0;
  double output_rise = 0, output_fall = 0;
  double slew_lower_rise = 0, slew_lower_fall = 0;
  double slew_upper_rise = 0, slew_upper_fall = 0;
  double slew_derate = 1;
};

// Scale of one Liberty unit in SI units (time_unit "1ns" gives 1e-9).
struct Units {
  double time = 0;           // s
  double voltage = 0;        // V
  double current = 0;        // A
  double capacitance = 0;    // F
  double leakage_power = 0;  // W
  double resistance = 0;     // ohm
  double energy() const { return capacitance * voltage * voltage; }  // internal power, J
};

struct Template {
  std::string kind;                        // lu_table_template, power_lut_template
  std::string name;
  std::vector<std::string> variables;
  std::vector<std::vector<double>> indices;
};

// normalized_driver_waveform: times (in time units) per slew, at each voltage.
struct DriverWaveform {
  std::string name;
  std::vector<double> slews;
  std::vector<double> voltages;            // normalised 0 .. 1
  std::vector<std::vector<double>> times;  // [slew][voltage]
  // Time points of the edge for one slew, interpolated in slew.
  std::vector<double> times_at(double slew) const;
};

struct KitHeader {
  std::string library_name;
  Thresholds thresholds;
  Units units;
  double nom_voltage = 0, nom_temperature = 0, nom_process = 0;
  std::optional<DriverWaveform> driver_waveform;
  std::vector<Template> templates;
  std::vector<std::pair<std::string, double>> voltage_map;  // empty when the kit has none
};

// Reads every item the flow needs; a missing or garbled item is an
// ogive::Error naming it.
KitHeader read_header(const Group& library);

// Writes the library's opening and header (without cells or the closing
// brace). Items listed in the kit header are copied as the kit writes them;
// the name gains "__" + corner. A kit without voltage_map gets one from the
// supply ports: power at nom_voltage, ground at 0.
std::string write_header(const Group& library, const std::string& corner,
                         const std::vector<std::string>& power_supplies,
                         const std::vector<std::string>& ground_supplies);

// ---------------------------------------------------------------------------
// cell facts from the kit file
// ---------------------------------------------------------------------------
struct KitPin {
  std::string name;
  std::string direction;    // input, output, inout
  std::string function;     // empty when absent
  std::string three_state;  // empty when absent
};

// Index grid of one kit timing group, from its cell_rise table (or the first
// table present), with the template's indices filled in where the table has none.
struct KitGrid {
  std::string related_pin;
  std::string pin;
  std::string timing_type;
  std::vector<double> index_1;  // input transition
  std::vector<double> index_2;  // output load
  std::string template_name;    // of the table the indices came from
};

struct KitCell {
  std::string name;
  std::vector<KitPin> pins;
  std::vector<KitGrid> grids;
  bool sequential = false;      // has ff, latch or statetable
  // ff group, as the kit states it; empty strings where absent
  std::string ff_state, ff_inverse, clocked_on, next_state, clear, preset;
  const KitPin* pin(const std::string& pin_name) const;
  // The first timing group of the pair, or of that timing type where given.
  const KitGrid* grid(const std::string& related_pin, const std::string& pin,
                      const std::string& timing_type = "") const;
};

KitCell read_kit_cell(const Group& library, const std::string& cell_name);

}  // namespace ogive::liberty
