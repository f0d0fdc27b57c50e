// ----------------------------------------------------------------------------
// transient.hpp  nodal transient solver for driven nets
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "common/error.hpp"

namespace ogive::solve {

// Every limit is a count or a size, never a time of the clock on the wall.
struct SolverLimits {
  int steps = 200000;               // accepted and rejected steps together
  int newton = 50;                  // iterations of one step
  double least_step = 1e-15;        // s
  double tolerance = 1e-6;          // V, local truncation error of one step
  double newton_tolerance = 1e-9;   // V, largest update of a converged step
};

// A net that can't be solved: the reason names the count that ran out, the
// singular matrix or the step that did not converge, and no figure is given.
struct SolveFailure : Error {
  using Error::Error;
};

// Current into a node from a source controlled by that node's voltage, and
// its slope against the voltage.
struct Injection {
  double current = 0;   // A
  double slope = 0;     // A/V
};
using ControlledSource = std::function<Injection(double time, double volts)>;

// Charge of a capacitance against its voltage, and the capacitance there.
struct Charge {
  double charge = 0;        // C
  double capacitance = 0;   // F
};
using ChargeLaw = std::function<Charge(double volts)>;

// Node 0 is ground; the others are numbered from 1.
class Circuit {
public:
  explicit Circuit(int nodes);
  int nodes() const { return nodes_; }

  void resistor(int a, int b, double ohms);
  void capacitor(int a, int b, double farads);
  void charge(int a, int b, ChargeLaw law);
  void source(int node, ControlledSource current);

  struct Element;
  const std::vector<Element>& elements() const { return elements_; }

private:
  int nodes_ = 0;
  std::vector<Element> elements_;
  void check_node(int node) const;
};

struct Circuit::Element {
  enum class Kind { resistor, charge, source } kind = Kind::resistor;
  int a = 0, b = 0;
  double conductance = 0;
  ChargeLaw law;
  ControlledSource current;
};

struct Waveforms {
  std::vector<double> times;                 // s, every accepted step
  std::vector<std::vector<double>> volts;    // [node - 1][step]
  int steps = 0;                             // accepted and rejected
  int rejected = 0;
};

// Trapezoidal integration from the given node voltages at time zero to the
// stop time, the first step by backward Euler. The step follows the local
// truncation error, estimated from a second-order predictor, and never
// exceeds the largest step given.
Waveforms simulate(const Circuit& circuit, const std::vector<double>& initial, double stop,
                   double first_step, double largest_step, const SolverLimits& limits = {});

// Charge law of a receiving pin: piece 1 up to the delay threshold and
// piece 2 beyond it, in the direction of the pin's edge, from the level the
// pin starts at.
ChargeLaw receiver_law(double piece1, double piece2, double start, double threshold);

// Time at which a waveform first crosses a level in the given direction,
// interpolated linearly; none: SolveFailure.
double crossing(const std::vector<double>& times, const std::vector<double>& volts, double level,
                bool rising);

}  // namespace ogive::solve
