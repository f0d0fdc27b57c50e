// ----------------------------------------------------------------------------
// test_arcs.cpp  vector search and truth-table arcs
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <unistd.h>

#include "arcs/search.hpp"
#include "common/error.hpp"

using namespace ogive;
using arcs::Level;

namespace {

std::vector<arcs::Row> table(const std::vector<std::string>& inputs, const std::string& output,
                             bool (*function)(const arcs::Vector&),
                             bool (*disabled)(const arcs::Vector&) = nullptr) {
  std::vector<arcs::Row> rows;
  for (size_t k = 0; k < (size_t(1) << inputs.size()); ++k) {
    arcs::Row row;
    for (size_t i = 0; i < inputs.size(); ++i) row.inputs[inputs[i]] = (k >> i) & 1;
    row.outputs[output] = function(row.inputs) ? Level::high : Level::low;
    if (disabled && disabled(row.inputs)) row.outputs[output] = Level::high_impedance;
    rows.push_back(row);
  }
  return rows;
}

}  // namespace

// ----------------------------------------------------------------------------
// levels
// ----------------------------------------------------------------------------
TEST(Level, RailsAndHighImpedance) {
  EXPECT_EQ(arcs::classify_level(0.05, 0.10, 1.8), Level::low);
  EXPECT_EQ(arcs::classify_level(1.75, 1.70, 1.8), Level::high);
  EXPECT_EQ(arcs::classify_level(0.01, 1.79, 1.8), Level::high_impedance);
}

TEST(Level, JustPastTheRailLimit) {
  EXPECT_EQ(arcs::classify_level(0.179, 0.179, 1.8), Level::low);
  EXPECT_THROW(arcs::classify_level(0.181, 0.181, 1.8), Error);
  EXPECT_EQ(arcs::classify_level(1.621, 1.621, 1.8), Level::high);
  EXPECT_THROW(arcs::classify_level(1.619, 1.700, 1.8), Error);
}

// ----------------------------------------------------------------------------
// arcs from the truth table
// ----------------------------------------------------------------------------
TEST(TruthArcs, Nand2HasOneSideStateEach) {
  const auto rows = table({"A", "B"}, "Y", [](const arcs::Vector& v) { return !(v.at("A") && v.at("B")); });
  const auto list = arcs::arcs_from_truth({"A", "B"}, {"Y"}, rows);
  ASSERT_EQ(list.size(), 2u);
  EXPECT_EQ(list[0].related_pin, "A");
  ASSERT_EQ(list[0].states.size(), 1u);
  EXPECT_TRUE(list[0].states[0].inputs.at("B"));
  EXPECT_EQ(list[0].timing_sense(), "negative_unate");
  EXPECT_EQ(arcs::when_string(list[0].states[0].inputs), "B");
  EXPECT_EQ(arcs::sdf_condition(list[0].states[0].inputs), "B == 1'b1");
}

TEST(TruthArcs, XorIsNonUnate) {
  const auto rows = table({"A", "B"}, "X", [](const arcs::Vector& v) { return v.at("A") != v.at("B"); });
  const auto list = arcs::arcs_from_truth({"A", "B"}, {"X"}, rows);
  ASSERT_EQ(list.size(), 2u);
  EXPECT_EQ(list[0].states.size(), 2u);
  EXPECT_EQ(list[0].timing_sense(), "non_unate");
}

// Z = !A while EN is high, floating while EN is low: the data arc holds EN
// high, and EN gives an enable arc (EN rising enables, positive_unate) and a
// disable arc (EN falling disables, negative_unate), each in both A states.
TEST(TruthArcs, HighImpedanceRowsGiveEnableAndDisableArcs) {
  const auto rows = table({"A", "EN"}, "Z", [](const arcs::Vector& v) { return !v.at("A"); },
                          [](const arcs::Vector& v) { return !v.at("EN"); });
  const auto list = arcs::arcs_from_truth({"A", "EN"}, {"Z"}, rows);
  ASSERT_EQ(list.size(), 3u);
  EXPECT_EQ(list[0].related_pin, "A");
  EXPECT_EQ(list[0].timing_type, "combinational");
  ASSERT_EQ(list[0].states.size(), 1u);
  EXPECT_TRUE(list[0].states[0].inputs.at("EN"));
  EXPECT_EQ(list[1].related_pin, "EN");
  EXPECT_EQ(list[1].timing_type, "three_state_enable");
  EXPECT_EQ(list[1].timing_sense(), "positive_unate");
  EXPECT_EQ(list[1].states.size(), 2u);
  EXPECT_EQ(list[2].related_pin, "EN");
  EXPECT_EQ(list[2].timing_type, "three_state_disable");
  EXPECT_EQ(list[2].timing_sense(), "negative_unate");
  EXPECT_EQ(list[2].states.size(), 2u);
}

TEST(TruthArcs, IncompleteTableFails) {
  auto rows = table({"A", "B"}, "Y", [](const arcs::Vector& v) { return v.at("A"); });
  rows.pop_back();
  EXPECT_THROW(arcs::arcs_from_truth({"A", "B"}, {"Y"}, rows), Error);
}

// ----------------------------------------------------------------------------
// arcs file
// ----------------------------------------------------------------------------
TEST(ArcsFile, RoundTripAndGarbled) {
  const auto folder = std::filesystem::temp_directory_path() /
                      ("ogive_arcs_" + std::to_string(::getpid()));
  std::filesystem::create_directories(folder);
  arcs::CellArcs written;
  written.cell = "case_nand2";
  written.ports = {"A", "B", "VDD", "VSS", "Y"};
  written.inputs = {"A", "B"};
  written.outputs = {"Y"};
  written.pins = {{"A", "input", "", "VDD", "VSS"}, {"Y", "output", "!(A&B)", "VDD", "VSS"}};
  written.pg_pins = {{"VDD", "primary_power"}, {"VSS", "primary_ground"}};
  written.arcs = arcs::arcs_from_truth(
      {"A", "B"}, {"Y"},
      table({"A", "B"}, "Y", [](const arcs::Vector& v) { return !(v.at("A") && v.at("B")); }));
  arcs::write_arcs(folder / "case.toml", written);
  const auto read = arcs::read_arcs(folder / "case.toml");
  EXPECT_EQ(read.cell, written.cell);
  ASSERT_EQ(read.arcs.size(), 2u);
  EXPECT_EQ(read.arcs[1].states[0].inputs, written.arcs[1].states[0].inputs);

  std::ofstream(folder / "garbled.toml") << "cell = \"x\"\nports = [\"A\"\n";
  EXPECT_THROW(arcs::read_arcs(folder / "garbled.toml"), Error);
  EXPECT_THROW(arcs::read_arcs(folder / "missing.toml"), Error);
  std::filesystem::remove_all(folder);
}

// ----------------------------------------------------------------------------
// weak-pull search in ngspice
// ----------------------------------------------------------------------------
TEST(VectorSearch, WeakPullsFindHighImpedance) {
  const std::filesystem::path source = OGIVE_SOURCE_DIR;
  const auto folder = std::filesystem::temp_directory_path() /
                      ("ogive_search_" + std::to_string(::getpid()));
  std::filesystem::create_directories(folder);

  Kit kit;
  kit.name = "case";
  kit.model_lines = {".include \"" + (source / "tests/cases/tristate/models.sp").string() + "\""};
  kit.model_paths = {source / "tests/cases/tristate/models.sp"};
  kit.power_supplies = {"VDD"};
  kit.ground_supplies = {"VSS"};
  kit.nmos_models = {"case_nmos"};
  kit.pmos_models = {"case_pmos"};

  liberty::KitHeader header;
  header.nom_voltage = 1.8;
  header.nom_temperature = 25;
  header.units.voltage = 1.0;

  spice::RunnerOptions options;
  options.run_folder = folder / "run";
  options.cache_folder = folder / "cache";
  spice::Runner runner(kit, options);
  arcs::SearchContext context{kit, header, source / "decks", runner};

  const auto netlist = source / "tests/cases/tristate/tristate_inverter.sp";
  const auto cell = spice::read_subcircuit(netlist, "case_tristate_inv");
  const auto rows = arcs::solve_truth_table(context, cell, netlist, {"A", "EN"}, {"Y"});
  ASSERT_EQ(rows.size(), 4u);
  for (const auto& row : rows) {
    const Level expected = !row.inputs.at("EN") ? Level::high_impedance
                           : row.inputs.at("A") ? Level::low
                                                : Level::high;
    EXPECT_EQ(row.outputs.at("Y"), expected);
  }
  std::filesystem::remove_all(folder);
}
