// ----------------------------------------------------------------------------
// text.hpp  small string helpers shared by the flow
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace ogive {

std::string lower(std::string text);

// Words separated by white space.
std::vector<std::string> split(const std::string& line);

bool contains(const std::vector<std::string>& list, const std::string& item);

}  // namespace ogive
