// ----------------------------------------------------------------------------
// test_register.cpp  ff groups, register arcs and preload sequences
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "case_cells.hpp"

#include <filesystem>
#include <fstream>

#include <unistd.h>

#include "arcs/search.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"
#include "characterise/characterise.hpp"
#include "common/error.hpp"

using namespace ogive;
namespace fs = std::filesystem;

namespace {

liberty::KitCell reset_flop() {
  liberty::KitCell cell;
  cell.name = "case_dfrbp";
  cell.sequential = true;
  cell.ff_state = "IQ";
  cell.ff_inverse = "IQN";
  cell.clocked_on = "CLK";
  cell.next_state = "D";
  cell.clear = "!RESET_B";
  return cell;
}

arcs::CellArcs flop_arcs() {
  arcs::CellArcs cell_arcs;
  cell_arcs.cell = "case_dfrbp";
  cell_arcs.inputs = {"CLK", "D", "RESET_B"};
  cell_arcs.outputs = {"Q", "Q_N"};
  cell_arcs.pins = {{"CLK", "input", "", "VDD", "VSS", ""},
                    {"D", "input", "", "VDD", "VSS", ""},
                    {"RESET_B", "input", "", "VDD", "VSS", ""},
                    {"Q", "output", "IQ", "VDD", "VSS", ""},
                    {"Q_N", "output", "IQN", "VDD", "VSS", ""}};
  cell_arcs.reg = arcs::register_from_kit(reset_flop(), cell_arcs.inputs);
  return cell_arcs;
}

}  // namespace

// ----------------------------------------------------------------------------
// ff group
// ----------------------------------------------------------------------------
TEST(Register, ResetFlopFromItsGroup) {
  const auto reg = arcs::register_from_kit(reset_flop(), {"CLK", "D", "RESET_B"});
  EXPECT_EQ(reg.clock, "CLK");
  EXPECT_EQ(reg.data, "D");
  EXPECT_EQ(reg.clear, "RESET_B");
  EXPECT_FALSE(reg.clear_level);
  EXPECT_TRUE(reg.preset.empty());
  EXPECT_TRUE(reg.rising);
}

TEST(Register, UnhandledGroupsFail) {
  auto cell = reset_flop();
  cell.clocked_on = "!CLK";
  EXPECT_THROW(arcs::register_from_kit(cell, {"CLK", "D", "RESET_B"}), Error);
  cell = reset_flop();
  cell.next_state = "(D&DE)|(Q&!DE)";
  EXPECT_THROW(arcs::register_from_kit(cell, {"CLK", "D", "DE", "RESET_B"}), Error);
  cell = reset_flop();
  EXPECT_THROW(arcs::register_from_kit(cell, {"CLK", "D", "RESET_B", "SCE"}), Error);
  EXPECT_THROW(arcs::register_from_kit(cell, {"CLK", "D"}), Error);
  cell.next_state.clear();
  EXPECT_THROW(arcs::register_from_kit(cell, {"CLK", "D", "RESET_B"}), Error);
}

TEST(Register, OutputFunctionsAndLevels) {
  const auto cell_arcs = flop_arcs();
  EXPECT_FALSE(arcs::output_inverted(cell_arcs.reg, "Q", "IQ"));
  EXPECT_TRUE(arcs::output_inverted(cell_arcs.reg, "Q_N", "IQN"));
  EXPECT_TRUE(arcs::output_inverted(cell_arcs.reg, "Q_N", "!IQ"));
  EXPECT_THROW(arcs::output_inverted(cell_arcs.reg, "Q", "D"), Error);
  EXPECT_TRUE(arcs::stored_level(cell_arcs.reg, cell_arcs, "Q", true));
  EXPECT_FALSE(arcs::stored_level(cell_arcs.reg, cell_arcs, "Q_N", true));
}

// ----------------------------------------------------------------------------
// arcs of a register, written out from the kit's group:
//   CLK to Q and Q_N, rising_edge, non_unate, one state per data level
//   RESET_B to Q, clear, positive_unate (Q falls as RESET_B falls)
//   RESET_B to Q_N, preset, negative_unate (Q_N rises as RESET_B falls)
//   D setup_rising and hold_rising, both edges; RESET_B recovery_rising and
//   removal_rising on its rising (releasing) edge with D = 1
// ----------------------------------------------------------------------------
TEST(RegisterArcs, ResetFlopGivesItsArcsAndConstraints) {
  auto cell_arcs = flop_arcs();
  const arcs::Vector clock_low{{"CLK", false}, {"D", true}};
  arcs::register_arcs(cell_arcs, {{"RESET_B", {clock_low}}});

  ASSERT_EQ(cell_arcs.arcs.size(), 4u);
  const auto& clocked = cell_arcs.arcs[0];
  EXPECT_EQ(clocked.timing_type, "rising_edge");
  EXPECT_EQ(clocked.timing_sense(), "non_unate");
  ASSERT_EQ(clocked.states.size(), 2u);
  EXPECT_EQ(arcs::input_edges(clocked, clocked.states[0]), std::vector<bool>{true});
  EXPECT_TRUE(arcs::output_rises(clocked, clocked.states[0], true));
  EXPECT_FALSE(arcs::output_rises(clocked, clocked.states[1], true));
  EXPECT_EQ(clocked.states[0].preload.at("D"), false);
  EXPECT_THROW(arcs::output_rises(clocked, clocked.states[0], false), Error);

  const auto& clear = cell_arcs.arcs[1];
  EXPECT_EQ(clear.related_pin, "RESET_B");
  EXPECT_EQ(clear.timing_type, "clear");
  EXPECT_EQ(clear.timing_sense(), "positive_unate");
  EXPECT_EQ(arcs::input_edges(clear, clear.states[0]), std::vector<bool>{false});
  EXPECT_FALSE(arcs::output_rises(clear, clear.states[0], false));
  EXPECT_EQ(clear.states[0].preload.at("D"), true);

  const auto& preset = cell_arcs.arcs[3];
  EXPECT_EQ(preset.pin, "Q_N");
  EXPECT_EQ(preset.timing_type, "preset");
  EXPECT_EQ(preset.timing_sense(), "negative_unate");
  EXPECT_EQ(arcs::input_edges(preset, preset.states[0]), std::vector<bool>{false});
  EXPECT_TRUE(arcs::output_rises(preset, preset.states[0], false));

  ASSERT_EQ(cell_arcs.constraints.size(), 6u);
  EXPECT_EQ(cell_arcs.constraints[0].timing_type, "setup_rising");
  EXPECT_EQ(cell_arcs.constraints[0].states.size(), 2u);
  EXPECT_EQ(cell_arcs.constraints[2].timing_type, "recovery_rising");
  EXPECT_EQ(cell_arcs.constraints[2].pin, "RESET_B");
  EXPECT_TRUE(cell_arcs.constraints[2].states[0].positive);
  EXPECT_EQ(cell_arcs.constraints[2].states[0].inputs.at("D"), true);
  EXPECT_THROW(arcs::output_rises(cell_arcs.constraints[0], cell_arcs.constraints[0].states[0], true),
               Error);

  // clock pulses high and low storing either level, and a low pulse on the
  // clear with the clock at rest and the data at the loaded level
  const auto& clock_pulse = cell_arcs.constraints[4];
  EXPECT_EQ(clock_pulse.timing_type, "min_pulse_width");
  EXPECT_EQ(clock_pulse.related_pin, "CLK");
  EXPECT_EQ(clock_pulse.pin, "CLK");
  ASSERT_EQ(clock_pulse.states.size(), 4u);
  EXPECT_TRUE(clock_pulse.states[0].positive);
  EXPECT_TRUE(clock_pulse.states[0].inputs.at("D"));
  EXPECT_FALSE(clock_pulse.states[1].inputs.at("D"));
  EXPECT_FALSE(clock_pulse.states[2].positive);
  EXPECT_TRUE(clock_pulse.states[2].inputs.at("RESET_B"));
  EXPECT_EQ(arcs::input_edges(clock_pulse, clock_pulse.states[2]), std::vector<bool>{false});
  const auto& clear_pulse = cell_arcs.constraints[5];
  EXPECT_EQ(clear_pulse.related_pin, "RESET_B");
  EXPECT_EQ(clear_pulse.pin, "RESET_B");
  ASSERT_EQ(clear_pulse.states.size(), 1u);
  EXPECT_FALSE(clear_pulse.states[0].positive);
  EXPECT_FALSE(clear_pulse.states[0].inputs.at("CLK"));
  EXPECT_TRUE(clear_pulse.states[0].inputs.at("D"));
  EXPECT_EQ(clear_pulse.states[0].inputs.count("RESET_B"), 0u);
}

TEST(RegisterArcs, AsynchronousPinThatMovesNothingFails) {
  auto cell_arcs = flop_arcs();
  EXPECT_THROW(arcs::register_arcs(cell_arcs, {}), Error);
}

TEST(RegisterArcs, FileRoundTripKeepsRegisterAndPreload) {
  auto cell_arcs = flop_arcs();
  arcs::register_arcs(cell_arcs, {{"RESET_B", {{{"CLK", false}, {"D", true}}}}});
  const fs::path path = fs::temp_directory_path() / "ogive_register_arcs.toml";
  arcs::write_arcs(path, cell_arcs);
  const auto read = arcs::read_arcs(path);
  EXPECT_EQ(read.reg.clear, "RESET_B");
  EXPECT_FALSE(read.reg.clear_level);
  ASSERT_EQ(read.arcs.size(), 4u);
  EXPECT_EQ(read.arcs[0].states[1].preload.at("D"), true);
  ASSERT_EQ(read.constraints.size(), 6u);
  EXPECT_EQ(read.constraints[3].timing_type, "removal_rising");
  EXPECT_EQ(read.constraints[5].timing_type, "min_pulse_width");
  EXPECT_EQ(read.constraints[5].pin, "RESET_B");
  EXPECT_FALSE(read.constraints[5].states[0].positive);

  // a file without its constraint list is garbled
  {
    std::ifstream in(path);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    const auto at = text.find("[[constraint]]");
    ASSERT_NE(at, std::string::npos);
    std::ofstream out(path);
    out << text.substr(0, at);
  }
  EXPECT_THROW(arcs::read_arcs(path), Error);
  fs::remove(path);
}

// ----------------------------------------------------------------------------
// preload sequence
// ----------------------------------------------------------------------------
TEST(Sequence, ClockPulsesAndDataMovesBeforeTheEdge) {
  const auto cell_arcs = flop_arcs();
  const arcs::Sequence sequence;
  arcs::SideState state;
  state.inputs = {{"D", true}, {"RESET_B", true}};
  state.preload = {{"D", false}};
  EXPECT_EQ(arcs::sequence_vector(sequence, cell_arcs.reg, state, "D", 1.2, {}),
            "[ 0.000000000e+00 0.000000000e+00 1.600000000e-09 0.000000000e+00 "
            "1.620000000e-09 1.200000000e+00 ]");
  EXPECT_EQ(arcs::sequence_vector(sequence, cell_arcs.reg, state, "RESET_B", 1.2, {}),
            "[ 0.000000000e+00 1.200000000e+00 1 1.200000000e+00 ]");
  const std::string clock = arcs::sequence_vector(sequence, cell_arcs.reg, state, "CLK", 1.2,
                                                  {{5.0e-9, 0.0}, {5.02e-9, 1.2}});
  EXPECT_EQ(clock,
            "[ 0.000000000e+00 0.000000000e+00 1.000000000e-10 0.000000000e+00 "
            "1.200000000e-10 1.200000000e+00 2.100000000e-09 1.200000000e+00 "
            "2.120000000e-09 0.000000000e+00 5.000000000e-09 0.000000000e+00 "
            "5.020000000e-09 1.200000000e+00 ]");

  // a state that holds the clock high raises it again after the pulse
  arcs::SideState high;
  high.inputs = {{"CLK", true}, {"D", true}};
  high.preload = {{"D", true}};
  const std::string held = arcs::sequence_vector(sequence, cell_arcs.reg, high, "CLK", 1.2, {});
  EXPECT_NE(held.find("3.000000000e-09 0.000000000e+00 3.020000000e-09 1.200000000e+00"),
            std::string::npos);

  // a measured edge inside the sequence fails
  EXPECT_THROW(arcs::sequence_vector(sequence, cell_arcs.reg, state, "CLK", 1.2,
                                     {{1e-10, 0.0}, {1.2e-10, 1.2}}),
               Error);
}

// ----------------------------------------------------------------------------
// slowest side states
// ----------------------------------------------------------------------------
TEST(SlowestStates, CoveredStateDroppedInBothOrders) {
  // 100 ps against 100.9 ps is within 1 %; 102 ps at one probe is not
  const std::vector<double> slow{100.9e-12, 200e-12, 300e-12, 400e-12, 500e-12};
  const std::vector<double> close{100e-12, 199e-12, 299e-12, 399e-12, 499e-12};
  const std::vector<double> transitions{50e-12, 50e-12, 50e-12, 50e-12, 50e-12};
  EXPECT_EQ(characterise::slowest_states({slow, close}, {transitions, transitions}),
            std::vector<size_t>{0});
  EXPECT_EQ(characterise::slowest_states({close, slow}, {transitions, transitions}),
            std::vector<size_t>{1});

  auto past = close;
  past[0] = 102.0e-12;   // 1.1 ps over 100.9 ps, past both 1 % and 0.5 ps
  EXPECT_EQ(characterise::slowest_states({slow, past}, {transitions, transitions}),
            (std::vector<size_t>{0, 1}));
  EXPECT_EQ(characterise::slowest_states({past, slow}, {transitions, transitions}),
            (std::vector<size_t>{0, 1}));

  // a slower transition alone keeps a state
  auto slower = transitions;
  slower[4] = 52e-12;
  EXPECT_EQ(characterise::slowest_states({slow, close}, {transitions, slower}),
            (std::vector<size_t>{0, 1}));
}

TEST(SlowestStates, GarbledProbesFail) {
  EXPECT_THROW(characterise::slowest_states({}, {}), Error);
  EXPECT_THROW(characterise::slowest_states({{1e-12, 2e-12}, {1e-12}}, {{1e-12, 2e-12}, {1e-12}}),
               Error);
  EXPECT_THROW(characterise::slowest_states({{1e-12}}, {{1e-12}, {1e-12}}), Error);
}

// ----------------------------------------------------------------------------
// search from transients on the ideal flop of tests/cases/ageing
// ----------------------------------------------------------------------------
// case_flop captures D on the rising clock and clears on RESET_B low. Written
// out from that: CLK to Q rising_edge with D = 1 and D = 0; RESET_B to Q
// clear in every level of CLK and D that leaves the loaded 1 in place, which
// is all but CLK = 1 with D = 0, where the clock has already taken the 0.
TEST(RegisterSearch, IdealFlopGivesItsArcsFromTransients) {
  const fs::path source = OGIVE_SOURCE_DIR;
  const Kit kit = cases::kit(source / "tests/cases/ageing/models.sp");
  liberty::KitHeader header = cases::header();

  const fs::path root = fs::temp_directory_path() / ("ogive_register_search_" +
                                                     std::to_string(::getpid()));
  spice::RunnerOptions options;
  options.run_folder = root / "run";
  options.cache_folder = root / "cache";
  spice::Runner runner(kit, options);
  arcs::SearchContext context{kit, header, source / "decks", runner};
  const fs::path netlist = source / "tests/cases/ageing/ideal_flop.sp";
  const auto cell = spice::read_subcircuit(netlist, "case_flop");

  auto kit_cell = reset_flop();
  kit_cell.name = "case_flop";
  arcs::CellArcs cell_arcs;
  cell_arcs.cell = "case_flop";
  cell_arcs.ports = cell.ports;
  cell_arcs.inputs = {"CLK", "D", "RESET_B"};
  cell_arcs.outputs = {"Q"};
  cell_arcs.pins = {{"CLK", "input", "", "VDD", "VSS", ""},
                    {"D", "input", "", "VDD", "VSS", ""},
                    {"RESET_B", "input", "", "VDD", "VSS", ""},
                    {"Q", "output", "IQ", "VDD", "VSS", ""}};
  kit_cell.pins = {{"CLK", "input", "", ""}, {"D", "input", "", ""},
                   {"RESET_B", "input", "", ""}, {"Q", "output", "IQ", ""}};
  arcs::search_register(context, kit_cell, cell, netlist, cell_arcs);

  ASSERT_EQ(cell_arcs.arcs.size(), 2u);
  EXPECT_EQ(cell_arcs.arcs[0].timing_type, "rising_edge");
  EXPECT_EQ(cell_arcs.arcs[0].states.size(), 2u);
  const auto& clear = cell_arcs.arcs[1];
  EXPECT_EQ(clear.timing_type, "clear");
  std::vector<arcs::Vector> states;
  for (const auto& state : clear.states) states.push_back(state.inputs);
  const std::vector<arcs::Vector> expected{{{"CLK", false}, {"D", false}},
                                           {{"CLK", false}, {"D", true}},
                                           {{"CLK", true}, {"D", true}}};
  EXPECT_EQ(states, expected);

  // a kit group whose clear is asserted high disagrees with the transients,
  // because the cell then stays cleared in every capture trial
  arcs::CellArcs wrong = cell_arcs;
  wrong.arcs.clear();
  wrong.constraints.clear();
  auto swapped = kit_cell;
  swapped.clear = "RESET_B";
  EXPECT_THROW(arcs::search_register(context, swapped, cell, netlist, wrong), Error);
  fs::remove_all(root);
}

// ----------------------------------------------------------------------------
// grids of a written register cell
// ----------------------------------------------------------------------------
// A clear arc has only cell_fall, and a setup group no delay table; the
// grids come from the first and the second is passed over.
TEST(RegisterGrids, ClearArcFromItsFallTableAndConstraintsPassedOver) {
  const fs::path path = fs::temp_directory_path() / ("ogive_register_grids_" +
                                                     std::to_string(::getpid()) + ".lib");
  {
    std::ofstream file(path);
    file << "cell (\"case_dfrbp\") {\n"
            "  pin (\"D\") { direction : input;\n"
            "    timing () { related_pin : \"CLK\"; timing_type : setup_rising;\n"
            "      rise_constraint (\"t\") { index_1 (\"0.1, 0.2\"); index_2 (\"0.1, 0.2\");\n"
            "        values (\"1, 2\", \"3, 4\"); } } }\n"
            "  pin (\"Q\") { direction : output;\n"
            "    timing () { related_pin : \"RESET_B\"; timing_type : clear;\n"
            "      cell_fall (\"t\") { index_1 (\"0.01, 0.5\"); index_2 (\"0.001, 0.3\");\n"
            "        values (\"1, 2\", \"3, 4\"); } } }\n"
            "}\n";
  }
  liberty::Units units;
  units.time = 1e-9;
  units.capacitance = 1e-12;
  const auto grids = characterise::read_grids(path, units);
  ASSERT_EQ(grids.size(), 1u);
  const auto& [slews, loads] = grids.at({"RESET_B", "Q", "clear"});
  EXPECT_DOUBLE_EQ(slews.back(), 0.5e-9);
  EXPECT_DOUBLE_EQ(loads.back(), 0.3e-12);

  // a delay group without tables is garbled
  {
    std::ofstream file(path);
    file << "cell (\"case_dfrbp\") { pin (\"Q\") { direction : output;\n"
            "  timing () { related_pin : \"RESET_B\"; timing_type : clear; } } }\n";
  }
  EXPECT_THROW(characterise::read_grids(path, units), Error);
  fs::remove(path);
}

// ----------------------------------------------------------------------------
// constraint tables left out
// ----------------------------------------------------------------------------
TEST(LeaveOut, FallTableOfOneConstraintDropped) {
  auto cell_arcs = flop_arcs();
  arcs::register_arcs(cell_arcs, {{"RESET_B", {{{"CLK", false}, {"D", true}}}}});
  const auto kept = arcs::leave_out(cell_arcs, {"case_dfrbp:setup_rising:fall",
                                                "other_cell:hold_rising:rise"});
  ASSERT_EQ(kept.constraints.size(), 6u);
  ASSERT_EQ(kept.constraints[0].states.size(), 1u);
  EXPECT_TRUE(kept.constraints[0].states[0].positive);
  EXPECT_EQ(kept.constraints[1].states.size(), 2u);

  // the only edge of recovery leaves no constraint behind
  EXPECT_EQ(arcs::leave_out(cell_arcs, {"case_dfrbp:recovery_rising:rise"}).constraints.size(), 5u);

  // the high clock pulse goes, and the low pulses of clock and clear stay
  const auto low = arcs::leave_out(cell_arcs, {"case_dfrbp:min_pulse_width:rise"});
  ASSERT_EQ(low.constraints.size(), 6u);
  EXPECT_EQ(low.constraints[4].states.size(), 2u);
  EXPECT_FALSE(low.constraints[4].states[0].positive);
  EXPECT_EQ(low.constraints[5].states.size(), 1u);

  // garbled entries, and an edge the cell does not have
  EXPECT_THROW(arcs::leave_out(cell_arcs, {"case_dfrbp:setup_rising"}), Error);
  EXPECT_THROW(arcs::leave_out(cell_arcs, {"case_dfrbp:setup_rising:both"}), Error);
  EXPECT_THROW(arcs::leave_out(cell_arcs, {"case_dfrbp:recovery_rising:fall"}), Error);
  EXPECT_THROW(arcs::leave_out(cell_arcs, {"case_dfrbp:nochange_high_rising:rise"}), Error);
}
