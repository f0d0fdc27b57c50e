// ----------------------------------------------------------------------------
// test_two_outputs.cpp  loads of the outputs a point does not measure
// ----------------------------------------------------------------------------
#include <filesystem>

#include <gtest/gtest.h>

#include "case_cells.hpp"

#include "arcs/search.hpp"
#include "characterise/characterise.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace {

namespace fs = std::filesystem;
using namespace ogive;

// case_two_outputs: A to Y and A to Z, both positive unate, with Z behind Y
arcs::CellArcs two_output_arcs(const spice::Subcircuit& cell) {
  arcs::CellArcs cell_arcs;
  cell_arcs.cell = "case_two_outputs";
  cell_arcs.ports = cell.ports;
  cell_arcs.inputs = {"A"};
  cell_arcs.outputs = {"Y", "Z"};
  for (const std::string output : {"Y", "Z"}) {
    arcs::Arc arc;
    arc.related_pin = "A";
    arc.pin = output;
    arc.states.push_back(arcs::SideState{});
    cell_arcs.arcs.push_back(arc);
  }
  return cell_arcs;
}

}  // namespace

// ----------------------------------------------------------------------------
// the other output drives 1 fF in every point
// ----------------------------------------------------------------------------
// A point of A to Z run right after a point of A to Y at 50 fF must give the
// delay of the same point run alone. Z sits behind Y, so a Y left at 1 pF
// would add about 10 kOhm times 50 fF to the Z delay. As a hand calculation, with Y at 1 fF
// and Z at 100 fF the Z node is an RC of 1 ns behind a Y node of 10 ps, so
// its 50 % delay after a fast edge is close to ln 2 times 1.01 ns.
TEST(TwoOutputs, OtherOutputDrivesItsFixedLoad) {
  const fs::path root = cases::scratch("two_outputs");
  const Kit kit = cases::kit(cases::source_dir / "tests/cases/ageing/models.sp");
  const auto header = cases::header();
  spice::Runner runner(kit, spice::RunnerOptions{root / "run", root / "cache"});
  characterise::CharContext context{kit, header, cases::source_dir / "decks", runner, {}, {}};
  const fs::path netlist = cases::source_dir / "tests/cases/outputs/two_outputs.sp";
  const auto cell = spice::read_subcircuit(netlist, "case_two_outputs");
  const auto cell_arcs = two_output_arcs(cell);

  const std::pair<double, double> slews{10e-12, 10e-12};
  const characterise::PointRequest heavy_y{0, 0, true, 10e-12, 50e-15, slews};
  const characterise::PointRequest z_point{1, 0, true, 10e-12, 100e-15, slews};
  const auto after = characterise::run_points(context, cell_arcs, cell, netlist, {heavy_y, z_point});
  const auto alone = characterise::run_points(context, cell_arcs, cell, netlist, {z_point});

  ASSERT_EQ(after.size(), 2u);
  ASSERT_EQ(alone.size(), 1u);
  EXPECT_NEAR(after[1].delay, alone[0].delay, 1e-3 * alone[0].delay);
  EXPECT_NEAR(after[1].transition, alone[0].transition, 1e-3 * alone[0].transition);
  EXPECT_NEAR(alone[0].delay, 0.6931 * 1.01e-9, 0.03 * 0.6931 * 1.01e-9);
  fs::remove_all(root);
}

// ----------------------------------------------------------------------------
// the other output's load is no internal energy
// ----------------------------------------------------------------------------
// case_two_switched connects Y and Z to VDD together as A rises and has no
// internal node. As a hand calculation, a rising edge with Y at 20 fF draws VDD (20 fF +
// 1 fF) VDD = 68.04 fJ, of which 1 fF VDD^2 = 3.24 fJ charges Z, so the
// internal energy of A to Y is zero in the sweep and in the power check's
// second simulation.
TEST(TwoOutputs, OtherOutputLoadLeavesTheEnergy) {
  const fs::path root = cases::scratch("two_switched");
  const Kit kit = cases::kit(cases::source_dir / "tests/cases/power/models.sp");
  const auto header = cases::header();
  spice::Runner runner(kit, spice::RunnerOptions{root / "run", root / "cache"});
  characterise::CharContext context{kit, header, cases::source_dir / "decks", runner, {}, {}};
  const fs::path netlist = cases::source_dir / "tests/cases/outputs/two_switched.sp";
  const auto cell = spice::read_subcircuit(netlist, "case_two_switched");
  auto cell_arcs = two_output_arcs(cell);
  cell_arcs.cell = "case_two_switched";

  const double vdd = 1.8, load = 20e-15;
  const auto points = characterise::run_points(context, cell_arcs, cell, netlist,
                                               {{0, 0, true, 100e-12, load, {100e-12, 100e-12}}});
  ASSERT_EQ(points.size(), 1u);
  const auto& point = points[0];
  EXPECT_NEAR(point.energy, vdd * vdd * (load + 1e-15), 0.01 * vdd * vdd * load);
  EXPECT_NEAR(point.other_charge, 1e-15 * vdd, 0.02 * 1e-15 * vdd);
  EXPECT_NEAR(point.energy - vdd * point.charge - vdd * point.other_charge, 0.0, 0.3e-15);

  const auto settled =
      characterise::settled_energies(context, cell_arcs, cell, netlist, {{0, true, 100e-12, load, 0}});
  ASSERT_EQ(settled.size(), 1u);
  EXPECT_NEAR(settled[0], 0.0, 0.3e-15);
  fs::remove_all(root);
}
