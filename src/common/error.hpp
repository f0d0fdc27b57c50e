// ----------------------------------------------------------------------------
// error.hpp  project exception type
// ----------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

namespace ogive {

class Error : public std::runtime_error {
public:
  explicit Error(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace ogive
