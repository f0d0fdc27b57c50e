// ----------------------------------------------------------------------------
// test_bench.cpp  run ledger and benchmark table
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "common/error.hpp"
#include "liberty/parser.hpp"
#include "report/bench.hpp"
#include "spice/runner.hpp"

using namespace ogive;
using spice::LedgerLine;

// ----------------------------------------------------------------------------
// ledger lines
// ----------------------------------------------------------------------------
TEST(Ledger, RoundTrip) {
  const LedgerLine line{"char", "age1y", "sky130_fd_sc_hd__inv_1", 390, 1, 16.178, 81652, false};
  const std::string text = spice::format_ledger_line(line);
  EXPECT_EQ(text, "char,age1y,sky130_fd_sc_hd__inv_1,390,1,16.178,81652,0\n");
  const auto back = spice::parse_ledger_line(text);
  EXPECT_EQ(back.command, "char");
  EXPECT_EQ(back.corner, "age1y");
  EXPECT_EQ(back.transients, 390);
  EXPECT_EQ(back.model_loads, 1);
  EXPECT_DOUBLE_EQ(back.core_seconds, 16.178);
  EXPECT_EQ(back.peak_kib, 81652);
  EXPECT_FALSE(back.cached);
  EXPECT_TRUE(spice::parse_ledger_line("fit,,cell,0,0,0.000,0,1").cached);
}

TEST(Ledger, GarbledLinesFail) {
  EXPECT_THROW(spice::parse_ledger_line(""), Error);
  EXPECT_THROW(spice::parse_ledger_line("char,fresh,cell,390,1,16.1,81652"), Error);
  EXPECT_THROW(spice::parse_ledger_line("char,fresh,cell,390,1,16.1,81652,0,9"), Error);
  EXPECT_THROW(spice::parse_ledger_line("char,fresh,cell,39x,1,16.1,81652,0"), Error);
  EXPECT_THROW(spice::parse_ledger_line("char,fresh,cell,390,1,fast,81652,0"), Error);
  EXPECT_THROW(spice::parse_ledger_line("char,fresh,cell,390,1,-1,81652,0"), Error);
  EXPECT_THROW(spice::parse_ledger_line("char,fresh,cell,390,1,16.1,81652,2"), Error);
  EXPECT_THROW(spice::parse_ledger_line(",fresh,cell,390,1,16.1,81652,0"), Error);
}

TEST(Ledger, CountsTransientCommandsOnly) {
  const std::string deck =
      "* title with tran in it\n"
      "tran 1p 2n\n"
      "  TRAN $step $&stop_time 0 $step\n"
      "meas tran d0 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n"
      "let transient = 1\n";
  EXPECT_EQ(spice::count_transients(deck), 2);
}

// ----------------------------------------------------------------------------
// rows, counted at hand
// ----------------------------------------------------------------------------
TEST(BenchRows, SumsByCornerAndShared) {
  const std::vector<LedgerLine> ledger = {
      {"char", "fresh", "inv_1", 100, 1, 10.0, 2048, false},
      {"char", "fresh", "inv_1", 50, 1, 6.0, 4096, false},
      {"idvg", "age1y", "", 0, 1, 2.0, 1024, false},
      {"char", "age1y", "inv_1", 0, 0, 0.0, 0, true},
      {"arcs", "", "inv_1", 0, 1, 3.0, 1024, false},
  };
  const auto rows = report::bench_rows(ledger, {{"fresh", 80}, {"age1y", 20}});
  ASSERT_EQ(rows.size(), 4u);
  EXPECT_EQ(rows[0].label, "fresh");
  EXPECT_EQ(rows[0].transients, 150);
  EXPECT_EQ(rows[0].model_loads, 2);
  EXPECT_DOUBLE_EQ(rows[0].core_seconds, 16.0);
  EXPECT_EQ(rows[0].peak_kib, 4096);
  EXPECT_EQ(rows[1].cache_hits, 1);
  EXPECT_DOUBLE_EQ(rows[1].core_seconds, 2.0);
  EXPECT_EQ(rows[2].label, "arcs, duty, fit");
  EXPECT_EQ(rows[2].points, 0);
  EXPECT_DOUBLE_EQ(rows[3].core_seconds, 21.0);
  EXPECT_EQ(rows[3].points, 100);

  // 21 core-seconds over 100 written points, 150 transients over 100 points
  const std::string table = report::bench_table("kit", rows);
  EXPECT_NE(table.find("| total | 150 | 4 | 1 | 21.0 | 4 | 100 | 0.210 | 1.50 |"),
            std::string::npos)
      << table;
  EXPECT_NE(table.find("| arcs, duty, fit | 0 | 1 | 0 | 3.0 | 1 | - | - | - |"),
            std::string::npos)
      << table;
}

TEST(BenchRows, UnknownCornerFails) {
  const std::vector<LedgerLine> ledger = {{"char", "age3y", "inv_1", 1, 1, 1.0, 0, false}};
  EXPECT_THROW(report::bench_rows(ledger, {{"fresh", 10}}), Error);
}

// ----------------------------------------------------------------------------
// written points
// ----------------------------------------------------------------------------
TEST(WrittenPoints, CountsDelayTablesOfEveryArc) {
  const std::string text = R"(library (case) {
  cell (inv) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (t2x3) { index_1 ("1, 2"); index_2 ("1, 2, 3"); values ("1, 2, 3", "4, 5, 6"); }
        rise_transition (t2x3) { index_1 ("1, 2"); index_2 ("1, 2, 3"); values ("1, 2, 3", "4, 5, 6"); }
        cell_fall (t2x3) { index_1 ("1, 2"); index_2 ("1, 2, 3"); values ("1, 2, 3", "4, 5, 6"); }
      }
      timing () {
        related_pin : "B";
        cell_fall (t1x2) { index_1 ("1"); index_2 ("1, 2"); values ("1, 2"); }
      }
    }
  }
})";
  EXPECT_EQ(report::written_points(liberty::parse(text, "case")), 14);

  const std::string missing = R"(library (case) {
  cell (inv) { pin (Y) { timing () { cell_rise (t) { index_1 ("1"); } } } }
})";
  EXPECT_THROW(report::written_points(liberty::parse(missing, "missing")), Error);
  EXPECT_THROW(report::read_ledger("no/such/ledger.csv"), Error);
}
