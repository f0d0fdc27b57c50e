// ----------------------------------------------------------------------------
// test_sweep_kit.cpp  step rule and leakage on the kits' own cells
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <random>

#include <unistd.h>

#include <gtest/gtest.h>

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

const fs::path source_dir = OGIVE_SOURCE_DIR;

// Arcs of a cell with one input A and one output Y.
arcs::CellArcs one_arc(const spice::Subcircuit& cell, bool positive) {
  arcs::CellArcs cell_arcs;
  cell_arcs.cell = cell.name;
  cell_arcs.ports = cell.ports;
  cell_arcs.inputs = {"A"};
  cell_arcs.outputs = {"Y"};
  arcs::Arc arc;
  arc.related_pin = "A";
  arc.pin = "Y";
  arc.states = {arcs::SideState{{}, positive}};
  cell_arcs.arcs = {arc};
  return cell_arcs;
}

class SweepKitRun : public ::testing::Test {
protected:
  void SetUp() override {
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set for the kit runs";
    std::random_device random;
    root_ = fs::temp_directory_path() /
            ("ogive_sweep_" + std::to_string(::getpid()) + "_" + std::to_string(random()));
    ASSERT_TRUE(fs::create_directories(root_));
  }

  void TearDown() override { fs::remove_all(root_); }

  spice::RunnerOptions options(const std::string& worker) const {
    spice::RunnerOptions result;
    result.run_folder = root_ / worker;
    result.cache_folder = root_ / "cache";
    return result;
  }

  fs::path write_cell(const spice::Subcircuit& cell) const {
    const fs::path path = root_ / (cell.name + ".sp");
    std::ofstream file(path);
    file << cell.text() << "\n";
    return path;
  }

  void leakage_against_low_gmin(const std::string& kit_name);
  void quarter_step_agrees(const std::string& kit_name);

  fs::path root_;
};

// ----------------------------------------------------------------------------
// leakage against an operating point at 1e-16 S of gmin
// ----------------------------------------------------------------------------
// The second simulation is a deck of its own: one operating point for each
// input level at a gmin where the gmin current is below 0.1 % of the figure.
void SweepKitRun::leakage_against_low_gmin(const std::string& kit_name) {
  const Kit kit = load_kit(source_dir / "kits" / kit_name / "kit.toml");
  const auto library = liberty::parse_file(kit.liberty);
  const auto header = liberty::read_header(library);
  const double vdd = header.nom_voltage * header.units.voltage;
  const auto cell = spice::read_subcircuit(kit.netlist, kit.cell_prefix + "inv_1");
  const fs::path netlist = write_cell(cell);

  spice::Runner runner(kit, options("product"));
  const auto cell_arcs = one_arc(cell, false);
  characterise::CharContext context{kit, header, source_dir / "decks", runner, {}, {}};
  const auto leakage = characterise::leakage_states(context, cell_arcs, cell, netlist);
  ASSERT_EQ(leakage.size(), 2u);

  std::string deck_text = "* leakage at low gmin\n";
  for (const auto& line : kit.model_lines) deck_text += line + "\n";
  deck_text += ".include \"" + netlist.string() + "\"\n.temp " +
               spice::spice_number(header.nom_temperature) + "\n";
  std::string current = "0";
  for (const auto& port : cell.ports) {
    if (contains(kit.power_supplies, port)) {
      deck_text += "Vp_" + port + " " + port + " 0 " + spice::spice_number(vdd) + "\n";
      current += " - i(vp_" + lower(port) + ")";
    } else if (contains(kit.ground_supplies, port)) {
      deck_text += "Vg_" + port + " " + port + " 0 0\n";
    }
  }
  deck_text += "Va A 0 0\nX1";
  for (const auto& port : cell.ports) deck_text += " " + port;
  deck_text += " " + cell.name + "\n.control\nset num_threads=1\noption gmin=1e-16\n"
               "op\nlet low = " + current + "\nprint low\n"
               "alter va dc = " + spice::spice_number(vdd) + "\n"
               "op\nlet high = " + current + "\nprint high\n.endc\n.end\n";
  spice::Deck deck;
  deck.text = deck_text;
  deck.includes = {netlist};
  spice::Runner second(kit, options("second"));
  const auto output = second.run(deck, {"low", "high"});

  for (const auto& [level, name] : {std::make_pair(false, "low"), std::make_pair(true, "high")}) {
    const double expected = vdd * output.measures.at(name);
    const double measured = leakage.at({{"A", level}});
    EXPECT_GT(expected, 0) << kit_name << " A " << name;
    EXPECT_NEAR(measured, expected, 0.02 * expected) << kit_name << " A " << name;
  }
}

TEST_F(SweepKitRun, Sky130LeakageWithoutGmin) { leakage_against_low_gmin("sky130hd"); }
TEST_F(SweepKitRun, Sg13g2LeakageWithoutGmin) { leakage_against_low_gmin("ihp-sg13g2"); }

// ----------------------------------------------------------------------------
// step rule against a quarter of its step
// ----------------------------------------------------------------------------
// The arc with the widest slew range of the kit's sample, and of those the
// largest load, is run at its slowest and fastest grid point, both edges.
void SweepKitRun::quarter_step_agrees(const std::string& kit_name) {
  const Kit kit = load_kit(source_dir / "kits" / kit_name / "kit.toml");
  const auto library = liberty::parse_file(kit.liberty);
  const auto header = liberty::read_header(library);

  std::string chosen_cell;
  liberty::KitGrid chosen;
  for (const auto& name : kit.sample) {
    const auto kit_cell = liberty::read_kit_cell(library, name);
    for (const auto& grid : kit_cell.grids) {
      // combinational arcs; a register's groups hold constraints as well
      if (grid.timing_type != "combinational") continue;
      const double range = grid.index_1.back() - grid.index_1.front();
      const double best = chosen.index_1.empty()
                              ? -1.0
                              : chosen.index_1.back() - chosen.index_1.front();
      if (range > best || (range == best && grid.index_2.back() > chosen.index_2.back())) {
        chosen = grid;
        chosen_cell = kit_cell.name;
      }
    }
  }
  ASSERT_FALSE(chosen_cell.empty());
  const auto kit_cell = liberty::read_kit_cell(library, chosen_cell);
  const auto cell = spice::read_subcircuit(kit.netlist, chosen_cell);
  const fs::path netlist = write_cell(cell);

  spice::Runner runner(kit, options("sweep"));
  arcs::SearchContext search_context{kit, header, source_dir / "decks", runner};
  const auto cell_arcs = arcs::search(search_context, kit_cell, cell, netlist);
  size_t arc = 0;
  while (arc < cell_arcs.arcs.size() && (cell_arcs.arcs[arc].related_pin != chosen.related_pin ||
                                         cell_arcs.arcs[arc].pin != chosen.pin))
    ++arc;
  ASSERT_LT(arc, cell_arcs.arcs.size());

  const double time = header.units.time;
  const double capacitance = header.units.capacitance;
  const std::pair<double, double> range{chosen.index_1.front() * time,
                                        chosen.index_1.back() * time};
  std::vector<characterise::PointRequest> requests;
  for (bool rise : {true, false}) {
    requests.push_back({arc, 0, rise, range.second, chosen.index_2.back() * capacitance, range});
    requests.push_back({arc, 0, rise, range.first, chosen.index_2.front() * capacitance, range});
  }

  characterise::CharContext context{kit, header, source_dir / "decks", runner, {}, {}};
  const auto normal = characterise::run_points(context, cell_arcs, cell, netlist, requests);
  context.step_fraction = 0.25;
  const auto quarter = characterise::run_points(context, cell_arcs, cell, netlist, requests);

  ASSERT_EQ(normal.size(), requests.size());
  ASSERT_EQ(quarter.size(), requests.size());
  for (size_t k = 0; k < requests.size(); ++k) {
    const std::string where = chosen_cell + " " + chosen.related_pin + "-" + chosen.pin +
                              (requests[k].input_rise ? " rise" : " fall") + " slew " +
                              std::to_string(requests[k].slew) + " load " +
                              std::to_string(requests[k].load);
    EXPECT_NEAR(normal[k].delay, quarter[k].delay, 0.002 * std::fabs(quarter[k].delay)) << where;
    EXPECT_NEAR(normal[k].transition, quarter[k].transition, 0.002 * quarter[k].transition)
        << where;
  }
}

TEST_F(SweepKitRun, Sky130QuarterStepAgrees) { quarter_step_agrees("sky130hd"); }
TEST_F(SweepKitRun, Sg13g2QuarterStepAgrees) { quarter_step_agrees("ihp-sg13g2"); }

}  // namespace

namespace {

// ----------------------------------------------------------------------------
// CCS charge of inv_1 against C times VDD
// ----------------------------------------------------------------------------
// At 50 fF the load takes C times VDD on each edge, positive into the load on
// a rising output, and the cell's own output capacitance takes none of it.
TEST_F(SweepKitRun, Sky130InverterChargeIsLoadTimesSupply) {
  const Kit kit = load_kit(source_dir / "kits" / "sky130hd" / "kit.toml");
  const auto library = liberty::parse_file(kit.liberty);
  const auto header = liberty::read_header(library);
  const double vdd = header.nom_voltage * header.units.voltage;
  const auto cell = spice::read_subcircuit(kit.netlist, kit.cell_prefix + "inv_1");
  const fs::path netlist = write_cell(cell);

  const auto cell_arcs = one_arc(cell, false);

  spice::Runner runner(kit, options("charge"));
  characterise::CharContext context{kit, header, source_dir / "decks", runner, {}, {}};
  const double load = 50e-15;
  const std::pair<double, double> range{100e-12, 100e-12};
  const auto points = characterise::run_points(
      context, cell_arcs, cell, netlist,
      {{0, 0, true, 100e-12, load, range}, {0, 0, false, 100e-12, load, range}});
  ASSERT_EQ(points.size(), 2u);

  // input rise gives the falling output, which discharges the load
  for (size_t k = 0; k < 2; ++k) {
    const double expected = (k == 0 ? -1.0 : 1.0) * load * vdd;
    EXPECT_NEAR(points[k].charge, expected, 0.01 * load * vdd) << "ngspice, point " << k;
    EXPECT_NEAR(ccs::charge(points[k].current.current), expected, 0.01 * load * vdd)
        << "written vector, point " << k;
  }
}

}  // namespace

namespace {

// ----------------------------------------------------------------------------
// enable point of sg13g2_ebufn_2 against a transient history
// ----------------------------------------------------------------------------
// While ebufn_2 is disabled with A high, net2 sits between two PMOS devices
// that are both off. The second simulation gives it the history of a bus: the
// cell drives Z low, is disabled, a 10 kOhm resistor to ground takes over Z,
// A rises 2 ns later and the enabling TE_B edge starts 3 ns after that. At a
// slow edge and a light load the enable delay of the sweep, which prepares
// the state with a preload of its own, must agree within 2 %. From the
// operating point it came out 8.7 % slower.
TEST_F(SweepKitRun, Sg13g2EnableFromATransientHistory) {
  const Kit kit = load_kit(source_dir / "kits" / "ihp-sg13g2" / "kit.toml");
  const auto library = liberty::parse_file(kit.liberty);
  const auto header = liberty::read_header(library);
  const double vdd = header.nom_voltage * header.units.voltage;
  const auto cell = spice::read_subcircuit(kit.netlist, "sg13g2_ebufn_2");
  const fs::path netlist = write_cell(cell);

  arcs::CellArcs cell_arcs;
  cell_arcs.cell = cell.name;
  cell_arcs.ports = cell.ports;
  cell_arcs.inputs = {"A", "TE_B"};
  cell_arcs.outputs = {"Z"};
  cell_arcs.pins = {{"Z", "output", "A", "VDD", "VSS", "TE_B"}};
  arcs::Arc enable;
  enable.related_pin = "TE_B";
  enable.pin = "Z";
  enable.timing_type = "three_state_enable";
  enable.states = {arcs::SideState{{{"A", true}}, false, true, {}},
                   arcs::SideState{{{"A", false}}, false, false, {}}};
  cell_arcs.arcs = {enable};

  spice::Runner runner(kit, options("enable"));
  characterise::CharContext context{kit, header, source_dir / "decks", runner, {}, {}};
  const double slew = 1.963e-9, load = 9.79e-15;
  const auto points = characterise::run_points(
      context, cell_arcs, cell, netlist, {{0, 0, false, slew, load, {18.6e-12, 2.5074e-9}}});
  ASSERT_EQ(points.size(), 1u);

  // straight ramp, 20 to 80 % in the slew
  const double full = slew / 0.6, edge = 6e-9;
  std::string text = "* enable after a bus history\n";
  for (const auto& line : kit.model_lines) text += line + "\n";
  text += ".include \"" + netlist.string() + "\"\n.temp " +
          spice::spice_number(header.nom_temperature) + "\n"
          "Vdd VDD 0 " + spice::spice_number(vdd) + "\nVss VSS 0 0\n"
          "Va A 0 pwl(0 0 1e-9 0 1.02e-9 " + spice::spice_number(vdd) + ")\n"
          "Vte TE_B 0 pwl(0 0 0.3e-9 0 0.32e-9 " + spice::spice_number(vdd) + " " +
          spice::spice_number(edge) + " " + spice::spice_number(vdd) + " " +
          spice::spice_number(edge + full) + " 0)\n"
          "Vkeep keep 0 pwl(0 0 0.4e-9 0 0.41e-9 1 " + spice::spice_number(edge - 5e-12) +
          " 1 " + spice::spice_number(edge - 4e-12) + " 0)\n"
          "Bkeep Z 0 I = v(keep) * v(Z) / 10k\n"
          "Cload Z 0 " + spice::spice_number(load) + "\nX1";
  for (const auto& port : cell.ports) text += " " + port;
  text += " " + cell.name + "\n.option reltol=1e-4\n.control\nset num_threads=1\n"
          "tran 1e-12 " + spice::spice_number(edge + full + 1e-9) + " 0 1e-12\n"
          "meas tran history trig v(te_b) val=" + spice::spice_number(0.5 * vdd) +
          " fall=1 targ v(z) val=" + spice::spice_number(0.5 * vdd) + " rise=1\n.endc\n.end\n";
  spice::Deck deck;
  deck.text = text;
  deck.includes = {netlist};
  spice::Runner second(kit, options("history"));
  const double history = second.run(deck, {"history"}).measures.at("history");
  EXPECT_NEAR(points[0].delay, history, 0.02 * history);
}

}  // namespace

namespace {

// ----------------------------------------------------------------------------
// cells of tests/cases on a kit without device models
// ----------------------------------------------------------------------------
// One arc A to Y at 1.8 V with 20, 50 and 80 % thresholds, in a folder of its
// own that goes when the test ends.
struct CaseCell {
  fs::path root;
  Kit kit;
  liberty::KitHeader header;
  fs::path netlist;
  spice::Subcircuit cell;
  arcs::CellArcs cell_arcs;

  CaseCell(const std::string& folder, const std::string& file, const std::string& name,
           bool positive) {
    const fs::path cases = source_dir / "tests/cases" / folder;
    std::random_device random;
    root = fs::temp_directory_path() / ("ogive_" + folder + "_" + std::to_string(::getpid()) +
                                        "_" + std::to_string(random()));
    fs::create_directories(root);

    kit.name = "case";
    kit.model_lines = {".include \"" + (cases / "models.sp").string() + "\""};
    kit.model_paths = {cases / "models.sp"};
    kit.power_supplies = {"VDD"};
    kit.ground_supplies = {"VSS"};

    header.nom_voltage = 1.8;
    header.nom_temperature = 25;
    header.units.voltage = 1;
    header.units.time = 1e-9;
    header.units.capacitance = 1e-12;
    auto& th = header.thresholds;
    th.input_rise = th.input_fall = th.output_rise = th.output_fall = 50;
    th.slew_lower_rise = th.slew_lower_fall = 20;
    th.slew_upper_rise = th.slew_upper_fall = 80;

    netlist = cases / file;
    cell = spice::read_subcircuit(netlist, name);
    cell_arcs = one_arc(cell, positive);
  }
  ~CaseCell() { fs::remove_all(root); }
};

// ----------------------------------------------------------------------------
// pin capacitance of an own netlist with Miller charge on one edge only
// ----------------------------------------------------------------------------
// M steps at 35 % of VDD. Between the first slew threshold and the delay
// threshold (20 to 50 %) a rising input swings M by the full VDD against
// 0.3 VDD of its own, so it sees Cg + Cm + Cm / 0.3 = 6.333 fF. A falling
// input (80 to 50 %) reaches 35 % only later and sees Cg + Cm = 3 fF.
TEST(PinCapacitance, MillerChargeOnOneEdgeMatchesHandCalculation) {
  CaseCell test("miller", "miller_gate.sp", "case_miller", false);
  const auto& [root, kit, header, netlist, cell, cell_arcs] = test;

  spice::RunnerOptions options;
  options.run_folder = root / "run";
  options.cache_folder = root / "cache";
  spice::Runner runner(kit, options);
  characterise::CharContext context{kit, header, source_dir / "decks", runner, {}, {}};
  const std::pair<double, double> range{200e-12, 200e-12};
  const auto points = characterise::run_points(
      context, cell_arcs, cell, netlist,
      {{0, 0, true, 200e-12, 5e-15, range}, {0, 0, false, 200e-12, 5e-15, range}});
  ASSERT_EQ(points.size(), 2u);

  EXPECT_NEAR(points[0].receiver1, 6.333e-15, 0.02 * 6.333e-15);
  EXPECT_NEAR(points[1].receiver1, 3e-15, 0.02 * 3e-15);

  // the power check's own route to the same figures
  const auto direct = characterise::direct_pin_capacitance(
      context, cell_arcs, cell, netlist, {{0, true, 200e-12, 5e-15}, {0, false, 200e-12, 5e-15}});
  ASSERT_EQ(direct.size(), 2u);
  EXPECT_NEAR(direct[0].window, 6.333e-15, 0.02 * 6.333e-15);
  EXPECT_NEAR(direct[1].window, 3e-15, 0.02 * 3e-15);

  // Over the whole swing both edges see Cg + Cm + Cm * VDD / VDD = 4 fF.
  EXPECT_NEAR(direct[0].swing, 4e-15, 0.02 * 4e-15);
  EXPECT_NEAR(direct[1].swing, 4e-15, 0.02 * 4e-15);
}

}  // namespace

namespace {

// ----------------------------------------------------------------------------
// power check against a hand calculation
// ----------------------------------------------------------------------------
// A rising A charges Cint = 10 fF from VDD = 1.8 V: 32.4 fJ of internal
// energy once the load's own charge is taken away, and a falling A draws
// nothing. In either state one open switch of each pair holds 1.8 V, so the
// leakage is 2 * 1.8 V * 1.8 V / 1e12 ohm = 6.48 pW.
TEST(PowerCheck, SwitchedCapacitorMatchesHandCalculation) {
  CaseCell test("power", "switched_cap.sp", "case_switched", true);
  const auto& [root, kit, header, netlist, cell, cell_arcs] = test;

  spice::RunnerOptions options;
  options.run_folder = root / "run";
  options.cache_folder = root / "cache";
  spice::Runner runner(kit, options);
  characterise::CharContext context{kit, header, source_dir / "decks", runner, {}, {}};

  const auto energies = characterise::settled_energies(
      context, cell_arcs, cell, netlist, {{0, true, 100e-12, 5e-15}, {0, false, 100e-12, 5e-15}});
  ASSERT_EQ(energies.size(), 2u);
  EXPECT_NEAR(energies[0], 32.4e-15, 0.02 * 32.4e-15);
  EXPECT_NEAR(energies[1], 0.0, 0.02 * 32.4e-15);

  const auto leakage = characterise::low_gmin_leakage(context, cell_arcs, cell, netlist);
  ASSERT_EQ(leakage.size(), 2u);
  for (const auto& [state, power] : leakage)
    EXPECT_NEAR(power, 6.48e-12, 0.02 * 6.48e-12) << arcs::when_string(state);

  // a written cell without its internal power, or without a leakage state,
  // fails the check
  const std::string table = R"(index_1 ("0.1, 0.2"); index_2 ("0.001, 0.01");
          values ("0.03, 0.03", "0.03, 0.03");)";
  const auto no_power = liberty::parse(R"(cell (case_switched) {
    leakage_power () { value : 6.48e-12; when : "A"; }
    pin (Y) { timing () { related_pin : "A"; } }
  })", "no power");
  liberty::KitCell kit_cell;
  kit_cell.name = cell.name;
  kit_cell.grids = {liberty::KitGrid{"A", "Y", "combinational", {0.1, 0.2}, {0.001, 0.01}}};
  EXPECT_THROW(
      characterise::check_power(context, kit_cell, cell_arcs, cell, netlist, no_power), Error);
  const auto no_leakage = liberty::parse(R"(cell (case_switched) {
    leakage_power () { value : 6.48e-12; when : "A"; }
    pin (A) { capacitance : 0.001; rise_capacitance : 0.001; fall_capacitance : 0.001; }
    pin (Y) { internal_power () { related_pin : "A";
        rise_power (t) { )" + table + R"( }
        fall_power (t) { )" + table + R"( } } }
  })", "one leakage state");
  EXPECT_THROW(
      characterise::check_power(context, kit_cell, cell_arcs, cell, netlist, no_leakage), Error);
}

}  // namespace

// ----------------------------------------------------------------------------
// shape of a written current vector
// ----------------------------------------------------------------------------
// sky130 ebufn_4 A to Z falling at 53.1 ps and 15.7 fF, a point of the sample
// grid, run with the sweep's largest step of a twenty-fifth of the output
// transition. The written vector's running charge over the load is the output
// voltage that a CCS delay calculator builds, and its time between the slew
// thresholds must match that of the raw current within 5 % or 2 ps. A measure
// of the reduction that kept the charge alone gave 55 ps against 45 ps here.
TEST_F(SweepKitRun, Sky130VectorKeepsTheSlewOfItsRun) {
  const Kit kit = load_kit(source_dir / "kits/sky130hd/kit.toml");
  const auto cell = spice::read_subcircuit(kit.netlist, "sky130_fd_sc_hd__ebufn_4");
  const fs::path netlist = write_cell(cell);
  const double vdd = 1.8, load = 15.6857e-15, slew = 53.1329e-12, start = 20e-12;
  const double ramp = slew / 0.6;
  std::string deck_text = "* ebufn_4 A to Z fall, one point\n";
  for (const auto& line : kit.model_lines) deck_text += line + "\n";
  deck_text += ".include \"" + netlist.string() + "\"\n.temp 25\n.option reltol=1e-4\n"
               "Vpwr VPWR 0 1.8\nVpb VPB 0 1.8\nVgnd VGND 0 0\nVnb VNB 0 0\nVte TE_B 0 0\n"
               "Va A 0 pwl(0 1.8 " + spice::spice_number(start) + " 1.8 " +
               spice::spice_number(start + ramp) + " 0)\n"
               "X1 A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_4\n"
               "Vload Z Z_load 0\nCload Z_load 0 " + spice::spice_number(load) + "\n"
               ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
               "tran 1.8p 900p 0 1.8p\nwrdata point.txt i(vload)\n.endc\n.end\n";
  spice::Deck deck;
  deck.text = deck_text;
  deck.includes = {netlist};
  spice::Runner runner(kit, options("vector"));
  const auto output = runner.run(deck, {}, {"point.txt"});
  auto raw = ccs::read_wrdata(output.files.at("point.txt"), "i(vload)", "point.txt");
  for (double& value : raw.value) value = -value;   // the discharge, positive
  const auto vector = ccs::extract_vector(raw, ccs::ReductionLimits{});

  // time between 80 % and 20 % of the swing of the running charge over the load
  const auto transition = [&](const ccs::Waveform& wave) {
    double running = 0, upper = -1, lower = -1;
    for (size_t k = 1; k < wave.time.size(); ++k) {
      const double step = 0.5 * (wave.value[k] + wave.value[k - 1]) * (wave.time[k] - wave.time[k - 1]);
      for (auto [level, time] : {std::pair<double, double*>{0.2, &upper}, {0.8, &lower}})
        if (*time < 0 && running + step >= level * vdd * load)
          *time = wave.time[k - 1] + (level * vdd * load - running) / step * (wave.time[k] - wave.time[k - 1]);
      running += step;
    }
    EXPECT_GT(upper, 0);
    EXPECT_GT(lower, 0);
    return lower - upper;
  };
  const double direct = transition(raw);
  EXPECT_NEAR(direct, 45.4e-12, 1e-12);
  EXPECT_NEAR(transition(vector.current), direct, std::max(0.05 * direct, 2e-12));
}
