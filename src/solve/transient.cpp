// ----------------------------------------------------------------------------
// transient.cpp  nodal transient solver for driven nets
// ----------------------------------------------------------------------------
#include "solve/transient.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include <Eigen/Dense>

namespace ogive::solve {

namespace {

std::string seconds(double time) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g s", time);
  return text;
}

}  // namespace

// ----------------------------------------------------------------------------
// circuit
// ----------------------------------------------------------------------------
Circuit::Circuit(int nodes) : nodes_(nodes) {
  if (nodes < 1) throw Error("a circuit needs a node besides ground");
}

void Circuit::check_node(int node) const {
  if (node < 0 || node > nodes_) throw Error("node " + std::to_string(node) + " is not in the circuit");
}

void Circuit::resistor(int a, int b, double ohms) {
  check_node(a);
  check_node(b);
  if (!(ohms > 0) || !std::isfinite(ohms)) throw Error("resistor of " + std::to_string(ohms) + " ohm");
  Element element;
  element.kind = Element::Kind::resistor;
  element.a = a;
  element.b = b;
  element.conductance = 1 / ohms;
  elements_.push_back(element);
}

void Circuit::capacitor(int a, int b, double farads) {
  if (!(farads >= 0) || !std::isfinite(farads))
    throw Error("capacitor of " + std::to_string(farads) + " F");
  charge(a, b, [farads](double volts) { return Charge{farads * volts, farads}; });
}

void Circuit::charge(int a, int b, ChargeLaw law) {
  check_node(a);
  check_node(b);
  if (!law) throw Error("capacitance without a charge law");
  Element element;
  element.kind = Element::Kind::charge;
  element.a = a;
  element.b = b;
  element.law = std::move(law);
  elements_.push_back(element);
}

void Circuit::source(int node, ControlledSource current) {
  check_node(node);
  if (node == 0) throw Error("a source into ground");
  if (!current) throw Error("source without a current law");
  Element element;
  element.kind = Element::Kind::source;
  element.a = node;
  element.current = std::move(current);
  elements_.push_back(element);
}

// ----------------------------------------------------------------------------
// one step
// ----------------------------------------------------------------------------
namespace {

using Vector = Eigen::VectorXd;
using Matrix = Eigen::MatrixXd;

double at(const Vector& volts, int node) { return node == 0 ? 0.0 : volts[node - 1]; }

// Currents of the charge elements at the end of a step, in element order.
struct StepState {
  Vector volts;
  std::vector<double> currents;   // charge elements; zero for the others
};

enum class Method { backward_euler, trapezoidal };

// Newton iteration of one step. Returns false where the iteration count ran
// out; a singular Jacobian is a SolveFailure.
bool newton_step(const Circuit& circuit, const StepState& before, double time, double h,
                 Method method, const SolverLimits& limits, StepState& after) {
  const int n = circuit.nodes();
  const auto& elements = circuit.elements();
  Vector volts = before.volts;
  std::vector<double> currents(elements.size(), 0.0);

  for (int iteration = 0; iteration < limits.newton; ++iteration) {
    Vector residual = Vector::Zero(n);
    Matrix jacobian = Matrix::Zero(n, n);
    auto stamp = [&](int a, int b, double current, double slope) {
      if (a) residual[a - 1] += current;
      if (b) residual[b - 1] -= current;
      if (a) jacobian(a - 1, a - 1) += slope;
      if (b) jacobian(b - 1, b - 1) += slope;
      if (a && b) {
        jacobian(a - 1, b - 1) -= slope;
        jacobian(b - 1, a - 1) -= slope;
      }
    };
    for (size_t k = 0; k < elements.size(); ++k) {
      const auto& element = elements[k];
      switch (element.kind) {
        case Circuit::Element::Kind::resistor: {
          const double across = at(volts, element.a) - at(volts, element.b);
          stamp(element.a, element.b, element.conductance * across, element.conductance);
          break;
        }
        case Circuit::Element::Kind::charge: {
          const Charge now = element.law(at(volts, element.a) - at(volts, element.b));
          const Charge then = element.law(at(before.volts, element.a) - at(before.volts, element.b));
          double current = 0, slope = 0;
          if (method == Method::backward_euler) {
            current = (now.charge - then.charge) / h;
            slope = now.capacitance / h;
          } else {
            current = 2 * (now.charge - then.charge) / h - before.currents[k];
            slope = 2 * now.capacitance / h;
          }
          currents[k] = current;
          stamp(element.a, element.b, current, slope);
          break;
        }
        case Circuit::Element::Kind::source: {
          const Injection injection = element.current(time, at(volts, element.a));
          if (!std::isfinite(injection.current) || !std::isfinite(injection.slope))
            throw SolveFailure("a source current that is not finite at " + seconds(time));
          residual[element.a - 1] -= injection.current;
          jacobian(element.a - 1, element.a - 1) -= injection.slope;
          break;
        }
      }
    }

    Eigen::FullPivLU<Matrix> solver(jacobian);
    if (!solver.isInvertible())
      throw SolveFailure("singular matrix at " + seconds(time));
    const Vector update = solver.solve(-residual);
    volts += update;
    if (!volts.allFinite()) return false;
    if (update.cwiseAbs().maxCoeff() <= limits.newton_tolerance) {
      // currents at the converged voltages
      for (size_t k = 0; k < elements.size(); ++k) {
        const auto& element = elements[k];
        if (element.kind != Circuit::Element::Kind::charge) continue;
        const Charge now = element.law(at(volts, element.a) - at(volts, element.b));
        const Charge then = element.law(at(before.volts, element.a) - at(before.volts, element.b));
        currents[k] = method == Method::backward_euler
                          ? (now.charge - then.charge) / h
                          : 2 * (now.charge - then.charge) / h - before.currents[k];
      }
      after.volts = volts;
      after.currents = currents;
      return true;
    }
  }
  return false;
}

}  // namespace

// ----------------------------------------------------------------------------
// integration
// ----------------------------------------------------------------------------
Waveforms simulate(const Circuit& circuit, const std::vector<double>& initial, double stop,
                   double first_step, double largest_step, const SolverLimits& limits) {
  const int n = circuit.nodes();
  if (int(initial.size()) != n) throw Error("initial voltages do not match the nodes");
  if (!(stop > 0) || !(first_step > 0) || !(largest_step >= first_step))
    throw Error("transient without a positive stop time and steps");
  if (first_step < limits.least_step)
    throw SolveFailure("first step below the smallest step of " + seconds(limits.least_step));

  Waveforms result;
  result.volts.assign(n, {});
  StepState state;
  state.volts = Eigen::Map<const Vector>(initial.data(), n);
  state.currents.assign(circuit.elements().size(), 0.0);
  auto record = [&](double time) {
    result.times.push_back(time);
    for (int k = 0; k < n; ++k) result.volts[k].push_back(state.volts[k]);
  };
  record(0);

  double time = 0, h = first_step;
  Vector slope = Vector::Zero(n), previous_slope = Vector::Zero(n);
  double previous_h = 0;
  bool first = true;
  while (time < stop * (1 - 1e-12)) {
    if (++result.steps > limits.steps)
      throw SolveFailure("step count of " + std::to_string(limits.steps) + " ran out at " +
                         seconds(time));
    h = std::min({h, largest_step, stop - time});
    if (h < limits.least_step)
      throw SolveFailure("step below the smallest step of " + std::to_string(limits.least_step) +
                         " s at " + seconds(time));

    StepState next;
    const Method method = first ? Method::backward_euler : Method::trapezoidal;
    if (!newton_step(circuit, state, time + h, h, method, limits, next)) {
      if (h * 0.25 < limits.least_step)
        throw SolveFailure("Newton iteration did not converge in " + std::to_string(limits.newton) +
                           " iterations at the smallest step, at " + seconds(time));
      ++result.rejected;
      h *= 0.25;
      continue;
    }

    // local truncation error against a second-order predictor
    const Vector next_slope = first ? Vector((next.volts - state.volts) / h)
                                    : Vector(2 * (next.volts - state.volts) / h - slope);
    double error = 0;
    if (!first && previous_h > 0) {
      const double ratio = h / previous_h;
      const Vector predicted =
          state.volts + h * ((1 + 0.5 * ratio) * slope - 0.5 * ratio * previous_slope);
      error = (next.volts - predicted).cwiseAbs().maxCoeff() / 6;
    }
    if (error > limits.tolerance) {
      ++result.rejected;
      const double shrink = std::clamp(0.9 * std::cbrt(limits.tolerance / error), 0.2, 0.9);
      if (h * shrink < limits.least_step)
        throw SolveFailure("step below the smallest step of " + seconds(limits.least_step) + " at " +
                           seconds(time) + " for its truncation error");
      h *= shrink;
      continue;
    }

    time += h;
    previous_slope = first ? next_slope : slope;
    slope = next_slope;
    previous_h = h;
    state = next;
    first = false;
    record(time);
    const double grow = error > 0 ? std::clamp(0.9 * std::cbrt(limits.tolerance / error), 0.5, 2.0) : 2.0;
    h *= grow;
  }
  return result;
}

// ----------------------------------------------------------------------------
// receiving pin and crossings
// ----------------------------------------------------------------------------
ChargeLaw receiver_law(double piece1, double piece2, double start, double threshold) {
  if (!(piece1 >= 0) || !(piece2 >= 0)) throw Error("receiver piece below zero");
  const bool rising = threshold > start;
  return [=](double volts) {
    const bool beyond = rising ? volts > threshold : volts < threshold;
    if (!beyond) return Charge{piece1 * volts, piece1};
    return Charge{piece1 * threshold + piece2 * (volts - threshold), piece2};
  };
}

double crossing(const std::vector<double>& times, const std::vector<double>& volts, double level,
                bool rising) {
  if (times.size() != volts.size()) throw Error("waveform of unequal lengths");
  for (size_t k = 1; k < times.size(); ++k) {
    const double low = volts[k - 1], high = volts[k];
    const bool crossed = rising ? (low < level && high >= level) : (low > level && high <= level);
    if (crossed) return times[k - 1] + (level - low) / (high - low) * (times[k] - times[k - 1]);
  }
  throw SolveFailure(std::string("waveform never crosses ") + std::to_string(level) + " V " +
                     (rising ? "rising" : "falling"));
}

}  // namespace ogive::solve
