// ----------------------------------------------------------------------------
// lef.hpp  cell size from a kit LEF
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>

namespace ogive::liberty {

// Area in square micrometres from MACRO cell ... SIZE w BY h; a missing
// macro or SIZE is an ogive::Error.
double lef_area(const std::filesystem::path& lef, const std::string& cell);

}  // namespace ogive::liberty
