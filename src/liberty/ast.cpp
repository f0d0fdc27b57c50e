// ----------------------------------------------------------------------------
// ast.cpp  Liberty group look-ups
// ----------------------------------------------------------------------------
#include "liberty/ast.hpp"

namespace ogive::liberty {

const Attribute* Group::attribute(const std::string& attribute_name) const {
  for (const Attribute& item : attributes)
    if (item.name == attribute_name) return &item;
  return nullptr;
}

const std::string* Group::value(const std::string& attribute_name) const {
  const Attribute* item = attribute(attribute_name);
  if (item == nullptr || item->values.empty()) return nullptr;
  return &item->values.front().text;
}

const Group* Group::group(const std::string& group_type, const std::string& group_name) const {
  for (const Group& item : groups)
    if (item.type == group_type && item.name() == group_name) return &item;
  return nullptr;
}

std::vector<const Group*> Group::groups_of(const std::string& group_type) const {
  std::vector<const Group*> found;
  for (const Group& item : groups)
    if (item.type == group_type) found.push_back(&item);
  return found;
}

}  // namespace ogive::liberty
