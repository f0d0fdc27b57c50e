// ----------------------------------------------------------------------------
// driver.hpp  CCS driver controlled by its pin voltage
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

#include "ccs/check.hpp"
#include "solve/transient.hpp"

namespace ogive::solve {

// The output current vectors of one arc, state and output edge at one input
// slew. Each load's vector is interpolated in slew between the two grid slews
// around it, with times from the input's delay-threshold crossing, and its
// current integrated over that load gives the pin voltage it would make
// there. At a time and pin voltage the current is interpolated across the
// loads whose voltages at that time lie on either side of the pin's.
class CcsDriver {
public:
  // vectors: every slew and load of one arc, state and edge. A slew outside
  // the vectors' axis, fewer than two loads or a vector missing at one slew
  // and load is an Error.
  CcsDriver(const std::vector<ccs::WrittenVector>& vectors, double slew, double vdd);

  Injection at(double time, double volts) const;
  double start() const { return start_; }   // first current sample, s
  double stop() const { return stop_; }     // last current sample, s
  bool rising() const { return rising_; }
  const std::vector<double>& loads() const { return loads_; }

private:
  struct Trajectory {
    std::vector<double> times;     // s
    std::vector<double> currents;  // A, positive into the pin's net
    std::vector<double> volts;     // V, over the trajectory's own load
  };
  std::vector<double> loads_;
  std::vector<Trajectory> trajectories_;
  bool rising_ = true;
  double start_ = 0, stop_ = 0;
};

// The vectors of one cell, output pin, related pin, when and output edge.
std::vector<ccs::WrittenVector> vectors_of(const std::vector<ccs::WrittenVector>& all,
                                           const std::string& cell, const std::string& pin,
                                           const std::string& related, const std::string& when,
                                           const std::string& edge);

}  // namespace ogive::solve
