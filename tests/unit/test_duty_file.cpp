// ----------------------------------------------------------------------------
// test_duty_file.cpp  duty file round trip and garbled input
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <fstream>
#include <unistd.h>

#include "ageing/bench.hpp"
#include "common/error.hpp"

using namespace ogive;

namespace {

std::filesystem::path scratch(const std::string& name) {
  const auto folder = std::filesystem::temp_directory_path() /
                      ("ogive_duty_" + std::to_string(::getpid()));
  std::filesystem::create_directories(folder);
  return folder / name;
}

}  // namespace

TEST(DutyFile, RoundTrip) {
  Kit kit;
  kit.nmos_models = {"case_nmos"};
  kit.pmos_models = {"case_pmos"};
  const auto cell = spice::parse_subcircuit(
      ".subckt case_inv A Y VDD VSS\n"
      "MN1 Y A VSS VSS case_nmos w=1u l=0.2u\n"
      "MP1 Y A VDD VDD case_pmos w=2u l=0.2u\n"
      ".ends\n",
      "case_inv");
  ageing::CellDuty duty;
  duty.arc_names = {"A-Y"};
  duty.per_arc = {{"MN1", {0.031}}, {"MP1", {0.52}}};
  duty.used = {{"MN1", 0.031}, {"MP1", 0.52}};
  duty.period = {{"A-Y", 1.2e-9}};
  const auto path = scratch("round.csv");
  ageing::write_duty(path, cell, kit, duty);
  const auto read = ageing::read_duty(path);
  EXPECT_EQ(read.arc_names, duty.arc_names);
  EXPECT_DOUBLE_EQ(read.used.at("MP1"), 0.52);
  EXPECT_DOUBLE_EQ(read.per_arc.at("MN1").front(), 0.031);
}

TEST(DutyFile, GarbledAndMissingFail) {
  const auto garbled = scratch("garbled.csv");
  std::ofstream(garbled) << "device,kind,model,width,length,arc A-Y,used\nMN1,nmos,m,1,1,abc,0.1\n";
  EXPECT_THROW(ageing::read_duty(garbled), Error);
  const auto short_line = scratch("short.csv");
  std::ofstream(short_line) << "device,kind,model,width,length,arc A-Y,used\nMN1,nmos,m,1,1\n";
  EXPECT_THROW(ageing::read_duty(short_line), Error);
  EXPECT_THROW(ageing::read_duty(scratch("absent.csv")), Error);
}
