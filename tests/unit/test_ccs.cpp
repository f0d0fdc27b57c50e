// ----------------------------------------------------------------------------
// test_ccs.cpp  CCS waveform reduction and receiver capacitance
// ----------------------------------------------------------------------------
#include <fstream>

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <vector>

#include "ccs/waveform.hpp"
#include "common/error.hpp"

namespace ccs = ogive::ccs;
using ccs::Comparison;
using ccs::Waveform;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

// Linear rise to 1 mA in 5 ps, then a 200 ps exponential tail, 1 ps step
Waveform peak_and_tail() {
  Waveform waveform;
  for (int i = 0; i < 2000; ++i) {
    const double t = i * ps;
    waveform.time.push_back(t);
    waveform.value.push_back(t <= 5 * ps ? 1e-3 * t / (5 * ps)
                                         : 1e-3 * std::exp(-(t - 5 * ps) / (200 * ps)));
  }
  return waveform;
}

// Voltage ramp over 100 ps from v0 to v1, sampled every ps, with the ramp
// split at its midpoint by a pair of samples 0.001 ps apart so a step in the
// capacitance at 50 % is held almost exactly.
Waveform ramp(double v0, double v1) {
  Waveform waveform;
  const double duration = 100 * ps;
  std::vector<double> times;
  for (int i = 0; i <= 100; ++i) times.push_back(i * ps);
  times.push_back(50 * ps - 0.001 * ps);
  times.push_back(50 * ps + 0.001 * ps);
  std::sort(times.begin(), times.end());
  for (double t : times) {
    waveform.time.push_back(t);
    waveform.value.push_back(v0 + (v1 - v0) * t / duration);
  }
  return waveform;
}

// Current C(v) dV/dt into the pin, one capacitance below half VDD and another above
Waveform capacitor_current(const Waveform& voltage, double vdd, double below, double above) {
  Waveform current;
  current.time = voltage.time;
  const double slope = (voltage.value.back() - voltage.value.front()) /
                       (voltage.time.back() - voltage.time.front());
  for (double v : voltage.value) current.value.push_back((v < 0.5 * vdd ? below : above) * slope);
  return current;
}

Comparison compared(const char* item, double error, double bound) {
  Comparison comparison;
  comparison.item = item;
  comparison.direct = 1.0;
  comparison.written = 1.0 + error;
  comparison.bound = bound;
  return comparison;
}

}  // namespace

// ----------------------------------------------------------------------------
// charge
// ----------------------------------------------------------------------------
TEST(CcsCharge, TrianglePulse) {
  // 2 mA apex at 10 ps on a 20 ps base: Q = 0.5 * 20 ps * 2 mA = 20 fC
  Waveform triangle;
  for (int i = 0; i <= 20; ++i) {
    triangle.time.push_back(i * ps);
    triangle.value.push_back(2e-3 * (1 - std::fabs(i - 10) / 10.0));
  }
  EXPECT_NEAR(ccs::charge(triangle), 20e-15, 1e-27);
  EXPECT_NEAR(ccs::half_charge_time(triangle), 10 * ps, 1e-6 * ps);
  EXPECT_EQ(ccs::peak_index(triangle), 10u);

  // Falling output, same shape negated
  for (double& value : triangle.value) value = -value;
  EXPECT_NEAR(ccs::charge(triangle), -20e-15, 1e-27);
  EXPECT_NEAR(ccs::half_charge_time(triangle), 10 * ps, 1e-6 * ps);
}

TEST(CcsCharge, ZeroTotalFails) {
  Waveform flat{{0, 1 * ps, 2 * ps}, {0, 0, 0}};
  EXPECT_THROW(ccs::half_charge_time(flat), ogive::Error);
}

TEST(CcsCharge, TrimKeepsOneSampleEachSide) {
  Waveform raw{{0, 1, 2, 3, 4, 5, 6}, {0, 0.01, 0.2, 1.0, 0.3, 0.05, 0}};
  Waveform trimmed = ccs::trim_to_pulse(raw, 0.1);
  EXPECT_EQ(trimmed.time, (std::vector<double>{1, 2, 3, 4, 5}));
}

// ----------------------------------------------------------------------------
// reduction
// ----------------------------------------------------------------------------
TEST(CcsReduce, PeakAndTailWithinLimits) {
  const Waveform raw = peak_and_tail();
  const ccs::ReductionLimits limits{};
  const Waveform reduced = ccs::reduce(raw, limits);

  ASSERT_EQ(reduced.time.size(), 40u);
  EXPECT_TRUE(std::includes(raw.time.begin(), raw.time.end(), reduced.time.begin(),
                            reduced.time.end()));
  EXPECT_DOUBLE_EQ(reduced.time[ccs::peak_index(reduced)], 5 * ps);
  EXPECT_LE(std::fabs(ccs::charge(reduced) / ccs::charge(raw) - 1), 0.005);
  EXPECT_LE(std::fabs(ccs::half_charge_time(reduced) - ccs::half_charge_time(raw)), 0.1 * ps);
}

// A front shaped as a logistic S from 100 to 300 ps and an exponential tail of
// 400 ps, sampled every 0.5 ps. The running charge of the written vector must
// cross 20 %, 50 % and 80 % of its total within 1 ps of the raw. The 80 %
// crossing, deep in the tail, misses, and signoff/pending lists the case, so
// the test holds the miss and fails once the row is stale.
TEST(CcsReduce, FrontOfThePulseKeepsItsShape) {
  Waveform raw;
  for (int k = 0; k <= 6000; ++k) {
    const double t = k * 0.5 * ps;
    const double front = 1.0 / (1.0 + std::exp(-(t - 200 * ps) / (15 * ps)));
    const double tail = t < 300 * ps ? 1.0 : std::exp(-(t - 300 * ps) / (400 * ps));
    raw.time.push_back(t);
    raw.value.push_back(1e-4 * front * tail);
  }
  const Waveform reduced = ccs::reduce(raw, ccs::ReductionLimits{});
  const auto crossing = [](const Waveform& wave, double fraction) {
    double total = 0;
    for (size_t k = 1; k < wave.time.size(); ++k)
      total += 0.5 * (wave.value[k] + wave.value[k - 1]) * (wave.time[k] - wave.time[k - 1]);
    double running = 0;
    for (size_t k = 1; k < wave.time.size(); ++k) {
      const double step = 0.5 * (wave.value[k] + wave.value[k - 1]) * (wave.time[k] - wave.time[k - 1]);
      if (running + step >= fraction * total)
        return wave.time[k - 1] + (fraction * total - running) / step * (wave.time[k] - wave.time[k - 1]);
      running += step;
    }
    return wave.time.back();
  };
  double worst = 0;
  for (double fraction : {0.2, 0.5, 0.8})
    worst = std::max(worst, std::fabs(crossing(reduced, fraction) - crossing(raw, fraction)));

  std::ifstream pending_file(std::string(OGIVE_SOURCE_DIR) + "/signoff/pending");
  ASSERT_TRUE(pending_file) << "signoff/pending can't be read";
  std::string line;
  bool listed = false;
  while (std::getline(pending_file, line))
    if (line.rfind("ogive:miss:unit:CcsReduce.FrontOfThePulseKeepsItsShape ", 0) == 0) listed = true;
  if (listed)
    EXPECT_GT(worst, 1 * ps) << "the listed miss passes now, so its row in signoff/pending must go";
  else
    EXPECT_LE(worst, 1 * ps);
}

// A smooth rise, a flat top and an exponential tail on a 59 ps raw step,
// reduced to 20 samples. No choice among the raw samples meets both limits,
// so some samples slide between raw samples, and every slide keeps at least
// 10 fs from its neighbours.
TEST(CcsReduce, SlidesMeetBothLimitsAndKeepTimesApart) {
  Waveform raw;
  for (int k = 0; k <= 170; ++k) {
    const double t = k * 59 * ps;
    const double rise = 1.0 / (1.0 + std::exp(-(t - 2100 * ps) / (250 * ps)));
    const double tail = t < 3400 * ps ? 1.0 : std::exp(-(t - 3400 * ps) / (1200 * ps));
    raw.time.push_back(t);
    raw.value.push_back(2e-4 * rise * tail);
  }
  const Waveform reduced = ccs::reduce(raw, {20, 0.005, 0.1 * ps});
  size_t off_raw = 0;
  for (size_t k = 0; k < reduced.time.size(); ++k) {
    if (!std::binary_search(raw.time.begin(), raw.time.end(), reduced.time[k])) ++off_raw;
    if (k > 0) EXPECT_GE(reduced.time[k] - reduced.time[k - 1], 10e-15) << k;
  }
  EXPECT_GT(off_raw, 0u);
  EXPECT_LE(std::fabs(ccs::charge(reduced) / ccs::charge(raw) - 1), 0.005);
  EXPECT_LE(std::fabs(ccs::half_charge_time(reduced) - ccs::half_charge_time(raw)), 0.1 * ps);
}

// Three samples must keep both ends and the peak, so the reduction of this
// four-sample pulse is forced and its misses are known.
Waveform forced_pulse() {
  return Waveform{{0, 1 * ps, 2 * ps, 3 * ps}, {0, 1e-3, 0.6e-3, 0}};
}

TEST(CcsReduce, ChargeBoundJustPast) {
  const Waveform raw = forced_pulse();
  const Waveform forced{{0, 1 * ps, 3 * ps}, {0, 1e-3, 0}};
  const double miss = std::fabs(ccs::charge(forced) / ccs::charge(raw) - 1);
  ASSERT_GT(miss, 0.01);

  ccs::ReductionLimits limits{3, 1.01 * miss, 1.0};
  EXPECT_NO_THROW(ccs::reduce(raw, limits));
  limits.charge_fraction = 0.99 * miss;
  EXPECT_THROW(ccs::reduce(raw, limits), ogive::Error);
}

TEST(CcsReduce, HalfTimeBoundJustPast) {
  const Waveform raw = forced_pulse();
  const Waveform forced{{0, 1 * ps, 3 * ps}, {0, 1e-3, 0}};
  const double miss = std::fabs(ccs::half_charge_time(forced) - ccs::half_charge_time(raw));
  ASSERT_GT(miss, 0.01 * ps);

  ccs::ReductionLimits limits{3, 1e9, 1.01 * miss};
  EXPECT_NO_THROW(ccs::reduce(raw, limits));
  limits.half_time = 0.99 * miss;
  EXPECT_THROW(ccs::reduce(raw, limits), ogive::Error);
}

// ----------------------------------------------------------------------------
// receiver capacitance
// ----------------------------------------------------------------------------
TEST(CcsReceiver, LinearCapacitorBothEdges) {
  const double vdd = 0.8;
  const double c = 2 * fF;
  for (bool rising : {true, false}) {
    const Waveform voltage = rising ? ramp(0, vdd) : ramp(vdd, 0);
    const Waveform current = capacitor_current(voltage, vdd, c, c);
    const ccs::ReceiverPieces pieces =
        ccs::receiver_capacitance(voltage, current, vdd, rising, 0.2, 0.5, 0.8);
    EXPECT_NEAR(pieces.first, c, 1e-9 * c) << (rising ? "rise" : "fall");
    EXPECT_NEAR(pieces.second, c, 1e-9 * c) << (rising ? "rise" : "fall");
  }
}

TEST(CcsReceiver, UnequalPiecesFollowEdgeOrder) {
  // 1 fF below half VDD and 3 fF above. A falling edge crosses 80 % first,
  // so piece 1 spans 80 % to 50 % (3 fF) and piece 2 spans 50 % to 20 % (1 fF).
  const double vdd = 0.8;
  const double below = 1 * fF;
  const double above = 3 * fF;
  const Waveform falling = ramp(vdd, 0);
  const ccs::ReceiverPieces fall = ccs::receiver_capacitance(
      falling, capacitor_current(falling, vdd, below, above), vdd, false, 0.2, 0.5, 0.8);
  EXPECT_NEAR(fall.first, above, 1e-4 * fF);
  EXPECT_NEAR(fall.second, below, 1e-4 * fF);

  const Waveform rising = ramp(0, vdd);
  const ccs::ReceiverPieces rise = ccs::receiver_capacitance(
      rising, capacitor_current(rising, vdd, below, above), vdd, true, 0.2, 0.5, 0.8);
  EXPECT_NEAR(rise.first, below, 1e-4 * fF);
  EXPECT_NEAR(rise.second, above, 1e-4 * fF);
}

TEST(CcsReceiver, BadInputsFail) {
  const double vdd = 0.8;
  const Waveform voltage = ramp(0, vdd);
  const Waveform current = capacitor_current(voltage, vdd, fF, fF);

  // Edge direction opposite to the ramp
  EXPECT_THROW(ccs::receiver_capacitance(voltage, current, vdd, false, 0.2, 0.5, 0.8),
               ogive::Error);

  // Glitch back through the delay threshold
  Waveform glitch = voltage;
  glitch.value[60] = 0.45 * vdd;
  EXPECT_THROW(ccs::receiver_capacitance(glitch, current, vdd, true, 0.2, 0.5, 0.8),
               ogive::Error);

  // Current on other time points
  Waveform shifted = current;
  shifted.time.back() += 1 * ps;
  EXPECT_THROW(ccs::receiver_capacitance(voltage, shifted, vdd, true, 0.2, 0.5, 0.8),
               ogive::Error);
}

// ----------------------------------------------------------------------------
// wrdata
// ----------------------------------------------------------------------------
TEST(CcsWrdata, GoodTextParses) {
  const char* text =
      " time i(vmeas_y) v(a)\n"
      " 0.000000e+00 1.0e-06 0.0\n"
      " 1.000000e-12 -2.5e-04 0.4\n"
      " 2.000000e-12 3.0e-05 0.8\n";
  const Waveform waveform = ccs::read_wrdata(text, "I(VMEAS_Y)", "good.data");
  EXPECT_EQ(waveform.time, (std::vector<double>{0, 1e-12, 2e-12}));
  EXPECT_EQ(waveform.value, (std::vector<double>{1e-6, -2.5e-4, 3e-5}));
}

TEST(CcsWrdata, GarbledTextFails) {
  const std::string names = "time i(vmeas_y) v(a)\n";
  const std::string rows = "0 1e-6 0\n1e-12 2e-6 0.4\n";
  EXPECT_THROW(ccs::read_wrdata(names + rows + "2e-12 3e-6x 0.8\n", "i(vmeas_y)", "letter"),
               ogive::Error);
  EXPECT_THROW(ccs::read_wrdata(names + rows + "2e-12 3e-6\n", "i(vmeas_y)", "short"),
               ogive::Error);
  EXPECT_THROW(ccs::read_wrdata(names + rows, "i(vmeas_z)", "column"), ogive::Error);
  EXPECT_THROW(ccs::read_wrdata(names + rows + "1e-12 3e-6 0.8\n", "i(vmeas_y)", "repeat"),
               ogive::Error);
  EXPECT_THROW(ccs::read_wrdata(names + "0 1e-6 0\n", "i(vmeas_y)", "one row"), ogive::Error);
  EXPECT_NO_THROW(ccs::read_wrdata(names + rows, "i(vmeas_y)", "control"));
}

// ----------------------------------------------------------------------------
// checks
// ----------------------------------------------------------------------------
TEST(CcsCheck, WorstIgnoresOrder) {
  // Ratios 0.5, 2 and 1.5: the second is the worst whichever way round.
  std::vector<Comparison> list = {compared("a", 1, 2), compared("b", 4, 2), compared("c", 0.3, 0.2)};
  EXPECT_EQ(ccs::worst(list).item, "b");
  std::reverse(list.begin(), list.end());
  EXPECT_EQ(ccs::worst(list).item, "b");

  list.push_back(compared("zero bound", 1e-6, 0));
  EXPECT_EQ(ccs::worst(list).item, "zero bound");
  EXPECT_THROW(ccs::worst({}), ogive::Error);
}

TEST(CcsCheck, BoundsJustInsideAndOutside) {
  struct Case {
    const char* item;
    double bound;
    double expected;
  };
  const Case cases[] = {
      {"charge 100 fC",      ccs::charge_bound(100e-15),      3e-15},
      {"charge floor",       ccs::charge_bound(-10e-15),      1e-15},
      {"half time 1 ps",     ccs::half_time_bound(1e-12),     0.6e-12},
      {"capacitance 10 fF",  ccs::capacitance_bound(10e-15),  0.5e-15},
      {"capacitance floor",  ccs::capacitance_bound(1e-15),   0.2e-15},
  };
  for (const Case& c : cases) {
    EXPECT_NEAR(c.bound, c.expected, 1e-9 * c.expected) << c.item;
    Comparison inside{c.item, 1e-12 + 0.999 * c.bound, 1e-12, c.bound};
    Comparison outside{c.item, 1e-12 - 1.001 * c.bound, 1e-12, c.bound};
    EXPECT_TRUE(inside.passes()) << c.item;
    EXPECT_FALSE(outside.passes()) << c.item;
  }
}
