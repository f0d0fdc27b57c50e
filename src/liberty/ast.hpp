// ----------------------------------------------------------------------------
// ast.hpp  Liberty groups and attributes
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace ogive::liberty {

struct Value {
  std::string text;     // without quotes
  bool quoted = false;
};

// Simple attributes (name : value ;) hold one value, complex ones
// (name (v1, v2) ;) hold their list.
struct Attribute {
  std::string name;
  std::vector<Value> values;
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string type;               // library, cell, pin, timing, ...
  std::vector<Value> names;       // the group's arguments
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;

  std::string name() const { return names.empty() ? std::string() : names.front().text; }
  const Attribute* attribute(const std::string& attribute_name) const;
  // First value of a simple or complex attribute; nullptr when absent.
  const std::string* value(const std::string& attribute_name) const;
  const Group* group(const std::string& group_type, const std::string& group_name) const;
  std::vector<const Group*> groups_of(const std::string& group_type) const;
};

}  // namespace ogive::liberty
