// ----------------------------------------------------------------------------
// netlist.cpp  subcircuit reader for kit SPICE netlists
// ----------------------------------------------------------------------------
#include "spice/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"

namespace ogive::spice {

namespace {

// Closes up spaces around '=' so that every parameter is one token.
std::string tighten_assignments(const std::string& line) {
  std::string result;
  for (std::size_t i = 0; i < line.size(); ++i) {
    if (line[i] == '=') {
      while (!result.empty() && std::isspace(static_cast<unsigned char>(result.back())))
        result.pop_back();
      result += '=';
      while (i + 1 < line.size() && std::isspace(static_cast<unsigned char>(line[i + 1])))
        ++i;
    } else {
      result += line[i];
    }
  }
  return result;
}

// Comment lines are dropped and '+' lines appended to the card above.
std::vector<std::string> logical_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    std::size_t start = line.find_first_not_of(" \t");
    if (start == std::string::npos || line[start] == '*')
      continue;
    if (line[start] == '+') {
      if (lines.empty())
        throw Error("continuation line with no card above: " + line);
      lines.back() += " " + line.substr(start + 1);
      continue;
    }
    lines.push_back(line.substr(start));
  }
  for (std::string& joined : lines) {
    std::size_t end = joined.find_last_not_of(" \t");
    joined.erase(end + 1);
  }
  return lines;
}

Device parse_device(const std::string& line, const std::string& cell) {
  std::vector<std::string> tokens = split(tighten_assignments(line));
  auto first_parameter = std::find_if(tokens.begin(), tokens.end(), [](const std::string& token) {
    return token.find('=') != std::string::npos;
  });
  std::size_t model_index = static_cast<std::size_t>(first_parameter - tokens.begin());
  if (model_index < 3)
    throw Error("cell " + cell + ": device card can't be read: " + line);
  --model_index;

  Device device;
  device.line = line;
  device.name = tokens[0];
  device.nodes.assign(tokens.begin() + 1, tokens.begin() + static_cast<long>(model_index));
  device.model = tokens[model_index];

  for (auto token = first_parameter; token != tokens.end(); ++token) {
    std::size_t equals = token->find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == token->size())
      throw Error("cell " + cell + ": bad parameter '" + *token + "' in " + line);
    device.parameters[lower(token->substr(0, equals))] = token->substr(equals + 1);
  }

  try {
    if (auto width = device.parameters.find("w"); width != device.parameters.end())
      device.width = parse_spice_number(width->second);
    if (auto length = device.parameters.find("l"); length != device.parameters.end())
      device.length = parse_spice_number(length->second);
  } catch (const Error& error) {
    throw Error("cell " + cell + ": " + error.what() + " in " + line);
  }
  return device;
}

}  // namespace

// ----------------------------------------------------------------------------
// numbers
// ----------------------------------------------------------------------------
double parse_spice_number(const std::string& text) {
  std::size_t position = 0;
  std::string mantissa;
  long exponent = 0;

  if (position < text.size() && (text[position] == '+' || text[position] == '-'))
    mantissa += text[position++];
  std::size_t digits = 0;
  while (position < text.size() &&
         (std::isdigit(static_cast<unsigned char>(text[position])) || text[position] == '.')) {
    if (text[position] != '.')
      ++digits;
    mantissa += text[position++];
  }
  if (digits == 0 || std::count(mantissa.begin(), mantissa.end(), '.') > 1)
    throw Error("not a SPICE number: '" + text + "'");

  // exponent, only when digits follow the e
  if (position < text.size() && (text[position] == 'e' || text[position] == 'E')) {
    std::size_t next = position + 1;
    if (next < text.size() && (text[next] == '+' || text[next] == '-'))
      ++next;
    if (next < text.size() && std::isdigit(static_cast<unsigned char>(text[next]))) {
      std::size_t end = next;
      while (end < text.size() && std::isdigit(static_cast<unsigned char>(text[end])))
        ++end;
      exponent = std::strtol(text.substr(position + 1, end - position - 1).c_str(), nullptr, 10);
      position = end;
    }
  }

  // scale suffix
  std::string suffix = lower(text.substr(position));
  if (suffix.rfind("meg", 0) == 0) {
    exponent += 6;
    suffix.erase(0, 3);
  } else if (!suffix.empty()) {
    static const std::string letters = "fpnumkgt";
    static const int powers[] = {-15, -12, -9, -6, -3, 3, 9, 12};
    std::size_t found = letters.find(suffix[0]);
    if (found != std::string::npos) {
      exponent += powers[found];
      suffix.erase(0, 1);
    }
  }
  if (!std::all_of(suffix.begin(), suffix.end(),
                   [](unsigned char c) { return std::isalpha(c); }))
    throw Error("not a SPICE number: '" + text + "'");

  // The scaled value is rounded once, as a decimal literal would be.
  std::string literal = mantissa + "e" + std::to_string(exponent);
  return std::strtod(literal.c_str(), nullptr);
}

// ----------------------------------------------------------------------------
// subcircuits
// ----------------------------------------------------------------------------
std::string Subcircuit::text() const {
  std::string result;
  for (const std::string& line : lines)
    result += line + "\n";
  return result;
}

Subcircuit parse_subcircuit(const std::string& text, const std::string& cell) {
  std::vector<std::string> lines = logical_lines(text);
  std::string wanted = lower(cell);

  auto header = std::find_if(lines.begin(), lines.end(), [&wanted](const std::string& line) {
    std::vector<std::string> tokens = split(line);
    return tokens.size() >= 2 && lower(tokens[0]) == ".subckt" && lower(tokens[1]) == wanted;
  });
  if (header == lines.end())
    throw Error("cell " + cell + " not found in netlist");

  Subcircuit subcircuit;
  std::vector<std::string> tokens = split(*header);
  subcircuit.name = tokens[1];
  for (std::size_t i = 2; i < tokens.size(); ++i) {
    if (tokens[i].find('=') != std::string::npos || lower(tokens[i]) == "params:")
      break;
    subcircuit.ports.push_back(tokens[i]);
  }
  subcircuit.lines.push_back(*header);

  bool closed = false;
  for (auto line = std::next(header); line != lines.end(); ++line) {
    subcircuit.lines.push_back(*line);
    std::string keyword = lower(split(*line).front());
    if (keyword == ".ends") {
      closed = true;
      break;
    }
    if (keyword == ".subckt")
      throw Error("cell " + cell + ": .subckt inside the subcircuit");
    char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(keyword[0])));
    if (kind == 'x' || kind == 'm')
      subcircuit.devices.push_back(parse_device(*line, cell));
  }
  if (!closed)
    throw Error("cell " + cell + ": no .ends");
  return subcircuit;
}

Subcircuit read_subcircuit(const std::filesystem::path& netlist, const std::string& cell) {
  std::ifstream file(netlist, std::ios::binary);
  if (!file)
    throw Error("can't read netlist " + netlist.string());
  std::ostringstream text;
  text << file.rdbuf();
  try {
    return parse_subcircuit(text.str(), cell);
  } catch (const Error& error) {
    throw Error(netlist.string() + ": " + error.what());
  }
}

}  // namespace ogive::spice
