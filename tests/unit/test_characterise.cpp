// ----------------------------------------------------------------------------
// test_characterise.cpp  grid refinement and worst-case tables
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>

#include "characterise/characterise.hpp"
#include "common/error.hpp"

using namespace ogive;
using characterise::RefineLimits;

// ----------------------------------------------------------------------------
// midpoint bound, 2.5 % or 1 ps
// ----------------------------------------------------------------------------
TEST(Refine, JustInsideAndPastTheFraction) {
  const RefineLimits limits;
  EXPECT_FALSE(characterise::interval_misses(102.4e-12, 100e-12, limits));
  EXPECT_TRUE(characterise::interval_misses(102.6e-12, 100e-12, limits));
  EXPECT_TRUE(characterise::interval_misses(97.4e-12, 100e-12, limits));
}

TEST(Refine, JustInsideAndPastTheFloor) {
  const RefineLimits limits;
  EXPECT_FALSE(characterise::interval_misses(10.9e-12, 10e-12, limits));
  EXPECT_TRUE(characterise::interval_misses(11.1e-12, 10e-12, limits));
}

TEST(Refine, NotFiniteFails) {
  EXPECT_THROW(characterise::interval_misses(std::nan(""), 1e-12, RefineLimits{}), Error);
  EXPECT_THROW(characterise::receiver_misses(2e-15, std::nan(""), RefineLimits{}), Error);
}

// receiver pieces, half of 5 % or 0.2 fF
TEST(Refine, ReceiverJustInsideAndPastBothBounds) {
  const RefineLimits limits;
  EXPECT_FALSE(characterise::receiver_misses(10.24e-15, 10e-15, limits));
  EXPECT_TRUE(characterise::receiver_misses(10.26e-15, 10e-15, limits));
  EXPECT_TRUE(characterise::receiver_misses(9.74e-15, 10e-15, limits));
  EXPECT_FALSE(characterise::receiver_misses(2.09e-15, 2e-15, limits));
  EXPECT_TRUE(characterise::receiver_misses(2.11e-15, 2e-15, limits));
}

// error over the bound: 2.6 ps off 100 ps is 1.04 of 2.5 ps, 0.11 fF off
// 2 fF is 1.1 of the 0.1 fF floor
TEST(Refine, ErrorOverTheBound) {
  const RefineLimits limits;
  EXPECT_NEAR(characterise::interval_error(102.6e-12, 100e-12, limits), 1.04, 1e-9);
  EXPECT_NEAR(characterise::interval_error(10.5e-12, 10e-12, limits), 0.5, 1e-9);
  EXPECT_NEAR(characterise::receiver_error(2.11e-15, 2e-15, limits), 1.1, 1e-9);
  EXPECT_THROW(characterise::receiver_error(std::nan(""), 2e-15, limits), Error);
}

// A centre miss splits the axis whose edge midpoints come closer to their
// bound, and both where the errors are equal, neither reaches half of its
// bound, or none was run.
TEST(Refine, CentreSplitsTheAxisThatExplainsIt) {
  using Split = std::pair<bool, bool>;
  EXPECT_EQ(characterise::centre_split(1.4, 0.2), Split(true, false));
  EXPECT_EQ(characterise::centre_split(0.2, 1.4), Split(false, true));
  EXPECT_EQ(characterise::centre_split(0.7, 0.6), Split(true, false));
  EXPECT_EQ(characterise::centre_split(0.6, 0.7), Split(false, true));
  EXPECT_EQ(characterise::centre_split(0.8, 0.8), Split(true, true));
  EXPECT_EQ(characterise::centre_split(0.49, 0.3), Split(true, true));
  EXPECT_EQ(characterise::centre_split(0.51, 0.3), Split(true, false));
  EXPECT_EQ(characterise::centre_split(0.3, 0.51), Split(false, true));
  EXPECT_EQ(characterise::centre_split(-1, -1), Split(true, true));
  EXPECT_EQ(characterise::centre_split(-1, 0.9), Split(false, true));
  EXPECT_EQ(characterise::centre_split(0.9, -1), Split(true, false));
  EXPECT_THROW(characterise::centre_split(std::nan(""), 0.9), Error);
}

TEST(Refine, MidpointsRespectTheBudget) {
  characterise::Axis axis{{1.0, 2.0, 4.0, 8.0}, 5};
  const auto values = characterise::insert_midpoints(axis, {true, true, true}, 6);
  ASSERT_EQ(values.size(), 5u);
  EXPECT_DOUBLE_EQ(values[1], 1.5);
  EXPECT_THROW(characterise::insert_midpoints(axis, {true}, 6), Error);
}

// ----------------------------------------------------------------------------
// worst over side states
// ----------------------------------------------------------------------------
TEST(Worst, UnequalValuesInBothOrders) {
  liberty::Table slow{{1, 2}, {1, 2}, {{5, 1}, {1, 1}}};
  liberty::Table fast{{1, 2}, {1, 2}, {{4, 2}, {1, 3}}};
  for (const auto& order : {std::vector<liberty::Table>{slow, fast},
                            std::vector<liberty::Table>{fast, slow}}) {
    const auto worst = characterise::worst_of(order);
    EXPECT_EQ(worst.values[0][0], 5);
    EXPECT_EQ(worst.values[0][1], 2);
    EXPECT_EQ(worst.values[1][1], 3);
  }
}

// Disable delays can be negative, and the greatest of two is still the one
// nearer zero.
TEST(Worst, NegativeValuesInBothOrders) {
  liberty::Table early{{1, 2}, {1, 2}, {{-5, -1}, {-1, -1}}};
  liberty::Table late{{1, 2}, {1, 2}, {{-4, -2}, {-1, -3}}};
  for (const auto& order : {std::vector<liberty::Table>{early, late},
                            std::vector<liberty::Table>{late, early}}) {
    const auto worst = characterise::worst_of(order);
    EXPECT_EQ(worst.values[0][0], -4);
    EXPECT_EQ(worst.values[0][1], -1);
    EXPECT_EQ(worst.values[1][1], -1);
  }
}

TEST(Worst, GreatestIndexInBothOrders) {
  EXPECT_EQ(characterise::greatest_index({7.2e-15, 7.8e-15}), 1u);
  EXPECT_EQ(characterise::greatest_index({7.8e-15, 7.2e-15}), 0u);
  EXPECT_EQ(characterise::greatest_index({-2.0, -3.0}), 0u);
  EXPECT_THROW(characterise::greatest_index({}), Error);
  EXPECT_THROW(characterise::greatest_index({1.0, std::nan("")}), Error);
}

TEST(Worst, DifferentGridsFail) {
  liberty::Table a{{1, 2}, {1, 2}, {{5, 1}, {1, 1}}};
  liberty::Table b{{1, 3}, {1, 2}, {{5, 1}, {1, 1}}};
  EXPECT_THROW(characterise::worst_of({a, b}), Error);
  EXPECT_THROW(characterise::worst_of({}), Error);
}

// ----------------------------------------------------------------------------
// leakage without the gmin conductances
// ----------------------------------------------------------------------------
TEST(Leakage, GminCurrentRemoved) {
  // 0.2 pA of device current and 1.8 pA per pS of gmin: 2.0 pA at 1 pS and
  // 1.1 pA at 0.5 pS
  EXPECT_NEAR(characterise::without_gmin(2.0e-12, 1.1e-12), 0.2e-12, 1e-18);
  EXPECT_THROW(characterise::without_gmin(NAN, 1.1e-12), Error);
  EXPECT_THROW(characterise::without_gmin(2.0e-12, INFINITY), Error);
}

// ----------------------------------------------------------------------------
// output settled at the stop time, 2 % of the supply
// ----------------------------------------------------------------------------
TEST(Settled, JustInsideAndPastTheLimitOnBothRails) {
  EXPECT_TRUE(characterise::output_settled(1.8 - 0.035, true, 1.8));
  EXPECT_FALSE(characterise::output_settled(1.8 - 0.037, true, 1.8));
  EXPECT_TRUE(characterise::output_settled(0.035, false, 1.8));
  EXPECT_FALSE(characterise::output_settled(0.037, false, 1.8));
  EXPECT_FALSE(characterise::output_settled(0.035, true, 1.8));
  EXPECT_FALSE(characterise::output_settled(1.8 - 0.035, false, 1.8));
  EXPECT_THROW(characterise::output_settled(NAN, true, 1.8), Error);
}

// ----------------------------------------------------------------------------
// power check bounds
// ----------------------------------------------------------------------------
// States that give one edge share the unconditional entry written for it,
// which holds the greatest of them, in whichever order they come.
TEST(PowerBounds, GreatestEnergyOfTheStatesOfAnEdge) {
  for (const bool greater_first : {true, false}) {
    const std::vector<double> energies{greater_first ? 34.7e-15 : 23.1e-15, 25.4e-15,
                                       greater_first ? 23.1e-15 : 34.7e-15};
    EXPECT_DOUBLE_EQ(characterise::greatest_energy(energies, {0, 2}), 34.7e-15) << greater_first;
    EXPECT_DOUBLE_EQ(characterise::greatest_energy(energies, {1}), 25.4e-15);
  }
  EXPECT_DOUBLE_EQ(characterise::greatest_energy({-1e-15, -2e-15}, {0, 1}), -1e-15);
  EXPECT_THROW(characterise::greatest_energy({1e-15}, {}), Error);
  EXPECT_THROW(characterise::greatest_energy({1e-15}, {0, 1}), Error);
}

TEST(PowerBounds, JustInsideAndPast) {
  struct Case {
    const char* item;
    double bound;
    double expected;
  };
  const Case cases[] = {
      {"energy 100 fJ",  characterise::energy_bound(100e-15),  5e-15},
      {"energy floor",   characterise::energy_bound(-2e-15),   0.5e-15},
      {"leakage 10 pW",  characterise::leakage_bound(10e-12),  0.2e-12},
  };
  for (const Case& c : cases) {
    EXPECT_NEAR(c.bound, c.expected, 1e-9 * c.expected) << c.item;
    const double direct = 10 * c.bound;
    const ccs::Comparison inside{c.item, direct + 0.999 * c.bound, direct, c.bound};
    const ccs::Comparison outside{c.item, direct - 1.001 * c.bound, direct, c.bound};
    EXPECT_TRUE(inside.passes()) << c.item;
    EXPECT_FALSE(outside.passes()) << c.item;
  }
}

// ----------------------------------------------------------------------------
// pin capacitance definitions of the study
// ----------------------------------------------------------------------------
// Pieces of 2 fF and 4 fF with a swing charge of 3.5 fF: the slew window of
// 20, 50 and 80 % weighs both pieces by 0.3 V/V, the mean 3 fF, and a window
// of 20, 50 and 90 % weighs them 0.3 and 0.4, (0.6 + 1.6) / 0.7 = 3.1429 fF.
TEST(PinDefinition, DefinitionsMatchHandCalculation) {
  liberty::Thresholds thresholds;
  thresholds.input_rise = 50;
  thresholds.slew_lower_rise = 20;
  thresholds.slew_upper_rise = 80;
  using characterise::PinDefinition;
  EXPECT_DOUBLE_EQ(characterise::pin_capacitance(PinDefinition::first_piece, thresholds, 2e-15, 4e-15, 3.5e-15), 2e-15);
  EXPECT_NEAR(characterise::pin_capacitance(PinDefinition::slew_window, thresholds, 2e-15, 4e-15, 3.5e-15), 3e-15, 1e-24);
  EXPECT_DOUBLE_EQ(characterise::pin_capacitance(PinDefinition::swing, thresholds, 2e-15, 4e-15, 3.5e-15), 3.5e-15);
  thresholds.slew_upper_rise = 90;
  EXPECT_NEAR(characterise::pin_capacitance(PinDefinition::slew_window, thresholds, 2e-15, 4e-15, 3.5e-15),
              2.2e-15 / 0.7, 1e-24);
  thresholds.slew_upper_rise = 50;
  EXPECT_THROW(characterise::pin_capacitance(PinDefinition::slew_window, thresholds, 2e-15, 4e-15, 3.5e-15),
               Error);
}

TEST(PinDefinition, UnknownNameFails) {
  EXPECT_EQ(characterise::pin_definition_of("slew-window"), characterise::PinDefinition::slew_window);
  EXPECT_THROW(characterise::pin_definition_of("whole"), Error);
  EXPECT_THROW(characterise::pin_definition_of(""), Error);
}
