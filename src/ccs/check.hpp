// ----------------------------------------------------------------------------
// check.hpp  written current vectors against ngspice's measures
// ----------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <set>
#include <string>
#include <vector>

#include "ccs/waveform.hpp"
#include "liberty/ast.hpp"
#include "liberty/header.hpp"

namespace ogive::ccs {

// Where a vector sits: cell, output pin, related pin, when, output edge, and
// its slew and load (SI units).
struct VectorKey {
  std::string cell, pin, related, when, edge;
  double slew = 0;
  double load = 0;
  std::string name() const;
  bool matches(const VectorKey& other) const;   // slew and load within 1e-6
};

// ngspice's own figures of the run that made one vector, times from the
// start of the input edge.
struct VectorMeasure {
  VectorKey key;
  double reference_time = 0;
  double charge = 0;
  double half_time = 0;
  double raw_step = 0;
};
std::vector<VectorMeasure> read_measures(const std::string& text, const std::string& source);

struct WrittenVector {
  VectorKey key;
  double reference_time = 0;
  Waveform current;
};
// Every output_current_rise and output_current_fall vector of a library, in
// SI units. A garbled or truncated vector is an Error.
std::vector<WrittenVector> read_vectors(const liberty::Group& library,
                                        const liberty::Units& units);

// Charge and half-charge time of every written vector against the measures
// of its own run. A vector without measures, or measures without a vector,
// is an Error.
struct VectorCheck {
  std::vector<Comparison> charge;
  std::vector<Comparison> half_time;
};
VectorCheck check_vectors(const std::vector<WrittenVector>& vectors,
                          const std::vector<VectorMeasure>& measures);

// Charge of every written vector against its load times VDD, positive on a
// rising output, within 3 % or 1 fC. It holds the sign of each group and the
// library's current and time units to the physics, apart from the runs.
std::vector<Comparison> check_rail_charge(const std::vector<WrittenVector>& vectors, double vdd);

// CSV of comparisons: item, kind, written, direct, bound, error, result.
std::string comparison_rows(const std::string& kind, const std::vector<Comparison>& comparisons);
constexpr const char* comparison_header = "item,kind,written,direct,bound,error,result";

// Rows of such CSV files by kind. A garbled row, a result that disagrees
// with its own figures, or a file without rows is an Error.
std::vector<std::pair<std::string, Comparison>> read_comparison_rows(const std::string& text,
                                                                     const std::string& source);

// Items that signoff/pending lists as misses of one corner (rows
// ogive:miss:CORNER:ITEM), from the file's text.
std::set<std::string> listed_misses(const std::string& pending_text, const std::string& corner);

// Misses of one kind of item that count: an item past its bound that is not
// listed, and a listed item within its bound, whose row must go. Only
// leakage, energy and pin capacitance may stand as listed misses, because
// no accuracy gate covers them, so a row that names an item of any other kind
// counts as a miss. Each is written to report.
size_t counted_misses(const std::string& kind, const std::vector<Comparison>& items,
                      const std::set<std::string>& listed, std::ostream& report);

}  // namespace ogive::ccs
