// ----------------------------------------------------------------------------
// lef.cpp  cell size from a kit LEF
// ----------------------------------------------------------------------------
#include "liberty/lef.hpp"

#include <cerrno>
#include <cstdlib>
#include <fstream>

#include "common/error.hpp"

namespace ogive::liberty {
namespace {

double to_number(const std::string& token, const std::string& where) {
  char* stop = nullptr;
  errno = 0;
  double number = std::strtod(token.c_str(), &stop);
  if (token.empty() || *stop != '\0' || errno == ERANGE)
    throw Error(where + ": SIZE value \"" + token + "\" is not a number");
  return number;
}

}  // namespace

double lef_area(const std::filesystem::path& lef, const std::string& cell) {
  std::ifstream stream(lef);
  if (!stream) throw Error("cannot open LEF file " + lef.string());
  const std::string where = lef.string() + ", MACRO " + cell;

  // Find the macro
  std::string token;
  bool found = false;
  while (stream >> token) {
    if (token != "MACRO") continue;
    std::string name;
    if (!(stream >> name)) break;
    if (name == cell) {
      found = true;
      break;
    }
  }
  if (!found) throw Error("MACRO " + cell + " not found in " + lef.string());

  // SIZE w BY h inside the macro
  while (stream >> token) {
    if (token == "END") {
      std::string name;
      if (stream >> name && name == cell) break;
      continue;
    }
    if (token == "MACRO") break;
    if (token != "SIZE") continue;
    std::string width, by, height;
    if (!(stream >> width >> by >> height) || by != "BY")
      throw Error(where + ": malformed SIZE statement");
    if (!height.empty() && height.back() == ';') height.pop_back();
    return to_number(width, where) * to_number(height, where);
  }
  throw Error(where + ": no SIZE statement");
}

}  // namespace ogive::liberty
