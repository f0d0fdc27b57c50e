// ----------------------------------------------------------------------------
// test_liberty.cpp  Liberty reader, kit header and LEF
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include "common/error.hpp"
#include "liberty/header.hpp"
#include "liberty/lef.hpp"
#include "liberty/parser.hpp"

namespace fs = std::filesystem;
using namespace ogive::liberty;

namespace {

const fs::path cases = fs::path(OGIVE_SOURCE_DIR) / "tests" / "cases" / "liberty";

std::string read_text(const fs::path& path) {
  std::ifstream stream(path);
  if (!stream) throw ogive::Error("cannot open " + path.string());
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

// Text of the case header with the line holding `item` removed or replaced.
std::string case_header_with(const std::string& item, const std::string& replacement) {
  std::istringstream lines(read_text(cases / "header.lib"));
  std::string line, text;
  while (std::getline(lines, line)) {
    if (line.find(item) != std::string::npos) {
      if (!replacement.empty()) text += replacement + "\n";
      continue;
    }
    text += line + "\n";
  }
  return text;
}

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const ogive::Error& error) {
    return error.what();
  }
  return "no error";
}

// Kit files live under PDK_ROOT; an unset variable fails the test.
fs::path pdk_file(const std::string& relative) {
  const char* root = std::getenv("PDK_ROOT");
  if (root == nullptr) throw ogive::Error("PDK_ROOT is not set");
  return fs::path(root) / relative;
}

const std::string sky130_lib = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const std::string sg13g2_lib = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

// Runs OpenSTA on the written header plus one inverter and returns its output.
std::string sta_output(const std::string& header, const std::string& power, const std::string& ground) {
  std::string cell = read_text(cases / "inverter_cell.lib");
  for (auto [tag, name] : {std::pair<std::string, std::string>{"@POWER@", power}, {"@GROUND@", ground}})
    for (std::size_t at = cell.find(tag); at != std::string::npos; at = cell.find(tag))
      cell.replace(at, tag.size(), name);

  fs::path folder = fs::temp_directory_path() / ("ogive_liberty_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  std::ofstream(folder / "case.lib") << header << cell;
  std::ofstream(folder / "read.tcl") << "read_liberty " << (folder / "case.lib").string() << "\nexit\n";
  std::string command = "sta -no_init -no_splash " + (folder / "read.tcl").string() + " > " +
                        (folder / "sta.log").string() + " 2>&1";
  int status = std::system(command.c_str());
  std::string log = read_text(folder / "sta.log");
  fs::remove_all(folder);
  if (status != 0) throw ogive::Error("sta exited with status " + std::to_string(status) + ":\n" + log);
  return log;
}

}  // namespace

// ----------------------------------------------------------------------------
// parser
// ----------------------------------------------------------------------------
TEST(LibertyParser, ReadsCaseFile) {
  Group library = parse_file(cases / "header.lib");
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.name(), "case_tt_1v00");
  EXPECT_EQ(library.line, 2);

  const Attribute* unit = library.attribute("capacitive_load_unit");
  ASSERT_NE(unit, nullptr);
  EXPECT_TRUE(unit->complex);
  ASSERT_EQ(unit->values.size(), 2u);
  EXPECT_EQ(unit->values[1].text, "ff");
  EXPECT_EQ(unit->line, 11);

  // output_threshold_pct_rise has no semicolon
  ASSERT_NE(library.value("output_threshold_pct_rise"), nullptr);
  EXPECT_EQ(*library.value("output_threshold_pct_rise"), "40");
  EXPECT_EQ(*library.value("time_unit"), "1ps");
  EXPECT_TRUE(library.attribute("time_unit")->values[0].quoted);

  const Group* waveform = library.group("normalized_driver_waveform", "ramp_template");
  ASSERT_NE(waveform, nullptr);
  const Attribute* values = waveform->attribute("values");
  ASSERT_NE(values, nullptr);
  ASSERT_EQ(values->values.size(), 2u);
  EXPECT_EQ(values->values[1].text, "0, 18, 36");

  EXPECT_EQ(library.groups_of("cell").size(), 2u);
  const Group* inverter = library.group("cell", "case_inv_1");
  ASSERT_NE(inverter, nullptr);
  EXPECT_EQ(inverter->line, 59);
}

TEST(LibertyParser, UnbalancedBraceNamesLine) {
  std::string message = error_of([] { parse_file(cases / "garbled.lib"); });
  EXPECT_NE(message.find("garbled.lib:7"), std::string::npos) << message;
}

TEST(LibertyParser, GarbledStatementNamesLine) {
  std::string text = "library (x) {\n  time_unit : \"1ns\";\n  direction input;\n}\n";
  std::string message = error_of([&] { parse(text, "inline.lib"); });
  EXPECT_NE(message.find("inline.lib:3"), std::string::npos) << message;
}

TEST(LibertyParser, NumberList) {
  std::vector<double> numbers = parse_number_list("0.01, 0.02,1e-3");
  ASSERT_EQ(numbers.size(), 3u);
  EXPECT_DOUBLE_EQ(numbers[0], 0.01);
  EXPECT_DOUBLE_EQ(numbers[2], 1e-3);
  EXPECT_THROW(parse_number_list("0.01, x"), ogive::Error);
  EXPECT_THROW(parse_number_list("0.01,, 0.02"), ogive::Error);
}

// ----------------------------------------------------------------------------
// header
// ----------------------------------------------------------------------------
TEST(LibertyHeader, ReadsCaseHeader) {
  KitHeader header = read_header(parse_file(cases / "header.lib"));
  EXPECT_EQ(header.library_name, "case_tt_1v00");
  EXPECT_DOUBLE_EQ(header.thresholds.input_rise, 45);
  EXPECT_DOUBLE_EQ(header.thresholds.input_fall, 55);
  EXPECT_DOUBLE_EQ(header.thresholds.output_rise, 40);
  EXPECT_DOUBLE_EQ(header.thresholds.output_fall, 60);
  EXPECT_DOUBLE_EQ(header.thresholds.slew_lower_rise, 10);
  EXPECT_DOUBLE_EQ(header.thresholds.slew_lower_fall, 15);
  EXPECT_DOUBLE_EQ(header.thresholds.slew_upper_rise, 90);
  EXPECT_DOUBLE_EQ(header.thresholds.slew_upper_fall, 85);
  EXPECT_DOUBLE_EQ(header.thresholds.slew_derate, 1.0);
  EXPECT_DOUBLE_EQ(header.units.time, 1e-12);
  EXPECT_DOUBLE_EQ(header.units.voltage, 1);
  EXPECT_DOUBLE_EQ(header.units.current, 1e-6);
  EXPECT_DOUBLE_EQ(header.units.capacitance, 1e-15);
  EXPECT_DOUBLE_EQ(header.units.leakage_power, 1e-12);
  EXPECT_DOUBLE_EQ(header.units.resistance, 1e3);
  EXPECT_DOUBLE_EQ(header.nom_voltage, 1.0);
  EXPECT_DOUBLE_EQ(header.nom_temperature, 27);
  EXPECT_TRUE(header.voltage_map.empty());

  ASSERT_EQ(header.templates.size(), 3u);
  EXPECT_EQ(header.templates[2].kind, "power_lut_template");
  EXPECT_EQ(header.templates[0].variables[1], "total_output_net_capacitance");
  EXPECT_EQ(header.templates[0].indices[1], (std::vector<double>{1, 2, 4}));
}

TEST(LibertyHeader, DriverWaveformInterpolation) {
  KitHeader header = read_header(parse_file(cases / "header.lib"));
  ASSERT_TRUE(header.driver_waveform.has_value());
  const DriverWaveform& waveform = *header.driver_waveform;
  EXPECT_EQ(waveform.voltages, (std::vector<double>{0, 0.5, 1}));
  // halfway between slews 10 and 30
  std::vector<double> middle = waveform.times_at(20);
  ASSERT_EQ(middle.size(), 3u);
  EXPECT_DOUBLE_EQ(middle[1], 12);
  EXPECT_DOUBLE_EQ(middle[2], 24);
  // 40 is 1.5 intervals from 10: 6 + 1.5 * 12 and 12 + 1.5 * 24
  std::vector<double> beyond = waveform.times_at(40);
  EXPECT_DOUBLE_EQ(beyond[1], 24);
  EXPECT_DOUBLE_EQ(beyond[2], 48);
}

TEST(LibertyHeader, MissingItemIsNamed) {
  for (std::string item : {"slew_upper_threshold_pct_rise", "time_unit", "capacitive_load_unit",
                           "nom_temperature"}) {
    std::string text = case_header_with(item, "");
    std::string message = error_of([&] { read_header(parse(text, "case")); });
    EXPECT_NE(message.find(item), std::string::npos) << message;
  }
}

TEST(LibertyHeader, GarbledItemIsNamed) {
  struct Garble {
    std::string item, line;
  };
  for (const Garble& garble : {Garble{"time_unit", "  time_unit : \"1parsec\";"},
                               Garble{"input_threshold_pct_rise", "  input_threshold_pct_rise : abc;"},
                               Garble{"current_unit", "  current_unit : \"1uV\";"},
                               Garble{"capacitive_load_unit", "  capacitive_load_unit (1, pq);"},
                               Garble{"nom_voltage", "  nom_voltage : 1.0V;"}}) {
    std::string text = case_header_with(garble.item, garble.line);
    std::string message = error_of([&] { read_header(parse(text, "case")); });
    EXPECT_NE(message.find(garble.item), std::string::npos) << garble.line << ": " << message;
  }
}

TEST(LibertyHeader, WriteHeaderKeepsKitItems) {
  Group library = parse_file(cases / "header.lib");
  std::string text = write_header(library, "aged", {"VDD"}, {"VSS"});
  EXPECT_EQ(text.rfind("library (case_tt_1v00__aged) {\n", 0), 0u) << text;
  for (std::string kept : {"define (sim_note, library, string);", "technology (cmos);",
                           "time_unit : \"1ps\";", "capacitive_load_unit (1, ff);",
                           "output_threshold_pct_rise : 40;", "lu_table_template (delay_2x3) {",
                           "normalized_driver_waveform (ramp_template) {",
                           "operating_conditions (case_tt) {", "voltage_map (VDD, 1.0);",
                           "voltage_map (VSS, 0);"})
    EXPECT_NE(text.find(kept), std::string::npos) << kept << "\n" << text;
  for (std::string dropped : {"wire_load", "cell (", "sim_note :"})
    EXPECT_EQ(text.find(dropped), std::string::npos) << dropped << "\n" << text;

  // The written header is read back with the same items.
  KitHeader again = read_header(parse(text + "}\n", "written"));
  EXPECT_DOUBLE_EQ(again.units.time, 1e-12);
  EXPECT_EQ(again.voltage_map.size(), 2u);
  EXPECT_EQ(again.templates.size(), 3u);
}

// ----------------------------------------------------------------------------
// kit cells
// ----------------------------------------------------------------------------
TEST(LibertyCell, CombinationalCell) {
  KitCell cell = read_kit_cell(parse_file(cases / "header.lib"), "case_inv_1");
  EXPECT_FALSE(cell.sequential);
  ASSERT_NE(cell.pin("Y"), nullptr);
  EXPECT_EQ(cell.pin("Y")->direction, "output");
  EXPECT_EQ(cell.pin("Y")->function, "!A");
  EXPECT_EQ(cell.pin("A")->direction, "input");
  const KitGrid* grid = cell.grid("A", "Y");
  ASSERT_NE(grid, nullptr);
  EXPECT_EQ(grid->timing_type, "combinational");
  // cell_rise carries its own indices
  EXPECT_EQ(grid->index_1, (std::vector<double>{20, 50}));
  EXPECT_EQ(grid->index_2, (std::vector<double>{1, 3, 9}));
}

TEST(LibertyCell, SequentialCellUsesTemplate) {
  KitCell cell = read_kit_cell(parse_file(cases / "header.lib"), "case_dff_1");
  EXPECT_TRUE(cell.sequential);
  const KitGrid* grid = cell.grid("CLK", "D");
  ASSERT_NE(grid, nullptr);
  EXPECT_EQ(grid->timing_type, "setup_rising");
  EXPECT_EQ(grid->index_1, (std::vector<double>{10, 40}));
  EXPECT_EQ(grid->index_2, (std::vector<double>{1, 2, 4}));
}

TEST(LibertyCell, MissingCellFails) {
  Group library = parse_file(cases / "header.lib");
  EXPECT_THROW(read_kit_cell(library, "case_inv_2"), ogive::Error);
}

// ----------------------------------------------------------------------------
// LEF
// ----------------------------------------------------------------------------
TEST(Lef, ExactMacroName) {
  EXPECT_DOUBLE_EQ(lef_area(cases / "cells.lef", "case_fd__inv_1"), 1.38 * 2.72);
  EXPECT_DOUBLE_EQ(lef_area(cases / "cells.lef", "case_fd__inv_12"), 6.44 * 2.72);
}

TEST(Lef, MissingMacroOrSizeFails) {
  EXPECT_THROW(lef_area(cases / "cells.lef", "case_fd__inv_2"), ogive::Error);
  EXPECT_THROW(lef_area(cases / "cells.lef", "case_fd__nosize_1"), ogive::Error);
  EXPECT_THROW(lef_area(cases / "missing.lef", "case_fd__inv_1"), ogive::Error);
}

// ----------------------------------------------------------------------------
// kit files
// ----------------------------------------------------------------------------
TEST(LibertyKit, Sky130Header) {
  Group library = parse_file(pdk_file(sky130_lib));
  KitHeader header = read_header(library);
  EXPECT_DOUBLE_EQ(header.thresholds.input_rise, 50);
  EXPECT_DOUBLE_EQ(header.thresholds.output_fall, 50);
  EXPECT_DOUBLE_EQ(header.thresholds.slew_lower_rise, 20);
  EXPECT_DOUBLE_EQ(header.thresholds.slew_upper_fall, 80);
  EXPECT_DOUBLE_EQ(header.units.time, 1e-9);
  EXPECT_DOUBLE_EQ(header.units.capacitance, 1e-12);
  EXPECT_DOUBLE_EQ(header.units.current, 1e-3);
  EXPECT_DOUBLE_EQ(header.units.leakage_power, 1e-9);
  EXPECT_DOUBLE_EQ(header.nom_voltage, 1.8);
  ASSERT_TRUE(header.driver_waveform.has_value());
  EXPECT_EQ(header.driver_waveform->voltages.size(), 3u);
  EXPECT_FALSE(header.voltage_map.empty());

  KitCell cell = read_kit_cell(library, "sky130_fd_sc_hd__inv_1");
  ASSERT_NE(cell.grid("A", "Y"), nullptr);
  EXPECT_EQ(cell.grid("A", "Y")->index_1.size(), 7u);
  EXPECT_TRUE(read_kit_cell(library, "sky130_fd_sc_hd__dfxtp_1").sequential);
}

TEST(LibertyKit, Sg13g2Header) {
  Group library = parse_file(pdk_file(sg13g2_lib));
  KitHeader header = read_header(library);
  EXPECT_DOUBLE_EQ(header.thresholds.input_fall, 50);
  EXPECT_DOUBLE_EQ(header.units.time, 1e-9);
  EXPECT_DOUBLE_EQ(header.units.current, 1e-6);
  EXPECT_DOUBLE_EQ(header.units.leakage_power, 1e-12);
  EXPECT_DOUBLE_EQ(header.units.capacitance, 1e-12);
  EXPECT_FALSE(header.driver_waveform.has_value());
  EXPECT_TRUE(header.voltage_map.empty());
}

TEST(LibertyKit, StaReadsSky130Header) {
  Group library = parse_file(pdk_file(sky130_lib));
  const std::string header = write_header(library, "aged", {"VPWR"}, {"VGND"});

  // the kit's own supplies, and VDD once for OpenSTA's CCS calculators
  EXPECT_NE(header.find("voltage_map (VDD, 1.8"), std::string::npos) << header;
  EXPECT_EQ(header.find("voltage_map (VDD,"), header.rfind("voltage_map (VDD,"));
  EXPECT_NE(header.find("voltage_map (\"VPWR\""), std::string::npos) << header;
  std::string log = sta_output(header, "VPWR", "VGND");
  EXPECT_EQ(log.find("Warning"), std::string::npos) << log;
  EXPECT_EQ(log.find("Error"), std::string::npos) << log;
}

TEST(LibertyKit, StaReadsSg13g2Header) {
  Group library = parse_file(pdk_file(sg13g2_lib));
  std::string header = write_header(library, "aged", {"VDD"}, {"VSS"});
  EXPECT_NE(header.find("voltage_map (VDD, 1.2);"), std::string::npos) << header;
  EXPECT_EQ(header.find("voltage_map (VDD,"), header.rfind("voltage_map (VDD,"));
  std::string log = sta_output(header, "VDD", "VSS");
  EXPECT_EQ(log.find("Warning"), std::string::npos) << log;
  EXPECT_EQ(log.find("Error"), std::string::npos) << log;
}
