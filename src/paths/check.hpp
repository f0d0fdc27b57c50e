// ----------------------------------------------------------------------------
// check.hpp  path gate over every corner and delay calculator
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <ostream>
#include <string>
#include <vector>

#include "common/kit.hpp"
#include "liberty/header.hpp"
#include "paths/path.hpp"
#include "spice/runner.hpp"

namespace ogive::paths {

// Edges of one timed launch in ngspice, from the launching port's crossing.
struct SpiceLaunch {
  Crossing launch;
  Crossing endpoint;
  std::map<std::string, Crossing> pins;   // inst/pin or port
};

// Every pin that moves after the launch, and the endpoint, which must.
std::vector<SpiceLaunch> spice_launches(const std::string& wrdata, const PathSetup& setup,
                                        const std::vector<std::string>& probes,
                                        const Thresholds& thresholds);

struct StageRow {
  std::string pin;
  bool rise = false;
  double spice_arrival = 0, sta_arrival = 0;
  double spice_slew = 0, sta_slew = 0;
};

struct CornerComparison {
  PathResult result;
  std::vector<StageRow> stages;
  std::string note;
};

// One OpenSTA path against the ngspice launch that ends in the same edge.
// An unconstrained path is an Error unless the endpoint cell's setup table
// of that edge is one the kit leaves out.
CornerComparison compare_corner(const std::string& corner, const std::string& calculator,
                                const StaPath& sta, const std::vector<SpiceLaunch>& launches,
                                const std::string& endpoint_cell,
                                const std::vector<std::string>& left_out);

struct ShiftRow {
  std::string corner, calculator;
  bool endpoint_rise = false;
  double spice = 0, sta = 0;   // s, aged arrival less fresh
};

std::vector<ShiftRow> ageing_shifts(const std::vector<PathResult>& results);

std::string path_report(const std::string& kit, const std::string& endpoint,
                        const std::vector<CornerComparison>& comparisons,
                        const std::vector<ShiftRow>& shifts, double bound);

struct PathCheckInputs {
  const Kit& kit;
  liberty::KitHeader header;
  std::filesystem::path setup_file;
  std::filesystem::path build;
  std::filesystem::path reports;       // sta_CORNER_CALCULATOR_EDGE.txt
  std::filesystem::path sta_script;    // run once a corner and calculator
  std::filesystem::path out;
  std::string deck_template;
  std::vector<std::string> corners;
  std::vector<std::string> calculators;
  double bound = 0.10;
  std::function<std::unique_ptr<spice::Runner>(const std::string& corner)> runner_for;
};

// Times the design with OpenSTA, runs it in ngspice, writes the report and
// returns the number of paths over the bound. A failed OpenSTA run or a
// missing report, measure or edge is an Error.
int path_check(const PathCheckInputs& inputs, std::ostream& log);

}  // namespace ogive::paths
