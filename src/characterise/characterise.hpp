// ----------------------------------------------------------------------------
// characterise.hpp  NLDM tables, capacitance, power and leakage
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <tuple>
#include <vector>

#include "arcs/search.hpp"
#include "ccs/waveform.hpp"
#include "common/kit.hpp"
#include "liberty/header.hpp"
#include "liberty/table.hpp"
#include "spice/runner.hpp"

namespace ogive::characterise {

// Half of the arc bound: an interval is split where bilinear interpolation
// misses a direct run at its midpoint by more than this.
struct RefineLimits {
  double fraction = 0.025;
  double floor_seconds = 1e-12;
  double floor_farads = 0.1e-15;   // receiver pieces, half of 5 % or 0.2 fF
  int rounds = 3;
  int points_per_axis = 10;
};

// One output edge of one side state at one grid point, SI units.
struct PointResult {
  double delay = 0;
  double transition = 0;
  double energy = 0;          // from the power supplies over the window
  double window = 0;          // s
  double final_output = 0;    // output voltage one step before the stop time
  double input_charge = 0;    // into the related pin over the run
  double other_charge = 0;    // into the loads of the other outputs that rise, C

  // CCS, where the deck asked for it
  double charge = 0;          // ngspice's integral of the load current, C
  double half_time = 0;       // ngspice's half-charge time, s
  double reference_time = 0;  // input delay-threshold crossing, s
  ccs::CurrentVector current; // as written, times as in the run
  double receiver1 = 0;       // F, first slew threshold to delay threshold
  double receiver2 = 0;       // F, delay threshold to last slew threshold
};

struct Axis {
  std::vector<double> values;   // SI units
  int added = 0;
};

// True when the output at the end of a point lies within 2 % of the supply
// of its final rail.
bool output_settled(double final_output, bool output_rise, double vdd);

// Leakage is solved at a gmin of 1e-15 S and at half of it. The gmin
// conductances carry a current nearly linear in gmin, so 2 F(g/2) - F(g) is
// the device current alone. At ngspice's default of 1e-12 S the gmin at the
// inner node of a stack moves its voltage, and sky130 nand2_1 with both
// inputs low came out 0.078 pW against 0.059 pW.
constexpr double leakage_gmin = 1e-15;   // S
constexpr double default_gmin = 1e-12;   // ngspice's own, restored after each solve
double without_gmin(double at_gmin, double at_half_gmin);

// Midpoint test of one interval: the interpolated value of every quantity
// at the midpoint against its direct run, as a miss or as the error over its
// bound.
bool interval_misses(double interpolated, double direct, const RefineLimits& limits);
bool receiver_misses(double interpolated, double direct, const RefineLimits& limits);
double interval_error(double interpolated, double direct, const RefineLimits& limits);
double receiver_error(double interpolated, double direct, const RefineLimits& limits);

// Axes (slew, load) that a cell whose centre misses is split on, from the
// largest error over its bound of the slew midpoints and of the load
// midpoints on the cell's edges (negative where none was run). The axis
// with the larger error is split, and both where the errors are equal or
// neither reaches half of its bound, because the miss then comes from
// curvature inside the cell that neither edge shows.
std::pair<bool, bool> centre_split(double slew_error, double load_error);

// Index of each inserted midpoint of an axis, given which intervals missed.
// Constraint grids take the geometric midpoint, the square root of the
// product of the interval's ends, which must then both be positive.
enum class Midpoint { arithmetic, geometric };
double midpoint(double low, double high, Midpoint kind);
std::vector<double> insert_midpoints(const Axis& axis, const std::vector<bool>& missed,
                                     int budget, Midpoint kind = Midpoint::arithmetic);

// The same from each interval's largest error over its bound (a miss above
// 1), where a short budget takes the intervals of the largest errors.
std::vector<double> insert_worst_midpoints(const Axis& axis, const std::vector<double>& errors,
                                           int budget, Midpoint kind);

// Input edge of one slew: the kit's normalized_driver_waveform where it has
// one, else a straight ramp whose time between the slew thresholds equals
// the slew. Times start at zero.
struct Edge {
  std::vector<double> times;   // s
  std::vector<double> volts;
  double full = 0;             // 0 to 100 % time, s
};
Edge input_edge(const liberty::KitHeader& header, double slew_si, bool rise);
std::string pwl_vector(const Edge& edge, double start);   // ngspice alter vector

// Maximum step of a run that must resolve its own input edge: a fiftieth of
// the edge, within 0.1 ps and 2 ps.
double edge_step(double full);

// Time at which an input edge that starts at the given time crosses a level;
// never: Error.
double edge_crossing(const Edge& edge, double start, double level);

// ngspice alter vector of a constant source.
std::string dc_vector(double volts);

// Three-state outputs of a cell, and for each a behavioural pull of
// hold_conductance towards the voltage of Vhold_PIN, switched on by the
// voltage of Vholdon_PIN (0 to 1).
constexpr double hold_conductance = 1e-3;   // S
constexpr double hold_release = 5e-12;      // off before an enabling edge starts
constexpr double hold_ramp = 1e-12;         // switching time of the hold
std::vector<std::string> three_state_outputs(const arcs::CellArcs& cell_arcs);
std::string hold_elements(const std::vector<std::string>& outputs);

// Load of every output that a point does not measure, and of every preload,
// so that no point inherits the load of the point run before it.
constexpr double other_output_load = 1e-15;   // F

// Preload of an enable state, times in s. The cell first drives the output
// to the opposite rail with the side inputs of the arc's state of the other
// driven level, the related pin then disables it, the hold keeps the output
// at that rail, and the side inputs move to the state's levels. The state is
// read at (read), where a measured edge may start.
struct EnablePreload {
  double ramp = 20e-12;
  double disable = 0.3e-9;
  double hold = 0.5e-9;
  double move = 0.8e-9;
  double read = 5.8e-9;
  double step = 5e-12;   // maximum step of the preload
};

// The arc's first state of the other driven level; none: Error.
const arcs::SideState& other_level_state(const std::string& cell, const arcs::Arc& arc,
                                         const arcs::SideState& state);

// ngspice alter vector of one input over the preload, ending with the given
// measured edge points (time, volts) from the read time on, or holding the
// state's level where there are none.
std::string enable_preload_vector(const EnablePreload& preload, const std::string& cell,
                                  const arcs::Arc& arc, const arcs::SideState& state,
                                  const std::string& input, double vdd,
                                  const std::vector<std::pair<double, double>>& measured);

// Arc and state that measure one edge of an input pin: the first state of a
// swept arc that has the edge, else the first disable state that has it.
// None: Error.
std::pair<size_t, size_t> pin_edge_arc(const arcs::CellArcs& cell_arcs, const std::string& input,
                                       bool rise);
std::optional<std::pair<size_t, size_t>> find_pin_edge_arc(const arcs::CellArcs& cell_arcs,
                                                           const std::string& input, bool rise);

// Entry-by-entry greatest of tables on one grid.
liberty::Table worst_of(const std::vector<liberty::Table>& tables);

// Position of the greatest value, the first of equal ones. Empty or not
// finite: Error.
size_t greatest_index(const std::vector<double>& values);

// One written output-current vector with ngspice's own figures of its run.
// Times are from the start of the input edge.
struct CcsPoint {
  ccs::CurrentVector current;
  double reference_time = 0;   // input delay-threshold crossing, s
  double charge = 0;           // ngspice's integral of the load current, C
  double half_time = 0;        // ngspice's half-charge time, s
};
using VectorGrid = std::vector<std::vector<CcsPoint>>;   // [slew][load]

struct TableSet {
  liberty::Table cell_rise, cell_fall, rise_transition, fall_transition;
  liberty::Table rise_power, fall_power;  // energy, J
  // receiver pieces of the related pin by its own edge, F
  liberty::Table receiver1_rise, receiver2_rise, receiver1_fall, receiver2_fall;
  VectorGrid current_rise, current_fall;  // by output edge
};

struct ArcTables {
  arcs::Arc arc;
  std::vector<arcs::Vector> when;  // states of a conditional arc; empty when unconditional
  TableSet tables;                 // SI units
};

// Rise and fall tables of one constraint arc. The axes follow the kit
// template's variables (related_pin_transition, constrained_pin_transition
// in either order); a table is empty where the arc lacks that edge.
struct ConstraintTables {
  arcs::Arc arc;
  std::vector<std::string> variables;   // of index_1 and index_2
  liberty::Table rise, fall;            // s
};

struct CellResult {
  std::string cell;
  std::vector<ConstraintTables> constraints;
  // receiver pieces at every grid-cell centre that was run, against the
  // mean of the cell's corners (bilinear interpolation there)
  std::vector<ccs::Comparison> receiver_centres;
  double area = 0;
  std::map<std::string, double> rise_capacitance;   // F, first receiver piece
  std::map<std::string, double> swing_capacitance;  // F, charge over the whole swing
  std::map<std::string, double> fall_capacitance;
  std::map<std::string, double> output_capacitance;  // F, three-state outputs, driver off
  std::vector<std::pair<arcs::Vector, double>> leakage;  // W per input state
  std::vector<ArcTables> arcs;
};

// Index axes of one arc (related pin, pin, timing type), SI units.
using GridMap = std::map<std::tuple<std::string, std::string, std::string>,
                         std::pair<std::vector<double>, std::vector<double>>>;

// Definition of rise_capacitance and fall_capacitance at the kit's middle
// slew and load: the first receiver piece, the charge over the slew window,
// or the charge over the whole swing of the edge, each over its voltage step.
enum class PinDefinition { first_piece, slew_window, swing };
PinDefinition pin_definition_of(const std::string& name);   // unknown name is an Error

// Pin capacitance of one edge from its receiver pieces and its swing charge
// over VDD, with the slew window weighted by the voltage step of each piece.
double pin_capacitance(PinDefinition definition, const liberty::Thresholds& thresholds,
                       double receiver1, double receiver2, double swing);

struct CharContext {
  const Kit& kit;
  const liberty::KitHeader& header;
  std::filesystem::path decks;
  spice::Runner& runner;
  RefineLimits limits;
  GridMap fixed_grids;   // when set, every arc takes its grid from here unrefined
  std::vector<ConstraintTables> fresh_constraints;   // an aged corner's grids and estimates
  double step_fraction = 1.0;   // of each point's maximum step; below 1 only for step proofs
  PinDefinition pin_capacitance = PinDefinition::first_piece;
};

// Grids of the unconditional arcs of a written cell group.
GridMap read_grids(const std::filesystem::path& cell_fragment, const liberty::Units& units);

CellResult characterise(const CharContext& context, const liberty::KitCell& kit_cell,
                        const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
                        const std::filesystem::path& netlist, double area);

// Leakage power of every input state (W), in one deck.
std::map<arcs::Vector, double> leakage_states(const CharContext& context,
                                              const arcs::CellArcs& cell_arcs,
                                              const spice::Subcircuit& cell,
                                              const std::filesystem::path& netlist);

// Chosen points of a cell in one deck, with probes at the given extreme
// slews of each arc as the sweep runs them.
struct PointRequest {
  size_t arc = 0;
  size_t state = 0;
  bool input_rise = true;
  double slew = 0;                         // s
  double load = 0;                         // F
  std::pair<double, double> slew_range;    // least and largest slew of the arc's grid
};
std::vector<PointResult> run_points(const CharContext& context, const arcs::CellArcs& cell_arcs,
                                    const spice::Subcircuit& cell,
                                    const std::filesystem::path& netlist,
                                    const std::vector<PointRequest>& requests);

// The same points once for each step fraction, as parts of one deck with one
// model load.
std::vector<std::vector<PointResult>> run_points_at_steps(
    const CharContext& context, const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
    const std::filesystem::path& netlist, const std::vector<PointRequest>& requests,
    const std::vector<double>& step_fractions);

// States of a clear or preset arc whose delays or transitions at the kit
// grid's four corners and centre all lie within 1 % or 0.5 ps of a slower
// state's are dropped, the slowest first kept, because one table carries the
// greatest over them. delays[state][probe] and transitions alike; the states
// kept, in their order.
std::vector<size_t> slowest_states(const std::vector<std::vector<double>>& delays,
                                   const std::vector<std::vector<double>>& transitions);
arcs::CellArcs drop_covered_states(const CharContext& context, const liberty::KitCell& kit_cell,
                                   const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
                                   const std::filesystem::path& netlist);

// A written table in SI units: indices as slew and load, values times scale.
liberty::Table read_written_table(const liberty::Group& group, const liberty::Units& units,
                                  double scale, const std::string& where);

// Internal energy of each arc and input edge at the centre of the middle cell
// of its written power table (interval (n - 2) / 2 of an axis of n points),
// interpolated, against the greatest over the states that give its edge in
// a deck of its own that runs to full settling (5 % of |E| or 0.5 fJ), the rise and fall capacitance of every input pin against
// ngspice's own measures (5 % or 0.2 fF), and the leakage of every input
// state against an operating point at a gmin of 1e-16 S (2 %).
struct PowerCheck {
  std::vector<ccs::Comparison> energy, leakage, pin;
};
double energy_bound(double direct);    // 5 % or 0.5 fJ
// Greatest of the energies of the states that share one written entry.
double greatest_energy(const std::vector<double>& energies, const std::vector<size_t>& members);
double leakage_bound(double direct);   // 2 %
PowerCheck check_power(const CharContext& context, const liberty::KitCell& kit_cell,
                       const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
                       const std::filesystem::path& netlist, const liberty::Group& written_cell);

// The second simulation of the power check: internal energy of chosen points
// (J) and leakage of every input state (W).
struct SettledEnergy {
  size_t arc = 0;
  bool input_rise = true;
  double slew = 0;   // s
  double load = 0;   // F
  size_t state = 0;
};
std::vector<double> settled_energies(const CharContext& context, const arcs::CellArcs& cell_arcs,
                                     const spice::Subcircuit& cell,
                                     const std::filesystem::path& netlist,
                                     const std::vector<SettledEnergy>& points);
// Pin capacitance of each given edge (arc, edge, slew and load) by ngspice's
// own measures: from the first slew threshold to the delay threshold, and the
// charge over the whole swing, settled, over VDD.
struct PinCapacitance {
  double window = 0;   // F
  double swing = 0;    // F
};
std::vector<PinCapacitance> direct_pin_capacitance(const CharContext& context,
                                                   const arcs::CellArcs& cell_arcs,
                                                   const spice::Subcircuit& cell,
                                                   const std::filesystem::path& netlist,
                                                   const std::vector<SettledEnergy>& pins);
std::map<arcs::Vector, double> low_gmin_leakage(const CharContext& context,
                                                const arcs::CellArcs& cell_arcs,
                                                const spice::Subcircuit& cell,
                                                const std::filesystem::path& netlist);

// Charge, half-charge time and receiver pieces of each arc and input edge at
// its slowest and fastest grid point, at its fastest slew and largest load
// and at the centre of its last grid cell, against a run at a quarter of the
// step, and the written receiver pieces at that centre against its direct run.
// A disable arc's written delay, interpolated, against a direct run off the
// grid in the last and the middle slew interval (5 % or 2 ps), and that run
// against one at a quarter of its step (2.5 % or 1 ps).
struct CcsPointCheck {
  std::vector<ccs::Comparison> charge, half_time, step_receiver, receiver;
  std::vector<ccs::Comparison> disable, step_disable;
};
double disable_bound(double direct);
double step_disable_bound(double direct);
CcsPointCheck check_ccs_points(const CharContext& context, const arcs::CellArcs& cell_arcs,
                               const spice::Subcircuit& cell,
                               const std::filesystem::path& netlist,
                               const liberty::Group& written_cell);

// Delay of every arc, side state and input edge at the kit's middle slew and
// load, in one deck, once for each set of values of the netlist's gate-series
// shift sources (device name to volts).
struct MiddleDelay {
  std::string arc;          // A-Y, with ":when" where the arc has several states
  bool output_rise = false;
  double delay = 0;         // s
};
std::vector<std::vector<MiddleDelay>> middle_delays(
    const CharContext& context, const liberty::KitCell& kit_cell,
    const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
    const std::filesystem::path& netlist,
    const std::vector<std::map<std::string, double>>& source_values);

// A disable point releases the output into the least load of its grid and
// a pull to the opposite rail of its driven level. Its delay ends where the
// output has moved by a tenth of the supply from its level just before the
// input edge, which the pull holds off the rail.
constexpr double disable_pull = 10e3;       // ohm
constexpr double disable_fraction = 0.1;    // of VDD
struct DisableRequest {
  size_t arc = 0;
  size_t state = 0;
  double slew = 0;   // s
  double load = 0;   // F
};
struct DisableResult {
  double delay = 0;         // s
  double start_level = 0;   // V, output before the edge
  double receiver1 = 0;     // F, first receiver piece of the related pin
};
// Level at which a disable delay ends; an Error where the start leaves no room.
double disable_end_level(double start_level, bool driven_high, double vdd);
std::vector<DisableResult> disable_points(const CharContext& context,
                                          const arcs::CellArcs& cell_arcs,
                                          const spice::Subcircuit& cell,
                                          const std::filesystem::path& netlist,
                                          const std::vector<DisableRequest>& requests);

// Charge into a three-state output over a settled 0 to VDD ramp of the given
// slew, over VDD, in every input state in which the output is in high
// impedance.
std::vector<std::pair<arcs::Vector, double>> off_state_capacitance(
    const CharContext& context, const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
    const std::filesystem::path& netlist, const std::string& output, double slew);

// Pin capacitance of input edges that no swept arc gives (a register's data
// pin, the falling clock, the release of an asynchronous pin), with the other
// inputs quiet: clock and data low, asynchronous pins released. The pieces
// are those of the receiver model; swing is the settled charge over VDD.
struct PinEdgeRequest {
  std::string pin;
  bool rise = true;
  double slew = 0;   // s
};
struct PinEdgeResult {
  double receiver1 = 0, receiver2 = 0, swing = 0;   // F
};
arcs::Vector quiet_inputs(const arcs::CellArcs& cell_arcs, const std::string& pin);
std::vector<PinEdgeResult> pin_edges(const CharContext& context, const arcs::CellArcs& cell_arcs,
                                     const spice::Subcircuit& cell,
                                     const std::filesystem::path& netlist,
                                     const std::vector<PinEdgeRequest>& requests);

// Cell group text and the one-line templates it uses.
// Cell group text, the one-line templates it uses, and ngspice's own figures
// of every written current vector (the rows of ccs::read_measures).
struct CellText {
  std::string cell;
  std::vector<std::string> templates;
  std::string vector_measures;
  std::string receiver_centres;   // rows of ccs::comparison_rows
};
CellText write_cell(const CellResult& result, const arcs::CellArcs& cell_arcs,
                    const liberty::KitHeader& header);

}  // namespace ogive::characterise
