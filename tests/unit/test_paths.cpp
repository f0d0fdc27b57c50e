// ----------------------------------------------------------------------------
// test_paths.cpp  timed path designs, reports and the path gate
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <gtest/gtest.h>

#include "case_cells.hpp"

#include "common/error.hpp"
#include "common/kit.hpp"
#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "paths/check.hpp"
#include "paths/path.hpp"

namespace {

namespace fs = std::filesystem;
using namespace ogive;
using namespace ogive::paths;

std::string read_text(const fs::path& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

const fs::path case_dir = cases::source_dir / "tests/cases/paths";

std::vector<double> numbers_of(const std::string& text) {
  std::vector<double> numbers;
  std::stringstream stream(text);
  std::string word;
  while (std::getline(stream, word, ',')) numbers.push_back(std::stod(word));
  return numbers;
}

PathResult result(double spice, double sta, const std::string& corner = "fresh") {
  PathResult value;
  value.corner = corner;
  value.calculator = "dmp_ceff_elmore";
  value.spice = spice;
  value.sta = sta;
  return value;
}

}  // namespace

// ----------------------------------------------------------------------------
// design and parasitics
// ----------------------------------------------------------------------------
TEST(PathDesign, ReadsTheSky130Design) {
  const auto design = parse_verilog(read_text(cases::source_dir / "sta/paths/sky130hd.v"));
  EXPECT_EQ(design.top, "path_sky130hd");
  EXPECT_EQ(design.inputs, (std::vector<std::string>{"CLK", "DIN"}));
  ASSERT_EQ(design.instances.size(), 8u);
  EXPECT_EQ(design.instances[4].cell, "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(design.instances[4].pins[1], (std::pair<std::string, std::string>{"B", "1'b1"}));
  EXPECT_EQ(design.instances[7].pins[2], (std::pair<std::string, std::string>{"Q", ""}));
}

TEST(PathDesign, GarbledVerilogFails) {
  EXPECT_THROW(parse_verilog("module top (A); input A; inv u1 (A, Y); endmodule"), Error);
  EXPECT_THROW(parse_verilog("module top (A); input A; assign Y = A; endmodule"), Error);
  EXPECT_THROW(parse_verilog("input A;"), Error);
  EXPECT_THROW(parse_verilog(""), Error);
}

TEST(PathDesign, SpefReadsBackWhatItWrote) {
  const auto design = parse_verilog(
      "module top (A, Y); input A; output Y; wire n;\n"
      "cell_inv u1 (.A(A), .Y(n)); cell_inv u2 (.A(n), .Y(Y)); endmodule");
  const OutputPins outputs{{"cell_inv", {"Y"}}};
  const auto nets = rc_nets(design, outputs, 7);
  const auto read = parse_spef(write_spef(design, nets));
  ASSERT_EQ(read.size(), nets.size());
  for (size_t n = 0; n < nets.size(); ++n) {
    EXPECT_EQ(read[n].driver, nets[n].driver);
    EXPECT_EQ(read[n].loads, nets[n].loads);
    ASSERT_EQ(read[n].resistors.size(), nets[n].resistors.size());
    for (size_t r = 0; r < nets[n].resistors.size(); ++r)
      EXPECT_NEAR(read[n].resistors[r].ohms, nets[n].resistors[r].ohms, 1e-4 * nets[n].resistors[r].ohms);
    ASSERT_EQ(read[n].caps.size(), nets[n].caps.size());
    for (size_t c = 0; c < nets[n].caps.size(); ++c)
      EXPECT_NEAR(read[n].caps[c].second, nets[n].caps[c].second, 1e-4 * nets[n].caps[c].second);
  }

  // the net n runs from u1:Y through two trunk segments to u2:A
  const auto n = std::find_if(read.begin(), read.end(), [](const Net& net) { return net.name == "n"; });
  ASSERT_NE(n, read.end());
  EXPECT_EQ(n->driver, "u1:Y");
  EXPECT_EQ(n->loads, (std::vector<std::string>{"u2:A"}));
  EXPECT_EQ(n->resistors.size(), 3u);
}

TEST(PathDesign, GarbledSpefFails) {
  const std::string head = "*C_UNIT 1 FF\n*R_UNIT 1 OHM\n";
  EXPECT_THROW(parse_spef(""), Error);
  EXPECT_THROW(parse_spef("*D_NET n 1\n*CONN\n*I u1:Y O\n*END\n"), Error);   // no units
  EXPECT_THROW(parse_spef(head + "*D_NET n 1\n*CONN\n*I u1:Y O\n*CAP\n1 n:1 x\n*END\n"), Error);
  EXPECT_THROW(parse_spef(head + "*D_NET n 1\n*CONN\n*I u1:Y O\n*CAP\n1 n:1 u2:A 0.1\n*END\n"),
               Error);   // coupling capacitance
  EXPECT_THROW(parse_spef(head + "*D_NET n 1\n*CONN\n*I u2:A I\n*END\n"), Error);   // no driver
  EXPECT_THROW(parse_spef(head + "*D_NET n 1\n*CONN\n*I u1:Y O\n"), Error);         // no *END
}

// A pin that the SPEF does not reach would float in the deck.
TEST(PathDesign, PinMissingFromTheSpefFails) {
  const auto design = parse_verilog(
      "module top (A, Y); input A; output Y; wire n;\n"
      "cell_inv u1 (.A(A), .Y(n)); cell_inv u2 (.A(n), .Y(Y)); endmodule");
  const OutputPins outputs{{"cell_inv", {"Y"}}};
  auto nets = rc_nets(design, outputs, 7);
  Kit kit;
  kit.model_lines = {"* models"};
  kit.power_supplies = {"VDD"};
  kit.ground_supplies = {"VSS"};
  PathSetup setup;
  setup.transition = 100e-12;
  setup.ports["A"] = {{0, 0}, {1e-9, 1}};
  const std::map<std::string, Cell> cells{{"cell_inv", {"inv.sp", {"A", "Y", "VDD", "VSS"}}}};
  Thresholds thresholds;
  thresholds.vdd = 1.8;
  const std::string deck_template = "{{design}}{{models}}{{includes}}{{temperature}}{{supplies}}"
                                    "{{sources}}{{instances}}{{parasitics}}{{step}}{{stop}}{{probes}}";
  EXPECT_NO_THROW(path_deck(deck_template, kit, setup, design, nets, cells, thresholds, 25));
  nets.erase(std::remove_if(nets.begin(), nets.end(), [](const Net& net) { return net.name == "n"; }),
             nets.end());
  EXPECT_THROW(path_deck(deck_template, kit, setup, design, nets, cells, thresholds, 25), Error);
}

// The committed SPEF is what the generator writes from the design and seed.
TEST(PathDesign, CommittedSpefIsGenerated) {
  for (const std::string name : {"sky130hd", "ihp-sg13g2"}) {
    const auto kit = load_kit(cases::source_dir / "kits" / name / "kit.toml");
    auto setup = read_setup(cases::source_dir / "sta/paths" / (name + ".toml"));
    const auto design = parse_verilog(read_text(cases::source_dir / setup.verilog));
    const auto library = liberty::parse_file(kit.liberty);
    OutputPins outputs;
    for (const auto& instance : design.instances)
      for (const auto& pin : liberty::read_kit_cell(library, instance.cell).pins)
        if (pin.direction == "output") outputs[instance.cell].insert(pin.name);
    EXPECT_EQ(write_spef(design, rc_nets(design, outputs, setup.seed)),
              read_text(cases::source_dir / setup.spef))
        << name;
  }
}

// ----------------------------------------------------------------------------
// waveforms
// ----------------------------------------------------------------------------
// A rising ramp from 1 ns to 1.5 ns at 1.8 V, sampled every 10 ps, crosses
// 0.9 V at 1.25 ns, and its 20 to 80 % time is 0.6 of 500 ps, 300 ps.
TEST(PathWaveform, RampMatchesHandCalculation) {
  std::vector<double> time, volts;
  for (int i = 0; i <= 300; ++i) {
    const double t = i * 10e-12;
    time.push_back(t);
    volts.push_back(std::clamp((t - 1e-9) / 0.5e-9, 0.0, 1.0) * 1.8);
  }
  Thresholds thresholds;
  thresholds.vdd = 1.8;
  const auto rise = crossing_after(time, volts, 0, thresholds);
  EXPECT_TRUE(rise.rise);
  EXPECT_NEAR(rise.time, 1.25e-9, 1e-15);
  EXPECT_NEAR(rise.slew, 300e-12, 1e-15);

  // the same ramp falling, and nothing after it
  for (auto& volt : volts) volt = 1.8 - volt;
  const auto fall = crossing_after(time, volts, 0, thresholds);
  EXPECT_FALSE(fall.rise);
  EXPECT_NEAR(fall.time, 1.25e-9, 1e-15);
  EXPECT_THROW(crossing_after(time, volts, 1.3e-9, thresholds), Error);
}

TEST(PathWaveform, EdgeShortOfAThresholdFails) {
  const std::vector<double> time{0, 1e-9, 2e-9, 3e-9};
  const std::vector<double> volts{0, 0, 1.2, 1.2};   // stops at 1.2 of 1.8 V
  Thresholds thresholds;
  thresholds.vdd = 1.8;
  EXPECT_THROW(crossing_after(time, volts, 0, thresholds), Error);
  EXPECT_THROW(crossing_after({0}, {0}, 0, thresholds), Error);
}

// ----------------------------------------------------------------------------
// OpenSTA reports
// ----------------------------------------------------------------------------
TEST(PathReport, ReadsAConstrainedPath) {
  const auto path = parse_sta_path(read_text(case_dir / "sky130hd_constrained.txt"), 1e-9);
  EXPECT_FALSE(path.unconstrained);
  EXPECT_TRUE(path.endpoint_rise);
  EXPECT_EQ(path.points.front().pin, "CLK");
  EXPECT_EQ(path.points.back().pin, "ucapture/D");
  EXPECT_DOUBLE_EQ(path.points.front().arrival, 0);
  EXPECT_NEAR(path.arrival, path.points.back().arrival, 1e-15);
  EXPECT_GT(path.arrival, 0.5e-9);
  EXPECT_LT(path.arrival, 0.9e-9);
}

TEST(PathReport, ReadsPortsAndAnUnconstrainedPath) {
  const auto ports = parse_sta_path(read_text(case_dir / "sg13g2_ports.txt"), 1e-9);
  EXPECT_EQ(ports.points.front().pin, "DIN");
  EXPECT_EQ(ports.points.back().pin, "DOUT");
  EXPECT_FALSE(ports.unconstrained);

  const auto free = parse_sta_path(read_text(case_dir / "sky130hd_unconstrained.txt"), 1e-9);
  EXPECT_TRUE(free.unconstrained);
  EXPECT_FALSE(free.endpoint_rise);
  EXPECT_DOUBLE_EQ(free.points.front().arrival, 0);   // from the launching port, not 5 ns
}

TEST(PathReport, MissingOrGarbledReportFails) {
  const auto report = read_text(case_dir / "sky130hd_constrained.txt");
  EXPECT_THROW(parse_sta_path("", 1e-9), Error);
  EXPECT_THROW(parse_sta_path("No paths found.\n", 1e-9), Error);

  std::string no_arrival = report;
  no_arrival.erase(no_arrival.find("data arrival time") - 40);
  EXPECT_THROW(parse_sta_path(no_arrival, 1e-9), Error);

  std::string garbled = report;
  const auto pin = garbled.find("u3/Y");
  garbled.insert(garbled.rfind('\n', pin) + 1, "   something OpenSTA never prints\n");
  EXPECT_THROW(parse_sta_path(garbled, 1e-9), Error);
}

// ----------------------------------------------------------------------------
// comparison and gate
// ----------------------------------------------------------------------------
TEST(PathGate, WorstPathInBothOrders) {
  const std::vector<PathResult> early_first{result(100e-12, 93e-12), result(100e-12, 104e-12)};
  const std::vector<PathResult> late_first{result(100e-12, 104e-12), result(100e-12, 93e-12)};
  EXPECT_NEAR(worst_path(early_first).error(), -0.07, 1e-12);
  EXPECT_NEAR(worst_path(late_first).error(), -0.07, 1e-12);
  const std::vector<PathResult> late{result(100e-12, 95e-12), result(100e-12, 108e-12)};
  EXPECT_NEAR(worst_path(late).error(), 0.08, 1e-12);
  EXPECT_THROW(worst_path({}), Error);
}

TEST(PathGate, JustPastTenPercentFails) {
  const std::vector<PathResult> results{result(500e-12, 549.9e-12), result(500e-12, 450.1e-12),
                                        result(500e-12, 550.1e-12, "age1y"),
                                        result(500e-12, 449.9e-12, "age10y")};
  const auto misses = path_misses(results, 0.10);
  ASSERT_EQ(misses.size(), 2u);
  EXPECT_EQ(misses[0].corner, "age1y");
  EXPECT_EQ(misses[1].corner, "age10y");

  PathResult broken = result(500e-12, std::nan(""));
  EXPECT_EQ(path_misses({broken}, 0.10).size(), 1u);
}

TEST(PathGate, UnconstrainedPathFailsUnlessItsTableIsLeftOut) {
  const auto sta = parse_sta_path(read_text(case_dir / "sky130hd_unconstrained.txt"), 1e-9);
  SpiceLaunch launch;
  launch.launch = {false, 4.05e-9, 100e-12};
  launch.endpoint = {false, 4.05e-9 + sta.arrival * 1.01, 30e-12};
  for (const auto& point : sta.points)
    launch.pins[point.pin] = {point.rise, 4.05e-9 + point.arrival, point.slew};
  const std::string cell = "sky130_fd_sc_hd__dfxtp_1";

  EXPECT_THROW(compare_corner("fresh", "dmp_ceff_elmore", sta, {launch}, cell, {}), Error);
  EXPECT_THROW(compare_corner("fresh", "dmp_ceff_elmore", sta, {launch}, cell,
                              {cell + ":setup_rising:rise"}),
               Error);
  const auto listed = compare_corner("fresh", "dmp_ceff_elmore", sta, {launch}, cell,
                                     {cell + ":setup_rising:fall"});
  EXPECT_NEAR(listed.result.error(), 1 / 1.01 - 1, 1e-9);
  EXPECT_FALSE(listed.note.empty());
}

TEST(PathGate, MissingOrReversedSpiceEdgeFails) {
  const auto sta = parse_sta_path(read_text(case_dir / "sky130hd_constrained.txt"), 1e-9);
  SpiceLaunch launch;
  launch.launch = {false, 1e-9, 100e-12};
  launch.endpoint = {true, 1e-9 + sta.arrival, 30e-12};
  for (const auto& point : sta.points) launch.pins[point.pin] = {point.rise, 1e-9 + point.arrival, point.slew};
  EXPECT_NO_THROW(compare_corner("fresh", "ccs_ceff", sta, {launch}, "", {}));

  auto missing = launch;
  missing.pins.erase("u3/Y");
  EXPECT_THROW(compare_corner("fresh", "ccs_ceff", sta, {missing}, "", {}), Error);

  auto reversed = launch;
  reversed.pins["u3/Y"].rise = !reversed.pins["u3/Y"].rise;
  EXPECT_THROW(compare_corner("fresh", "ccs_ceff", sta, {reversed}, "", {}), Error);

  auto other_edge = launch;
  other_edge.endpoint.rise = false;
  EXPECT_THROW(compare_corner("fresh", "ccs_ceff", sta, {other_edge}, "", {}), Error);
}

// ----------------------------------------------------------------------------
// one stage against its written table
// ----------------------------------------------------------------------------
// inv_1 of the committed fresh sky130 sample with its input rising at a slew
// and load between grid points: OpenSTA's delay is the cell_fall table
// interpolated bilinearly in the test, and far from cell_rise at that point.
TEST(PathStage, OpenStaDelayMatchesTheWrittenTable) {
  const fs::path lib = cases::source_dir / "liberty/sky130hd/fresh/sky130_fd_sc_hd__tt_025C_1v80__fresh.lib";
  const double slew = 0.07, load = 0.0022;   // ns, pF

  const auto work = cases::scratch("one_stage");
  const auto report = work / "report.txt";
  const std::string command =
      "OGIVE_LIB='" + lib.string() + "' OGIVE_VERILOG='" + (case_dir / "one_stage.v").string() +
      "' OGIVE_SLEW=" + std::to_string(slew) + " OGIVE_LOAD=" + std::to_string(load) +
      " sta -no_init -no_splash -exit " + (case_dir / "one_stage.tcl").string() + " > '" +
      report.string() + "' 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0) << read_text(report);
  const auto path = parse_sta_path(read_text(report), 1e-9);
  ASSERT_EQ(path.points.size(), 4u);   // A port, u1/A, u1/Y, Y port
  ASSERT_EQ(path.points[2].pin, "u1/Y");
  ASSERT_FALSE(path.points[2].rise);
  const double delay = path.points[2].arrival - path.points[1].arrival;

  const auto library = liberty::parse_file(lib);
  const auto* cell = library.group("cell", "sky130_fd_sc_hd__inv_1");
  ASSERT_NE(cell, nullptr);
  const auto* timing = cell->group("pin", "Y")->groups_of("timing").front();
  const auto value_at = [&](const std::string& table_name) {
    const auto* table = timing->groups_of(table_name).front();
    const auto slews = numbers_of(table->attribute("index_1")->values[0].text);
    const auto loads = numbers_of(table->attribute("index_2")->values[0].text);
    std::vector<std::vector<double>> rows;
    for (const auto& row : table->attribute("values")->values) rows.push_back(numbers_of(row.text));
    size_t i = 0, j = 0;
    while (slews[i + 1] < slew) ++i;
    while (loads[j + 1] < load) ++j;
    const double u = (slew - slews[i]) / (slews[i + 1] - slews[i]);
    const double v = (load - loads[j]) / (loads[j + 1] - loads[j]);
    EXPECT_GT(u, 0.05);
    EXPECT_LT(u, 0.95);
    EXPECT_GT(v, 0.05);
    EXPECT_LT(v, 0.95);
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j] +
            (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1]) * 1e-9;
  };
  const double fall = value_at("cell_fall");
  const double rise = value_at("cell_rise");
  EXPECT_NEAR(delay, fall, 0.02e-12 + 1e-4 * fall);
  EXPECT_GT(std::abs(rise - fall), 0.2 * fall);
  fs::remove_all(work);
}
