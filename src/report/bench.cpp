// ----------------------------------------------------------------------------
// bench.cpp  cost of the flow per kit and corner
// ----------------------------------------------------------------------------
#include "report/bench.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "common/error.hpp"
#include "liberty/parser.hpp"

namespace ogive::report {

namespace {

void count_tables(const liberty::Group& group, long& count) {
  if (group.type == "cell_rise" || group.type == "cell_fall") {
    const auto* values = group.attribute("values");
    if (!values) throw Error("table " + group.type + " at line " + std::to_string(group.line) +
                             " has no values");
    for (const auto& row : values->values) count += long(liberty::parse_number_list(row.text).size());
    return;
  }
  for (const auto& child : group.groups) count_tables(child, count);
}

void add(BenchRow& row, const spice::LedgerLine& line) {
  row.transients += line.transients;
  row.model_loads += line.model_loads;
  row.cache_hits += line.cached ? 1 : 0;
  row.core_seconds += line.core_seconds;
  row.peak_kib = std::max(row.peak_kib, line.peak_kib);
}

std::string fixed(double value, int digits) {
  char text[64];
  std::snprintf(text, sizeof text, "%.*f", digits, value);
  return text;
}

}  // namespace

long written_points(const liberty::Group& library) {
  long count = 0;
  count_tables(library, count);
  return count;
}

std::vector<BenchRow> bench_rows(const std::vector<spice::LedgerLine>& ledger,
                                 const std::vector<std::pair<std::string, long>>& corner_points) {
  std::vector<BenchRow> rows;
  for (const auto& [corner, points] : corner_points) {
    BenchRow row;
    row.label = corner;
    row.points = points;
    rows.push_back(row);
  }
  BenchRow shared;
  shared.label = "arcs, duty, fit";
  BenchRow total;
  total.label = "total";

  for (const auto& line : ledger) {
    add(total, line);
    if (line.corner.empty()) {
      add(shared, line);
      continue;
    }
    bool placed = false;
    for (auto& row : rows)
      if (row.label == line.corner) {
        add(row, line);
        placed = true;
      }
    if (!placed) throw Error("ledger names corner " + line.corner + ", which has no library");
  }
  for (const auto& row : rows) total.points += row.points;
  rows.push_back(shared);
  rows.push_back(total);
  return rows;
}

std::vector<spice::LedgerLine> read_ledger(const std::filesystem::path& path) {
  std::ifstream file(path);
  if (!file) throw Error("ledger " + path.string() + " can't be read");
  std::vector<spice::LedgerLine> lines;
  std::string text;
  while (std::getline(file, text))
    if (!text.empty()) lines.push_back(spice::parse_ledger_line(text));
  if (lines.empty()) throw Error("ledger " + path.string() + " is empty");
  return lines;
}

std::string bench_table(const std::string& kit, const std::vector<BenchRow>& rows) {
  std::ostringstream text;
  text << "| " << kit << " | transients | model loads | cache hits | ngspice core-s | "
       << "peak MiB | written points | core-s per point | transients per point |\n"
       << "|---|---:|---:|---:|---:|---:|---:|---:|---:|\n";
  for (const auto& row : rows) {
    text << "| " << row.label << " | " << row.transients << " | " << row.model_loads << " | "
         << row.cache_hits << " | " << fixed(row.core_seconds, 1) << " | "
         << fixed(double(row.peak_kib) / 1024.0, 0) << " | ";
    if (row.points > 0)
      text << row.points << " | " << fixed(row.core_seconds / double(row.points), 3) << " | "
           << fixed(double(row.transients) / double(row.points), 2) << " |\n";
    else
      text << "- | - | - |\n";
  }
  return text.str();
}

}  // namespace ogive::report
