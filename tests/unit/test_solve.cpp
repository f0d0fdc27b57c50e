// ----------------------------------------------------------------------------
// test_solve.cpp  transient solver against exact responses and its limits
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>

#include <gtest/gtest.h>

#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "solve/driver.hpp"
#include "solve/transient.hpp"

namespace {

using namespace ogive;
using solve::Circuit;
using solve::Injection;
using solve::SolveFailure;
using solve::SolverLimits;

constexpr double ps = 1e-12, ff = 1e-15;
const std::filesystem::path source_dir = OGIVE_SOURCE_DIR;

double value_at(const solve::Waveforms& waves, int node, double time) {
  const auto& times = waves.times;
  for (size_t k = 1; k < times.size(); ++k)
    if (times[k] >= time) {
      const double weight = (time - times[k - 1]) / (times[k] - times[k - 1]);
      return waves.volts[node - 1][k - 1] + weight * (waves.volts[node - 1][k] - waves.volts[node - 1][k - 1]);
    }
  throw Error("time past the run");
}

// A norton source of 1.8 V behind a resistor, which the driver model of a
// net replaces with its own controlled current.
solve::ControlledSource norton(double volts, double ohms) {
  return [=](double, double v) { return Injection{(volts - v) / ohms, -1 / ohms}; };
}

}  // namespace

// ----------------------------------------------------------------------------
// exact responses
// ----------------------------------------------------------------------------
// 10 uA into 20 fF charges at 0.5 V/ns: 0.05, 0.25 and 0.5 V at 100, 500
// and 1000 ps.
TEST(Solver, ConstantCurrentChargesACapacitor) {
  Circuit circuit(1);
  circuit.capacitor(1, 0, 20 * ff);
  circuit.source(1, [](double, double) { return Injection{10e-6, 0}; });
  const auto waves = solve::simulate(circuit, {0.0}, 1000 * ps, 1 * ps, 20 * ps);
  for (const double time : {100 * ps, 500 * ps, 1000 * ps})
    EXPECT_NEAR(value_at(waves, 1, time), 10e-6 * time / (20 * ff), 1e-3 * 10e-6 * time / (20 * ff)) << time;
}

// 1.8 V through 2 kohm into 20 fF (tau = 40 ps), one, two and four time
// constants in: 1.8 (1 - exp(-t / tau)).
TEST(Solver, ResistorIntoACapacitor) {
  Circuit circuit(1);
  circuit.capacitor(1, 0, 20 * ff);
  circuit.source(1, norton(1.8, 2e3));
  const auto waves = solve::simulate(circuit, {0.0}, 400 * ps, 0.01 * ps, 10 * ps);
  for (const double time : {40 * ps, 80 * ps, 160 * ps}) {
    const double exact = 1.8 * (1 - std::exp(-time / (40 * ps)));
    EXPECT_NEAR(value_at(waves, 1, time), exact, 1e-3 * exact) << time;
  }
}

// The same charge through a ladder of two sections: 1 kohm, 10 fF, 1 kohm,
// 10 fF ends at the source's level, and the far node crosses 0.9 V after
// the near one.
TEST(Solver, LadderSettlesAtTheRail) {
  Circuit circuit(2);
  circuit.source(1, norton(1.8, 1e3));
  circuit.capacitor(1, 0, 10 * ff);
  circuit.resistor(1, 2, 1e3);
  circuit.capacitor(2, 0, 10 * ff);
  const auto waves = solve::simulate(circuit, {0.0, 0.0}, 1000 * ps, 0.01 * ps, 10 * ps);
  EXPECT_NEAR(waves.volts[1].back(), 1.8, 1e-3);
  const double near = solve::crossing(waves.times, waves.volts[0], 0.9, true);
  const double far = solve::crossing(waves.times, waves.volts[1], 0.9, true);
  EXPECT_GT(far, near);
  EXPECT_THROW(solve::crossing(waves.times, waves.volts[1], 0.9, false), SolveFailure);
}

// 10 uA into a receiver of 2 fF to 0.9 V and 4 fF beyond: 180 ps to the
// threshold, then 0.25 V/ns, so 1.4 V at 380 ps.
TEST(Solver, ReceiverSwitchesPieceAtItsThreshold) {
  Circuit circuit(1);
  circuit.charge(1, 0, solve::receiver_law(2 * ff, 4 * ff, 0.0, 0.9));
  circuit.source(1, [](double, double) { return Injection{10e-6, 0}; });
  const auto waves = solve::simulate(circuit, {0.0}, 400 * ps, 0.1 * ps, 5 * ps);
  EXPECT_NEAR(solve::crossing(waves.times, waves.volts[0], 0.9, true), 180 * ps, 0.2 * ps);
  EXPECT_NEAR(value_at(waves, 1, 380 * ps), 1.4, 2e-3);
}

// ----------------------------------------------------------------------------
// limits
// ----------------------------------------------------------------------------
TEST(Solver, StepCountJustPastItsLimitFails) {
  Circuit circuit(1);
  circuit.capacitor(1, 0, 20 * ff);
  circuit.source(1, [](double, double) { return Injection{10e-6, 0}; });
  SolverLimits limits;
  limits.steps = 10;
  // ten steps of 10 ps reach 100 ps, and 101 ps needs one more
  EXPECT_NO_THROW(solve::simulate(circuit, {0.0}, 100 * ps, 10 * ps, 10 * ps, limits));
  try {
    solve::simulate(circuit, {0.0}, 101 * ps, 10 * ps, 10 * ps, limits);
    ADD_FAILURE() << "a run past its step count passed";
  } catch (const SolveFailure& failure) {
    EXPECT_NE(std::string(failure.what()).find("step count"), std::string::npos) << failure.what();
  }
}

// A source whose current jumps across the node's voltage never settles, so
// every step runs out of Newton iterations and the step shrinks below its
// least size.
TEST(Solver, NewtonCountAndSmallestStepFail) {
  Circuit circuit(1);
  circuit.capacitor(1, 0, 1 * ff);
  circuit.source(1, [](double, double v) { return Injection{v < 0.5 ? 1e-3 : -1e-3, 0}; });
  SolverLimits limits;
  limits.newton = 3;
  try {
    solve::simulate(circuit, {0.4}, 10 * ps, 1 * ps, 1 * ps, limits);
    ADD_FAILURE() << "a run that never converged passed";
  } catch (const SolveFailure& failure) {
    EXPECT_NE(std::string(failure.what()).find("Newton"), std::string::npos) << failure.what();
  }

  // a first step just below the smallest step, and a truncation error that
  // no step of 1 fs or more can meet
  Circuit ramp(1);
  ramp.capacitor(1, 0, 20 * ff);
  ramp.source(1, norton(1.8, 2e3));
  EXPECT_THROW(solve::simulate(ramp, {0.0}, 10 * ps, 0.999e-15, 1 * ps), SolveFailure);
  EXPECT_NO_THROW(solve::simulate(ramp, {0.0}, 1 * ps, 1.001e-15, 1 * ps));
  SolverLimits strict;
  strict.tolerance = 1e-30;
  try {
    solve::simulate(ramp, {0.0}, 10 * ps, 0.01 * ps, 1 * ps, strict);
    ADD_FAILURE() << "a run below its smallest step passed";
  } catch (const SolveFailure& failure) {
    EXPECT_NE(std::string(failure.what()).find("smallest step"), std::string::npos) << failure.what();
  }
}

TEST(Solver, FloatingNodeIsASingularMatrix) {
  Circuit circuit(2);
  circuit.capacitor(1, 0, 20 * ff);
  circuit.source(1, norton(1.8, 2e3));
  try {
    solve::simulate(circuit, {0.0, 0.0}, 10 * ps, 1 * ps, 1 * ps);
    ADD_FAILURE() << "a floating node passed";
  } catch (const SolveFailure& failure) {
    EXPECT_NE(std::string(failure.what()).find("singular"), std::string::npos) << failure.what();
  }
  EXPECT_THROW(circuit.resistor(1, 3, 1e3), Error);
  EXPECT_THROW(circuit.resistor(1, 2, 0), Error);
  EXPECT_THROW(solve::simulate(circuit, {0.0}, 10 * ps, 1 * ps, 1 * ps), Error);
}

// ----------------------------------------------------------------------------
// CCS driver
// ----------------------------------------------------------------------------
namespace {

// An ideal current source of 10 uA at every slew and load, running until its
// own load reaches 1.8 V, with the input's threshold 5 ps after the edge
// starts.
std::vector<ccs::WrittenVector> ideal_vectors() {
  std::vector<ccs::WrittenVector> vectors;
  for (const double slew : {10 * ps, 100 * ps})
    for (const double load : {10 * ff, 40 * ff}) {
      ccs::WrittenVector vector;
      vector.key = {"case_buf", "X", "A", "", "rise", slew, load};
      vector.reference_time = 5 * ps;
      const double end = load * 1.8 / 10e-6;
      vector.current.time = {5 * ps, 5.001 * ps, 5 * ps + end, 5.001 * ps + end};
      vector.current.value = {0, 10e-6, 10e-6, 0};
      vectors.push_back(vector);
    }
  return vectors;
}

}  // namespace

// Into 15 fF, between the loads of the vectors, the pin charges at the
// source's 10 uA: 0.9 V at 1.35 ns.
TEST(CcsDriver, IdealSourceChargesAnInnerLoad) {
  const solve::CcsDriver driver(ideal_vectors(), 50 * ps, 1.8);
  EXPECT_TRUE(driver.rising());
  Circuit circuit(1);
  circuit.capacitor(1, 0, 15 * ff);
  circuit.source(1, [&](double time, double volts) { return driver.at(time, volts); });
  const auto waves = solve::simulate(circuit, {0.0}, 3000 * ps, 0.1 * ps, 5 * ps);
  EXPECT_NEAR(solve::crossing(waves.times, waves.volts[0], 0.9, true), 1350 * ps, 1 * ps);
  EXPECT_LE(waves.volts[0].back(), 1.8 + 1e-3);
}

TEST(CcsDriver, SlewOutsideTheAxisOrOneLoadFails) {
  EXPECT_THROW(solve::CcsDriver(ideal_vectors(), 5 * ps, 1.8), Error);
  EXPECT_THROW(solve::CcsDriver(ideal_vectors(), 101 * ps, 1.8), Error);
  auto one_load = ideal_vectors();
  one_load.erase(std::remove_if(one_load.begin(), one_load.end(),
                                [](const ccs::WrittenVector& v) { return v.key.load > 20 * ff; }),
                 one_load.end());
  EXPECT_THROW(solve::CcsDriver(one_load, 50 * ps, 1.8), Error);
  auto missing = ideal_vectors();
  missing.pop_back();
  EXPECT_THROW(solve::CcsDriver(missing, 50 * ps, 1.8), Error);
  EXPECT_THROW(solve::vectors_of(ideal_vectors(), "case_buf", "X", "A", "", "fall"), Error);
}

// A pi net of 20 fF, 1 kohm and 30 fF behind sky130 clkinv_8, from the
// vectors of the committed fresh sample library at a 100 ps input slew,
// between its grid slews. Both nodes settle within 1 mV of the rail.
TEST(CcsDriver, Sky130Clkinv8IntoAPiNetSettlesAtTheRail) {
  const auto library = liberty::parse_file(
      source_dir / "liberty/sky130hd/fresh/sky130_fd_sc_hd__tt_025C_1v80__fresh.lib");
  const auto header = liberty::read_header(library);
  const auto all = ccs::read_vectors(library, header.units);
  for (const std::string edge : {"rise", "fall"}) {
    const solve::CcsDriver driver(
        solve::vectors_of(all, "sky130_fd_sc_hd__clkinv_8", "Y", "A", "", edge), 100 * ps, 1.8);
    Circuit circuit(2);
    circuit.capacitor(1, 0, 20 * ff);
    circuit.resistor(1, 2, 1e3);
    circuit.capacitor(2, 0, 30 * ff);
    // time zero of the run is the first sample of the vectors
    circuit.source(1, [&](double time, double volts) { return driver.at(time + driver.start(), volts); });
    const double start = edge == "rise" ? 0.0 : 1.8, rail = 1.8 - start;
    const auto waves = solve::simulate(circuit, {start, start}, 3000 * ps, 0.01 * ps, 2 * ps);
    EXPECT_NEAR(waves.volts[0].back(), rail, 1e-3) << edge;
    EXPECT_NEAR(waves.volts[1].back(), rail, 1e-3) << edge;
  }
}
