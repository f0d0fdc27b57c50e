// ----------------------------------------------------------------------------
// table.hpp  two-dimensional lookup table
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace ogive::liberty {

struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<std::vector<double>> values;  // [index_1][index_2]

  // Bilinear inside the grid, linear from the last interval outside it.
  double at(double x1, double x2) const;
};

}  // namespace ogive::liberty
