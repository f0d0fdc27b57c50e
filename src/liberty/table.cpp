// ----------------------------------------------------------------------------
// table.cpp  two-dimensional lookup table
// ----------------------------------------------------------------------------
#include "liberty/table.hpp"

#include <cstddef>
#include <string>

#include "common/error.hpp"

namespace ogive::liberty {
namespace {

struct Position {
  std::size_t low = 0;
  std::size_t high = 0;
  double weight = 0;  // below 0 or above 1 outside the axis
};

void check_axis(const std::vector<double>& index, const char* label) {
  for (std::size_t i = 1; i < index.size(); ++i)
    if (!(index[i] > index[i - 1]))
      throw Error(std::string("table ") + label + " is not strictly increasing");
}

// An empty or one-point axis is flat. Outside the axis the first or last
// interval is extended.
Position locate(const std::vector<double>& index, double x) {
  Position position;
  if (index.size() < 2) return position;
  std::size_t low = 0;
  while (low + 2 < index.size() && x > index[low + 1]) ++low;
  position.low = low;
  position.high = low + 1;
  position.weight = (x - index[low]) / (index[low + 1] - index[low]);
  return position;
}

}  // namespace

double Table::at(double x1, double x2) const {
  const std::size_t rows = index_1.empty() ? 1 : index_1.size();
  const std::size_t columns = index_2.empty() ? 1 : index_2.size();

  // Shape
  if (values.size() != rows)
    throw Error("table has " + std::to_string(values.size()) + " rows for " +
                std::to_string(rows) + " index_1 points");
  for (const auto& row : values)
    if (row.size() != columns)
      throw Error("table row has " + std::to_string(row.size()) + " values for " +
                  std::to_string(columns) + " index_2 points");
  check_axis(index_1, "index_1");
  check_axis(index_2, "index_2");

  // Bilinear blend
  const Position p1 = locate(index_1, x1);
  const Position p2 = locate(index_2, x2);
  auto along_2 = [&](std::size_t row) {
    const double low = values[row][p2.low];
    const double high = values[row][p2.high];
    return low + p2.weight * (high - low);
  };
  const double low = along_2(p1.low);
  const double high = along_2(p1.high);
  return low + p1.weight * (high - low);
}

}  // namespace ogive::liberty
