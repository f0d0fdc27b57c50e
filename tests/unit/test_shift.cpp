// ----------------------------------------------------------------------------
// test_shift.cpp  shifted netlists and their gate sources
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "ageing/shift.hpp"
#include "common/error.hpp"
#include "spice/netlist.hpp"

namespace {

namespace fs = std::filesystem;
using namespace ogive::ageing;
using ogive::spice::read_subcircuit;
using ogive::spice::parse_subcircuit;

const fs::path case_netlist = fs::path(OGIVE_SOURCE_DIR) / "tests/cases/ageing/cells.spice";

std::map<std::string, DeviceShift> nand2_shifts() {
  return {{"MN0", {DeviceKind::nmos, 0.03}},
          {"MN1", {DeviceKind::nmos, 0.0}},
          {"MP0", {DeviceKind::pmos, 0.05}},
          {"MP1", {DeviceKind::pmos, 0.02}}};
}

TEST(ShiftNetlist, GateReachedThroughSignedSource) {
  auto cell = read_subcircuit(case_netlist, "case_nand2");
  std::string text = shifted_subcircuit(cell, nand2_shifts());
  auto shifted = parse_subcircuit(text, "case_nand2");

  ASSERT_EQ(shifted.lines.size(), cell.lines.size() + 4);
  EXPECT_EQ(shifted.lines.front(), cell.lines.front());
  EXPECT_EQ(shifted.lines.back(), cell.lines.back());
  EXPECT_EQ(shifted.ports, cell.ports);

  // card then its source, spacing kept
  EXPECT_EQ(shifted.lines[1], "MN0 Y MN0_g mid VSS nch w=0.5u l=0.15u");
  EXPECT_EQ(shifted.lines[2].rfind("Vdvth_MN0 MN0_g A DC -3", 0), 0u) << shifted.lines[2];
  EXPECT_EQ(shifted.lines[5], "MP0 Y MP0_g VDD VDD pch w=1u   l=0.15u");
  EXPECT_EQ(shifted.lines[6].rfind("Vdvth_MP0 MP0_g A DC 5", 0), 0u) << shifted.lines[6];

  ASSERT_EQ(shifted.devices.size(), cell.devices.size());
  for (std::size_t i = 0; i < cell.devices.size(); ++i) {
    const auto& before = cell.devices[i];
    const auto& after = shifted.devices[i];
    EXPECT_EQ(after.nodes[1], before.name + "_g");
    EXPECT_EQ(after.nodes[0], before.nodes[0]);
    EXPECT_EQ(after.nodes[2], before.nodes[2]);
    EXPECT_EQ(after.nodes[3], before.nodes[3]);
    EXPECT_EQ(after.model, before.model);
    EXPECT_EQ(after.parameters, before.parameters);
  }
}

TEST(ShiftNetlist, SourcesReadBack) {
  auto cell = read_subcircuit(case_netlist, "case_nand2");
  auto shifted = parse_subcircuit(shifted_subcircuit(cell, nand2_shifts()), "case_nand2");
  auto sources = read_gate_sources(shifted);

  ASSERT_EQ(sources.size(), 4u);
  EXPECT_DOUBLE_EQ(sources.at("MN0"), -0.03);
  EXPECT_DOUBLE_EQ(sources.at("MN1"), 0.0);
  EXPECT_DOUBLE_EQ(sources.at("MP0"), 0.05);
  EXPECT_DOUBLE_EQ(sources.at("MP1"), 0.02);
  EXPECT_TRUE(read_gate_sources(cell).empty());
}

TEST(ShiftNetlist, MissingDeviceFails) {
  auto cell = read_subcircuit(case_netlist, "case_nand2");
  auto shifts = nand2_shifts();
  shifts.erase("MP1");
  EXPECT_THROW(shifted_subcircuit(cell, shifts), ogive::Error);
}

TEST(ShiftNetlist, ExtraDeviceFails) {
  auto cell = read_subcircuit(case_netlist, "case_nand2");
  auto shifts = nand2_shifts();
  shifts["MP2"] = {DeviceKind::pmos, 0.01};
  EXPECT_THROW(shifted_subcircuit(cell, shifts), ogive::Error);
}

TEST(ShiftNetlist, ExistingNetNameFails) {
  auto cell = read_subcircuit(case_netlist, "case_clash");
  std::map<std::string, DeviceShift> shifts{{"MN0", {DeviceKind::nmos, 0.01}},
                                            {"MP0", {DeviceKind::pmos, 0.01}}};
  EXPECT_THROW(shifted_subcircuit(cell, shifts), ogive::Error);
}

TEST(ShiftNetlist, SourceNamingNoDeviceFails) {
  std::string text = ".subckt lone A Y VDD\n"
                     "MP0 Y MP0_g VDD VDD pch w=1u l=0.15u\n"
                     "Vdvth_MP0 MP0_g A DC 0.01\n"
                     "Vdvth_MP9 MP9_g A DC 0.01\n"
                     ".ends\n";
  EXPECT_THROW(read_gate_sources(parse_subcircuit(text, "lone")), ogive::Error);
}

}  // namespace
