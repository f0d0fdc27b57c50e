// ----------------------------------------------------------------------------
// bench.hpp  duty-period runs of each arc
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "ageing/law.hpp"
#include "arcs/search.hpp"
#include "liberty/header.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace ogive::ageing {

// Duty of every device of a cell in each arc, and the value the netlist uses.
// Arc names are A-Y, or A-Y:B when an arc has several states. A clear or
// preset arc carries its type (RESET_B-Q~clear:!CLK&D), a clocked arc does
// not (CLK-Q:D).
struct CellDuty {
  std::vector<std::string> arc_names;
  std::map<std::string, std::vector<double>> per_arc;  // device -> duty per arc
  std::map<std::string, double> used;                  // device -> largest over arcs
  std::map<std::string, double> period;                // arc -> simulated period, s
                                                       // (clock period of a sequential arc)
};

struct DutyContext {
  const Kit& kit;
  const liberty::KitHeader& header;
  std::filesystem::path decks;
  spice::Runner& runner;
};

// One switching period of each arc's sensitised vector on the fresh netlist,
// at the kit's middle slew and load: the related pin rises at a quarter of
// the period and falls at three quarters. The period is 20 times the slower
// output transition, and never less than eight input edges.
//
// A sequential arc runs three clock periods. The first loads the state's
// preload, and the duty is taken over the last two, in which the flop leaves
// that state and returns to it. The clock period also holds four times the
// slowest clock-to-output settling. An output that misses a level it must
// reach in the window is an Error.
CellDuty simulate_duty(const DutyContext& context, const liberty::KitCell& kit_cell,
                       const arcs::CellArcs& cell_arcs, const spice::Subcircuit& cell,
                       const std::filesystem::path& netlist,
                       const std::map<std::string, double>& thresholds);

// Output level due at one time of a sequential run.
struct LevelCheck {
  double quarter;   // quarters of the clock period from the start of the run
  bool high;
};

// First miss of a sequential run's output, as text, or empty. The run must
// stop after three clock periods, within 1e-5 of a period, and the output
// must reach the upper level where it is due high and the lower level where
// it is due low.
std::string sequential_miss(const std::vector<double>& time, const std::vector<double>& output,
                            double period, const std::vector<LevelCheck>& checks,
                            double lower_level, double upper_level);

void write_duty(const std::filesystem::path& path, const spice::Subcircuit& cell,
                const Kit& kit, const CellDuty& duty);
CellDuty read_duty(const std::filesystem::path& path);

}  // namespace ogive::ageing
