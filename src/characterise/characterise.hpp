// ----------------------------------------------------------------------------
// characterise.hpp  NLDM tables, capacitance, power and leakage
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "arcs/search.hpp"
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
  int rounds = 3;
  int points_per_axis = 6;
};

// One output edge of one side state at one grid point, SI units.
struct PointResult {
  double delay = 0;
  double transition = 0;
  double energy = 0;          // from the power supplies over the window
  double input_charge = 0;    // into the related pin over the window
  double window = 0;          // s
};

struct Axis {
  std::vector<double> values;   // SI units
  int added = 0;
};

// Midpoint test of one interval: the interpolated value of every quantity
// at the midpoint against its direct run.
bool interval_misses(double interpolated, double direct, const RefineLimits& limits);

// Index of each inserted midpoint of an axis, given which intervals missed.
std::vector<double> insert_midpoints(const Axis& axis, const std::vector<bool>& missed,
                                     int budget);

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

// Entry-by-entry greatest of tables on one grid.
liberty::Table worst_of(const std::vector<liberty::Table>& tables);

struct TableSet {
  liberty::Table cell_rise, cell_fall, rise_transition, fall_transition;
  liberty::Table rise_power, fall_power;  // energy, J
};

struct ArcTables {
  arcs::Arc arc;
  std::vector<arcs::Vector> when;  // states of a conditional arc; empty when unconditional
  TableSet tables;                 // SI units
};

struct CellResult {
  std::string cell;
  double area = 0;
  std::map<std::string, double> rise_capacitance;   // F
  std::map<std::string, double> fall_capacitance;
  std::vector<std::pair<arcs::Vector, double>> leakage;  // W per input state
  std::vector<ArcTables> arcs;
};

// Index axes of one arc (related pin, pin), SI units.
using GridMap = std::map<std::pair<std::string, std::string>,
                         std::pair<std::vector<double>, std::vector<double>>>;

struct CharContext {
  const Kit& kit;
  const liberty::KitHeader& header;
  std::filesystem::path decks;
  spice::Runner& runner;
  RefineLimits limits;
  GridMap fixed_grids;   // when set, every arc takes its grid from here unrefined
};

// Grids of the unconditional arcs of a written cell group.
GridMap read_grids(const std::filesystem::path& cell_fragment, const liberty::Units& units);

CellResult characterise(const CharContext& context, const liberty::KitCell& kit_cell,
                        const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
                        const std::filesystem::path& netlist, double area);

// Delay of every arc, side state and input edge at the kit's middle slew and
// load, in one deck.
struct MiddleDelay {
  std::string arc;          // A-Y, with ":when" where the arc has several states
  bool output_rise = false;
  double delay = 0;         // s
};
std::vector<MiddleDelay> middle_delays(const CharContext& context,
                                       const liberty::KitCell& kit_cell,
                                       const arcs::CellArcs& cell_arcs,
                                       const spice::Subcircuit& cell,
                                       const std::filesystem::path& netlist);

// Cell group text and the one-line templates it uses.
struct CellText {
  std::string cell;
  std::vector<std::string> templates;
};
CellText write_cell(const CellResult& result, const arcs::CellArcs& cell_arcs,
                    const liberty::KitHeader& header);

}  // namespace ogive::characterise
