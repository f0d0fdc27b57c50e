// ----------------------------------------------------------------------------
// bench.hpp  cost of the flow per kit and corner
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "liberty/ast.hpp"
#include "spice/runner.hpp"

namespace ogive::report {

// Entries of every cell_rise and cell_fall table of a library. Each comes
// from one transient, which also gives its transition.
long written_points(const liberty::Group& library);

struct BenchRow {
  std::string label;
  long transients = 0;
  long model_loads = 0;
  long cache_hits = 0;
  double core_seconds = 0;
  long peak_kib = 0;        // largest ngspice process
  long points = 0;          // written table points, 0 where none are written
};

// Rows of one kit: each corner's char and idvg runs, then the runs that
// serve every corner (arcs, duty, fit), then the total.
std::vector<BenchRow> bench_rows(const std::vector<spice::LedgerLine>& ledger,
                                 const std::vector<std::pair<std::string, long>>& corner_points);

std::vector<spice::LedgerLine> read_ledger(const std::filesystem::path& path);

std::string bench_table(const std::string& kit, const std::vector<BenchRow>& rows);

}  // namespace ogive::report
