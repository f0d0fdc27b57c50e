// ----------------------------------------------------------------------------
// waveform.cpp  CCS current vectors and receiver capacitance
// ----------------------------------------------------------------------------
#include "ccs/waveform.hpp"

#include <algorithm>
#include <queue>
#include <tuple>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstddef>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"

namespace ogive::ccs {
namespace {

std::string figure(double value) {
  std::ostringstream out;
  out.precision(6);
  out << value;
  return out.str();
}

void check_waveform(const Waveform& waveform, const char* what) {
  if (waveform.time.size() != waveform.value.size())
    throw Error(std::string(what) + " has " + std::to_string(waveform.time.size()) +
                " time points and " + std::to_string(waveform.value.size()) + " values");
  if (waveform.time.size() < 2)
    throw Error(std::string(what) + " has fewer than two samples");
  for (std::size_t i = 1; i < waveform.time.size(); ++i)
    if (!(waveform.time[i] > waveform.time[i - 1]))
      throw Error(std::string(what) + " time is not strictly increasing at sample " +
                  std::to_string(i));
}

// Running trapezoidal integral, one entry per sample
std::vector<double> running_charge(const Waveform& current) {
  std::vector<double> running(current.time.size(), 0.0);
  for (std::size_t i = 1; i < current.time.size(); ++i)
    running[i] = running[i - 1] + 0.5 * (current.value[i] + current.value[i - 1]) *
                                      (current.time[i] - current.time[i - 1]);
  return running;
}

double value_at(const Waveform& waveform, std::size_t low, double t) {
  const double t0 = waveform.time[low];
  const double t1 = waveform.time[low + 1];
  const double v0 = waveform.value[low];
  const double v1 = waveform.value[low + 1];
  return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

// Integral of the piecewise-linear waveform from start to stop, both inside
// its time span and start <= stop
double integral(const Waveform& waveform, double start, double stop) {
  const auto& time = waveform.time;
  std::size_t low = 0;
  while (low + 2 < time.size() && time[low + 1] <= start) ++low;

  double sum = 0;
  double t = start;
  double v = value_at(waveform, low, start);
  for (std::size_t i = low + 1; i < time.size() && time[i] < stop; ++i) {
    sum += 0.5 * (v + waveform.value[i]) * (time[i] - t);
    t = time[i];
    v = waveform.value[i];
    low = i;
  }
  if (low + 1 >= time.size()) low = time.size() - 2;
  sum += 0.5 * (v + value_at(waveform, low, stop)) * (stop - t);
  return sum;
}

// Time at which the voltage passes the level in the direction of the edge. A
// sample exactly on the level counts as having passed it.
double crossing_time(const Waveform& voltage, double level, bool rising, const char* name) {
  std::size_t forward = 0;
  std::size_t backward = 0;
  double time = 0;
  for (std::size_t i = 0; i + 1 < voltage.time.size(); ++i) {
    const double v0 = voltage.value[i];
    const double v1 = voltage.value[i + 1];
    const bool passed_before = rising ? v0 >= level : v0 <= level;
    const bool passed_after = rising ? v1 >= level : v1 <= level;
    if (!passed_before && passed_after) {
      ++forward;
      time = voltage.time[i] + (level - v0) / (v1 - v0) * (voltage.time[i + 1] - voltage.time[i]);
    } else if (passed_before && !passed_after) {
      ++backward;
    }
  }
  if (forward != 1 || backward != 0)
    throw Error(std::string("receiver capacitance: pin voltage crosses the ") + name +
                " threshold (" + figure(level) + " V) " + std::to_string(forward) +
                " times " + (rising ? "rising" : "falling") + " and " +
                std::to_string(backward) + " times against the edge");
  return time;
}

}  // namespace

// ----------------------------------------------------------------------------
// wrdata reader
// ----------------------------------------------------------------------------
Waveform read_wrdata(const std::string& text, const std::string& column,
                     const std::string& source) {
  std::istringstream in(text);
  std::string line;
  std::size_t line_number = 0;
  std::vector<std::string> names;
  std::size_t wanted = 0;
  Waveform waveform;

  while (std::getline(in, line)) {
    ++line_number;
    const std::vector<std::string> fields = split(line);
    if (fields.empty()) continue;
    const std::string where = source + ":" + std::to_string(line_number);

    // Vector names
    if (names.empty()) {
      names = fields;
      const std::string key = lower(column);
      auto found = std::find_if(names.begin(), names.end(),
                                [&](const std::string& name) { return lower(name) == key; });
      if (found == names.end())
        throw Error(where + ": no column '" + column + "' among the vector names");
      wanted = static_cast<std::size_t>(found - names.begin());
      continue;
    }

    // Data row
    if (fields.size() != names.size())
      throw Error(where + ": " + std::to_string(fields.size()) + " values for " +
                  std::to_string(names.size()) + " vectors");
    const double time = parse_number(fields[0], where);
    const double value = parse_number(fields[wanted], where);
    for (std::size_t i = 1; i < fields.size(); ++i)
      if (i != wanted) parse_number(fields[i], where);
    if (!waveform.time.empty() && !(time > waveform.time.back()))
      throw Error(where + ": time " + fields[0] + " does not increase");
    waveform.time.push_back(time);
    waveform.value.push_back(value);
  }

  if (names.empty()) throw Error(source + ": no vector names");
  if (waveform.time.size() < 2)
    throw Error(source + ": " + std::to_string(waveform.time.size()) +
                " data rows, at least two are needed");
  return waveform;
}

// ----------------------------------------------------------------------------
// charge and peak
// ----------------------------------------------------------------------------
double charge(const Waveform& current) {
  check_waveform(current, "current waveform");
  return running_charge(current).back();
}

double half_charge_time(const Waveform& current) {
  check_waveform(current, "current waveform");
  const std::vector<double> running = running_charge(current);
  const double total = running.back();
  if (total == 0 || !std::isfinite(total))
    throw Error("half-charge time: total charge is " + figure(total) + " C");

  // First interval where the running integral reaches half the signed total
  const double half = 0.5 * total;
  for (std::size_t i = 1; i < running.size(); ++i) {
    const bool reached = total > 0 ? running[i] >= half : running[i] <= half;
    if (!reached) continue;
    const double step = running[i] - running[i - 1];
    const double dt = current.time[i] - current.time[i - 1];
    return current.time[i - 1] + (half - running[i - 1]) / step * dt;
  }
  throw Error("half-charge time: running charge never reaches half the total");
}

size_t peak_index(const Waveform& current) {
  if (current.value.empty()) throw Error("peak of an empty waveform");
  std::size_t peak = 0;
  for (std::size_t i = 1; i < current.value.size(); ++i)
    if (std::fabs(current.value[i]) > std::fabs(current.value[peak])) peak = i;
  return peak;
}

// ----------------------------------------------------------------------------
// trim and reduce
// ----------------------------------------------------------------------------
Waveform trim_to_pulse(const Waveform& raw, double fraction) {
  check_waveform(raw, "current waveform");
  if (!(fraction >= 0 && fraction <= 1))
    throw Error("pulse trim fraction " + figure(fraction) + " is outside 0 to 1");
  const double peak = std::fabs(raw.value[peak_index(raw)]);
  if (peak == 0) throw Error("pulse trim: the current is zero throughout");

  const double level = fraction * peak;
  std::size_t first = raw.value.size();
  std::size_t last = 0;
  for (std::size_t i = 0; i < raw.value.size(); ++i) {
    if (std::fabs(raw.value[i]) < level) continue;
    first = std::min(first, i);
    last = i;
  }

  const std::size_t begin = first > 0 ? first - 1 : 0;
  const std::size_t end = std::min(last + 1, raw.value.size() - 1);
  Waveform trimmed;
  trimmed.time.assign(raw.time.begin() + begin, raw.time.begin() + end + 1);
  trimmed.value.assign(raw.value.begin() + begin, raw.value.begin() + end + 1);
  return trimmed;
}

Waveform reduce(const Waveform& raw, const ReductionLimits& limits) {
  check_waveform(raw, "current waveform");
  const std::size_t count = raw.time.size();

  // Ends and peak
  std::vector<bool> kept(count, true);
  std::vector<bool> fixed(count, false);
  fixed.front() = true;
  fixed.back() = true;
  fixed[peak_index(raw)] = true;

  // The two raw samples around the half-charge time are kept as well, where
  // the sample count leaves room. Without them the least area error left the
  // half-charge time 2 ps off on sky130 buf_1 while the charge agreed within
  // 0.01 %.
  const double half_charge = half_charge_time(raw);
  for (std::size_t k = 1; k < count; ++k)
    if (raw.time[k - 1] <= half_charge && half_charge <= raw.time[k]) {
      std::vector<bool> with_half = fixed;
      with_half[k - 1] = true;
      with_half[k] = true;
      if (static_cast<std::size_t>(std::count(with_half.begin(), with_half.end(), true)) <=
          limits.samples)
        fixed = with_half;
      break;
    }
  const auto protected_count = static_cast<std::size_t>(std::count(fixed.begin(), fixed.end(), true));
  if (limits.samples < protected_count)
    throw Error("reduction to " + std::to_string(limits.samples) +
                " samples cannot keep both ends and the peak");

  // Smallest charge change first: removing a sample changes the trapezoid
  // integral by the signed area of the triangle it spans with its neighbours.
  std::vector<std::size_t> previous(count), next(count);
  for (std::size_t i = 0; i < count; ++i) {
    previous[i] = i == 0 ? 0 : i - 1;
    next[i] = i + 1;
  }
  auto removal_change = [&](std::size_t k) {
    const std::size_t p = previous[k], q = next[k];
    const double chord = 0.5 * (raw.value[p] + raw.value[q]) * (raw.time[q] - raw.time[p]);
    const double path = 0.5 * (raw.value[p] + raw.value[k]) * (raw.time[k] - raw.time[p]) +
                        0.5 * (raw.value[k] + raw.value[q]) * (raw.time[q] - raw.time[k]);
    return std::fabs(chord - path);
  };
  using Entry = std::tuple<double, std::size_t, std::size_t, std::size_t>;
  std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> queue;
  for (std::size_t k = 1; k + 1 < count; ++k)
    if (!fixed[k]) queue.emplace(removal_change(k), k, previous[k], next[k]);
  std::size_t remaining = count;
  const std::size_t thinned_samples = std::max<std::size_t>(limits.samples, 300);
  while (remaining > thinned_samples && !queue.empty()) {
    const auto [change, k, p, q] = queue.top();
    queue.pop();
    if (!kept[k] || previous[k] != p || next[k] != q) continue;
    kept[k] = false;
    next[p] = q;
    previous[q] = p;
    --remaining;
    for (std::size_t j : {p, q})
      if (!fixed[j] && kept[j]) queue.emplace(removal_change(j), j, previous[j], next[j]);
  }

  // The written samples are chosen for the shape of the running charge first.
  // Where that choice can't meet the charge and half-charge limits, even with
  // slides, the summed area error alone chooses them (a 20-sample reduction
  // of a smooth rise and tail on a 59 ps raw step needs it).
  const std::vector<bool> thinned_kept = kept;
  auto select = [&](bool shape) -> Waveform {
    std::vector<bool> kept = thinned_kept;
    // The greedy removal stops at thinned_samples, and a dynamic program then
    // picks the written samples among those, the least summed segment error
    // first. The greedy removal alone missed the charge by
    // 0.7 % on a sky130 buf_1 tail, where the best choice misses by 0.02 %.
    std::vector<std::size_t> thinned;
    for (std::size_t i = 0; i < count; ++i)
      if (kept[i]) thinned.push_back(i);
    const std::size_t points = thinned.size();
    const std::size_t wanted = std::min(limits.samples, points);
    const std::vector<double> running = running_charge(raw);
    std::vector<std::size_t> fixed_before(count + 1, 0);
    for (std::size_t i = 0; i < count; ++i) fixed_before[i + 1] = fixed_before[i] + fixed[i];
    // A segment's error is the largest gap between its chord's running charge
    // and the raw one at the thinned samples it spans, which is the output
    // voltage error on a capacitive load. The net area of a chord across the
    // S-shaped front of a pulse cancels, and as the measure it let one chord
    // span the whole front of sky130 ebufn_4 A to Z (20 to 80 % of the voltage
    // 73 ps against ngspice's 46 ps at age1y, 53 ps and 15.7 fF).
    std::vector<std::vector<double>> spread(points, std::vector<double>(points, 0.0));
    for (std::size_t p = 0; p < points && shape; ++p)
      for (std::size_t r = p + 1; r < points; ++r) {
        const std::size_t a = thinned[p], b = thinned[r];
        const double slope = (raw.value[b] - raw.value[a]) / (raw.time[b] - raw.time[a]);
        double largest = 0;
        for (std::size_t m = p + 1; m <= r; ++m) {
          const double step = raw.time[thinned[m]] - raw.time[a];
          const double chord = raw.value[a] * step + 0.5 * slope * step * step;
          largest = std::max(largest, std::fabs(chord - (running[thinned[m]] - running[a])));
        }
        spread[p][r] = largest;
      }
    auto segment_error = [&](std::size_t p, std::size_t r) {
      const std::size_t a = thinned[p], b = thinned[r];
      if (fixed_before[b] > fixed_before[a + 1]) return std::numeric_limits<double>::infinity();
      const double chord = 0.5 * (raw.value[a] + raw.value[b]) * (raw.time[b] - raw.time[a]);
      return (shape ? spread[p][r] : 0.0) + std::fabs(chord - (running[b] - running[a]));
    };
    const double infinity = std::numeric_limits<double>::infinity();
    std::vector<std::vector<double>> best(wanted + 1, std::vector<double>(points, infinity));
    std::vector<std::vector<std::size_t>> from(wanted + 1, std::vector<std::size_t>(points, 0));
    best[1][0] = 0;
    for (std::size_t k = 2; k <= wanted; ++k)
      for (std::size_t r = 1; r < points; ++r)
        for (std::size_t p = k - 2; p < r; ++p) {
          if (best[k - 1][p] == infinity) continue;
          const double total = best[k - 1][p] + segment_error(p, r);
          if (total < best[k][r]) {
            best[k][r] = total;
            from[k][r] = p;
          }
        }
    if (best[wanted][points - 1] == infinity)
      throw Error("reduction to " + std::to_string(wanted) + " samples found no path");
    std::fill(kept.begin(), kept.end(), false);
    for (std::size_t k = wanted, r = points - 1; k >= 1; --k) {
      kept[thinned[r]] = true;
      if (k == 1) break;
      r = from[k][r];
    }

    // Each kept sample may then move between its neighbours to bring the
    // charge and the half-charge time closer to the raw ones, because the area
    // errors before the half-charge point all shift that time one way.
    std::vector<std::size_t> chosen;
    for (std::size_t i = 0; i < count; ++i)
      if (kept[i]) chosen.push_back(i);
    const double raw_total = charge(raw);
    const double raw_half_time = half_charge_time(raw);
    auto subset = [&](const std::vector<std::size_t>& indices) {
      Waveform part;
      for (std::size_t i : indices) {
        part.time.push_back(raw.time[i]);
        part.value.push_back(raw.value[i]);
      }
      return part;
    };
    auto cost = [&](const std::vector<std::size_t>& indices) {
      const Waveform part = subset(indices);
      const double charge_error =
          (charge(part) - raw_total) / (limits.charge_fraction * std::fabs(raw_total));
      const double time_error = (half_charge_time(part) - raw_half_time) / limits.half_time;
      return std::max(std::fabs(charge_error), std::fabs(time_error));
    };
    double least = cost(chosen);
    for (int sweep = 0; sweep < 20 && least > 0.5; ++sweep) {
      bool improved = false;
      for (std::size_t i = 1; i + 1 < chosen.size(); ++i) {
        if (fixed[chosen[i]]) continue;
        for (std::size_t candidate = chosen[i - 1] + 1; candidate < chosen[i + 1]; ++candidate) {
          if (candidate == chosen[i]) continue;
          const std::size_t was = chosen[i];
          chosen[i] = candidate;
          const double trial = cost(chosen);
          if (trial < least) {
            least = trial;
            improved = true;
          } else {
            chosen[i] = was;
          }
        }
      }
      if (!improved) break;
    }
    std::fill(kept.begin(), kept.end(), false);
    for (std::size_t i : chosen) kept[i] = true;

    Waveform reduced;
    std::vector<bool> pinned;
    for (std::size_t i = 0; i < count; ++i) {
      if (!kept[i]) continue;
      reduced.time.push_back(raw.time[i]);
      reduced.value.push_back(raw.value[i]);
      pinned.push_back(fixed[i]);
    }

    // Slides between raw samples. A kept sample may slide along the raw
    // piecewise-linear waveform between its neighbours. On a wide pulse with a
    // 20 ps raw step (sky130 buf_1 at a slow input) no choice among the raw
    // samples holds the half-charge time within 0.1 ps, because the small area
    // errors of the trapezoids before it all lean one way. One slide before the
    // half-charge samples and one after them cancel the two sums.
    auto interpolated = [&](double t) {
      const auto upper = std::upper_bound(raw.time.begin(), raw.time.end(), t);
      std::size_t low = static_cast<std::size_t>(upper - raw.time.begin());
      low = low == 0 ? 0 : std::min(low - 1, count - 2);
      return value_at(raw, low, t);
    };
    // The slides minimise the sum of squares of the two errors, which has no
    // kink where they are equal, and each slide is searched on three nested
    // grids. On sg13g2 ebufn_2 at 2.5 ns and 604 fF the half-charge time moved
    // by 0.1 ps for every 1 ps of one sample's slide, finer than one grid of
    // 64 positions between its neighbours could place it.
    double charge_error = 0, time_error = 0;
    auto reduced_cost = [&](const Waveform& part) {
      charge_error = (charge(part) - raw_total) / (limits.charge_fraction * std::fabs(raw_total));
      time_error = (half_charge_time(part) - raw_half_time) / limits.half_time;
      return charge_error * charge_error + time_error * time_error;
    };
    double reduced_least = reduced_cost(reduced);
    auto within_half = [&] { return std::fabs(charge_error) <= 0.5 && std::fabs(time_error) <= 0.5; };
    for (int round = 0; round < 8 && !within_half(); ++round)
      for (std::size_t j = 1; j + 1 < reduced.time.size(); ++j) {
        if (pinned[j]) continue;
        const double was_time = reduced.time[j], was_value = reduced.value[j];
        double best_time = was_time;
        // A slide stays a sixty-fourth of the interval, and at least 10 fs, off
        // each neighbour, so that the written times (seven digits in ns) stay
        // strictly increasing.
        const double span = reduced.time[j + 1] - reduced.time[j - 1];
        const double gap = std::max(span / 64.0, 10e-15);
        const double lowest = reduced.time[j - 1] + gap, highest = reduced.time[j + 1] - gap;
        if (!(lowest < highest)) continue;
        double low = lowest, high = highest;
        for (int level = 0; level < 3; ++level) {
          const double step_width = (high - low) / 64.0;
          for (int step = 0; step <= 64; ++step) {
            const double t = low + step_width * step;
            reduced.time[j] = t;
            reduced.value[j] = interpolated(t);
            const double trial = reduced_cost(reduced);
            if (trial < reduced_least) {
              reduced_least = trial;
              best_time = t;
            }
          }
          low = std::max(lowest, best_time - step_width);
          high = std::min(highest, best_time + step_width);
        }
        reduced.time[j] = best_time;
        reduced.value[j] = best_time == was_time ? was_value : interpolated(best_time);
        reduced_cost(reduced);
      }

    // Charge and half-charge time against the raw waveform
    const double raw_charge = charge(raw);
    const double reduced_charge = charge(reduced);
    if (!(std::fabs(reduced_charge - raw_charge) <= limits.charge_fraction * std::fabs(raw_charge)))
      throw Error("reduced charge " + figure(reduced_charge) + " C differs from the raw " +
                  figure(raw_charge) + " C by more than " +
                  figure(100 * limits.charge_fraction) + " %");
    const double raw_half = half_charge_time(raw);
    const double reduced_half = half_charge_time(reduced);
    if (!(std::fabs(reduced_half - raw_half) <= limits.half_time))
      throw Error("reduced half-charge time " + figure(reduced_half) + " s differs from the raw " +
                  figure(raw_half) + " s by more than " + figure(limits.half_time) + " s");
    return reduced;
  };
  try {
    return select(true);
  } catch (const Error&) {
    return select(false);
  }
}

// ----------------------------------------------------------------------------
// written vectors
// ----------------------------------------------------------------------------
double parse_number(const std::string& field, const std::string& where) {
  const char* begin = field.c_str();
  char* end = nullptr;
  errno = 0;
  const double value = std::strtod(begin, &end);
  if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw Error(where + ": garbled number '" + field + "'");
  return value;
}

double raw_step_at(const Waveform& raw, double time) {
  check_waveform(raw, "raw waveform");
  for (std::size_t k = 0; k + 1 < raw.time.size(); ++k)
    if (raw.time[k] <= time && time <= raw.time[k + 1]) return raw.time[k + 1] - raw.time[k];
  throw Error("time " + figure(time) + " s lies outside the raw waveform");
}

CurrentVector extract_vector(const Waveform& raw, const ReductionLimits& limits) {
  const Waveform pulse = trim_to_pulse(raw, pulse_fraction);
  CurrentVector vector;
  vector.current = reduce(pulse, limits);
  vector.raw_step = raw_step_at(pulse, half_charge_time(pulse));
  return vector;
}

std::string format_vector(const CurrentVector& vector) {
  check_waveform(vector.current, "current vector");
  char line[80];
  std::snprintf(line, sizeof line, "raw_step %.12e\n", vector.raw_step);
  std::string text = line;
  for (std::size_t k = 0; k < vector.current.time.size(); ++k) {
    std::snprintf(line, sizeof line, "%.12e %.12e\n", vector.current.time[k],
                  vector.current.value[k]);
    text += line;
  }
  return text;
}

CurrentVector parse_vector(const std::string& text, const std::string& source) {
  std::istringstream stream(text);
  std::string line;
  CurrentVector vector;
  if (!std::getline(stream, line) || line.rfind("raw_step ", 0) != 0)
    throw Error(source + ": current vector has no raw step line");
  vector.raw_step = parse_number(line.substr(9), source);
  while (std::getline(stream, line)) {
    std::istringstream fields(line);
    std::string time, value, extra;
    if (!(fields >> time >> value) || (fields >> extra))
      throw Error(source + ": current vector line '" + line + "' is garbled");
    vector.current.time.push_back(parse_number(time, source));
    vector.current.value.push_back(parse_number(value, source));
  }
  check_waveform(vector.current, "current vector");
  if (!(vector.raw_step > 0)) throw Error(source + ": current vector raw step not positive");
  return vector;
}

// ----------------------------------------------------------------------------
// receiver capacitance
// ----------------------------------------------------------------------------
ReceiverPieces receiver_capacitance(const Waveform& pin_voltage, const Waveform& pin_current,
                                    double vdd, bool rising, double lower_fraction,
                                    double delay_fraction, double upper_fraction) {
  check_waveform(pin_voltage, "pin voltage");
  check_waveform(pin_current, "pin current");
  if (pin_voltage.time != pin_current.time)
    throw Error("receiver capacitance: pin voltage and current have different time points");
  if (!(vdd > 0 && std::isfinite(vdd)))
    throw Error("receiver capacitance: VDD " + figure(vdd) + " V is not positive");
  if (!(0 < lower_fraction && lower_fraction < delay_fraction && delay_fraction < upper_fraction &&
        upper_fraction < 1))
    throw Error("receiver capacitance: thresholds " + figure(lower_fraction) + ", " +
                figure(delay_fraction) + ", " + figure(upper_fraction) +
                " are not increasing fractions between 0 and 1");

  // Thresholds in the order the edge crosses them
  const double first_level = (rising ? lower_fraction : upper_fraction) * vdd;
  const double delay_level = delay_fraction * vdd;
  const double last_level = (rising ? upper_fraction : lower_fraction) * vdd;
  const double first_time = crossing_time(pin_voltage, first_level, rising, "first slew");
  const double delay_time = crossing_time(pin_voltage, delay_level, rising, "delay");
  const double last_time = crossing_time(pin_voltage, last_level, rising, "last slew");
  if (!(first_time < delay_time && delay_time < last_time))
    throw Error("receiver capacitance: threshold crossings are out of order");

  ReceiverPieces pieces;
  pieces.first = std::fabs(integral(pin_current, first_time, delay_time)) /
                 std::fabs(delay_level - first_level);
  pieces.second = std::fabs(integral(pin_current, delay_time, last_time)) /
                  std::fabs(last_level - delay_level);
  return pieces;
}

// ----------------------------------------------------------------------------
// checks
// ----------------------------------------------------------------------------
double Comparison::error() const { return std::fabs(written - direct); }

bool Comparison::passes() const { return error() <= bound; }

double charge_bound(double direct) { return std::max(0.03 * std::fabs(direct), 1e-15); }

double half_time_bound(double raw_step) { return 0.5 * raw_step + 0.1e-12; }

double capacitance_bound(double direct) { return std::max(0.05 * std::fabs(direct), 0.2e-15); }

const Comparison& worst(const std::vector<Comparison>& comparisons) {
  if (comparisons.empty()) throw Error("no comparisons to rank");

  // A non-finite error or a nonzero error against a zero bound ranks first.
  auto ratio = [](const Comparison& comparison) {
    const double error = comparison.error();
    if (!std::isfinite(error)) return std::numeric_limits<double>::infinity();
    if (comparison.bound == 0)
      return error > 0 ? std::numeric_limits<double>::infinity() : 0.0;
    return error / std::fabs(comparison.bound);
  };

  std::size_t chosen = 0;
  double largest = ratio(comparisons[0]);
  for (std::size_t i = 1; i < comparisons.size(); ++i) {
    const double candidate = ratio(comparisons[i]);
    if (candidate > largest) {
      largest = candidate;
      chosen = i;
    }
  }
  return comparisons[chosen];
}

}  // namespace ogive::ccs
