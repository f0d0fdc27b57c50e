// ----------------------------------------------------------------------------
// constraint.hpp  setup, hold, recovery and removal searches
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "arcs/search.hpp"
#include "ccs/waveform.hpp"
#include "characterise/characterise.hpp"
#include "liberty/ast.hpp"
#include "liberty/header.hpp"
#include "liberty/table.hpp"
#include "spice/netlist.hpp"

namespace ogive::characterise {

// ----------------------------------------------------------------------------
// definition
// ----------------------------------------------------------------------------
// An offset runs between the delay-threshold crossings of the constrained
// pin's edge and of the clock edge. It is positive where the constrained edge
// leads the clock (setup, recovery) or follows it (hold, removal), so a larger
// offset is always easier. The constraint is the least passing offset.
// A minimum pulse width is searched on the width beyond the least width at
// which the pulse reaches full swing, so a negative offset there fails
// without a run.
enum class ConstraintKind { setup, hold, recovery, removal, pulse };
ConstraintKind constraint_kind(const std::string& timing_type);   // else an Error

// Least width between the delay-threshold crossings of a pulse whose two
// edges have the given slew, such that the second edge starts no earlier
// than the first ends.
double full_swing_width(const liberty::KitHeader& header, double slew, bool high, double vdd);

constexpr double push_out = 1.1;         // clock-to-output delay against a long offset
constexpr double level_band = 0.1;       // of VDD, around the output's rail

// ----------------------------------------------------------------------------
// bisection
// ----------------------------------------------------------------------------
constexpr double search_resolution = 0.5e-12;   // s
constexpr double full_half_range = 4.096e-9;    // s, 14 steps to the resolution
constexpr int full_steps = 14;
constexpr double estimate_fraction = 0.2;
constexpr double least_half_width = 10e-12;     // s
constexpr int most_widenings = 2;

// Steps that bring an interval of the given width to the resolution. A
// width that is not positive and finite is an Error.
int bisection_steps(double width);
double estimate_half_width(double estimate);

struct Bracket {
  double failing = 0;   // s
  double passing = 0;   // s
  int steps = 0;
};
Bracket full_bracket();

// A search with an estimate e and half-width h first runs e - h and e + h.
// Where both pass, the failing end is looked for at e - 2h and then e - 4h,
// and where both fail, the passing end at e + 2h and then e + 4h. Bisection
// starts between the nearest failing and passing offsets run. A search that
// finds no such pair falls back to the full range.
enum class SearchPath { direct = 0, widened_once = 1, widened_twice = 2, full_range = 3 };
struct EstimatePlan {
  double estimate = 0;
  double half_width = 0;
  std::vector<double> below;             // e - h, e - 2h, e - 4h
  std::vector<double> above;             // e + h, e + 2h, e + 4h
  Bracket direct;                        // [e - h, e + h]
  std::vector<Bracket> widened_below;    // [e - 2h, e - h], [e - 4h, e - 2h]
  std::vector<Bracket> widened_above;    // [e + h, e + 2h], [e + 2h, e + 4h]
};
EstimatePlan estimate_plan(double estimate);

// The decisions that the deck takes, for a given pass test. The deck is
// rendered from the same plan, so a search run in ngspice must take the same
// path as this trace of its pass test.
struct SearchTrace {
  SearchPath path = SearchPath::full_range;
  Bracket bracket;          // where bisection started
  double value = 0;         // least passing offset, s
  double failing = 0;       // greatest failing offset, s
  int runs = 0;
};
SearchTrace trace_search(const std::optional<double>& estimate,
                         const std::function<bool(double)>& passes);

// ----------------------------------------------------------------------------
// searches
// ----------------------------------------------------------------------------
struct ConstraintRequest {
  size_t constraint = 0;           // index into CellArcs::constraints
  size_t state = 0;
  double clock_slew = 0;           // s
  double constrained_slew = 0;     // s
  std::optional<double> estimate;  // s
};

struct ConstraintResult {
  double value = 0;                // least passing offset, s
  double failing = 0;              // greatest failing offset, s
  SearchPath path = SearchPath::full_range;
  double reference_delay = 0;      // clock to output at a long offset, s
};

// Figures of the deck's probe: clock-to-output delay and output transition
// (slew thresholds, not derated) at the fastest edges, the greater delay and
// the lesser transition of the two output edges. The delay and twice the
// transition make the time unit of every run's preload, and a twenty-fifth
// of the delay is its maximum step.
struct ConstraintProbe {
  double delay = 0;        // s
  double transition = 0;   // s
  double step = 0;         // s
};

// The bench of one cell: every output loaded by the least load of the kit's
// clock-to-output table, and the preload, the probe and the reference runs
// on edges of the least slew of the kit's constraint tables of the cell.
struct ConstraintBench {
  double load = 0;         // F
  double fast_slew = 0;    // s
};
ConstraintBench constraint_bench(const liberty::KitCell& kit_cell, const arcs::CellArcs& cell_arcs,
                                 const liberty::Units& units);

// Every request of one cell and corner in one deck.
std::vector<ConstraintResult> search_constraints(const CharContext& context,
                                                 const arcs::CellArcs& cell_arcs,
                                                 const spice::Subcircuit& cell,
                                                 const std::filesystem::path& netlist,
                                                 const ConstraintBench& bench,
                                                 const std::vector<ConstraintRequest>& requests,
                                                 ConstraintProbe* probe = nullptr);

// ----------------------------------------------------------------------------
// tables
// ----------------------------------------------------------------------------
// Index variables of a kit constraint template, related_pin_transition and
// constrained_pin_transition in either order, or one of them alone for a
// minimum pulse width; any other template is an Error. A state whose
// constrained pin rises (a high pulse) fills the rise table, one whose pin
// falls the fall table, and states that share an edge give their greatest
// entries. A table of one variable has no index_2 and one value a row.
std::vector<std::string> constraint_variables(const liberty::KitHeader& header,
                                              const std::string& template_name);
bool related_first(const ConstraintTables& tables);

// Refinement tests the geometric midpoint of every interval on every grid
// line and every cell centre of a fresh grid, at most context.limits.rounds
// times, each search estimated by the table as it stands. Given the fresh
// corner's tables, the grid is theirs and their values are the estimates,
// without refinement.
std::vector<ConstraintTables> characterise_constraints(
    const CharContext& context, const liberty::KitCell& kit_cell, const arcs::CellArcs& cell_arcs,
    const spice::Subcircuit& cell, const std::filesystem::path& netlist,
    const std::vector<ConstraintTables>& fresh = {});

// Constraint tables of every constraint arc of a written cell group. A
// missing timing group or table, or a garbled one, is an Error.
std::vector<ConstraintTables> read_constraint_tables(const liberty::Group& written_cell,
                                                     const liberty::KitCell& kit_cell,
                                                     const liberty::KitHeader& header,
                                                     const arcs::CellArcs& cell_arcs);

// ----------------------------------------------------------------------------
// own check
// ----------------------------------------------------------------------------
// Every constraint type and state at the first grid point, at the centre of
// the first grid cell and at the centre of the last one (off the grid in both
// axes, in the last interval of each), a direct search against the written
// table, interpolated, within 5 % or 2 ps. A pulse width is checked at the
// first grid point and at the middle of every interval.
double constraint_bound(double direct);
std::vector<ccs::Comparison> check_constraints(const CharContext& context,
                                               const liberty::KitCell& kit_cell,
                                               const arcs::CellArcs& cell_arcs,
                                               const spice::Subcircuit& cell,
                                               const std::filesystem::path& netlist,
                                               const liberty::Group& written_cell);

// One direct search of the check and the comparison rows of a set of them.
// States that share a table are held to the greatest of their direct values
// at each point.
struct CheckPoint {
  size_t constraint = 0;
  size_t state = 0;
  double clock_slew = 0;         // s
  double constrained_slew = 0;   // s
  double direct = 0;             // s
};
std::vector<ccs::Comparison> compare_constraints(const std::string& cell,
                                                 const std::vector<ConstraintTables>& written,
                                                 const arcs::CellArcs& cell_arcs,
                                                 const std::vector<CheckPoint>& points);

}  // namespace ogive::characterise
