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

struct CharContext {
  const Kit& kit;
  const liberty::KitHeader& header;
  std::filesystem::path decks;
  spice::Runner& runner;
  RefineLimits limits;
};

CellResult characterise(const CharContext& context, const liberty::KitCell& kit_cell,
                        const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
                        const std::filesystem::path& netlist, double area);

// Cell group text and the one-line templates it uses.
struct CellText {
  std::string cell;
  std::vector<std::string> templates;
};
CellText write_cell(const CellResult& result, const arcs::CellArcs& cell_arcs,
                    const liberty::KitHeader& header);

}  // namespace ogive::characterise
