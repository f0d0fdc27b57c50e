// ----------------------------------------------------------------------------
// parser.hpp  Liberty reader (Boost.Spirit X3)
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>

#include "liberty/ast.hpp"

namespace ogive::liberty {

// Parses one top-level group. Comments (/* */ and //) and line continuations
// are accepted. Garbled text is an ogive::Error naming the source and line.
Group parse(const std::string& text, const std::string& source_name);
Group parse_file(const std::filesystem::path& path);

// Numbers of a quoted list such as "0.01, 0.02"; garbled text is an Error.
std::vector<double> parse_number_list(const std::string& text);

}  // namespace ogive::liberty
