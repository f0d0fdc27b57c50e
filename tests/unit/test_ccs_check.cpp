// ----------------------------------------------------------------------------
// test_ccs_check.cpp  written vectors against ngspice's measures
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdio>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "ccs/check.hpp"
#include "common/error.hpp"
#include "liberty/parser.hpp"

namespace ccs = ogive::ccs;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

ogive::liberty::Units library_units() {
  ogive::liberty::Units units;
  units.time = 1e-9;
  units.capacitance = 1e-12;
  units.current = 1e-3;
  units.voltage = 1;
  return units;
}

// One rising vector: a triangle of 1 mA peak from 0 to 4 ps with its peak at
// 1 ps, so 2 fC in all, 0.5 fC of it by 1 ps. The running charge is taken as
// linear between samples, as ngspice's meas when takes it, so half of the
// charge is reached at 1 + 3 * 0.5 / 1.5 = 2 ps.
std::string library_text(const std::string& times, const std::string& values) {
  return R"(library (case) {
  cell (inv) {
    pin (Y) {
      timing () {
        related_pin : "A";
        output_current_rise () {
          vector (t) {
            reference_time : 0.0005;
            index_1 ("0.01");
            index_2 ("0.002");
            index_3 (")" + times + R"(");
            values (")" + values + R"(");
          }
        }
      }
    }
  }
})";
}

const std::string triangle_times = "0, 0.001, 0.004";
const std::string triangle_values = "0, 1, 0";
const double triangle_half = 2 * ps;

std::string measure_line(double charge, double half_time, const std::string& edge = "rise") {
  char line[256];
  std::snprintf(line, sizeof line, "inv,Y,A,,%s,1e-11,2e-15,5e-13,%.9e,%.9e,2e-13\n",
                edge.c_str(), charge, half_time);
  return line;
}

}  // namespace

// ----------------------------------------------------------------------------
// vectors read back
// ----------------------------------------------------------------------------
TEST(CcsVectors, ReadInSiUnits) {
  const auto library = ogive::liberty::parse(library_text(triangle_times, triangle_values), "case");
  const auto vectors = ccs::read_vectors(library, library_units());
  ASSERT_EQ(vectors.size(), 1u);
  EXPECT_EQ(vectors[0].key.edge, "rise");
  EXPECT_DOUBLE_EQ(vectors[0].key.slew, 10 * ps);
  EXPECT_DOUBLE_EQ(vectors[0].key.load, 2 * fF);
  EXPECT_DOUBLE_EQ(vectors[0].reference_time, 0.5 * ps);
  EXPECT_NEAR(ccs::charge(vectors[0].current), 2 * fF, 1e-9 * fF);
  EXPECT_NEAR(ccs::half_charge_time(vectors[0].current), triangle_half, 1e-6 * ps);
}

TEST(CcsVectors, TruncatedOrGarbledFails) {
  const auto units = library_units();
  EXPECT_THROW(ccs::read_vectors(ogive::liberty::parse(library_text("0, 0.001, 0.004", "0, 1"),
                                                       "truncated"),
                                 units),
               ogive::Error);
  EXPECT_THROW(ccs::read_vectors(ogive::liberty::parse(library_text("0, 0.00x1, 0.004", "0, 1, 0"),
                                                       "garbled"),
                                 units),
               ogive::Error);
  EXPECT_THROW(ccs::read_vectors(ogive::liberty::parse(library_text("0", "0"), "single"), units),
               ogive::Error);
  EXPECT_THROW(ccs::read_vectors(ogive::liberty::parse("library (empty) { }", "empty"), units),
               ogive::Error);
}

// ----------------------------------------------------------------------------
// measures
// ----------------------------------------------------------------------------
TEST(CcsMeasures, MissingOrGarbledFails) {
  EXPECT_EQ(ccs::read_measures(measure_line(2 * fF, 2 * ps), "good").size(), 1u);
  EXPECT_THROW(ccs::read_measures("", "empty"), ogive::Error);
  EXPECT_THROW(ccs::read_measures("inv,Y,A,,rise,1e-11,2e-15,5e-13,2e-15,2e-12\n", "short"),
               ogive::Error);
  EXPECT_THROW(ccs::read_measures("inv,Y,A,,rise,1e-11,2e-15,5e-13,2e-15,2x-12,2e-13\n", "bad"),
               ogive::Error);
  EXPECT_THROW(ccs::read_measures(measure_line(2 * fF, 2 * ps, "up"), "edge"), ogive::Error);
  EXPECT_THROW(ccs::read_measures("inv,Y,A,,rise,1e-11,2e-15,5e-13,2e-15,2e-12,0\n", "step"),
               ogive::Error);
}

// ----------------------------------------------------------------------------
// comparison, against the hand calculation of the triangle
// ----------------------------------------------------------------------------
TEST(CcsVectorCheck, HandCalculatedTriangle) {
  const auto library = ogive::liberty::parse(library_text(triangle_times, triangle_values), "case");
  const auto vectors = ccs::read_vectors(library, library_units());

  // the half-charge bound is half the 0.2 ps raw step plus 0.1 ps
  const auto exact =
      ccs::check_vectors(vectors, ccs::read_measures(measure_line(2 * fF, triangle_half), "m"));
  ASSERT_EQ(exact.charge.size(), 1u);
  EXPECT_NEAR(exact.charge[0].written, 2 * fF, 1e-9 * fF);
  EXPECT_NEAR(exact.half_time[0].bound, 0.2 * ps, 1e-9 * ps);
  EXPECT_TRUE(exact.charge[0].passes());
  EXPECT_TRUE(exact.half_time[0].passes());

  // half-charge time 0.19 ps and 0.21 ps away, charge twice and half
  const auto near = ccs::check_vectors(
      vectors, ccs::read_measures(measure_line(2 * fF, triangle_half + 0.19 * ps), "m"));
  EXPECT_TRUE(near.half_time[0].passes());
  const auto far = ccs::check_vectors(
      vectors, ccs::read_measures(measure_line(2 * fF, triangle_half - 0.21 * ps), "m"));
  EXPECT_FALSE(far.half_time[0].passes());
  for (double factor : {2.0, 0.5}) {
    const auto scaled = ccs::check_vectors(
        vectors, ccs::read_measures(measure_line(factor * 2 * fF, triangle_half), "m"));
    EXPECT_FALSE(scaled.charge[0].passes()) << factor;
  }

  // The time axis moved by one sample against its values (1 ps at the peak)
  // moves the half-charge time far past the bound.
  const auto shifted = ogive::liberty::parse(library_text("0.001, 0.004, 0.007", triangle_values),
                                             "shifted");
  const auto moved = ccs::check_vectors(ccs::read_vectors(shifted, library_units()),
                                        ccs::read_measures(measure_line(2 * fF, triangle_half), "m"));
  EXPECT_FALSE(moved.half_time[0].passes());
}

TEST(CcsVectorCheck, UnmatchedVectorOrMeasureFails) {
  const auto library = ogive::liberty::parse(library_text(triangle_times, triangle_values), "case");
  const auto vectors = ccs::read_vectors(library, library_units());
  EXPECT_THROW(ccs::check_vectors(vectors, ccs::read_measures(
                                               measure_line(2 * fF, 2 * ps, "fall"), "other")),
               ogive::Error);
  EXPECT_THROW(ccs::check_vectors(vectors, ccs::read_measures(measure_line(2 * fF, 2 * ps) +
                                                                  measure_line(2 * fF, 2 * ps, "fall"),
                                                              "extra")),
               ogive::Error);
}

// ----------------------------------------------------------------------------
// check files
// ----------------------------------------------------------------------------
TEST(CcsCheckRows, RoundTripAndGarbled) {
  const std::vector<ccs::Comparison> items = {{"a", 1.0, 1.1, 0.2}, {"b", 1.0, 2.0, 0.2}};
  const std::string text = std::string(ccs::comparison_header) + "\n" +
                           ccs::comparison_rows("charge", items);
  const auto rows = ccs::read_comparison_rows(text, "rows");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].first, "charge");
  EXPECT_TRUE(rows[0].second.passes());
  EXPECT_FALSE(rows[1].second.passes());

  EXPECT_THROW(ccs::read_comparison_rows(ccs::comparison_header, "empty"), ogive::Error);
  EXPECT_THROW(ccs::read_comparison_rows("a,charge,1,1.1,0.2,0.1\n", "short"), ogive::Error);
  EXPECT_THROW(ccs::read_comparison_rows("b,charge,1,2,0.2,1,pass\n", "false pass"),
               ogive::Error);
}

// ----------------------------------------------------------------------------
// charge against the load times VDD
// ----------------------------------------------------------------------------
// The triangle holds 2 fC: at 1.8 V that is a load of 1.111 fF on a rising
// output. A swapped group or a unit off by a factor of 1000 misses.
TEST(CcsRailCharge, SignAndUnits) {
  const auto library = ogive::liberty::parse(library_text(triangle_times, triangle_values), "case");
  auto vectors = ccs::read_vectors(library, library_units());
  vectors[0].key.load = 2 * fF / 1.8;
  EXPECT_TRUE(ccs::check_rail_charge(vectors, 1.8)[0].passes());
  EXPECT_NEAR(ccs::check_rail_charge(vectors, 1.8)[0].direct, 2 * fF, 1e-9 * fF);

  auto swapped = vectors;
  swapped[0].key.edge = "fall";
  EXPECT_FALSE(ccs::check_rail_charge(swapped, 1.8)[0].passes());

  auto scaled = vectors;
  for (double& value : scaled[0].current.value) value *= 1000;
  EXPECT_FALSE(ccs::check_rail_charge(scaled, 1.8)[0].passes());
  EXPECT_THROW(ccs::check_rail_charge(vectors, 0), ogive::Error);
}

// ----------------------------------------------------------------------------
// misses listed in signoff/pending
// ----------------------------------------------------------------------------
TEST(ListedMisses, RowsOfOneCornerOnly) {
  const std::string pending =
      "# comment\n"
      "ogive:part:paths      not built yet\n"
      "ogive:miss:age10y:cell/leakage/!A  operating point in the other state\n"
      "ogive:miss:fresh:cell/leakage/A    another corner\n";
  const auto listed = ccs::listed_misses(pending, "age10y");
  EXPECT_EQ(listed, (std::set<std::string>{"cell/leakage/!A"}));
  EXPECT_TRUE(ccs::listed_misses(pending, "age1y").empty());
  EXPECT_THROW(ccs::listed_misses("ogive:miss:age10y:cell/leakage/!A\n", "age10y"), ogive::Error);
  EXPECT_THROW(ccs::listed_misses("ogive:miss:age10y: reason\n", "age10y"), ogive::Error);
}

TEST(ListedMisses, ListedMissPassesAndListedPassFails) {
  // bounds 1.0; errors just inside and just past
  const std::vector<ccs::Comparison> items{{"a", 1.0, 0.0, 1.0}, {"b", 1.0001, 0.0, 1.0},
                                           {"c", 0.0, 1.0001, 1.0}};
  std::ostringstream report;
  EXPECT_EQ(ccs::counted_misses("leakage", items, {}, report), 2u);
  EXPECT_EQ(ccs::counted_misses("leakage", items, {"b", "c"}, report), 0u);
  EXPECT_EQ(ccs::counted_misses("energy", items, {"a", "b", "c"}, report), 1u);
  EXPECT_NE(report.str().find("within its bound: a"), std::string::npos);
}

// An accuracy item (CCS charge, receiver capacitance) or a constraint can't
// be waived: a row naming it counts, whether the item misses or not.
TEST(ListedMisses, GateKindsCannotBeListed) {
  const std::vector<ccs::Comparison> items{{"a", 1.0, 0.0, 1.0}, {"b", 1.0001, 0.0, 1.0}};
  std::ostringstream report;
  for (const char* kind : {"charge", "half_time", "receiver", "constraint", "disable_time"}) {
    // the listed miss b still counts; a listed pass a counts beside the miss b
    EXPECT_EQ(ccs::counted_misses(kind, items, {"b"}, report), 1u) << kind;
    EXPECT_EQ(ccs::counted_misses(kind, items, {"a"}, report), 2u) << kind;
  }
  EXPECT_EQ(ccs::counted_misses("pin_capacitance", items, {"b"}, report), 0u);
  EXPECT_NE(report.str().find("no row may waive"), std::string::npos);
}
