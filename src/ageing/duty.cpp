// ----------------------------------------------------------------------------
// duty.cpp  stress duty from simulated terminal voltages
// ----------------------------------------------------------------------------
#include "ageing/duty.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "common/error.hpp"

namespace ogive::ageing {

namespace {

void check_threshold(double threshold) {
  if (!(threshold > 0.0) || !std::isfinite(threshold))
    throw Error("stress threshold " + std::to_string(threshold) + " V must be positive");
}

}  // namespace

// ----------------------------------------------------------------------------
// bias
// ----------------------------------------------------------------------------
Bias assign_terminals(DeviceKind kind, double first_channel, double gate, double second_channel) {
  const double low = std::min(first_channel, second_channel);
  const double high = std::max(first_channel, second_channel);

  Bias bias;
  if (kind == DeviceKind::nmos) {
    bias.vgs = gate - low;
    bias.vds = high - low;
  } else {
    bias.vgs = high - gate;
    bias.vds = high - low;
  }
  return bias;
}

bool under_stress(DeviceKind kind, const Bias& bias, double threshold) {
  check_threshold(threshold);
  if (kind == DeviceKind::pmos)
    return bias.vgs > threshold;
  return bias.vgs > threshold && bias.vds > bias.vgs - threshold;
}

// ----------------------------------------------------------------------------
// duty
// ----------------------------------------------------------------------------
double duty_factor(DeviceKind kind, double threshold, const std::vector<double>& time,
                   const std::vector<double>& first_channel, const std::vector<double>& gate,
                   const std::vector<double>& second_channel) {
  check_threshold(threshold);
  const std::size_t count = time.size();
  if (first_channel.size() != count || gate.size() != count || second_channel.size() != count)
    throw Error("duty factor: waveforms of unequal length (time " + std::to_string(count) +
                ", channel " + std::to_string(first_channel.size()) + ", gate " +
                std::to_string(gate.size()) + ", channel " +
                std::to_string(second_channel.size()) + ")");
  if (count < 2)
    throw Error("duty factor needs at least two time points");

  std::vector<bool> stressed(count);
  for (std::size_t k = 0; k < count; ++k) {
    if (!std::isfinite(time[k]) || !std::isfinite(first_channel[k]) ||
        !std::isfinite(gate[k]) || !std::isfinite(second_channel[k]))
      throw Error("duty factor: point " + std::to_string(k) + " is not finite");
    if (k > 0 && !(time[k] > time[k - 1]))
      throw Error("duty factor: time does not increase at point " + std::to_string(k));
    stressed[k] = under_stress(kind, assign_terminals(kind, first_channel[k], gate[k],
                                                      second_channel[k]), threshold);
  }

  // a change of state inside an interval counts half of it
  double stressed_time = 0;
  for (std::size_t k = 0; k + 1 < count; ++k) {
    const double length = time[k + 1] - time[k];
    const int ends = int(stressed[k]) + int(stressed[k + 1]);
    stressed_time += 0.5 * ends * length;
  }
  return stressed_time / (time.back() - time.front());
}

}  // namespace ogive::ageing
