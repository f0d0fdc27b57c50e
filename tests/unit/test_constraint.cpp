// ----------------------------------------------------------------------------
// test_constraint.cpp  constraint searches, tables and their own check
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <random>

#include <unistd.h>

#include <gtest/gtest.h>

#include "case_cells.hpp"

#include "arcs/search.hpp"
#include "characterise/characterise.hpp"
#include "characterise/constraint.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace {

namespace fs = std::filesystem;
using namespace ogive;
using characterise::Bracket;
using characterise::SearchPath;

const fs::path source_dir = OGIVE_SOURCE_DIR;
constexpr double ps = 1e-12;

fs::path scratch(const std::string& name) {
  std::random_device random;
  const fs::path root = fs::temp_directory_path() / ("ogive_" + name + "_" +
                                                     std::to_string(::getpid()) + "_" +
                                                     std::to_string(random()));
  fs::create_directories(root);
  return root;
}

// ----------------------------------------------------------------------------
// bracket arithmetic
// ----------------------------------------------------------------------------
TEST(ConstraintBracket, StepsJustAtAndPastEachPowerOfTwo) {
  EXPECT_EQ(characterise::bisection_steps(8.192e-9), 14);
  EXPECT_EQ(characterise::bisection_steps(8.192e-9 * 1.0001), 15);
  EXPECT_EQ(characterise::bisection_steps(0.5 * ps), 0);
  EXPECT_EQ(characterise::bisection_steps(0.5001 * ps), 1);
  for (int n = 1; n <= 16; ++n) {
    const double width = std::ldexp(0.5 * ps, n);
    EXPECT_EQ(characterise::bisection_steps(width), n) << n;
    EXPECT_EQ(characterise::bisection_steps(width * 1.001), n + 1) << n;
    EXPECT_EQ(characterise::bisection_steps(width * 0.999), n) << n;
  }
  EXPECT_THROW(characterise::bisection_steps(0), Error);
  EXPECT_THROW(characterise::bisection_steps(-1 * ps), Error);
  EXPECT_THROW(characterise::bisection_steps(std::nan("")), Error);
}

TEST(ConstraintBracket, HalfWidthJustAtAndPastTheFloor) {
  // 20 % of 50 ps is the floor of 10 ps exactly
  EXPECT_NEAR(characterise::estimate_half_width(50 * ps), 10 * ps, 1e-6 * ps);
  EXPECT_NEAR(characterise::estimate_half_width(49.9 * ps), 10 * ps, 1e-6 * ps);
  EXPECT_NEAR(characterise::estimate_half_width(50.1 * ps), 10.02 * ps, 1e-6 * ps);
  EXPECT_NEAR(characterise::estimate_half_width(-50.1 * ps), 10.02 * ps, 1e-6 * ps);
  EXPECT_NEAR(characterise::estimate_half_width(0), 10 * ps, 1e-6 * ps);
  EXPECT_NEAR(characterise::estimate_half_width(-2 * ps), 10 * ps, 1e-6 * ps);
  EXPECT_NEAR(characterise::estimate_half_width(326 * ps), 65.2 * ps, 1e-6 * ps);
  EXPECT_THROW(characterise::estimate_half_width(std::nan("")), Error);
}

TEST(ConstraintBracket, PlanOfAnEstimate) {
  // 326 ps: 65.2 ps each side, 130.4 ps takes 9 steps (256 < 260.8 < 512)
  const auto plan = characterise::estimate_plan(326 * ps);
  EXPECT_NEAR(plan.direct.failing, 260.8 * ps, 1e-6 * ps);
  EXPECT_NEAR(plan.direct.passing, 391.2 * ps, 1e-6 * ps);
  EXPECT_EQ(plan.direct.steps, 9);
  ASSERT_EQ(plan.widened_below.size(), 2u);
  ASSERT_EQ(plan.widened_above.size(), 2u);
  EXPECT_NEAR(plan.widened_below[0].failing, 195.6 * ps, 1e-6 * ps);
  EXPECT_NEAR(plan.widened_below[0].passing, 260.8 * ps, 1e-6 * ps);
  EXPECT_EQ(plan.widened_below[0].steps, 8);
  EXPECT_NEAR(plan.widened_below[1].failing, 65.2 * ps, 1e-6 * ps);
  EXPECT_NEAR(plan.widened_below[1].passing, 195.6 * ps, 1e-6 * ps);
  EXPECT_EQ(plan.widened_below[1].steps, 9);
  EXPECT_NEAR(plan.widened_above[1].failing, 456.4 * ps, 1e-6 * ps);
  EXPECT_NEAR(plan.widened_above[1].passing, 586.8 * ps, 1e-6 * ps);

  // a floor half-width: 20 ps take 6 steps
  const auto small = characterise::estimate_plan(-2 * ps);
  EXPECT_NEAR(small.direct.failing, -12 * ps, 1e-6 * ps);
  EXPECT_NEAR(small.direct.passing, 8 * ps, 1e-6 * ps);
  EXPECT_EQ(small.direct.steps, 6);

  const Bracket full = characterise::full_bracket();
  EXPECT_EQ(full.steps, 14);
  EXPECT_EQ(characterise::bisection_steps(full.passing - full.failing), 14);
}

// A fresh hold of -2 ps gives [-12, +8] ps and one of 0 ps [-10, +10] ps,
// and both hold an aged +3 ps. Estimates further away take the widened and
// the full-range paths.
TEST(ConstraintBracket, TraceOfAHoldThatTurnsPositive) {
  const double truth = 3 * ps;
  const auto passes = [&](double offset) { return offset >= truth; };
  struct Case {
    double estimate;
    SearchPath path;
    int runs;
  };
  const Case cases[] = {
      {-2 * ps, SearchPath::direct, 2 + 6},            // [-12, 8]
      {0, SearchPath::direct, 2 + 6},                  // [-10, 10]
      {-15 * ps, SearchPath::widened_once, 3 + 5},     // [-5, 5] after -25 and -5 fail
      {-30 * ps, SearchPath::widened_twice, 4 + 6},    // [-10, 10]
      {-200 * ps, SearchPath::full_range, 4 + 14},     // -240 to -40 all fail
      {40 * ps, SearchPath::widened_twice, 4 + 6},     // [-10, 10] from above
  };
  for (const auto& c : cases) {
    const auto trace = characterise::trace_search(c.estimate, passes);
    EXPECT_EQ(trace.path, c.path) << c.estimate;
    EXPECT_EQ(trace.runs, c.runs) << c.estimate;
    EXPECT_GE(trace.value, truth) << c.estimate;
    EXPECT_LE(trace.value - truth, 0.5 * ps) << c.estimate;
    EXPECT_LT(trace.failing, truth) << c.estimate;
  }
  const auto fresh = characterise::trace_search(std::nullopt, passes);
  EXPECT_EQ(fresh.path, SearchPath::full_range);
  EXPECT_EQ(fresh.runs, 14);
  EXPECT_LE(fresh.value - truth, 0.5 * ps);
}

// Ends that contradict each other (the lower passes, the upper fails) fall
// back to the full range.
TEST(ConstraintBracket, ContradictoryEndsFallBack) {
  const auto passes = [](double offset) { return offset < 0 || offset > 100 * ps; };
  const auto trace = characterise::trace_search(20 * ps, passes);
  EXPECT_EQ(trace.path, SearchPath::full_range);
}

TEST(ConstraintKind, TimingTypes) {
  EXPECT_EQ(characterise::constraint_kind("setup_rising"), characterise::ConstraintKind::setup);
  EXPECT_EQ(characterise::constraint_kind("hold_falling"), characterise::ConstraintKind::hold);
  EXPECT_EQ(characterise::constraint_kind("recovery_rising"),
            characterise::ConstraintKind::recovery);
  EXPECT_EQ(characterise::constraint_kind("removal_rising"), characterise::ConstraintKind::removal);
  EXPECT_THROW(characterise::constraint_kind("rising_edge"), Error);
  EXPECT_THROW(characterise::constraint_kind("nosetup"), Error);
}

// ----------------------------------------------------------------------------
// switch flip-flop
// ----------------------------------------------------------------------------
arcs::CellArcs flop_arcs(const spice::Subcircuit& cell) {
  arcs::CellArcs cell_arcs;
  cell_arcs.cell = cell.name;
  cell_arcs.ports = cell.ports;
  cell_arcs.inputs = {"CLK", "D", "RESET_B"};
  cell_arcs.outputs = {"Q"};
  cell_arcs.pins = {{"CLK", "input", "", "VDD", "VSS", ""},
                    {"D", "input", "", "VDD", "VSS", ""},
                    {"RESET_B", "input", "", "VDD", "VSS", ""},
                    {"Q", "output", "IQ", "VDD", "VSS", ""}};
  auto& reg = cell_arcs.reg;
  reg.state = "IQ";
  reg.inverse = "IQN";
  reg.clock = "CLK";
  reg.rising = true;
  reg.data = "D";
  reg.clear = "RESET_B";
  reg.clear_level = false;
  for (const char* type : {"setup_rising", "hold_rising"}) {
    arcs::Arc arc;
    arc.related_pin = "CLK";
    arc.pin = "D";
    arc.timing_type = type;
    for (bool rise : {true, false}) {
      arcs::SideState state;
      state.inputs = {{"RESET_B", true}};
      state.positive = rise;
      state.driven_high = rise;
      arc.states.push_back(state);
    }
    cell_arcs.constraints.push_back(arc);
  }
  for (const char* type : {"recovery_rising", "removal_rising"}) {
    arcs::Arc arc;
    arc.related_pin = "CLK";
    arc.pin = "RESET_B";
    arc.timing_type = type;
    arcs::SideState state;
    state.inputs = {{"D", true}};
    state.positive = true;
    state.driven_high = true;
    arc.states.push_back(state);
    cell_arcs.constraints.push_back(arc);
  }

  // pulse widths: the clock high and low storing 1 and 0, the clear low
  arcs::Arc clock_pulse;
  clock_pulse.related_pin = "CLK";
  clock_pulse.pin = "CLK";
  clock_pulse.timing_type = "min_pulse_width";
  for (bool high : {true, false})
    for (bool data : {true, false}) {
      arcs::SideState state;
      state.inputs = {{"D", data}, {"RESET_B", true}};
      state.positive = high;
      state.driven_high = data;
      clock_pulse.states.push_back(state);
    }
  cell_arcs.constraints.push_back(clock_pulse);
  arcs::Arc clear_pulse;
  clear_pulse.related_pin = "RESET_B";
  clear_pulse.pin = "RESET_B";
  clear_pulse.timing_type = "min_pulse_width";
  arcs::SideState cleared;
  cleared.inputs = {{"CLK", false}, {"D", true}};
  cleared.positive = false;
  clear_pulse.states.push_back(cleared);
  cell_arcs.constraints.push_back(clear_pulse);
  return cell_arcs;
}

struct FlopBench {
  fs::path root;
  Kit kit = cases::kit(source_dir / "tests/cases/latch/models.sp");
  liberty::KitHeader header = cases::header();
  spice::Runner runner;
  characterise::CharContext context;
  fs::path netlist;
  spice::Subcircuit cell;
  arcs::CellArcs cell_arcs;

  FlopBench(const std::string& name, const std::string& file, const std::string& subcircuit)
      : root(scratch(name)),
        runner(kit, spice::RunnerOptions{root / "run", root / "cache"}),
        context{kit, header, source_dir / "decks", runner, {}, {}},
        netlist(source_dir / "tests/cases/latch" / file),
        cell(spice::read_subcircuit(netlist, subcircuit)),
        cell_arcs(flop_arcs(cell)) {}
  ~FlopBench() { fs::remove_all(root); }
};

// 2 kohm into 10 fF (tau = 20 ps) behind a ramp of T = 10 ps / 0.6: setup is
// tau ln(2 tau (exp(T / tau) - 1) / T) - T / 2 = 13.86 + 0.58 = 14.44 ps, hold -14.44 ps; the
// clear lets go at 0.9 mV, so recovery is tau ln(1.7991 / 0.9) = 13.85 ps, removal -13.85 ps.
TEST(ConstraintSearch, SwitchFlopMatchesHandCalculation) {
  FlopBench bench("constraint_flop", "switch_flop.sp", "case_switch_flop");
  std::vector<characterise::ConstraintRequest> requests;
  for (size_t arc = 0; arc < 4; ++arc)
    for (size_t state = 0; state < bench.cell_arcs.constraints[arc].states.size(); ++state)
      requests.push_back({arc, state, 10 * ps, 10 * ps, std::nullopt});
  characterise::ConstraintProbe probe;
  const auto results = characterise::search_constraints(bench.context, bench.cell_arcs, bench.cell,
                                                        bench.netlist, {1e-15, 10 * ps}, requests, &probe);
  const double setup = 14.44 * ps, recovery = 13.85 * ps;
  const double expected[] = {setup, setup, -setup, -setup, recovery, -recovery};
  ASSERT_EQ(results.size(), 6u);
  for (size_t k = 0; k < results.size(); ++k) {
    EXPECT_EQ(results[k].path, SearchPath::full_range) << k;
    EXPECT_NEAR(results[k].value, expected[k], 2 * ps) << k;
    EXPECT_LE(results[k].value - results[k].failing, 0.5001 * ps) << k;
    EXPECT_GT(results[k].value, results[k].failing) << k;
  }

  // The output stage is 2 kohm into 21 fF: 29.11 ps to 0.9 V and 58.22 ps
  // from 20 % to 80 %. The maximum step is a twenty-fifth of that delay.
  const double output_tau = 2e3 * 21e-15;
  EXPECT_NEAR(probe.delay, output_tau * std::log(2.0), 0.5 * ps);
  EXPECT_NEAR(probe.transition, output_tau * std::log(4.0), 0.5 * ps);
  EXPECT_NEAR(probe.step, probe.delay / 25 * 0.98713, 1e-3 * ps);
  // The output settles through the same RC during the preload pulse, which
  // leaves it about 2 % short of its rail, so a reference may start nearer
  // 0.9 V and end up to 1 ps early.
  for (const auto& result : results)
    EXPECT_NEAR(result.reference_delay, output_tau * std::log(2.0), 1 * ps);
}

// The pulse flop's slave drives its output through 2 kohm into 21 fF (tau =
// 42 ps) while the clock is high, and the master its 10 fF store (20 ps)
// while it is low. A high pulse must take the output from its rail to
// within 10 % of the other, tau ln 10 = 96.71 ps from a rail (storing 1), and
// tau ln(0.979 / 0.1) = 95.81 ps for the output that the preload left 2.1 %
// short (storing 0). A low pulse must take the store past 0.9 V, 20 ln 2 =
// 13.86 ps, which a 5 ps slew allows but a 10 ps slew does not, because its
// pulse reaches full swing only at 10 / 0.6 = 16.67 ps. The clear empties the
// output through 2 kohm, tau ln(0.979 / 0.1) = 95.81 ps.
TEST(ConstraintPulse, PulseFlopMatchesHandCalculation) {
  FlopBench bench("constraint_pulse", "pulse_flop.sp", "case_pulse_flop");
  EXPECT_NEAR(characterise::full_swing_width(bench.header, 10 * ps, true, 1.8), 16.667 * ps,
              0.01 * ps);
  EXPECT_NEAR(characterise::full_swing_width(bench.header, 5 * ps, false, 1.8), 8.333 * ps,
              0.01 * ps);
  const std::vector<characterise::ConstraintRequest> requests{
      {4, 0, 10 * ps, 10 * ps, std::nullopt}, {4, 1, 10 * ps, 10 * ps, std::nullopt},
      {4, 2, 10 * ps, 10 * ps, std::nullopt}, {4, 3, 10 * ps, 10 * ps, std::nullopt},
      {4, 2, 5 * ps, 5 * ps, std::nullopt},   {4, 3, 5 * ps, 5 * ps, std::nullopt},
      {5, 0, 10 * ps, 10 * ps, std::nullopt}, {5, 0, 10 * ps, 10 * ps, 100 * ps}};
  const auto results = characterise::search_constraints(bench.context, bench.cell_arcs, bench.cell,
                                                        bench.netlist, {1e-15, 10 * ps}, requests);
  const double expected[] = {96.71 * ps, 95.81 * ps, 16.667 * ps, 16.667 * ps,
                             13.86 * ps, 13.86 * ps, 95.81 * ps,  95.81 * ps};
  ASSERT_EQ(results.size(), std::size(expected));
  for (size_t k = 0; k < results.size(); ++k) {
    EXPECT_NEAR(results[k].value, expected[k], 2 * ps) << k << " " << results[k].value / ps;
    EXPECT_GT(results[k].value, results[k].failing) << k;
    EXPECT_LE(results[k].value - results[k].failing, 0.5001 * ps) << k;
  }
  EXPECT_EQ(results[7].path, SearchPath::direct);

  // a pulse shorter than full swing is never written
  EXPECT_NEAR(results[2].value, 16.667 * ps, 0.02 * ps);
}

// The late-clock flop opens its master where the clock crosses 80 % of the
// supply. A clock of 34.876 ps slew (20 to 80 %) runs 0 to 100 % in
// 58.127 ps, so that is 0.3 x 58.127 = 17.438 ps after its delay threshold,
// and the hold is that less the 14.438 ps of the data path: +3.00 ps on a
// rising data edge of 10 ps slew. Searched from a fresh hold of -2 ps the
// bracket is [-12, +8] ps, which holds it, and estimates further away take
// the widened and full-range paths. Each search must take the path that
// trace_search takes for the hand-calculated hold and end within 0.5 ps of it.
TEST(ConstraintSearch, AgedHoldFromAFreshEstimate) {
  FlopBench bench("constraint_late", "late_clock_flop.sp", "case_late_clock_flop");
  const double hold = 3.00 * ps;
  const double estimates[] = {-2 * ps, -15 * ps, -30 * ps, -200 * ps, 40 * ps};
  std::vector<characterise::ConstraintRequest> requests;
  for (double estimate : estimates) requests.push_back({1, 0, 34.876 * ps, 10 * ps, estimate});
  const auto results = characterise::search_constraints(bench.context, bench.cell_arcs, bench.cell,
                                                        bench.netlist, {1e-15, 10 * ps}, requests);
  ASSERT_EQ(results.size(), std::size(estimates));
  const SearchPath paths[] = {SearchPath::direct, SearchPath::widened_once,
                              SearchPath::widened_twice, SearchPath::full_range,
                              SearchPath::widened_twice};
  for (size_t k = 0; k < results.size(); ++k) {
    const auto trace = characterise::trace_search(
        estimates[k], [&](double offset) { return offset >= hold; });
    EXPECT_EQ(trace.path, paths[k]) << estimates[k];
    EXPECT_EQ(results[k].path, trace.path) << estimates[k];
    EXPECT_NEAR(results[k].value, hold, 0.5 * ps) << estimates[k];
  }
}

// ----------------------------------------------------------------------------
// tables, written tables and the own check
// ----------------------------------------------------------------------------
// Kit facts of the switch flop: setup indexed clock first, hold indexed data
// first, as the two kits do, and a clock-to-output table for the load.
liberty::KitCell flop_kit_cell() {
  liberty::KitCell kit_cell;
  kit_cell.name = "case_switch_flop";
  liberty::KitGrid setup{"CLK", "D", "setup_rising", {0.01, 0.05}, {0.01, 0.015}, "case_rc"};
  liberty::KitGrid hold{"CLK", "D", "hold_rising", {0.01, 0.015}, {0.01, 0.05}, "case_cr"};
  liberty::KitGrid clocked{"CLK", "Q", "rising_edge", {0.01, 0.1}, {0.001, 0.01}, "case_delay"};
  kit_cell.grids = {setup, hold, clocked};
  return kit_cell;
}

void add_templates(liberty::KitHeader& header) {
  header.templates = {
      {"lu_table_template", "case_rc", {"related_pin_transition", "constrained_pin_transition"},
       {{1, 2}, {1, 2}}},
      {"lu_table_template", "case_cr", {"constrained_pin_transition", "related_pin_transition"},
       {{1, 2}, {1, 2}}},
      {"lu_table_template", "case_delay", {"input_net_transition", "total_output_net_capacitance"},
       {{1, 2}, {1, 2}}}};
}

std::string time_list(const std::vector<double>& values) {
  std::string text;
  char number[32];
  for (size_t k = 0; k < values.size(); ++k) {
    std::snprintf(number, sizeof number, "%.7g", values[k] / 1e-9);
    text += (k ? ", " : "") + std::string(number);
  }
  return text;
}

// A cell group with the constraint timing groups of the given tables, in
// the form the cell writer gives them.
std::string written_cell(const std::vector<characterise::ConstraintTables>& tables) {
  std::string text = "cell (\"case_switch_flop\") {\n  pin (\"D\") {\n    direction : input;\n";
  for (const auto& constraint : tables) {
    text += "    timing () {\n      related_pin : \"" + constraint.arc.related_pin +
            "\";\n      timing_type : " + constraint.arc.timing_type + ";\n";
    for (const auto& [kind, table] : {std::make_pair("rise_constraint", &constraint.rise),
                                      std::make_pair("fall_constraint", &constraint.fall)}) {
      if (table->values.empty()) continue;
      text += std::string("      ") + kind + " (\"ogive_constraint_2x2\") {\n        index_1 (\"" +
              time_list(table->index_1) + "\");\n        index_2 (\"" + time_list(table->index_2) +
              "\");\n        values (";
      for (size_t i = 0; i < table->values.size(); ++i)
        text += std::string(i ? ", " : "") + "\"" + time_list(table->values[i]) + "\"";
      text += ");\n      }\n";
    }
    text += "    }\n";
  }
  return text + "  }\n}\n";
}

struct TableBench : FlopBench {
  liberty::KitCell kit_cell = flop_kit_cell();
  TableBench(const std::string& name) : FlopBench(name, "switch_flop.sp", "case_switch_flop") {
    add_templates(header);
    cell_arcs.constraints.resize(2);   // setup and hold
  }
};

// Setup follows the data path alone: 14.44 ps at a 10 ps data slew and, for
// 15 ps (0 to 100 % in T = 25 ps), tau ln(2 tau (exp(T / tau) - 1) / T) - T / 2
// = 15.15 ps, whatever the clock slew. Hold is the negative. The setup table
// is indexed clock first and the hold table data first, as their templates
// say, and an aged corner given the fresh tables keeps their grid and finds
// every point inside its first bracket.
TEST(ConstraintTables, SwitchFlopTablesFollowTheirTemplates) {
  TableBench bench("constraint_tables");
  const auto fresh = characterise::characterise_constraints(bench.context, bench.kit_cell,
                                                            bench.cell_arcs, bench.cell, bench.netlist);
  ASSERT_EQ(fresh.size(), 2u);
  const auto& setup = fresh[0];
  const auto& hold = fresh[1];
  EXPECT_EQ(setup.variables, (std::vector<std::string>{"related_pin_transition",
                                                       "constrained_pin_transition"}));
  EXPECT_EQ(hold.variables, (std::vector<std::string>{"constrained_pin_transition",
                                                      "related_pin_transition"}));
  EXPECT_TRUE(characterise::related_first(setup));
  EXPECT_FALSE(characterise::related_first(hold));
  const double data_slow = 15.15 * ps, data_fast = 14.44 * ps;
  for (const auto* table : {&setup.rise, &setup.fall}) {
    ASSERT_EQ(table->index_1.size(), 2u);
    ASSERT_EQ(table->index_2.size(), 2u);
    EXPECT_NEAR(table->index_1[1], 50 * ps, 1e-6 * ps);
    EXPECT_NEAR(table->index_2[1], 15 * ps, 1e-6 * ps);
    for (size_t i = 0; i < 2; ++i) {
      EXPECT_NEAR(table->values[i][0], data_fast, 1 * ps) << i;
      EXPECT_NEAR(table->values[i][1], data_slow, 1 * ps) << i;
    }
  }
  for (const auto* table : {&hold.rise, &hold.fall}) {
    EXPECT_NEAR(table->index_1[1], 15 * ps, 1e-6 * ps);
    EXPECT_NEAR(table->index_2[1], 50 * ps, 1e-6 * ps);
    for (size_t j = 0; j < 2; ++j) {
      EXPECT_NEAR(table->values[0][j], -data_fast, 1 * ps) << j;
      EXPECT_NEAR(table->values[1][j], -data_slow, 1 * ps) << j;
    }
  }

  const auto aged = characterise::characterise_constraints(
      bench.context, bench.kit_cell, bench.cell_arcs, bench.cell, bench.netlist, fresh);
  ASSERT_EQ(aged.size(), 2u);
  for (size_t a = 0; a < 2; ++a)
    for (const bool rise : {true, false}) {
      const auto& before = rise ? fresh[a].rise : fresh[a].fall;
      const auto& after = rise ? aged[a].rise : aged[a].fall;
      EXPECT_EQ(after.index_1, before.index_1);
      EXPECT_EQ(after.index_2, before.index_2);
      for (size_t i = 0; i < 2; ++i)
        for (size_t j = 0; j < 2; ++j)
          EXPECT_NEAR(after.values[i][j], before.values[i][j], 0.5001 * ps);
    }

  // the written tables read back, and the own check passes on them
  const auto text = written_cell(fresh);
  const auto group = liberty::parse(text, "written");
  const auto read = characterise::read_constraint_tables(group, bench.kit_cell, bench.header,
                                                         bench.cell_arcs);
  ASSERT_EQ(read.size(), 2u);
  for (size_t a = 0; a < 2; ++a) {
    EXPECT_EQ(read[a].variables, fresh[a].variables);
    for (size_t i = 0; i < 2; ++i)
      for (size_t j = 0; j < 2; ++j)
        EXPECT_NEAR(read[a].rise.values[i][j], fresh[a].rise.values[i][j], 1e-6 * ps);
  }
  const auto rows = characterise::check_constraints(bench.context, bench.kit_cell, bench.cell_arcs,
                                                    bench.cell, bench.netlist, group);
  // two arcs and two edges, at the first grid point and at the centre of the
  // one grid cell, which is both the first and the last
  EXPECT_EQ(rows.size(), 8u);
  for (const auto& row : rows) EXPECT_TRUE(row.passes()) << row.item << " " << row.written << " " << row.direct;
}

// A written cell without a table, or with a garbled value, fails.
TEST(ConstraintTables, MissingOrGarbledTableFails) {
  TableBench bench("constraint_missing");
  characterise::ConstraintTables setup, hold;
  setup.arc = bench.cell_arcs.constraints[0];
  hold.arc = bench.cell_arcs.constraints[1];
  liberty::Table table;
  table.index_1 = {10 * ps, 50 * ps};
  table.index_2 = {10 * ps, 15 * ps};
  table.values = {{14 * ps, 15 * ps}, {14 * ps, 15 * ps}};
  setup.rise = setup.fall = hold.rise = table;
  const auto without_fall = written_cell({setup, hold});
  EXPECT_THROW(characterise::read_constraint_tables(liberty::parse(without_fall, "written"),
                                                    bench.kit_cell, bench.header, bench.cell_arcs),
               Error);
  EXPECT_THROW(characterise::check_constraints(bench.context, bench.kit_cell, bench.cell_arcs,
                                               bench.cell, bench.netlist,
                                               liberty::parse(without_fall, "written")),
               Error);
  hold.fall = table;
  const auto whole = written_cell({setup, hold});
  EXPECT_NO_THROW(characterise::read_constraint_tables(liberty::parse(whole, "written"),
                                                       bench.kit_cell, bench.header, bench.cell_arcs));
  std::string garbled = whole;
  garbled.replace(garbled.find("0.014"), 5, "0.01x");
  EXPECT_THROW(characterise::read_constraint_tables(liberty::parse(garbled, "written"),
                                                    bench.kit_cell, bench.header, bench.cell_arcs),
               Error);
  std::string short_row = whole;
  short_row.replace(short_row.find("\"0.014, 0.015\""), 14, "\"0.014\"");
  EXPECT_THROW(characterise::read_constraint_tables(liberty::parse(short_row, "written"),
                                                    bench.kit_cell, bench.header, bench.cell_arcs),
               Error);
  liberty::KitHeader no_templates = bench.header;
  no_templates.templates.clear();
  EXPECT_THROW(characterise::read_constraint_tables(liberty::parse(whole, "written"),
                                                    bench.kit_cell, no_templates, bench.cell_arcs),
               Error);
}

// The bound is 5 % or 2 ps, and states that share a table are held to the
// greatest of their direct values, in whichever order they come.
TEST(ConstraintCheck, BoundAndWorstStateInBothOrders) {
  EXPECT_NEAR(characterise::constraint_bound(100 * ps), 5 * ps, 1e-9 * ps);
  EXPECT_NEAR(characterise::constraint_bound(-100 * ps), 5 * ps, 1e-9 * ps);
  EXPECT_NEAR(characterise::constraint_bound(39 * ps), 2 * ps, 1e-9 * ps);
  EXPECT_NEAR(characterise::constraint_bound(41 * ps), 2.05 * ps, 1e-9 * ps);

  // two states of one constrained edge share the rise table
  arcs::CellArcs cell_arcs;
  arcs::Arc setup;
  setup.related_pin = "CLK";
  setup.pin = "D";
  setup.timing_type = "setup_rising";
  setup.states = {arcs::SideState{{{"SCE", false}}, true, true},
                  arcs::SideState{{{"SCE", true}}, true, true}};
  cell_arcs.constraints = {setup};
  characterise::ConstraintTables tables;
  tables.arc = setup;
  tables.variables = {"related_pin_transition", "constrained_pin_transition"};
  tables.rise.index_1 = {10 * ps, 100 * ps};
  tables.rise.index_2 = {20 * ps, 200 * ps};
  tables.rise.values = {{100 * ps, 120 * ps}, {110 * ps, 140 * ps}};
  const double clock = 100 * ps, data = 200 * ps;   // the last entry, 140 ps

  for (const bool greater_first : {true, false}) {
    const double values[2] = {greater_first ? 144 * ps : 150 * ps,
                              greater_first ? 150 * ps : 144 * ps};
    std::vector<characterise::CheckPoint> points;
    for (size_t s = 0; s < 2; ++s) points.push_back({0, s, clock, data, values[s]});
    const auto rows = characterise::compare_constraints("cell", {tables}, cell_arcs, points);
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_NEAR(rows[0].direct, 150 * ps, 1e-9 * ps) << greater_first;
    EXPECT_FALSE(rows[0].passes()) << greater_first;   // 10 ps against 7.5 ps
  }

  // just inside and just past the bound of 7 ps at 140 ps
  for (const auto& [direct, passes] : {std::make_pair(146.66 * ps, true),
                                       std::make_pair(147.37 * ps, false),
                                       std::make_pair(133.34 * ps, true),
                                       std::make_pair(133.0 * ps, false)}) {
    const auto rows = characterise::compare_constraints(
        "cell", {tables}, cell_arcs, {{0, 0, clock, data, direct}});
    EXPECT_EQ(rows[0].passes(), passes) << direct;
  }
  // the floor of 2 ps near zero
  tables.rise.values = {{1 * ps, 1 * ps}, {1 * ps, 1 * ps}};
  EXPECT_TRUE(characterise::compare_constraints("cell", {tables}, cell_arcs,
                                                {{0, 0, clock, data, 2.99 * ps}})[0].passes());
  EXPECT_FALSE(characterise::compare_constraints("cell", {tables}, cell_arcs,
                                                 {{0, 0, clock, data, 3.01 * ps}})[0].passes());

  // a point of an edge that has no written table, or of no arc, fails
  tables.fall = liberty::Table{};
  cell_arcs.constraints[0].states[1].positive = false;
  EXPECT_THROW(characterise::compare_constraints("cell", {tables}, cell_arcs,
                                                 {{0, 1, clock, data, 1 * ps}}),
               Error);
  EXPECT_THROW(characterise::compare_constraints("cell", {tables}, cell_arcs,
                                                 {{1, 0, clock, data, 1 * ps}}),
               Error);
}

// A pulse-width table has one axis, written as one row of values. The high
// pulse of four states is held to the greatest of its storing states, in
// both orders, and the table is interpolated linearly in its last interval:
// at 1 ns between 0.5 and 1.5 ns, (0.9 + 2.6) / 2 = 1.75 ns.
TEST(ConstraintCheck, PulseTableOfOneAxis) {
  arcs::CellArcs cell_arcs;
  arcs::Arc pulse;
  pulse.related_pin = "CLK";
  pulse.pin = "CLK";
  pulse.timing_type = "min_pulse_width";
  pulse.states = {arcs::SideState{{{"D", true}}, true, true},
                  arcs::SideState{{{"D", false}}, true, false},
                  arcs::SideState{{{"D", true}}, false, true}};
  cell_arcs.constraints = {pulse};
  liberty::KitCell kit_cell;
  kit_cell.name = "case_pulse";
  kit_cell.grids = {{"CLK", "CLK", "min_pulse_width", {0.01, 0.5, 1.5}, {}, "case_pulse_3"}};
  liberty::KitHeader header = cases::header();
  header.templates = {{"lu_table_template", "case_pulse_3", {"related_pin_transition"}, {{1, 2, 3}}}};
  EXPECT_EQ(characterise::constraint_variables(header, "case_pulse_3"),
            std::vector<std::string>{"related_pin_transition"});

  const std::string text =
      "cell (\"case_pulse\") {\n  pin (\"CLK\") {\n    direction : input;\n"
      "    timing () {\n      related_pin : \"CLK\";\n      timing_type : min_pulse_width;\n"
      "      rise_constraint (\"ogive_pulse_r_3\") {\n        index_1 (\"0.01, 0.5, 1.5\");\n"
      "        values (\"0.2, 0.9, 2.6\");\n      }\n"
      "      fall_constraint (\"ogive_pulse_r_3\") {\n        index_1 (\"0.01, 0.5, 1.5\");\n"
      "        values (\"0.15, 0.85, 2.5\");\n      }\n    }\n  }\n}\n";
  const auto tables = characterise::read_constraint_tables(liberty::parse(text, "written"), kit_cell,
                                                           header, cell_arcs);
  ASSERT_EQ(tables.size(), 1u);
  ASSERT_EQ(tables[0].rise.values.size(), 3u);
  EXPECT_TRUE(tables[0].rise.index_2.empty());
  EXPECT_NEAR(tables[0].rise.values[2][0], 2.6e-9, 1e-18);
  EXPECT_NEAR(tables[0].fall.values[0][0], 0.15e-9, 1e-18);

  const double slew = 1e-9;
  for (const bool greater_first : {true, false}) {
    const double values[2] = {greater_first ? 1.84e-9 : 1.80e-9, greater_first ? 1.80e-9 : 1.84e-9};
    std::vector<characterise::CheckPoint> points;
    for (size_t s = 0; s < 2; ++s) points.push_back({0, s, slew, slew, values[s]});
    const auto rows = characterise::compare_constraints("cell", tables, cell_arcs, points);
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_NEAR(rows[0].written, 1.75e-9, 1e-18);
    EXPECT_NEAR(rows[0].direct, 1.84e-9, 1e-18) << greater_first;
    EXPECT_EQ(rows[0].item, "cell/CLK-CLK~min_pulse_width/rise_constraint/1000 ps");
    EXPECT_TRUE(rows[0].passes()) << greater_first;   // 90 ps against 92 ps
  }
  // just past the bound of 5 %, and the low pulse off the grid in its first interval
  EXPECT_FALSE(characterise::compare_constraints("cell", tables, cell_arcs,
                                                 {{0, 0, slew, slew, 1.85e-9}})[0].passes());
  const auto low = characterise::compare_constraints("cell", tables, cell_arcs,
                                                     {{0, 2, 0.255e-9, 0.255e-9, 0.5e-9}});
  EXPECT_NEAR(low[0].written, 0.5e-9, 1e-18);

  // several rows, a short row, a garbled value or a missing table fail
  auto broken = [&](const std::string& from, const std::string& to) {
    std::string copy = text;
    copy.replace(copy.find(from), from.size(), to);
    return liberty::parse(copy, "written");
  };
  for (const auto& [from, to] :
       {std::make_pair(std::string("values (\"0.2, 0.9, 2.6\")"),
                       std::string("values (\"0.2, 0.9, 2.6\", \"0.2, 0.9, 2.6\")")),
        std::make_pair(std::string("\"0.2, 0.9, 2.6\""), std::string("\"0.2, 0.9\"")),
        std::make_pair(std::string("0.85"), std::string("0.8x")),
        std::make_pair(std::string("fall_constraint"), std::string("fall_power"))})
    EXPECT_THROW(characterise::read_constraint_tables(broken(from, to), kit_cell, header, cell_arcs),
                 Error)
        << from;
}

// Constraint grids split at geometric midpoints, which need both ends positive.
TEST(ConstraintGrid, GeometricMidpoints) {
  using characterise::Midpoint;
  EXPECT_NEAR(characterise::midpoint(0.01, 0.5, Midpoint::geometric), 0.0707107, 1e-7);
  EXPECT_NEAR(characterise::midpoint(0.01, 0.5, Midpoint::arithmetic), 0.255, 1e-12);
  EXPECT_THROW(characterise::midpoint(0.0, 0.5, Midpoint::geometric), Error);
  EXPECT_THROW(characterise::midpoint(-0.1, 0.5, Midpoint::geometric), Error);
  EXPECT_THROW(characterise::midpoint(0.5, 0.5, Midpoint::arithmetic), Error);
  characterise::Axis axis{{0.01, 0.5, 1.5}, 0};
  EXPECT_EQ(characterise::insert_midpoints(axis, {true, false}, 10, Midpoint::geometric).size(), 4u);
  const auto both = characterise::insert_midpoints(axis, {true, true}, 10, Midpoint::geometric);
  ASSERT_EQ(both.size(), 5u);
  EXPECT_NEAR(both[1], std::sqrt(0.005), 1e-12);
  EXPECT_NEAR(both[3], std::sqrt(0.75), 1e-12);
  // the budget of the axis is spent first in the first interval
  axis.added = 9;
  const auto one = characterise::insert_midpoints(axis, {true, true}, 10, Midpoint::geometric);
  ASSERT_EQ(one.size(), 4u);
  EXPECT_NEAR(one[1], std::sqrt(0.005), 1e-12);

  // with room for one point, the interval of the larger miss, in both orders
  for (const bool first_worse : {true, false}) {
    const std::vector<double> errors{first_worse ? 2.5 : 1.2, first_worse ? 1.2 : 2.5};
    const auto kept = characterise::insert_worst_midpoints(axis, errors, 10, Midpoint::geometric);
    ASSERT_EQ(kept.size(), 4u) << first_worse;
    EXPECT_NEAR(kept[first_worse ? 1 : 2], first_worse ? std::sqrt(0.005) : std::sqrt(0.75), 1e-12)
        << first_worse;
  }
  // an error just above 1 splits, one at 1 does not; a count or value that
  // does not fit fails
  axis.added = 0;
  EXPECT_EQ(characterise::insert_worst_midpoints(axis, {1.0001, 1.0}, 10, Midpoint::geometric).size(), 4u);
  EXPECT_EQ(characterise::insert_worst_midpoints(axis, {1.0, 0.0}, 10, Midpoint::geometric).size(), 3u);
  EXPECT_THROW(characterise::insert_worst_midpoints(axis, {2.0}, 10, Midpoint::geometric), Error);
  EXPECT_THROW(characterise::insert_worst_midpoints(axis, {std::nan(""), 2.0}, 10, Midpoint::geometric),
               Error);
}

// ----------------------------------------------------------------------------
// maximum step against a quarter of it, on a kit flip-flop
// ----------------------------------------------------------------------------
// Setup and hold of sky130_fd_sc_hd__dfxtp_1 at the first point of the kit's
// grid, run at the search's maximum step and at a quarter of it, must agree
// within one bisection step. The arcs are those the sequential search gives
// the cell (setup and hold on D, a state per edge, no other input).
TEST(ConstraintKitRun, Sky130QuarterStepAgrees) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set for the kit runs";
  const fs::path root = scratch("constraint_kit");
  const Kit kit = load_kit(source_dir / "kits/sky130hd/kit.toml");
  const auto library = liberty::parse_file(kit.liberty);
  const auto header = liberty::read_header(library);
  const auto cell = spice::read_subcircuit(kit.netlist, kit.cell_prefix + "dfxtp_1");
  const fs::path netlist = root / (cell.name + ".sp");
  std::ofstream(netlist) << cell.text() << "\n";
  const auto kit_cell = liberty::read_kit_cell(library, cell.name);

  arcs::CellArcs cell_arcs;
  cell_arcs.cell = cell.name;
  cell_arcs.ports = cell.ports;
  cell_arcs.inputs = {"CLK", "D"};
  cell_arcs.outputs = {"Q"};
  cell_arcs.pins = {{"CLK", "input", "", "VPWR", "VGND", ""},
                    {"D", "input", "", "VPWR", "VGND", ""},
                    {"Q", "output", "IQ", "VPWR", "VGND", ""}};
  cell_arcs.reg.state = "IQ";
  cell_arcs.reg.inverse = "IQ_N";
  cell_arcs.reg.clock = "CLK";
  cell_arcs.reg.data = "D";
  for (const char* type : {"setup_rising", "hold_rising"}) {
    arcs::Arc arc;
    arc.related_pin = "CLK";
    arc.pin = "D";
    arc.timing_type = type;
    for (bool rise : {true, false}) arc.states.push_back(arcs::SideState{{}, rise, rise, {}});
    cell_arcs.constraints.push_back(arc);
  }

  spice::Runner runner(kit, spice::RunnerOptions{root / "run", root / "cache"});
  characterise::CharContext context{kit, header, source_dir / "decks", runner, {}, {}};
  const auto bench = characterise::constraint_bench(kit_cell, cell_arcs, header.units);
  std::vector<characterise::ConstraintRequest> requests;
  for (size_t arc = 0; arc < 2; ++arc) {
    const auto* grid = kit_cell.grid("CLK", "D", cell_arcs.constraints[arc].timing_type);
    ASSERT_NE(grid, nullptr);
    const double first = grid->index_1.front() * header.units.time;
    const double second = grid->index_2.front() * header.units.time;
    for (size_t state = 0; state < 2; ++state)
      requests.push_back({arc, state, first, second, std::nullopt});
  }
  const auto normal =
      characterise::search_constraints(context, cell_arcs, cell, netlist, bench, requests);
  context.step_fraction = 0.25;
  const auto quarter =
      characterise::search_constraints(context, cell_arcs, cell, netlist, bench, requests);
  ASSERT_EQ(normal.size(), 4u);
  for (size_t k = 0; k < 4; ++k)
    EXPECT_NEAR(normal[k].value, quarter[k].value, 0.5001 * ps) << k;
  fs::remove_all(root);
}

}  // namespace
