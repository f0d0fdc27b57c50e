// ----------------------------------------------------------------------------
// waveform.hpp  CCS current vectors and receiver capacitance
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace ogive::ccs {

// Sampled waveform, SI units, strictly increasing time.
struct Waveform {
  std::vector<double> time;
  std::vector<double> value;
};

// Time and value columns of an ngspice wrdata file (with wr_vecnames and
// wr_singlescale), by vector name. A missing column, a garbled number or a
// non-increasing time is an ogive::Error.
Waveform read_wrdata(const std::string& text, const std::string& column,
                     const std::string& source);

// A finite number of a text field; anything else is an Error naming where.
double parse_number(const std::string& field, const std::string& where);

// Trapezoidal integral over the whole waveform.
double charge(const Waveform& current);

// Time at which the running integral reaches half of the total, by linear
// interpolation of the running integral. Zero total charge: Error.
double half_charge_time(const Waveform& current);

// Index of the sample of largest magnitude.
size_t peak_index(const Waveform& current);

struct ReductionLimits {
  size_t samples = 40;
  double charge_fraction = 0.005;      // 0.5 %
  double half_time = 0.1e-12;          // 0.1 ps
};

// At most limits.samples points of the waveform, always keeping both ends and
// the peak, chosen by inserting the point of largest deviation from the
// piecewise-linear reduced waveform. The reduced charge must lie within the
// charge fraction and its half-charge time within the half time of the raw
// waveform's, else ogive::Error with both figures.
Waveform reduce(const Waveform& raw, const ReductionLimits& limits);

// The raw waveform cut to the span where the current is at least the given
// fraction of its peak, widened by one sample at each end.
Waveform trim_to_pulse(const Waveform& raw, double fraction);

// Receiver capacitance of an input pin from the current drawn from its
// driving source, in the time order of the edge: piece 1 is the charge from
// the first slew threshold crossed to the delay threshold over that voltage
// step, piece 2 from the delay threshold to the last slew threshold crossed.
// Voltages are given as fractions of VDD; the input's own voltage waveform
// sets the crossing times. A waveform that crosses a threshold more than
// once, or never, is an Error.
// The current is positive when it flows from the driving source into the pin,
// so it is positive on a rising edge (negate the current of an ngspice voltage
// source, which is positive into its plus node). Both waveforms must share the
// same time points, else Error.
struct ReceiverPieces {
  double first = 0;    // F
  double second = 0;   // F
};
ReceiverPieces receiver_capacitance(const Waveform& pin_voltage, const Waveform& pin_current,
                                    double vdd, bool rising, double lower_fraction,
                                    double delay_fraction, double upper_fraction);

// ----------------------------------------------------------------------------
// written vectors
// ----------------------------------------------------------------------------
// A load current as it is written: cut to where it carries at least 0.2 % of
// its peak, reduced, and with the raw step at the raw half-charge time, which
// sets the bound of the half-charge check.
struct CurrentVector {
  Waveform current;
  double raw_step = 0;   // s
};
constexpr double pulse_fraction = 0.002;

// Width of the raw interval that holds the given time; outside: Error.
double raw_step_at(const Waveform& raw, double time);
CurrentVector extract_vector(const Waveform& raw, const ReductionLimits& limits);

// Text form of a vector in the run cache; garbled text is an Error.
std::string format_vector(const CurrentVector& vector);
CurrentVector parse_vector(const std::string& text, const std::string& source);

// ----------------------------------------------------------------------------
// checks
// ----------------------------------------------------------------------------
struct Comparison {
  std::string item;          // where
  double written = 0;
  double direct = 0;
  double bound = 0;          // allowed absolute error at this item
  double error() const;      // |written - direct|
  bool passes() const;       // error() <= bound
};

// Bound of a charge comparison: 3 % of the direct charge or 1 fC.
double charge_bound(double direct);
// Bound of a half-charge time: half the raw step at that time plus 0.1 ps.
double half_time_bound(double raw_step);
// Bound of a receiver capacitance: 5 % of the direct value or 0.2 fF.
double capacitance_bound(double direct);

// Comparison with the largest error relative to its bound; an empty list is
// an Error.
const Comparison& worst(const std::vector<Comparison>& comparisons);

}  // namespace ogive::ccs
