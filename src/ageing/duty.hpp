// ----------------------------------------------------------------------------
// duty.hpp  stress duty from simulated terminal voltages
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

#include "ageing/law.hpp"

namespace ogive::ageing {

// Gate-to-source and drain-to-source voltage magnitudes, with source and
// drain assigned by potential: the lower channel terminal is an NMOS source,
// the higher one a PMOS source.
struct Bias {
  double vgs = 0;   // NMOS: V(g) - V(s); PMOS: V(s) - V(g)
  double vds = 0;   // NMOS: V(d) - V(s); PMOS: V(s) - V(d); never negative
};
Bias assign_terminals(DeviceKind kind, double first_channel, double gate, double second_channel);

// PMOS bias-temperature stress: source-to-gate voltage above the threshold
// magnitude. NMOS hot-carrier stress: conducting in saturation (gate-to-source
// above threshold and drain-to-source above the overdrive).
bool under_stress(DeviceKind kind, const Bias& bias, double threshold);

// Fraction of the time span during which the device is under stress, each
// interval weighted by its length (a state change inside an interval is
// placed at its midpoint). Unequal lengths, fewer than two points or
// non-increasing time: Error.
double duty_factor(DeviceKind kind, double threshold, const std::vector<double>& time,
                   const std::vector<double>& first_channel, const std::vector<double>& gate,
                   const std::vector<double>& second_channel);

}  // namespace ogive::ageing
