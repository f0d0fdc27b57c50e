// ----------------------------------------------------------------------------
// test_three_state.cpp  three-state arcs, disable delay, driver-off capacitance
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <random>
#include <set>

#include <unistd.h>

#include <gtest/gtest.h>

#include "case_cells.hpp"

#include "arcs/search.hpp"
#include "ccs/waveform.hpp"
#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/text.hpp"
#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "spice/deck.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace {

namespace fs = std::filesystem;
using namespace ogive;
using arcs::Level;

const fs::path source_dir = OGIVE_SOURCE_DIR;

// A runner of its own on the switch driver of tests/cases/tristate.
struct SwitchBench {
  fs::path root;
  Kit kit = cases::kit(source_dir / "tests/cases/tristate/models.sp");
  liberty::KitHeader header = cases::header();
  spice::Runner runner;
  characterise::CharContext context;
  fs::path netlist = source_dir / "tests/cases/tristate/switch_driver.sp";
  spice::Subcircuit cell = spice::read_subcircuit(netlist, "case_switch_driver");

  explicit SwitchBench(const std::string& name)
      : root(cases::scratch(name)),
        runner(kit, spice::RunnerOptions{root / "run", root / "cache"}),
        context{kit, header, source_dir / "decks", runner, {}, {}} {}
  ~SwitchBench() { fs::remove_all(root); }
};

struct ExpectedArc {
  std::string related_pin;
  std::string timing_type;
  std::string timing_sense;
  size_t states;
};

// ----------------------------------------------------------------------------
// arcs of an inverting three-state cell
// ----------------------------------------------------------------------------
// case_tristate_inv drives Y = !A while EN is high and floats Y while EN is
// low. Written out from that function:
//   A to Y, combinational, negative_unate (Y falls as A rises), in EN = 1
//   EN to Y, three_state_enable, positive_unate (EN rising enables), A = 0 and 1
//   EN to Y, three_state_disable, negative_unate (EN falling disables), A = 0 and 1
// With A = 0 the driven level is 1, so the enable fills cell_rise (Z1) and
// the disable cell_fall (1Z); with A = 1 the enable fills cell_fall (Z0) and
// the disable cell_rise (0Z).
TEST(ThreeStateSearch, InvertingCellGivesItsArcsInOrder) {
  const fs::path root = cases::scratch("tristate_search");
  const Kit kit = cases::kit(source_dir / "tests/cases/tristate/models.sp");
  const auto header = cases::header();
  spice::RunnerOptions options;
  options.run_folder = root / "run";
  options.cache_folder = root / "cache";
  spice::Runner runner(kit, options);
  arcs::SearchContext context{kit, header, source_dir / "decks", runner};

  const auto netlist = source_dir / "tests/cases/tristate/tristate_inverter.sp";
  const auto cell = spice::read_subcircuit(netlist, "case_tristate_inv");
  const auto rows = arcs::solve_truth_table(context, cell, netlist, {"A", "EN"}, {"Y"});
  const auto found = arcs::arcs_from_truth({"A", "EN"}, {"Y"}, rows);

  const std::vector<ExpectedArc> expected = {
      {"A", "combinational", "negative_unate", 1},
      {"EN", "three_state_enable", "positive_unate", 2},
      {"EN", "three_state_disable", "negative_unate", 2}};
  ASSERT_EQ(found.size(), expected.size());
  for (size_t k = 0; k < expected.size(); ++k) {
    EXPECT_EQ(found[k].related_pin, expected[k].related_pin) << k;
    EXPECT_EQ(found[k].pin, "Y") << k;
    EXPECT_EQ(found[k].timing_type, expected[k].timing_type) << k;
    EXPECT_EQ(found[k].timing_sense(), expected[k].timing_sense) << k;
    EXPECT_EQ(found[k].states.size(), expected[k].states) << k;
  }
  EXPECT_EQ(found[0].states[0].inputs, (arcs::Vector{{"EN", true}}));

  for (size_t k : {size_t(1), size_t(2)}) {
    const auto& arc = found[k];
    for (const auto& state : arc.states) {
      const bool a = state.inputs.at("A");
      EXPECT_EQ(state.driven_high, !a);
      EXPECT_EQ(arcs::input_edges(arc, state), std::vector<bool>{arc.timing_type ==
                                                                 "three_state_enable"});
      const bool output_rise = arcs::output_rises(arc, state, state.positive);
      EXPECT_EQ(output_rise, arc.disable() ? a : !a) << arc.timing_type << " A=" << a;
      EXPECT_THROW(arcs::output_rises(arc, state, !state.positive), Error);
    }
  }
  fs::remove_all(root);
}

// An output that is high impedance for every vector gives no arc, and a
// truth table with a vector missing fails.
TEST(ThreeStateSearch, FloatingAndIncompleteTables) {
  std::vector<arcs::Row> rows;
  for (bool a : {false, true})
    for (bool en : {false, true}) rows.push_back({{{"A", a}, {"EN", en}}, {{"Y", Level::high_impedance}}});
  EXPECT_TRUE(arcs::arcs_from_truth({"A", "EN"}, {"Y"}, rows).empty());
  rows.pop_back();
  EXPECT_THROW(arcs::arcs_from_truth({"A", "EN"}, {"Y"}, rows), Error);
}

// ----------------------------------------------------------------------------
// disable delay against the exponential of an ideal switch
// ----------------------------------------------------------------------------
// When the switch opens, Y moves from its driven level V0 towards the pull's
// rail as exp(-t / RC) with R = 10 kOhm and C = 100 fF, so it has moved
// 0.1 VDD after RC ln(|V0 - rail| / (|V0 - rail| - 0.1 VDD)). The switch opens
// where EN crosses 0.9 V, the delay threshold, so that time is the delay:
// 105.37 ps from either level, V0 being 1.8 V x 10000 / 10001 or
// 1.8 V x 1 / 10001.
TEST(DisableDelay, IdealSwitchMatchesTheExponential) {
  SwitchBench bench("disable");
  const auto& cell = bench.cell;
  arcs::CellArcs cell_arcs;
  cell_arcs.cell = cell.name;
  cell_arcs.ports = cell.ports;
  cell_arcs.inputs = {"A", "EN"};
  cell_arcs.outputs = {"Y"};
  cell_arcs.pins = {{"A", "input", "", "VDD", "VSS", ""},
                    {"EN", "input", "", "VDD", "VSS", ""},
                    {"Y", "output", "A", "VDD", "VSS", "!EN"}};
  arcs::Arc disable;
  disable.related_pin = "EN";
  disable.pin = "Y";
  disable.timing_type = "three_state_disable";
  disable.states = {arcs::SideState{{{"A", true}}, false, true},
                    arcs::SideState{{{"A", false}}, false, false}};
  cell_arcs.arcs = {disable};

  const double r = characterise::disable_pull, c = 100e-15, vdd = 1.8;
  const auto results = characterise::disable_points(
      bench.context, cell_arcs, cell, bench.netlist, {{0, 0, 100e-12, c}, {0, 1, 100e-12, c}});
  ASSERT_EQ(results.size(), 2u);
  for (size_t k = 0; k < 2; ++k) {
    const double start = k == 0 ? vdd * r / (r + 1) : vdd / (r + 1);
    const double span = k == 0 ? start : vdd - start;
    const double expected = r * c * std::log(span / (span - 0.1 * vdd));
    EXPECT_NEAR(expected, 105.37e-12, 0.01e-12);
    EXPECT_NEAR(results[k].start_level, start, 1e-4) << k;
    EXPECT_NEAR(results[k].delay, expected, 0.005 * expected) << k;
  }
}

// The end level lies a tenth of the supply from the start, towards the
// pull's rail, and a start that leaves no room for it fails.
TEST(DisableDelay, EndLevelJustInsideAndPastTheRails) {
  EXPECT_NEAR(characterise::disable_end_level(1.5, true, 1.8), 1.32, 1e-12);
  EXPECT_NEAR(characterise::disable_end_level(0.3, false, 1.8), 0.48, 1e-12);
  EXPECT_NO_THROW(characterise::disable_end_level(0.181, true, 1.8));
  EXPECT_THROW(characterise::disable_end_level(0.179, true, 1.8), Error);
  EXPECT_NO_THROW(characterise::disable_end_level(1.619, false, 1.8));
  EXPECT_THROW(characterise::disable_end_level(1.621, false, 1.8), Error);
  EXPECT_THROW(characterise::disable_end_level(std::nan(""), true, 1.8), Error);
}

// A missing or garbled disable request fails.
TEST(DisableDelay, RequestOutsideTheArcsFails) {
  SwitchBench bench("disable_request");
  arcs::CellArcs cell_arcs;
  cell_arcs.inputs = {"A", "EN"};
  cell_arcs.outputs = {"Y"};
  arcs::Arc combinational;
  combinational.related_pin = "A";
  combinational.pin = "Y";
  combinational.states = {arcs::SideState{{{"EN", true}}, true, false}};
  cell_arcs.arcs = {combinational};
  for (const characterise::DisableRequest& request :
       {characterise::DisableRequest{0, 0, 1e-10, 1e-14}, characterise::DisableRequest{3, 0, 1e-10, 1e-14}})
    EXPECT_THROW(characterise::disable_points(bench.context, cell_arcs, bench.cell, bench.netlist,
                                              {request}),
                 Error);
}

// The bounds of the disable rows of ccs-points, just inside and just past
// the fraction and the floor.
TEST(DisableDelay, BoundsJustInsideAndPast) {
  struct Case {
    const char* item;
    double bound;
    double expected;
  };
  const Case cases[] = {
      {"table 100 ps",       characterise::disable_bound(100e-12),       5e-12},
      {"table -100 ps",      characterise::disable_bound(-100e-12),      5e-12},
      {"table floor",        characterise::disable_bound(20e-12),        2e-12},
      {"step 100 ps",        characterise::step_disable_bound(100e-12),  2.5e-12},
      {"step floor",         characterise::step_disable_bound(-20e-12),  1e-12},
  };
  for (const Case& c : cases) {
    EXPECT_NEAR(c.bound, c.expected, 1e-9 * c.expected) << c.item;
    const ccs::Comparison inside{c.item, 30e-12 + 0.999 * c.bound, 30e-12, c.bound};
    const ccs::Comparison outside{c.item, 30e-12 - 1.001 * c.bound, 30e-12, c.bound};
    EXPECT_TRUE(inside.passes()) << c.item;
    EXPECT_FALSE(outside.passes()) << c.item;
  }
}

// An edge that a swept arc gives is measured there, whatever the order of
// the arcs, and an edge that only a disable arc gives on the disable bench.
TEST(ThreeStateSearch, PinEdgeFromSweptArcBeforeDisable) {
  arcs::Arc enable, disable;
  enable.related_pin = disable.related_pin = "EN";
  enable.pin = disable.pin = "Y";
  enable.timing_type = "three_state_enable";
  disable.timing_type = "three_state_disable";
  enable.states = {arcs::SideState{{{"A", false}}, true, true}};
  disable.states = {arcs::SideState{{{"A", false}}, false, true},
                    arcs::SideState{{{"A", true}}, false, false}};
  for (bool disable_first : {false, true}) {
    arcs::CellArcs cell_arcs;
    cell_arcs.inputs = {"A", "EN"};
    cell_arcs.arcs = disable_first ? std::vector<arcs::Arc>{disable, enable}
                                   : std::vector<arcs::Arc>{enable, disable};
    const size_t enable_index = disable_first ? 1 : 0, disable_index = 1 - enable_index;
    EXPECT_EQ(characterise::pin_edge_arc(cell_arcs, "EN", true),
              (std::pair<size_t, size_t>{enable_index, 0}));
    EXPECT_EQ(characterise::pin_edge_arc(cell_arcs, "EN", false),
              (std::pair<size_t, size_t>{disable_index, 0}));
    EXPECT_THROW(characterise::pin_edge_arc(cell_arcs, "A", true), Error);
    EXPECT_THROW(characterise::pin_edge_arc(cell_arcs, "nopin", false), Error);
  }
}

// ----------------------------------------------------------------------------
// driver-off capacitance of sky130 ebufn_4 against a hand calculation
// ----------------------------------------------------------------------------
// At Z = VDD / 2 with A = 0 and TE_B = 1 the driver is off. A = 0 puts
// a_27_47# at VDD, so the four NMOS that it gates conduct and join a_393_47#
// to Z, and every other device is off. The pin then sees the junction
// (capbd, capbs) and overlap (cgdo, cgso) capacitance of every drain and
// source on Z or a_393_47#, and the channel of each conducting NMOS (cgg less
// its two overlaps), as the kit's BSIM4 models give them at that bias. The
// sum is held to the measured charge over the swing within 30 %, which a
// factor of 2 in either would break.
TEST(ThreeStateCapacitance, Sky130Ebufn4MatchesDeviceCapacitances) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set for the kit runs";
  const fs::path root = cases::scratch("offstate");
  const Kit kit = load_kit(source_dir / "kits/sky130hd/kit.toml");
  const auto library = liberty::parse_file(kit.liberty);
  const auto header = liberty::read_header(library);
  const double vdd = header.nom_voltage * header.units.voltage;
  const auto cell = spice::read_subcircuit(kit.netlist, kit.cell_prefix + "ebufn_4");
  const fs::path netlist = root / (cell.name + ".sp");
  std::ofstream(netlist) << cell.text() << "\n";

  spice::RunnerOptions options;
  options.run_folder = root / "run";
  options.cache_folder = root / "cache";
  spice::Runner runner(kit, options);
  characterise::CharContext context{kit, header, source_dir / "decks", runner, {}, {}};
  arcs::SearchContext search_context{kit, header, source_dir / "decks", runner};
  const auto kit_cell = liberty::read_kit_cell(library, cell.name);
  const auto cell_arcs = arcs::search(search_context, kit_cell, cell, netlist);
  const auto measured = characterise::off_state_capacitance(context, cell_arcs, cell, netlist,
                                                            "Z", 0.1224745e-9);
  ASSERT_EQ(measured.size(), 2u);
  double with_a_low = 0;
  for (const auto& [vector, value] : measured)
    if (!vector.at("A") && vector.at("TE_B")) with_a_low = value;
  ASSERT_GT(with_a_low, 0);

  // device capacitances at the bias
  const std::set<std::string> joined = {"Z", "a_393_47#"};
  std::string deck_text = "* device capacitances at one bias\n";
  for (const auto& line : kit.model_lines) deck_text += line + "\n";
  deck_text += ".include \"" + netlist.string() + "\"\n.temp 25\n";
  for (const auto& port : cell.ports) {
    if (contains(kit.power_supplies, port))
      deck_text += "V" + port + " " + port + " 0 " + spice::spice_number(vdd) + "\n";
    else if (contains(kit.ground_supplies, port))
      deck_text += "V" + port + " " + port + " 0 0\n";
  }
  deck_text += "VA A 0 0\nVTE_B TE_B 0 " + spice::spice_number(vdd) + "\nVZ Z 0 " +
               spice::spice_number(vdd / 2) + "\nX1";
  for (const auto& port : cell.ports) deck_text += " " + port;
  deck_text += " " + cell.name + "\n.control\nset num_threads=1\nop\n";
  std::vector<std::string> names;
  std::vector<std::pair<std::string, double>> terms;   // measure name, sign
  size_t k = 0;
  for (const auto& device : cell.devices) {
    const std::string at = "@m.x1." + lower(device.name) + ".m" + device.model;
    const bool on = device.nodes[1] == "a_27_47#" && contains(kit.nmos_models, device.model);
    std::vector<std::string> parameters;
    if (joined.count(device.nodes[0])) parameters.insert(parameters.end(), {"capbd", "cgdo"});
    if (joined.count(device.nodes[2])) parameters.insert(parameters.end(), {"capbs", "cgso"});
    if (on) parameters.insert(parameters.end(), {"cgg", "-cgdo", "-cgso"});
    for (const auto& parameter : parameters) {
      const bool minus = parameter[0] == '-';
      const std::string name = "c" + std::to_string(k++);
      deck_text += "let " + name + " = " + at + "[" + parameter.substr(minus ? 1 : 0) + "]\nprint " +
                   name + "\n";
      names.push_back(name);
      terms.emplace_back(name, minus ? -1.0 : 1.0);
    }
  }
  deck_text += ".endc\n.end\n";
  spice::Deck deck;
  deck.text = deck_text;
  deck.includes = {netlist};
  const auto output = runner.run(deck, names);
  double hand = 0;
  for (const auto& [name, sign] : terms) hand += sign * output.measures.at(name);

  EXPECT_GT(hand, 2e-15);
  EXPECT_NEAR(with_a_low, hand, 0.3 * hand) << "measured " << with_a_low << " F, hand " << hand;
  fs::remove_all(root);
}

}  // namespace
