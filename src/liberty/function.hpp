// ----------------------------------------------------------------------------
// function.hpp  Liberty boolean function expressions
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace ogive::liberty {

// Operators: ! and postfix ' (not), & * and juxtaposition (and), | + (or),
// ^ (xor), parentheses, constants 0 and 1. Garbled text is an ogive::Error.
class Function {
public:
  static Function parse(const std::string& text);
  bool evaluate(const std::map<std::string, bool>& inputs) const;  // unknown pin: Error
  std::vector<std::string> variables() const;                     // sorted, unique
  struct Node;
private:
  std::shared_ptr<const Node> root_;
};

}  // namespace ogive::liberty
