// ----------------------------------------------------------------------------
// test_ageing_law.cpp  threshold-shift laws, lifetime and fit
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <limits>
#include <random>
#include <vector>

#include "ageing/law.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"

using namespace ogive;
using namespace ogive::ageing;

namespace {

const std::string source_dir = OGIVE_SOURCE_DIR;

Kit kit_named(const std::string& name) {
  if (!std::getenv("PDK_ROOT"))
    throw Error("PDK_ROOT is not set, so kit " + name + " cannot be read");
  return load_kit(source_dir + "/kits/" + name + "/kit.toml");
}

AgeingModel ageing_named(const std::string& name) {
  return load_ageing(source_dir + "/kits/" + name + "/ageing.toml");
}

AgeingModel case_model() {
  AgeingModel model;
  model.nmos = {"hot-carrier", DeviceKind::nmos, 4.493e-06, 0.45, "Assumed.", "Test."};
  model.pmos = {"bias-temperature", DeviceKind::pmos, 9.980e-04, 0.20, "Assumed.", "Test."};
  return model;
}

// Both the magnitude and the signed gate source are held to 1 %.
void expect_device(const Kit& kit, const AgeingModel& model, const std::string& device_model,
                   double duty, double hours, double hand_signed) {
  SCOPED_TRACE(device_model);
  const DeviceKind kind = device_kind(kit, device_model);
  const double shift = threshold_shift(model, kind, duty, hours);
  const double tolerance = 0.01 * std::abs(hand_signed);
  EXPECT_NEAR(shift, std::abs(hand_signed), tolerance);
  EXPECT_NEAR(gate_source_value(kind, shift), hand_signed, tolerance);
}

}  // namespace

// ----------------------------------------------------------------------------
// hand calculation, inverters at half duty
// ----------------------------------------------------------------------------
TEST(HandCalculation, Sky130InverterAge1y) {
  const Kit kit = kit_named("sky130hd");
  const AgeingModel model = ageing_named("sky130hd");

  // 8766 h = 31557600 s, half of it under stress
  const double nmos = -4.493e-06 * std::pow(0.5 * 31557600.0, 0.45);  // -7.79 mV
  const double pmos = +9.980e-04 * std::pow(0.5 * 31557600.0, 0.20);  // +27.46 mV
  expect_device(kit, model, "sky130_fd_pr__nfet_01v8", 0.5, 8766, nmos);
  expect_device(kit, model, "sky130_fd_pr__pfet_01v8_hvt", 0.5, 8766, pmos);
}

TEST(HandCalculation, Sky130InverterAge10y) {
  const Kit kit = kit_named("sky130hd");
  const AgeingModel model = ageing_named("sky130hd");

  // 87660 h = 315576000 s
  const double nmos = -4.493e-06 * std::pow(0.5 * 315576000.0, 0.45);  // -21.96 mV
  const double pmos = +9.980e-04 * std::pow(0.5 * 315576000.0, 0.20);  // +43.53 mV
  expect_device(kit, model, "sky130_fd_pr__nfet_01v8", 0.5, 87660, nmos);
  expect_device(kit, model, "sky130_fd_pr__pfet_01v8_hvt", 0.5, 87660, pmos);
}

TEST(HandCalculation, Sg13g2InverterAge10y) {
  const Kit kit = kit_named("ihp-sg13g2");
  const AgeingModel model = ageing_named("ihp-sg13g2");

  const double nmos = -2.246e-06 * std::pow(0.5 * 315576000.0, 0.45);  // -10.98 mV
  const double pmos = +5.988e-04 * std::pow(0.5 * 315576000.0, 0.20);  // +26.12 mV
  expect_device(kit, model, "sg13_lv_nmos", 0.5, 87660, nmos);
  expect_device(kit, model, "sg13_lv_pmos", 0.5, 87660, pmos);
}

// ----------------------------------------------------------------------------
// kit ageing files
// ----------------------------------------------------------------------------
TEST(LawFile, KitFilesMeetTheirTenYearTargets) {
  struct Target {
    std::string kit;
    double nmos;
    double pmos;
  };
  for (const Target& target : {Target{"sky130hd", 0.030, 0.050},
                                Target{"ihp-sg13g2", 0.015, 0.030}}) {
    SCOPED_TRACE(target.kit);
    const AgeingModel model = ageing_named(target.kit);
    EXPECT_EQ(model.nmos.kind, DeviceKind::nmos);
    EXPECT_EQ(model.pmos.kind, DeviceKind::pmos);
    EXPECT_DOUBLE_EQ(model.nmos.exponent, 0.45);
    EXPECT_DOUBLE_EQ(model.pmos.exponent, 0.20);
    EXPECT_NEAR(threshold_shift(model, DeviceKind::nmos, 1.0, 87660), target.nmos, 1e-3 * target.nmos);
    EXPECT_NEAR(threshold_shift(model, DeviceKind::pmos, 1.0, 87660), target.pmos, 1e-3 * target.pmos);
    EXPECT_NE(model.nmos.assumption.find("assumed"), std::string::npos);
    EXPECT_NE(model.pmos.assumption.find("assumed"), std::string::npos);
  }
}

TEST(LawFile, MissingKeyFails) {
  try {
    load_ageing(source_dir + "/tests/cases/ageing/missing_key.toml");
    FAIL() << "a law without an exponent was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("exponent"), std::string::npos) << error.what();
  }
}

TEST(LawFile, TwoNmosLawsFail) {
  try {
    load_ageing(source_dir + "/tests/cases/ageing/two_nmos.toml");
    FAIL() << "two NMOS laws were accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("nmos"), std::string::npos) << error.what();
  }
}

TEST(LawFile, NegativeAmplitudeFails) {
  try {
    load_ageing(source_dir + "/tests/cases/ageing/negative_amplitude.toml");
    FAIL() << "a negative amplitude was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("amplitude"), std::string::npos) << error.what();
  }
}

TEST(LawFile, AbsentFileFails) {
  EXPECT_THROW(load_ageing(source_dir + "/kits/nokit/ageing.toml"), Error);
}

TEST(LawFile, UnknownDeviceModelFails) {
  Kit kit;
  kit.name = "sky130hd";
  kit.nmos_models = {"sky130_fd_pr__nfet_01v8"};
  kit.pmos_models = {"sky130_fd_pr__pfet_01v8_hvt"};
  EXPECT_EQ(device_kind(kit, "sky130_fd_pr__nfet_01v8"), DeviceKind::nmos);
  EXPECT_EQ(device_kind(kit, "sky130_fd_pr__pfet_01v8_hvt"), DeviceKind::pmos);
  try {
    device_kind(kit, "sky130_fd_pr__nfet_g5v0d10v5");
    FAIL() << "an unlisted model was given a kind";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("sky130_fd_pr__nfet_g5v0d10v5"), std::string::npos);
  }
}

// ----------------------------------------------------------------------------
// shift, sign and lifetime
// ----------------------------------------------------------------------------
TEST(Law, HoursBecomeSeconds) {
  EXPECT_DOUBLE_EQ(stress_seconds(1), 3600);
  EXPECT_DOUBLE_EQ(stress_seconds(8766), 31557600);
}

TEST(Law, NoStressNoShift) {
  const AgeingModel model = case_model();
  EXPECT_EQ(threshold_shift(model, DeviceKind::nmos, 0.0, 87660), 0.0);
  EXPECT_EQ(threshold_shift(model, DeviceKind::pmos, 1.0, 0.0), 0.0);
}

TEST(Law, DutyAndHoursOutOfRangeFail) {
  const AgeingModel model = case_model();
  EXPECT_THROW(threshold_shift(model, DeviceKind::nmos, 1.01, 8766), Error);
  EXPECT_THROW(threshold_shift(model, DeviceKind::nmos, -0.01, 8766), Error);
  EXPECT_THROW(threshold_shift(model, DeviceKind::pmos, 0.5, -1), Error);
  EXPECT_THROW(threshold_shift(model, DeviceKind::pmos, std::nan(""), 8766), Error);
}

TEST(Law, GateSourceSign) {
  EXPECT_EQ(gate_source_value(DeviceKind::nmos, 0.02), -0.02);
  EXPECT_EQ(gate_source_value(DeviceKind::pmos, 0.02), 0.02);
}

TEST(Law, LifetimeByHand) {
  const Law law{"bias-temperature", DeviceKind::pmos, 1e-3, 0.5, "Assumed.", "Test."};
  // (0.05 / 1e-3) ^ 2 = 2500 s at full duty, twice that at half
  EXPECT_NEAR(lifetime_seconds(law, 0.05, 1.0), 2500, 1e-9);
  EXPECT_NEAR(lifetime_seconds(law, 0.05, 0.5), 5000, 1e-9);
  EXPECT_EQ(lifetime_seconds(law, 0.05, 0.0), std::numeric_limits<double>::infinity());
  EXPECT_THROW(lifetime_seconds(law, 0.0, 0.5), Error);
  EXPECT_THROW(lifetime_seconds(law, -0.05, 0.5), Error);
}

TEST(Law, FittedLifetimeByHand) {
  // (0.01 / 1e-3) ^ (1 / 0.25) = 10^4
  EXPECT_NEAR(fitted_lifetime(PowerFit{1e-3, 0.25}, 0.01), 1e4, 1e-6);
  EXPECT_THROW(fitted_lifetime(PowerFit{1e-3, 0.25}, 0.0), Error);
  EXPECT_THROW(fitted_lifetime(PowerFit{1e-3, 0.0}, 0.01), Error);
  EXPECT_THROW(fitted_lifetime(PowerFit{1e-3, -0.1}, 0.01), Error);
}

// ----------------------------------------------------------------------------
// power-law fit
// ----------------------------------------------------------------------------
TEST(Fit, RecoversExactLaw) {
  const double amplitude = 4.493e-06;
  const double exponent = 0.45;
  std::vector<double> times, shifts;
  for (double years : {0.1, 1.0, 3.0, 10.0}) {
    times.push_back(years * 31557600.0);
    shifts.push_back(amplitude * std::pow(times.back(), exponent));
  }

  const PowerFit fit = fit_power_law(times, shifts);
  EXPECT_NEAR(fit.amplitude, amplitude, 1e-9 * amplitude);
  EXPECT_NEAR(fit.exponent, exponent, 1e-9 * exponent);
}

TEST(Fit, RecoversNoisyLaw) {
  // Time is in years here, so the amplitude is the shift at one year and is
  // not an extrapolation far outside the data.
  const double amplitude = 0.02;
  const double exponent = 0.30;
  std::mt19937 generator(12345);
  std::lognormal_distribution<double> noise(0.0, 0.02);

  std::vector<double> times, shifts;
  for (int k = 0; k < 12; ++k) {
    times.push_back(0.1 * std::pow(100.0, k / 11.0));
    shifts.push_back(amplitude * std::pow(times.back(), exponent) * noise(generator));
  }

  const PowerFit fit = fit_power_law(times, shifts);
  EXPECT_NEAR(fit.amplitude, amplitude, 0.05 * amplitude);
  EXPECT_NEAR(fit.exponent, exponent, 0.05 * exponent);
}

TEST(Fit, RefusesBadPoints) {
  EXPECT_THROW(fit_power_law({1.0}, {0.01}), Error);
  EXPECT_THROW(fit_power_law({1.0, 2.0}, {0.01}), Error);
  EXPECT_THROW(fit_power_law({2.0, 2.0, 2.0}, {0.01, 0.02, 0.03}), Error);
  EXPECT_THROW(fit_power_law({1.0, 2.0, 1.0}, {0.01, 0.02, 0.03}), Error);
  EXPECT_THROW(fit_power_law({0.0, 1.0, 2.0}, {0.01, 0.02, 0.03}), Error);
  EXPECT_THROW(fit_power_law({-1.0, 1.0, 2.0}, {0.01, 0.02, 0.03}), Error);
  EXPECT_THROW(fit_power_law({1.0, 2.0, 3.0}, {0.01, 0.0, 0.03}), Error);
  EXPECT_THROW(fit_power_law({1.0, 2.0, 3.0}, {0.01, -0.02, 0.03}), Error);
  EXPECT_THROW(fit_power_law({1.0, 2.0, 3.0}, {0.01, std::nan(""), 0.03}), Error);
}
