// ----------------------------------------------------------------------------
// test_table.cpp  lookup table interpolation
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "common/error.hpp"
#include "liberty/table.hpp"

using ogive::liberty::Table;

namespace {

// Corners all differ, so a swapped axis or a wrong interval shows.
Table grid_3x3() {
  Table table;
  table.index_1 = {1, 2, 4};
  table.index_2 = {10, 20, 40};
  table.values = {{1, 2, 4},
                  {3, 7, 8},
                  {5, 6, 20}};
  return table;
}

}  // namespace

TEST(Table, GridPoints) {
  Table table = grid_3x3();
  EXPECT_DOUBLE_EQ(table.at(1, 10), 1);
  EXPECT_DOUBLE_EQ(table.at(2, 40), 8);
  EXPECT_DOUBLE_EQ(table.at(4, 20), 6);
}

TEST(Table, OffGridBothAxes) {
  // x1 = 1.5 is halfway from 1 to 2, x2 = 15 is halfway from 10 to 20:
  // (1 + 2 + 3 + 7) / 4 = 3.25
  EXPECT_DOUBLE_EQ(grid_3x3().at(1.5, 15), 3.25);
}

TEST(Table, LastIntervalBothAxes) {
  // x1 = 3 is t = 0.5 in [2, 4], x2 = 25 is u = 0.25 in [20, 40].
  // row 2: 7 + 0.25 * (8 - 7) = 7.25, row 4: 6 + 0.25 * (20 - 6) = 9.5
  // result: 7.25 + 0.5 * (9.5 - 7.25) = 8.375
  EXPECT_DOUBLE_EQ(grid_3x3().at(3, 25), 8.375);
}

TEST(Table, ExtrapolatesOutsideGrid) {
  // x1 = 6 is t = 2 from the last interval [2, 4], x2 = 50 is u = 1.5 in [20, 40].
  // row 2: 7 + 1.5 * 1 = 8.5, row 4: 6 + 1.5 * 14 = 27
  // result: 8.5 + 2 * (27 - 8.5) = 45.5
  EXPECT_DOUBLE_EQ(grid_3x3().at(6, 50), 45.5);
  // x1 = 0 is t = -1 in [1, 2], x2 = 5 is u = -0.5 in [10, 20].
  // row 1: 1 - 0.5 * 1 = 0.5, row 2: 3 - 0.5 * 4 = 1
  // result: 0.5 - 1 * (1 - 0.5) = 0
  EXPECT_DOUBLE_EQ(grid_3x3().at(0, 5), 0);
}

TEST(Table, OnePointAxis) {
  Table table;
  table.index_1 = {0.5};
  table.index_2 = {1, 3};
  table.values = {{2, 6}};
  EXPECT_DOUBLE_EQ(table.at(9, 2), 4);
  EXPECT_DOUBLE_EQ(table.at(0, 5), 10);
}

TEST(Table, ShapeMismatchFails) {
  Table table = grid_3x3();
  table.values[1].pop_back();
  EXPECT_THROW(table.at(1, 10), ogive::Error);
  table = grid_3x3();
  table.values.pop_back();
  EXPECT_THROW(table.at(1, 10), ogive::Error);
}

TEST(Table, NonIncreasingIndexFails) {
  Table table = grid_3x3();
  table.index_2 = {10, 10, 40};
  EXPECT_THROW(table.at(1, 10), ogive::Error);
}
