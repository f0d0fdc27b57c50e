// ----------------------------------------------------------------------------
// test_function.cpp  Liberty boolean expressions
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "liberty/function.hpp"

using ogive::liberty::Function;

namespace {

// Compares the function with a reference over every input combination.
void expect_truth_table(const std::string& text,
                        const std::vector<std::string>& pins,
                        const std::function<bool(const std::vector<bool>&)>& reference) {
  Function function = Function::parse(text);
  EXPECT_EQ(function.variables(), pins) << text;
  for (unsigned code = 0; code < (1u << pins.size()); ++code) {
    std::map<std::string, bool> inputs;
    std::vector<bool> bits;
    for (std::size_t i = 0; i < pins.size(); ++i) {
      bits.push_back((code >> i) & 1u);
      inputs[pins[i]] = bits.back();
    }
    EXPECT_EQ(function.evaluate(inputs), reference(bits)) << text << " code " << code;
  }
}

}  // namespace

TEST(Function, Inverters) {
  auto inverse = [](const std::vector<bool>& a) { return !a[0]; };
  expect_truth_table("(!A)", {"A"}, inverse);
  expect_truth_table("!(A)", {"A"}, inverse);
  expect_truth_table("A'", {"A"}, inverse);
}

TEST(Function, Nand) {
  auto nand = [](const std::vector<bool>& a) { return !(a[0] && a[1]); };
  expect_truth_table("(!A) | (!B)", {"A", "B"}, nand);
  expect_truth_table("!(A&B)", {"A", "B"}, nand);
}

TEST(Function, AndOr) {
  // variables are A1, A2, B1
  expect_truth_table("(A1&A2) | B1", {"A1", "A2", "B1"},
                     [](const std::vector<bool>& a) { return (a[0] && a[1]) || a[2]; });
}

TEST(Function, Juxtaposition) {
  expect_truth_table("A B", {"A", "B"}, [](const std::vector<bool>& a) { return a[0] && a[1]; });
  expect_truth_table("A B + C", {"A", "B", "C"},
                     [](const std::vector<bool>& a) { return (a[0] && a[1]) || a[2]; });
}

TEST(Function, XorAndConstants) {
  expect_truth_table("A ^ B", {"A", "B"}, [](const std::vector<bool>& a) { return a[0] != a[1]; });
  expect_truth_table("A * 1 + 0", {"A"}, [](const std::vector<bool>& a) { return a[0]; });
}

TEST(Function, GarbledFails) {
  EXPECT_THROW(Function::parse("(A & B"), ogive::Error);
  EXPECT_THROW(Function::parse("A &"), ogive::Error);
  EXPECT_THROW(Function::parse("A $ B"), ogive::Error);
  EXPECT_THROW(Function::parse(""), ogive::Error);
}

TEST(Function, UnknownPinFails) {
  Function function = Function::parse("A & B");
  EXPECT_THROW(function.evaluate({{"A", true}}), ogive::Error);
}
