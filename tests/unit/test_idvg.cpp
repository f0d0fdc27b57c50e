// ----------------------------------------------------------------------------
// test_idvg.cpp  threshold figures, Id-Vg runs and shift confirmation
// ----------------------------------------------------------------------------
#include <chrono>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <random>
#include <sstream>

#include <unistd.h>

#include <gtest/gtest.h>

#include "ageing/idvg.hpp"
#include "ageing/shift.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace {

namespace fs = std::filesystem;
using namespace ogive::ageing;

const fs::path source_dir = OGIVE_SOURCE_DIR;

// ----------------------------------------------------------------------------
// hand-made curves
// ----------------------------------------------------------------------------
const std::vector<double> threshold_gate{0.0, 0.1, 0.2, 0.3};
const std::vector<double> threshold_current{0.0, 1e-7, 3e-7, 9e-7};

TEST(IdVgThreshold, InterpolatesTheCrossing) {
  // 200 nA lies halfway between 100 nA and 300 nA
  EXPECT_NEAR(constant_current_threshold(threshold_gate, threshold_current, 2.0), 0.15, 1e-12);
  // 890 nA: (890 - 300) / 600 of the last step
  EXPECT_NEAR(constant_current_threshold(threshold_gate, threshold_current, 8.9),
              0.2 + 0.1 * 590.0 / 600.0, 1e-12);
}

TEST(IdVgThreshold, NeverReachedFails) {
  EXPECT_THROW(constant_current_threshold(threshold_gate, threshold_current, 9.1), ogive::Error);
}

TEST(IdVgThreshold, BadCurveFails) {
  EXPECT_THROW(constant_current_threshold({0.0, 0.1}, {0.0, 1e-7, 2e-7}, 1.0), ogive::Error);
  EXPECT_THROW(constant_current_threshold(threshold_gate, threshold_current, 0.0), ogive::Error);
}

TEST(IdVgCritical, InterpolatesNinetyPercent) {
  // 0.9 * 500 uA = 450 uA, halfway from 1.5 V to 1.8 V, so 1.8 - 1.65
  std::vector<double> gate{0.0, 0.5, 1.0, 1.5, 1.8};
  std::vector<double> saturation{0.0, 1e-5, 2e-4, 4e-4, 5e-4};
  EXPECT_NEAR(critical_shift(gate, saturation), 0.15, 1e-12);
}

TEST(IdVgCritical, NotFoundOrNoCurrentFails) {
  EXPECT_THROW(critical_shift({0.0, 0.5, 1.0}, {9.5e-4, 9.8e-4, 1e-3}), ogive::Error);
  EXPECT_THROW(critical_shift({0.0, 0.5, 1.0}, {0.0, 0.0, 0.0}), ogive::Error);
}

// ----------------------------------------------------------------------------
// confirmation
// ----------------------------------------------------------------------------
IdVgCurve curve(double threshold, double on_current) {
  IdVgCurve result;
  result.cell = "case_inv";
  result.device = "MN0";
  result.threshold = threshold;
  result.on_current = on_current;
  return result;
}

const IdVgCurve fresh = curve(0.400, 1e-4);

TEST(ConfirmShift, OneMillivoltWindow) {
  EXPECT_EQ(confirm_shift(fresh, curve(0.4109, 0.9e-4), 0.010), "");
  EXPECT_NE(confirm_shift(fresh, curve(0.4111, 0.9e-4), 0.010), "");
  EXPECT_NE(confirm_shift(fresh, curve(0.4089, 0.9e-4), 0.010), "");
}

TEST(ConfirmShift, TwoPercentWindow) {
  EXPECT_EQ(confirm_shift(fresh, curve(0.5019, 0.8e-4), 0.100), "");
  EXPECT_NE(confirm_shift(fresh, curve(0.5021, 0.8e-4), 0.100), "");
}

TEST(ConfirmShift, WrongSignFails) {
  // within 1 mV of the engine, but the threshold fell
  EXPECT_NE(confirm_shift(fresh, curve(0.3997, 0.9e-4), 0.0005), "");
}

TEST(ConfirmShift, AgedCurrentNotLowerFails) {
  EXPECT_NE(confirm_shift(fresh, curve(0.410, 1e-4), 0.010), "");
}

TEST(ConfirmShift, ZeroShift) {
  EXPECT_EQ(confirm_shift(fresh, curve(0.400, 1.0005e-4), 0.0), "");
  EXPECT_NE(confirm_shift(fresh, curve(0.400, 1.002e-4), 0.0), "");
}

// ----------------------------------------------------------------------------
// kit runs
// ----------------------------------------------------------------------------
void write_text(const fs::path& path, const std::string& text) {
  std::ofstream file(path, std::ios::binary);
  file << text;
  ASSERT_TRUE(file.good()) << path;
}

std::string without_gate_sources(const std::string& text) {
  std::istringstream stream(text);
  std::string kept, line;
  while (std::getline(stream, line)) {
    if (line.rfind("Vdvth_", 0) != 0)
      kept += line + "\n";
  }
  return kept;
}

// The inverter fresh, shifted (NMOS 30 mV, PMOS 50 mV) and with its shift
// sources deleted, all three in one deck.
class IdVgKitRun : public ::testing::Test {
protected:
  void SetUp() override {
    std::random_device random;
    root_ = fs::temp_directory_path() /
            ("ogive_idvg_" + std::to_string(::getpid()) + "_" + std::to_string(random()));
    ASSERT_TRUE(fs::create_directories(root_));
  }

  void TearDown() override { fs::remove_all(root_); }

  void check_kit(const std::string& kit_name, double vdd) {
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT must be set for the kit runs";
    ogive::Kit kit = ogive::load_kit(source_dir / "kits" / kit_name / "kit.toml");
    const std::string cell_name = kit.cell_prefix + "inv_1";
    auto cell = ogive::spice::read_subcircuit(kit.netlist, cell_name);

    std::map<std::string, DeviceShift> shifts;
    for (const auto& device : cell.devices) {
      DeviceKind kind = device_kind(kit, device.model);
      shifts[device.name] = {kind, kind == DeviceKind::nmos ? 0.030 : 0.050};
    }
    std::string shifted = shifted_subcircuit(cell, shifts);
    write_text(root_ / "fresh.sp", cell.text());
    write_text(root_ / "aged.sp", shifted);
    write_text(root_ / "missing.sp", without_gate_sources(shifted));

    ogive::spice::RunnerOptions options;
    options.run_folder = root_ / "run";
    options.cache_folder = root_ / "cache";
    ogive::spice::Runner runner(kit, options);
    IdVgContext context{kit, vdd, 25.0, source_dir / "decks", runner};

    auto start = std::chrono::steady_clock::now();
    auto curves = run_idvg(context, {root_ / "fresh.sp", root_ / "aged.sp", root_ / "missing.sp"},
                           {cell_name, cell_name, cell_name});
    double seconds =
        std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    const std::size_t count = cell.devices.size();
    ASSERT_EQ(curves.size(), 3 * count);
    for (std::size_t i = 0; i < count; ++i) {
      const IdVgCurve& fresh_curve = curves[i];
      const IdVgCurve& aged_curve = curves[count + i];
      const IdVgCurve& missing_curve = curves[2 * count + i];
      double engine = shifts.at(fresh_curve.device).shift;

      EXPECT_GT(fresh_curve.threshold, 0.1 * vdd) << fresh_curve.device;
      EXPECT_LT(fresh_curve.threshold, 0.8 * vdd) << fresh_curve.device;
      EXPECT_GT(critical_shift(fresh_curve.gate, fresh_curve.saturation), 0.0);
      EXPECT_EQ(confirm_shift(fresh_curve, aged_curve, engine), "");
      EXPECT_NE(confirm_shift(fresh_curve, missing_curve, engine), "");

      std::cout << kit_name << " " << fresh_curve.device << " ("
                << kind_name(fresh_curve.kind) << "): threshold "
                << fresh_curve.threshold * 1e3 << " mV, measured shift "
                << (aged_curve.threshold - fresh_curve.threshold) * 1e3 << " mV, engine "
                << engine * 1e3 << " mV, on-current " << fresh_curve.on_current << " A to "
                << aged_curve.on_current << " A, critical shift "
                << critical_shift(fresh_curve.gate, fresh_curve.saturation) * 1e3 << " mV\n";
    }
    std::cout << kit_name << " Id-Vg deck: " << seconds << " s\n";
  }

  fs::path root_;
};

TEST_F(IdVgKitRun, Sky130Inverter) {
  check_kit("sky130hd", 1.8);
}

TEST_F(IdVgKitRun, Sg13g2Inverter) {
  check_kit("ihp-sg13g2", 1.2);
}

}  // namespace
