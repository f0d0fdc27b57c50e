// ----------------------------------------------------------------------------
// search.hpp  arcs, senses and supplies found by simulation
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "common/kit.hpp"
#include "liberty/header.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace ogive::arcs {

using Vector = std::map<std::string, bool>;

// Output level of one input vector: 0, 1 or high impedance.
enum class Level { low, high, high_impedance };

struct SideState {
  Vector inputs;        // every input but the related pin
  bool positive = true; // output follows the related pin; three-state: the related
                        // pin's rise enables or disables; constraint: the
                        // constrained pin rises (rise_constraint)
  bool driven_high = false;  // three-state: the output level while driven;
                             // sequential: the output level after the edge
  Vector preload;       // sequential: inputs while the clock pulse loads the
                        // opposite state before the edge; empty otherwise
};

struct Arc {
  std::string related_pin;
  std::string pin;
  std::string timing_type = "combinational";
  std::vector<SideState> states;
  std::string timing_sense() const;  // positive_unate, negative_unate, non_unate
  bool three_state() const;          // three_state_enable or three_state_disable
  bool disable() const;
  bool sequential() const;           // rising_edge, falling_edge, clear or preset
  bool constraint() const;           // setup_, hold_, recovery_, removal_, min_pulse_width
};

// The kit's ff group as the transients confirmed it. Pins by name; an
// asynchronous pin is asserted at its given level.
struct Register {
  std::string state, inverse;        // ff variables (IQ, IQ_N)
  std::string clock;                 // clocked_on
  bool rising = true;
  std::string data;                  // next_state, one pin
  std::string clear, preset;         // empty when the cell has none
  bool clear_level = false, preset_level = false;
  bool empty() const { return clock.empty(); }
};

// Input edges of one state: both for a combinational arc, the one that
// enables or disables for a three-state arc, the clock edge of a clocked arc,
// the asserting edge of a clear or preset arc, the constrained pin's edge of
// a constraint.
std::vector<bool> input_edges(const Arc& arc, const SideState& state);

// Output edge of a state and input edge. A disable state's edge is that of
// Liberty's tables: leaving 0 (0Z) is a rise, leaving 1 (1Z) a fall.
bool output_rises(const Arc& arc, const SideState& state, bool input_rise);

struct PgPin {
  std::string name;
  std::string type;     // primary_power, primary_ground, nwell, pwell
};

struct Pin {
  std::string name;
  std::string direction;
  std::string function;        // outputs, as confirmed
  std::string related_power;
  std::string related_ground;
  std::string three_state;     // outputs, as confirmed; empty when always driven
};

struct CellArcs {
  std::string cell;
  std::vector<std::string> ports;     // subcircuit order
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<Pin> pins;
  std::vector<PgPin> pg_pins;
  std::vector<Arc> arcs;
  Register reg;                       // sequential cells
  std::vector<Arc> constraints;       // setup, hold, recovery, removal, pulse width
};

// Truth table rows: one input vector and the level of every output.
struct Row {
  Vector inputs;
  std::map<std::string, Level> outputs;
};

// Level from the two solutions of one vector, output pulled weakly low and high.
// A voltage that is near neither rail in either solution is an Error.
Level classify_level(double pulled_low, double pulled_high, double vdd);

// Arcs of every input and output pair from a complete truth table.
std::vector<Arc> arcs_from_truth(const std::vector<std::string>& inputs,
                                 const std::vector<std::string>& outputs,
                                 const std::vector<Row>& rows);

// Supply ports classified from the devices that touch them.
std::vector<PgPin> classify_supplies(const Kit& kit, const spice::Subcircuit& cell);

// Confirms the kit Liberty function (and three_state) of each output against
// the table; a disagreement is an Error naming the vector.
void confirm_function(const liberty::KitCell& kit_cell, const std::vector<Row>& rows);

std::string when_string(const Vector& state);
std::string sdf_condition(const Vector& state);

struct SearchContext {
  const Kit& kit;
  const liberty::KitHeader& header;
  std::filesystem::path decks;
  spice::Runner& runner;
};

// ----------------------------------------------------------------------------
// registers
// ----------------------------------------------------------------------------
// Register of the kit's ff group. clocked_on, next_state, clear and preset
// must each name one input pin (clear and preset with ! where asserted low);
// anything else is an Error, as is an input the group does not name.
Register register_from_kit(const liberty::KitCell& kit_cell, const std::vector<std::string>& inputs);

// An output whose function is the register's inverse; neither: Error.
bool output_inverted(const Register& reg, const std::string& pin, const std::string& function);

// Output level for a stored value.
bool stored_level(const Register& reg, const CellArcs& cell_arcs, const std::string& output,
                  bool stored);

// Clock, clear and preset arcs, and the constraints, of a register. States
// of a clear or preset arc are the levels of the other inputs under which
// the asynchronous pin moves the output from the loaded state, as the
// transients found them.
void register_arcs(CellArcs& cell_arcs,
                   const std::map<std::string, std::vector<Vector>>& asynchronous_states);

// Times of the sequence that loads a known state: the clock pulses with the
// inputs at their preload levels, the inputs then move to the state's levels
// (the clock last, where the state holds it high), and the measured edge
// starts at edge.
// The data moves while the clock is still high, so that the master has the
// whole low phase to take it. A master node of sky130 dfxtp_1 was still
// 294 mV short of its rail 309 ps after the data moved, so every phase is
// long enough for an aged cell to settle.
struct Sequence {
  double ramp = 20e-12;            // 0 to 100 % of every preload edge
  double clock_rise = 0.1e-9;
  double inputs_move = 1.6e-9;
  double clock_fall = 2.1e-9;
  double clock_move = 3.0e-9;
  double edge = 5.0e-9;
};

// ngspice alter vector of one input over a sequence, ending with the given
// measured edge points (time, volts) from the sequence's edge on, or holding
// its state level where there are none.
std::string sequence_vector(const Sequence& sequence, const Register& reg, const SideState& state,
                            const std::string& input, double vdd,
                            const std::vector<std::pair<double, double>>& measured);

std::vector<Row> solve_truth_table(const SearchContext& context,
                                   const spice::Subcircuit& cell,
                                   const std::filesystem::path& netlist,
                                   const std::vector<std::string>& inputs,
                                   const std::vector<std::string>& outputs);

// Register, clock and asynchronous arcs and constraints of a sequential
// cell, from transients that start from a loaded state; a disagreement with
// the kit's ff group is an Error.
void search_register(const SearchContext& context, const liberty::KitCell& kit_cell,
                     const spice::Subcircuit& cell, const std::filesystem::path& netlist,
                     CellArcs& result);

CellArcs search(const SearchContext& context, const liberty::KitCell& kit_cell,
                const spice::Subcircuit& cell, const std::filesystem::path& netlist);

// The cell's arcs without the constraint tables that the kit leaves out of
// the written library (entries CELL:TIMING_TYPE:EDGE, EDGE rise or fall, the
// constrained pin's edge). An entry for this cell that names no constraint
// edge of it is an Error.
CellArcs leave_out(const CellArcs& cell_arcs, const std::vector<std::string>& left_out);

void write_arcs(const std::filesystem::path& path, const CellArcs& arcs);
CellArcs read_arcs(const std::filesystem::path& path);

}  // namespace ogive::arcs
