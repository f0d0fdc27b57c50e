// ----------------------------------------------------------------------------
// check.cpp  written current vectors against ngspice's measures
// ----------------------------------------------------------------------------
#include "ccs/check.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>

#include "common/error.hpp"
#include "liberty/parser.hpp"

namespace ogive::ccs {

namespace {

std::vector<std::string> fields_of(const std::string& line) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream stream(line);
  while (std::getline(stream, field, ',')) fields.push_back(field);
  if (!line.empty() && line.back() == ',') fields.emplace_back();
  return fields;
}

bool close(double a, double b) {
  return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b));
}

double single(const liberty::Group& group, const std::string& name, const std::string& where,
              double scale) {
  const auto* text = group.value(name);
  if (!text) throw Error(where + ": no " + name);
  const auto values = liberty::parse_number_list(*text);
  if (values.size() != 1) throw Error(where + ": " + name + " holds " +
                                      std::to_string(values.size()) + " numbers, not one");
  return values.front() * scale;
}

}  // namespace

std::string VectorKey::name() const {
  char text[64];
  std::snprintf(text, sizeof text, "%.4g ps %.4g fF", slew * 1e12, load * 1e15);
  return cell + "/" + related + "-" + pin + (when.empty() ? "" : ":" + when) + "/" + edge + "/" +
         text;
}

bool VectorKey::matches(const VectorKey& other) const {
  return cell == other.cell && pin == other.pin && related == other.related &&
         when == other.when && edge == other.edge && close(slew, other.slew) &&
         close(load, other.load);
}

// ----------------------------------------------------------------------------
// measures
// ----------------------------------------------------------------------------
std::vector<VectorMeasure> read_measures(const std::string& text, const std::string& source) {
  std::vector<VectorMeasure> measures;
  std::istringstream stream(text);
  std::string line;
  int number = 0;
  while (std::getline(stream, line)) {
    ++number;
    if (line.empty()) continue;
    const std::string where = source + ":" + std::to_string(number);
    const auto fields = fields_of(line);
    if (fields.size() != 11) throw Error(where + ": " + std::to_string(fields.size()) +
                                         " fields, not 11");
    if (fields[4] != "rise" && fields[4] != "fall")
      throw Error(where + ": edge '" + fields[4] + "'");
    VectorMeasure measure;
    measure.key = {fields[0], fields[1], fields[2], fields[3], fields[4],
                   parse_number(fields[5], where), parse_number(fields[6], where)};
    measure.reference_time = parse_number(fields[7], where);
    measure.charge = parse_number(fields[8], where);
    measure.half_time = parse_number(fields[9], where);
    measure.raw_step = parse_number(fields[10], where);
    if (!(measure.raw_step > 0)) throw Error(where + ": raw step not positive");
    measures.push_back(measure);
  }
  if (measures.empty()) throw Error(source + ": no vector measures");
  return measures;
}

// ----------------------------------------------------------------------------
// written vectors
// ----------------------------------------------------------------------------
std::vector<WrittenVector> read_vectors(const liberty::Group& library,
                                        const liberty::Units& units) {
  std::vector<WrittenVector> vectors;
  for (const auto* cell : library.groups_of("cell"))
    for (const auto* pin : cell->groups_of("pin"))
      for (const auto* timing : pin->groups_of("timing")) {
        const auto* related = timing->value("related_pin");
        const auto* when = timing->value("when");
        for (const auto& [kind, edge] : {std::make_pair("output_current_rise", "rise"),
                                         std::make_pair("output_current_fall", "fall")})
          for (const auto* group : timing->groups_of(kind))
            for (const auto* vector : group->groups_of("vector")) {
              const std::string where = cell->name() + "/" + pin->name() + " " + kind +
                                        " at line " + std::to_string(vector->line);
              if (!related) throw Error(where + ": timing group without related_pin");
              WrittenVector written;
              written.key = {cell->name(), pin->name(), *related, when ? *when : "", edge,
                             single(*vector, "index_1", where, units.time),
                             single(*vector, "index_2", where, units.capacitance)};
              written.reference_time = single(*vector, "reference_time", where, units.time);
              const auto* times = vector->value("index_3");
              const auto* values = vector->value("values");
              if (!times || !values) throw Error(where + ": no index_3 or values");
              for (double time : liberty::parse_number_list(*times))
                written.current.time.push_back(time * units.time);
              for (double value : liberty::parse_number_list(*values))
                written.current.value.push_back(value * units.current);
              if (written.current.time.size() != written.current.value.size() ||
                  written.current.time.size() < 2)
                throw Error(where + ": " + std::to_string(written.current.time.size()) +
                            " times and " + std::to_string(written.current.value.size()) +
                            " values");
              vectors.push_back(written);
            }
      }
  if (vectors.empty()) throw Error("the library holds no current vector");
  return vectors;
}

// ----------------------------------------------------------------------------
// comparison
// ----------------------------------------------------------------------------
VectorCheck check_vectors(const std::vector<WrittenVector>& vectors,
                          const std::vector<VectorMeasure>& measures) {
  VectorCheck check;
  std::vector<bool> used(measures.size(), false);
  for (const auto& vector : vectors) {
    size_t found = measures.size();
    for (size_t k = 0; k < measures.size(); ++k)
      if (!used[k] && measures[k].key.matches(vector.key)) {
        found = k;
        break;
      }
    if (found == measures.size())
      throw Error(vector.key.name() + ": written vector has no ngspice measures");
    used[found] = true;
    const auto& measure = measures[found];
    check.charge.push_back({vector.key.name(), charge(vector.current), measure.charge,
                            charge_bound(measure.charge)});
    check.half_time.push_back({vector.key.name(), half_charge_time(vector.current),
                               measure.half_time, half_time_bound(measure.raw_step)});
  }
  for (size_t k = 0; k < measures.size(); ++k)
    if (!used[k]) throw Error(measures[k].key.name() + ": measured vector is not in the library");
  return check;
}

std::vector<Comparison> check_rail_charge(const std::vector<WrittenVector>& vectors, double vdd) {
  if (!(vdd > 0)) throw Error("rail charge check needs a positive supply");
  std::vector<Comparison> rail;
  for (const auto& vector : vectors) {
    const double direct = (vector.key.edge == "rise" ? 1.0 : -1.0) * vector.key.load * vdd;
    rail.push_back({vector.key.name(), charge(vector.current), direct, charge_bound(direct)});
  }
  return rail;
}

std::string comparison_rows(const std::string& kind, const std::vector<Comparison>& comparisons) {
  std::string text;
  char line[512];
  for (const auto& item : comparisons) {
    std::snprintf(line, sizeof line, "%s,%s,%.6e,%.6e,%.6e,%.6e,%s\n", item.item.c_str(),
                  kind.c_str(), item.written, item.direct, item.bound, item.error(),
                  item.passes() ? "pass" : "miss");
    text += line;
  }
  return text;
}

std::vector<std::pair<std::string, Comparison>> read_comparison_rows(const std::string& text,
                                                                     const std::string& source) {
  std::vector<std::pair<std::string, Comparison>> rows;
  std::istringstream stream(text);
  std::string line;
  int number = 0;
  while (std::getline(stream, line)) {
    ++number;
    if (line.empty() || line == comparison_header) continue;
    const std::string where = source + ":" + std::to_string(number);
    const auto fields = fields_of(line);
    if (fields.size() != 7) throw Error(where + ": " + std::to_string(fields.size()) +
                                        " fields, not 7");
    Comparison comparison{fields[0], parse_number(fields[2], where), parse_number(fields[3], where),
                          parse_number(fields[4], where)};
    const std::string result = comparison.passes() ? "pass" : "miss";
    if (fields[6] != result) throw Error(where + ": result '" + fields[6] + "' disagrees with its figures");
    rows.emplace_back(fields[1], comparison);
  }
  if (rows.empty()) throw Error(source + ": no comparison rows");
  return rows;
}

std::set<std::string> listed_misses(const std::string& pending_text, const std::string& corner) {
  std::istringstream lines(pending_text);
  const std::string prefix = "ogive:miss:" + corner + ":";
  std::set<std::string> items;
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::string key, reason;
    if (!(words >> key) || key.front() == '#') continue;
    if (key.rfind(prefix, 0) != 0) continue;
    if (!(words >> reason) || key.size() == prefix.size())
      throw Error("pending row " + key + " lists a miss without its item or reason");
    items.insert(key.substr(prefix.size()));
  }
  return items;
}

size_t counted_misses(const std::string& kind, const std::vector<Comparison>& items,
                      const std::set<std::string>& listed, std::ostream& report) {
  const bool listable = kind == "leakage" || kind == "energy" || kind == "pin_capacitance";
  size_t misses = 0;
  for (const auto& item : items) {
    const bool is_listed = listed.count(item.item) != 0;
    if (is_listed && !listable) {
      report << "  signoff/pending lists " << item.item << ", a " << kind
             << " item that no row may waive\n";
      ++misses;
      continue;
    }
    if (!item.passes() && is_listed) {
      report << "  listed miss (signoff/pending): " << item.item << ", error " << item.error()
             << " against " << item.bound << "\n";
    } else if (!item.passes()) {
      ++misses;
    } else if (is_listed) {
      report << "  listed in signoff/pending but within its bound: " << item.item << "\n";
      ++misses;
    }
  }
  return misses;
}

}  // namespace ogive::ccs
