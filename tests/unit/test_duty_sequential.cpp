// ----------------------------------------------------------------------------
// test_duty_sequential.cpp  duty windows of flip-flop arcs
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "case_cells.hpp"

#include <cmath>
#include <filesystem>
#include <random>
#include <string>

#include <unistd.h>

#include "ageing/bench.hpp"
#include "arcs/search.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "liberty/header.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace {

namespace fs = std::filesystem;
using namespace ogive;

const fs::path source_dir = OGIVE_SOURCE_DIR;
const fs::path flop_netlist = source_dir / "tests/cases/ageing/ideal_flop.sp";

// ----------------------------------------------------------------------------
// bench of the ideal flops
// ----------------------------------------------------------------------------
// Middle points 0.05 ns and 0.01 pF.
liberty::KitCell flop_kit_cell(const std::string& name) {
  liberty::KitCell cell;
  cell.name = name;
  cell.sequential = true;
  for (const auto& [related, type] : {std::make_pair("CLK", "rising_edge"),
                                      std::make_pair("RESET_B", "clear")}) {
    liberty::KitGrid grid;
    grid.related_pin = related;
    grid.pin = "Q";
    grid.timing_type = type;
    grid.index_1 = {0.02, 0.05, 0.1};
    grid.index_2 = {0.005, 0.01, 0.02};
    cell.grids.push_back(grid);
  }
  return cell;
}

arcs::SideState flop_state(const arcs::Vector& inputs, bool driven_high, const arcs::Vector& preload) {
  arcs::SideState state;
  state.inputs = inputs;
  state.positive = true;
  state.driven_high = driven_high;
  state.preload = preload;
  return state;
}

arcs::Arc clock_arc() {
  arcs::Arc arc;
  arc.related_pin = "CLK";
  arc.pin = "Q";
  arc.timing_type = "rising_edge";
  arc.states = {flop_state({{"D", true}, {"RESET_B", true}}, true, {{"D", false}, {"RESET_B", true}}),
                flop_state({{"D", false}, {"RESET_B", true}}, false, {{"D", true}, {"RESET_B", true}})};
  return arc;
}

// Asserted with the clock low and D already at its preload level, then with
// the clock high and D low.
arcs::Arc clear_arc() {
  arcs::Arc arc;
  arc.related_pin = "RESET_B";
  arc.pin = "Q";
  arc.timing_type = "clear";
  arc.states = {flop_state({{"CLK", false}, {"D", true}}, false, {{"D", true}, {"RESET_B", true}}),
                flop_state({{"CLK", true}, {"D", false}}, false, {{"D", true}, {"RESET_B", true}})};
  return arc;
}

arcs::CellArcs flop_arcs(const std::string& name, const std::vector<arcs::Arc>& arc_list) {
  arcs::CellArcs cell_arcs;
  cell_arcs.cell = name;
  cell_arcs.ports = {"CLK", "D", "RESET_B", "VDD", "VSS", "Q"};
  cell_arcs.inputs = {"CLK", "D", "RESET_B"};
  cell_arcs.outputs = {"Q"};
  cell_arcs.pins = {{"CLK", "input", "", "VDD", "VSS", ""},
                    {"D", "input", "", "VDD", "VSS", ""},
                    {"RESET_B", "input", "", "VDD", "VSS", ""},
                    {"Q", "output", "IQ", "VDD", "VSS", ""}};
  cell_arcs.reg.state = "IQ";
  cell_arcs.reg.inverse = "IQN";
  cell_arcs.reg.clock = "CLK";
  cell_arcs.reg.data = "D";
  cell_arcs.reg.clear = "RESET_B";
  cell_arcs.reg.clear_level = false;
  cell_arcs.arcs = arc_list;
  return cell_arcs;
}

fs::path scratch(const std::string& name) {
  std::random_device random;
  const fs::path root = fs::temp_directory_path() / ("ogive_" + name + "_" +
                                                     std::to_string(::getpid()) + "_" +
                                                     std::to_string(random()));
  fs::create_directories(root);
  return root;
}

struct FlopBench {
  fs::path root;
  Kit kit = cases::kit(source_dir / "tests/cases/ageing/models.sp");
  liberty::KitHeader header = cases::header();
  spice::Runner runner;
  ageing::DutyContext context;
  spice::Subcircuit cell;
  liberty::KitCell kit_cell;
  std::map<std::string, double> thresholds;

  FlopBench(const std::string& name, const std::string& cell_name)
      : root(scratch(name)),
        runner(kit, spice::RunnerOptions{root / "run", root / "cache"}),
        context{kit, header, source_dir / "decks", runner},
        cell(spice::read_subcircuit(flop_netlist, cell_name)),
        kit_cell(flop_kit_cell(cell_name)) {
    for (const auto& device : cell.devices) thresholds[device.name] = threshold;
  }
  ~FlopBench() { fs::remove_all(root); }

  ageing::CellDuty run(const arcs::CellArcs& cell_arcs) {
    return ageing::simulate_duty(context, kit_cell, cell_arcs, cell, flop_netlist, thresholds);
  }

  static constexpr double threshold = 0.4;
};

double arc_duty(const ageing::CellDuty& duty, const std::string& device, const std::string& arc) {
  for (size_t k = 0; k < duty.arc_names.size(); ++k)
    if (duty.arc_names[k] == arc) return duty.per_arc.at(device).at(k);
  throw Error("no arc " + arc);
}

// ----------------------------------------------------------------------------
// hand figures
// ----------------------------------------------------------------------------
// Every observer's stress follows from its pin's waveform. Input edges are
// linear over f = 0.05 ns / 0.6 = 83.3 ps. Q is an RC step of tau = 10 kOhm
// x 10 fF = 100 ps that starts where the clock or RESET_B crosses 0.9 V, half
// way through its edge. Its 20-80 % transition is tau ln 4 = 138.6 ps, so the
// clock period P is 20 tau ln 4 = 2.773 ns, above eight edges (0.667 ns) and
// four settlings (4 (f/2 + tau ln 5) = 0.81 ns). The window is 2P, eight
// quarters q = P/4, and x = 0.4 V / 1.8 V.
//
// A pin held past an observer's threshold for n quarters, with one edge at
// each end, is stressed for n q + f (1 - 2x). Q gives tau ln((1 - x) / x) in
// place of the edge term. Hence, as fractions of 8q:
//   clock observers: two high and two low phases of 2q, 1/2 + f (1 - 2x) / 2P
//     per pair of edges, 1/2 + f (1 - 2x) / P in all
//   D observer, clocked arc: high for 4q, 1/2 + f (1 - 2x) / 2P
//   D observer, clear with the clock high: low for 1q, 7/8 + f (1 - 2x) / 2P
//   D observer, clear with the clock low: D never moves, 1
//   RESET_B observer, clear: low for 2q, 1/4 + f (1 - 2x) / 2P
//   Q observers, clocked arc: 4q each side, 1/2 + tau ln 3.5 / 2P
//   Q observers, clear asserted at quarter 4 (clock low): Q high from the
//     window start to the assertion edge and again after the clock edge at
//     quarter 9, 3q, so NMOS 3/8 and PMOS 5/8, each + tau ln 3.5 / 2P
//   Q observers, clear asserted at quarter 6 (clock high): NMOS 5/8 and
//     PMOS 3/8, each + tau ln 3.5 / 2P
// The tolerance is 0.002, a quarter of the smallest edge term (0.0083), so a
// lost edge, a swapped state or a window of the wrong length fails.
constexpr double vdd = 1.8;
constexpr double edge = 0.05e-9 / 0.6;
constexpr double tau = 10e3 * 10e-15;
constexpr double duty_tolerance = 0.002;
constexpr double period_tolerance = 0.005;   // relative

const double x = FlopBench::threshold / vdd;
const double period = 20 * tau * std::log(4.0);
const double edge_term = edge * (1 - 2 * x) / (2 * period);
const double output_term = tau * std::log((1 - x) / x) / (2 * period);

}  // namespace

// ----------------------------------------------------------------------------
// clocked and clear arcs of the ideal flop
// ----------------------------------------------------------------------------
TEST(SequentialDuty, IdealFlopMatchesHandFigures) {
  FlopBench bench("sequential_duty", "case_flop");
  const auto duty = bench.run(flop_arcs("case_flop", {clock_arc(), clear_arc()}));

  // The clocked arc's second state is its first shifted by a clock period,
  // so the arc runs one window.
  const std::vector<std::string> names = {"CLK-Q", "RESET_B-Q~clear:!CLK&D",
                                          "RESET_B-Q~clear:CLK&!D"};
  ASSERT_EQ(duty.arc_names, names);
  for (const auto& name : names)
    EXPECT_NEAR(duty.period.at(name), period, period_tolerance * period) << name;

  struct Expected {
    std::string device, arc;
    double duty;
  };
  const std::vector<Expected> expected = {
      {"MPclock", names[0], 0.5 + 2 * edge_term},
      {"MNclock", names[0], 0.5 + 2 * edge_term},
      {"MNdata", names[0], 0.5 + edge_term},
      {"MPclear", names[0], 0.0},
      {"MNout", names[0], 0.5 + output_term},
      {"MPout", names[0], 0.5 + output_term},
      {"MPclock", names[1], 0.5 + 2 * edge_term},
      {"MNclock", names[1], 0.5 + 2 * edge_term},
      {"MNdata", names[1], 1.0},
      {"MPclear", names[1], 0.25 + edge_term},
      {"MNout", names[1], 0.375 + output_term},
      {"MPout", names[1], 0.625 + output_term},
      {"MPclock", names[2], 0.5 + 2 * edge_term},
      {"MNdata", names[2], 0.875 + edge_term},
      {"MPclear", names[2], 0.25 + edge_term},
      {"MNout", names[2], 0.625 + output_term},
      {"MPout", names[2], 0.375 + output_term}};
  for (const auto& item : expected)
    EXPECT_NEAR(arc_duty(duty, item.device, item.arc), item.duty, duty_tolerance)
        << item.device << " in " << item.arc;

  EXPECT_NEAR(duty.used.at("MNdata"), 1.0, duty_tolerance);
  EXPECT_NEAR(duty.used.at("MPout"), 0.625 + output_term, duty_tolerance);
}

// The sequential search writes a preload that names the data pin alone
// (sg13g2_dfrbp_1 leaves RESET_B out), so every other input keeps the
// state's level. Such arcs must give the duties of the full preloads above,
// with the clocked arc's second state again a shifted window.
TEST(SequentialDuty, PreloadOfTheDataPinAlone) {
  FlopBench bench("sequential_duty_data_preload", "case_flop");
  const auto full = bench.run(flop_arcs("case_flop", {clock_arc(), clear_arc()}));
  auto clock = clock_arc();
  auto clear = clear_arc();
  for (auto* arc : {&clock, &clear})
    for (auto& state : arc->states) state.preload = {{"D", state.preload.at("D")}};
  const auto data_only = bench.run(flop_arcs("case_flop", {clock, clear}));

  ASSERT_EQ(data_only.arc_names, full.arc_names);
  for (const auto& [device, duties] : full.per_arc)
    for (size_t k = 0; k < duties.size(); ++k)
      EXPECT_NEAR(data_only.per_arc.at(device).at(k), duties[k], 1e-9)
          << device << " in " << full.arc_names[k];
}

// The slow flop's clock reaches its latches 2 ns late, so four settlings,
// 4 (f/2 + 2 ns + tau ln 5) = 8.81 ns, set the period instead of 20
// transitions (2.77 ns). Its one state loads 0 first, the other order from
// the test above.
TEST(SequentialDuty, ClockToOutputSettlingSetsThePeriod) {
  FlopBench bench("sequential_settle", "case_slow_flop");
  auto arc = clock_arc();
  arc.states.erase(arc.states.begin());
  const auto duty = bench.run(flop_arcs("case_slow_flop", {arc}));

  const double settled = 4 * (edge / 2 + 2e-9 + tau * std::log(5.0));
  ASSERT_EQ(duty.arc_names, std::vector<std::string>{"CLK-Q"});
  EXPECT_NEAR(duty.period.at("CLK-Q"), settled, period_tolerance * settled);
  EXPECT_NEAR(arc_duty(duty, "MPclock", "CLK-Q"), 0.5 + edge * (1 - 2 * x) / settled,
              duty_tolerance);
  EXPECT_NEAR(arc_duty(duty, "MNout", "CLK-Q"),
              0.5 + tau * std::log((1 - x) / x) / (2 * settled), duty_tolerance);
}

// ----------------------------------------------------------------------------
// garbled and missing inputs
// ----------------------------------------------------------------------------
TEST(SequentialDuty, GarbledArcsFailBeforeAnyRun) {
  FlopBench bench("sequential_garbled", "case_flop");
  auto expect_error = [&](const arcs::CellArcs& cell_arcs, const std::string& reason) {
    try {
      bench.run(cell_arcs);
      ADD_FAILURE() << "no error, expected: " << reason;
    } catch (const Error& error) {
      EXPECT_NE(std::string(error.what()).find(reason), std::string::npos) << error.what();
    }
  };

  auto no_register = flop_arcs("case_flop", {clock_arc()});
  no_register.reg = arcs::Register{};
  expect_error(no_register, "the cell has no register");

  auto no_preload = clock_arc();
  no_preload.states[0].preload.clear();
  expect_error(flop_arcs("case_flop", {no_preload}), "has no preload");

  auto preload_without_data = clock_arc();
  preload_without_data.states[0].preload.erase("D");
  expect_error(flop_arcs("case_flop", {preload_without_data}), "preload has no level for input D");

  auto same_as_preload = clock_arc();
  same_as_preload.states[0].preload = same_as_preload.states[0].inputs;
  expect_error(flop_arcs("case_flop", {same_as_preload}), "loads the same inputs as its preload");

  auto held_in_clear = clock_arc();
  held_in_clear.states[0].inputs["RESET_B"] = false;
  expect_error(flop_arcs("case_flop", {held_in_clear}), "asserts RESET_B while it is clocked");

  auto wrong_clock = clock_arc();
  wrong_clock.related_pin = "D";
  expect_error(flop_arcs("case_flop", {wrong_clock}), "related pin is not the register clock");

  auto falling = clock_arc();
  falling.timing_type = "falling_edge";
  expect_error(flop_arcs("case_flop", {falling}), "clocked on the other edge");

  auto clear_without_clock = clear_arc();
  clear_without_clock.states[0].inputs.erase("CLK");
  expect_error(flop_arcs("case_flop", {clear_without_clock}), "has no level for input CLK");

  // positive with Q rising asks for a rising RESET_B, which releases it
  auto releasing = clear_arc();
  releasing.states[0].driven_high = true;
  expect_error(flop_arcs("case_flop", {releasing}), "does not assert RESET_B");

  auto clear_on_clock = clear_arc();
  clear_on_clock.related_pin = "D";
  expect_error(flop_arcs("case_flop", {clear_on_clock}), "neither the register's clear nor its preset");

  auto unknown_pin = clock_arc();
  unknown_pin.states[0].inputs["SCE"] = false;
  expect_error(flop_arcs("case_flop", {unknown_pin}), "SCE is no input");

  arcs::Arc setup;
  setup.related_pin = "CLK";
  setup.pin = "D";
  setup.timing_type = "setup_rising";
  setup.states = {flop_state({{"RESET_B", true}}, false, {})};
  expect_error(flop_arcs("case_flop", {setup}), "stands among the timing arcs");

}

// A state whose stated output level is the opposite of what the flop loads
// passes every check of the arcs file, and fails on the simulated output.
TEST(SequentialDuty, WrongOutputLevelFailsOnTheWaveform) {
  FlopBench bench("sequential_level", "case_flop");
  auto arc = clock_arc();
  arc.states.resize(1);
  arc.states[0].inputs["D"] = false;
  arc.states[0].preload["D"] = true;
  try {
    bench.run(flop_arcs("case_flop", {arc}));
    ADD_FAILURE() << "a flop that loads the other level passed";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("where it must be low"), std::string::npos)
        << error.what();
  }
}

// ----------------------------------------------------------------------------
// output levels of a sequential run
// ----------------------------------------------------------------------------
// A 1 ns clock period, so the run stops at 3 ns. The output ramps from 0 V
// at 0 ns to 1.8 V at 3 ns, 0.6 V per ns, and the levels are 0.36 V and
// 1.44 V, reached at 0.6 ns and 2.4 ns.
namespace {

const std::vector<double> ramp_time = {0.0, 3e-9};
const std::vector<double> ramp = {0.0, 1.8};
constexpr double quarter_ns = 0.25e-9;

std::string ramp_miss(double quarter, bool high) {
  return ageing::sequential_miss(ramp_time, ramp, 1e-9, {{quarter, high}}, 0.36, 1.44);
}

}  // namespace

TEST(SequentialLevels, JustPastEachLevel) {
  // 1 mV either side: 1.67 ps of the ramp
  const double step = 1e-3 / 0.6e9 / quarter_ns;
  EXPECT_EQ(ramp_miss(2.4e-9 / quarter_ns + step, true), "");
  EXPECT_NE(ramp_miss(2.4e-9 / quarter_ns - step, true), "");
  EXPECT_EQ(ramp_miss(0.6e-9 / quarter_ns - step, false), "");
  EXPECT_NE(ramp_miss(0.6e-9 / quarter_ns + step, false), "");
}

TEST(SequentialLevels, FirstMissOfUnequalChecksInEitherOrder) {
  // low due at 1 ns (0.6 V) and at 2.5 ns (1.5 V), both missed
  const std::vector<ageing::LevelCheck> late_first = {{10, false}, {4, false}};
  const std::vector<ageing::LevelCheck> early_first = {{4, false}, {10, false}};
  const auto late = ageing::sequential_miss(ramp_time, ramp, 1e-9, late_first, 0.36, 1.44);
  const auto early = ageing::sequential_miss(ramp_time, ramp, 1e-9, early_first, 0.36, 1.44);
  EXPECT_NE(late.find("at 1.500000000e+00 V"), std::string::npos) << late;
  EXPECT_NE(early.find("at 6.000000000e-01 V"), std::string::npos) << early;
}

TEST(SequentialLevels, StopJustPastThreePeriods) {
  // 1e-5 of a period is 10 fs
  const double inside = 1e-9 * (1 + 0.9e-5 / 3), outside = 1e-9 * (1 + 1.1e-5 / 3);
  EXPECT_EQ(ageing::sequential_miss(ramp_time, ramp, inside, {}, 0.36, 1.44), "");
  EXPECT_NE(ageing::sequential_miss(ramp_time, ramp, outside, {}, 0.36, 1.44), "");
}

TEST(SequentialLevels, GarbledWaveformsFail) {
  EXPECT_THROW(ageing::sequential_miss({0.0}, {0.0}, 1e-9, {}, 0.36, 1.44), Error);
  EXPECT_THROW(ageing::sequential_miss(ramp_time, {0.0}, 1e-9, {}, 0.36, 1.44), Error);
  EXPECT_THROW(ageing::sequential_miss(ramp_time, ramp, 0.0, {}, 0.36, 1.44), Error);
  EXPECT_THROW(ageing::sequential_miss(ramp_time, ramp, 1e-9, {{-1, true}}, 0.36, 1.44), Error);
}
