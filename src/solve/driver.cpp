// ----------------------------------------------------------------------------
// driver.cpp  CCS driver controlled by its pin voltage
// ----------------------------------------------------------------------------
#include "solve/driver.hpp"

#include <algorithm>
#include <cmath>
#include <map>

namespace ogive::solve {

namespace {

// Linear interpolation of a sampled waveform, zero outside it.
double sample(const std::vector<double>& times, const std::vector<double>& values, double time) {
  if (times.empty() || time < times.front() || time > times.back()) return 0.0;
  const auto high = std::upper_bound(times.begin(), times.end(), time);
  if (high == times.end()) return values.back();
  const size_t k = size_t(high - times.begin());
  if (k == 0) return values.front();
  const double weight = (time - times[k - 1]) / (times[k] - times[k - 1]);
  return values[k - 1] + weight * (values[k] - values[k - 1]);
}

bool close(double a, double b) { return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b)); }

}  // namespace

std::vector<ccs::WrittenVector> vectors_of(const std::vector<ccs::WrittenVector>& all,
                                           const std::string& cell, const std::string& pin,
                                           const std::string& related, const std::string& when,
                                           const std::string& edge) {
  std::vector<ccs::WrittenVector> result;
  for (const auto& vector : all)
    if (vector.key.cell == cell && vector.key.pin == pin && vector.key.related == related &&
        vector.key.when == when && vector.key.edge == edge)
      result.push_back(vector);
  if (result.empty())
    throw Error("no current vectors for " + cell + " " + related + " to " + pin + " " + edge);
  return result;
}

CcsDriver::CcsDriver(const std::vector<ccs::WrittenVector>& vectors, double slew, double vdd) {
  if (vectors.empty()) throw Error("CCS driver without vectors");
  if (!(vdd > 0)) throw Error("CCS driver without a supply");
  const auto& edge = vectors.front().key.edge;
  if (edge != "rise" && edge != "fall") throw Error("CCS driver for an edge '" + edge + "'");
  rising_ = edge == "rise";

  // axes of the vectors
  std::vector<double> slews;
  for (const auto& vector : vectors) {
    if (vector.key.edge != edge) throw Error("CCS driver given vectors of both edges");
    auto add = [](std::vector<double>& axis, double value) {
      if (std::none_of(axis.begin(), axis.end(), [&](double known) { return close(known, value); }))
        axis.push_back(value);
    };
    add(slews, vector.key.slew);
    add(loads_, vector.key.load);
  }
  std::sort(slews.begin(), slews.end());
  std::sort(loads_.begin(), loads_.end());
  if (loads_.size() < 2) throw Error("CCS driver with fewer than two loads");
  if (slews.size() < 2 || slew < slews.front() * (1 - 1e-9) || slew > slews.back() * (1 + 1e-9))
    throw Error("input slew outside the CCS slew axis");
  size_t low = 0;
  while (low + 2 < slews.size() && slew > slews[low + 1]) ++low;
  const double weight = (slew - slews[low]) / (slews[low + 1] - slews[low]);

  auto find = [&](double at_slew, double load) -> const ccs::WrittenVector& {
    for (const auto& vector : vectors)
      if (close(vector.key.slew, at_slew) && close(vector.key.load, load)) return vector;
    throw Error("no current vector at a slew of " + std::to_string(at_slew) + " s and " +
                std::to_string(load) + " F");
  };

  // one trajectory a load, times from the input's delay-threshold crossing
  start_ = INFINITY;
  stop_ = -INFINITY;
  for (const double load : loads_) {
    const auto& below = find(slews[low], load);
    const auto& above = find(slews[low + 1], load);
    std::vector<double> shifted_below, shifted_above;
    for (double time : below.current.time) shifted_below.push_back(time - below.reference_time);
    for (double time : above.current.time) shifted_above.push_back(time - above.reference_time);
    Trajectory trajectory;
    trajectory.times = shifted_below;
    trajectory.times.insert(trajectory.times.end(), shifted_above.begin(), shifted_above.end());
    std::sort(trajectory.times.begin(), trajectory.times.end());
    trajectory.times.erase(std::unique(trajectory.times.begin(), trajectory.times.end()),
                           trajectory.times.end());
    // The vector is cut where its current falls below 0.2 % of its peak and
    // holds its charge within 0.5 %, so its voltage is scaled to end at the
    // rail; the loads' voltages then keep their order to the end.
    std::vector<double> charges;
    double charge = 0;
    for (size_t k = 0; k < trajectory.times.size(); ++k) {
      const double time = trajectory.times[k];
      const double current = (1 - weight) * sample(shifted_below, below.current.value, time) +
                             weight * sample(shifted_above, above.current.value, time);
      if (k > 0)
        charge += 0.5 * (current + trajectory.currents.back()) * (time - trajectory.times[k - 1]);
      trajectory.currents.push_back(current);
      charges.push_back(charge);
    }
    const double swing = (rising_ ? 1.0 : -1.0) * vdd;
    if (!(charge / swing > 0))
      throw Error("current vector at " + std::to_string(load) + " F carries charge of the wrong sign");
    for (double part : charges) trajectory.volts.push_back((rising_ ? 0.0 : vdd) + swing * part / charge);
    start_ = std::min(start_, trajectory.times.front());
    stop_ = std::max(stop_, trajectory.times.back());
    trajectories_.push_back(std::move(trajectory));
  }
}

Injection CcsDriver::at(double time, double volts) const {
  // voltage and current of every load at this time; before a trajectory
  // starts it sits at its first level, after it ends at its last
  const size_t n = loads_.size();
  std::vector<double> level(n), current(n);
  for (size_t j = 0; j < n; ++j) {
    const auto& trajectory = trajectories_[j];
    if (time <= trajectory.times.front()) {
      level[j] = trajectory.volts.front();
      current[j] = 0;
    } else if (time >= trajectory.times.back()) {
      level[j] = trajectory.volts.back();
      current[j] = 0;
    } else {
      level[j] = sample(trajectory.times, trajectory.volts, time);
      current[j] = sample(trajectory.times, trajectory.currents, time);
    }
  }

  // A larger load lags, so its voltage lies behind the pin's where the net
  // is heavier than it; the pair that brackets the pin sets the current.
  // Beyond the axis the current is that of its last load, because the loads'
  // voltages nearly coincide early in the edge and an extended pair would
  // drive far past either.
  size_t j = 0;
  auto ahead = [&](size_t k) { return rising_ ? level[k] >= volts : level[k] <= volts; };
  while (j + 2 < n && ahead(j + 1)) ++j;
  const double span = level[j] - level[j + 1];
  if (std::fabs(span) < 1e-12) return Injection{0.5 * (current[j] + current[j + 1]), 0.0};
  const double weight = (level[j] - volts) / span;
  if (weight <= 0) return Injection{current[j], 0.0};
  if (weight >= 1) return Injection{current[j + 1], 0.0};
  return Injection{current[j] + weight * (current[j + 1] - current[j]),
                   -(current[j + 1] - current[j]) / span};
}

}  // namespace ogive::solve
