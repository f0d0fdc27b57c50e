// ----------------------------------------------------------------------------
// test_duty.cpp  terminal assignment, stress states and duty
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <vector>

#include "ageing/duty.hpp"
#include "common/error.hpp"

using namespace ogive;
using namespace ogive::ageing;

// ----------------------------------------------------------------------------
// source and drain by potential
// ----------------------------------------------------------------------------
TEST(Terminal, NmosEitherOrder) {
  const Bias forward = assign_terminals(DeviceKind::nmos, 0.0, 1.8, 1.2);
  const Bias reversed = assign_terminals(DeviceKind::nmos, 1.2, 1.8, 0.0);
  EXPECT_DOUBLE_EQ(forward.vgs, 1.8);
  EXPECT_DOUBLE_EQ(forward.vds, 1.2);
  EXPECT_DOUBLE_EQ(reversed.vgs, forward.vgs);
  EXPECT_DOUBLE_EQ(reversed.vds, forward.vds);
}

TEST(Terminal, PmosEitherOrder) {
  const Bias forward = assign_terminals(DeviceKind::pmos, 1.8, 0.0, 0.5);
  const Bias reversed = assign_terminals(DeviceKind::pmos, 0.5, 0.0, 1.8);
  EXPECT_DOUBLE_EQ(forward.vgs, 1.8);
  EXPECT_DOUBLE_EQ(forward.vds, 1.3);
  EXPECT_DOUBLE_EQ(reversed.vgs, forward.vgs);
  EXPECT_DOUBLE_EQ(reversed.vds, forward.vds);
}

// ----------------------------------------------------------------------------
// stress thresholds, 1 mV either side
// ----------------------------------------------------------------------------
TEST(DutyThreshold, PmosGateDrive) {
  const double threshold = 0.4;
  EXPECT_FALSE(under_stress(DeviceKind::pmos, assign_terminals(DeviceKind::pmos, 1.8, 1.401, 1.8), threshold));
  EXPECT_TRUE(under_stress(DeviceKind::pmos, assign_terminals(DeviceKind::pmos, 1.8, 1.399, 1.8), threshold));
}

TEST(DutyThreshold, NmosSaturationEdge) {
  // vgs = 1.2 V over a 0.5 V threshold, so saturation begins at vds = 0.7 V
  const double threshold = 0.5;
  EXPECT_FALSE(under_stress(DeviceKind::nmos, assign_terminals(DeviceKind::nmos, 0.0, 1.2, 0.699), threshold));
  EXPECT_TRUE(under_stress(DeviceKind::nmos, assign_terminals(DeviceKind::nmos, 0.0, 1.2, 0.701), threshold));
}

TEST(DutyThreshold, NmosGateDrive) {
  const double threshold = 0.5;
  EXPECT_FALSE(under_stress(DeviceKind::nmos, assign_terminals(DeviceKind::nmos, 0.0, 0.499, 1.8), threshold));
  EXPECT_TRUE(under_stress(DeviceKind::nmos, assign_terminals(DeviceKind::nmos, 0.0, 0.501, 1.8), threshold));
}

TEST(DutyThreshold, NonPositiveThresholdFails) {
  const Bias bias = assign_terminals(DeviceKind::pmos, 1.8, 0.0, 0.0);
  EXPECT_THROW(under_stress(DeviceKind::pmos, bias, 0.0), Error);
  EXPECT_THROW(under_stress(DeviceKind::pmos, bias, -0.4), Error);
}

// ----------------------------------------------------------------------------
// duty factor
// ----------------------------------------------------------------------------
TEST(DutyFactor, SquareWaveIsHalf) {
  // PMOS gate low for two samples and high for two, over ten periods
  std::vector<double> time, source, gate, drain;
  for (int k = 0; k <= 40; ++k) {
    time.push_back(0.25e-9 * k);
    source.push_back(1.8);
    gate.push_back(k % 4 < 2 ? 0.0 : 1.8);
    drain.push_back(0.9);
  }
  EXPECT_NEAR(duty_factor(DeviceKind::pmos, 0.4, time, source, gate, drain), 0.5, 1e-12);
}

TEST(DutyFactor, WeightedByInterval) {
  // stressed, stressed, relaxed at 0, 1 and 3 ns: (1 + 2 / 2) / 3
  const std::vector<double> time = {0.0, 1e-9, 3e-9};
  const std::vector<double> source = {0.0, 0.0, 0.0};
  const std::vector<double> gate = {1.8, 1.8, 0.0};
  const std::vector<double> drain = {1.8, 1.8, 1.8};
  EXPECT_NEAR(duty_factor(DeviceKind::nmos, 0.5, time, source, gate, drain), 2.0 / 3.0, 1e-12);
}

TEST(DutyFactor, BadWaveformsFail) {
  const std::vector<double> time = {0.0, 1e-9, 2e-9};
  const std::vector<double> level = {1.8, 1.8, 1.8};
  const std::vector<double> low = {0.0, 0.0, 0.0};
  EXPECT_THROW(duty_factor(DeviceKind::pmos, 0.4, time, level, low, {0.0, 0.0}), Error);
  EXPECT_THROW(duty_factor(DeviceKind::pmos, 0.4, {0.0}, {1.8}, {0.0}, {0.0}), Error);
  EXPECT_THROW(duty_factor(DeviceKind::pmos, 0.4, {0.0, 1e-9, 1e-9}, level, low, low), Error);
  EXPECT_THROW(duty_factor(DeviceKind::pmos, 0.4, {0.0, 2e-9, 1e-9}, level, low, low), Error);
  EXPECT_THROW(duty_factor(DeviceKind::pmos, 0.0, time, level, low, low), Error);
  EXPECT_THROW(duty_factor(DeviceKind::pmos, 0.4, time, level, {0.0, std::nan(""), 0.0}, low), Error);
}
