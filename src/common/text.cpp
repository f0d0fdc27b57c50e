// ----------------------------------------------------------------------------
// text.cpp  small string helpers shared by the flow
// ----------------------------------------------------------------------------
#include "common/text.hpp"

#include <algorithm>
#include <cctype>
#include <sstream>

namespace ogive {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

std::vector<std::string> split(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> words;
  for (std::string word; stream >> word;) words.push_back(word);
  return words;
}

bool contains(const std::vector<std::string>& list, const std::string& item) {
  return std::find(list.begin(), list.end(), item) != list.end();
}

}  // namespace ogive
