// ----------------------------------------------------------------------------
// law.hpp  power-law threshold shift, lifetime and fit
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "common/kit.hpp"

namespace ogive::ageing {

enum class DeviceKind { nmos, pmos };

std::string kind_name(DeviceKind kind);

// dVth = amplitude * (duty * t) ^ exponent, t in seconds, dVth in volts.
struct Law {
  std::string name;         // hot-carrier, bias-temperature
  DeviceKind kind = DeviceKind::nmos;
  double amplitude = 0;     // V / s^exponent
  double exponent = 0;
  std::string assumption;   // sentence stating that the values are assumed
  std::string source;       // citation by title and section
};

struct AgeingModel {
  Law nmos;
  Law pmos;
  const Law& law(DeviceKind kind) const;
};

// Reads kits/KIT/ageing.toml. A missing law, key or assumption, a kind other
// than nmos or pmos, two laws for one kind, or a non-positive amplitude or
// exponent is an ogive::Error.
AgeingModel load_ageing(const std::filesystem::path& toml_path);

// Kind of a device model from the kit's NMOS and PMOS lists; an unlisted
// model is an ogive::Error.
DeviceKind device_kind(const Kit& kit, const std::string& model);

// The one place where stress hours become seconds.
double stress_seconds(double hours);

// Magnitude of the shift (V, never negative) of a device of that kind after
// the stress time at its duty. Duty outside 0..1 or negative hours: Error.
double threshold_shift(const AgeingModel& model, DeviceKind kind, double duty,
                       double stress_hours);

// Value of the gate-series source that carries a shift: the gate inside the
// device sits at V(gate) + value, so NMOS gets -shift and PMOS +shift.
double gate_source_value(DeviceKind kind, double shift);

// Seconds until the law reaches the critical shift at the device's duty;
// infinity when the duty is zero. Non-positive critical shift: Error.
double lifetime_seconds(const Law& law, double critical_shift, double duty);

// Least-squares fit of log(shift) against log(time).
struct PowerFit {
  double amplitude = 0;
  double exponent = 0;
};
// Refuses fewer than two points, unequal list sizes, equal times, and
// non-positive times or shifts.
PowerFit fit_power_law(const std::vector<double>& times, const std::vector<double>& shifts);

// Time at which the fitted shift reaches the criterion.
double fitted_lifetime(const PowerFit& fit, double criterion);

}  // namespace ogive::ageing
