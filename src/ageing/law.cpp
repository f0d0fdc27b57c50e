// ----------------------------------------------------------------------------
// law.cpp  power-law threshold shift, lifetime and fit
// ----------------------------------------------------------------------------
#include "ageing/law.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <optional>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "common/error.hpp"

namespace ogive::ageing {

namespace {

std::string number(double value) {
  std::ostringstream text;
  text << value;
  return text.str();
}

class LawReader {
public:
  LawReader(const toml::table& table, const std::string& where) : table_(table), where_(where) {}

  std::string text(const std::string& key) const {
    std::optional<std::string> value = node(key).value<std::string>();
    if (!value)
      throw Error(where_ + ": key '" + key + "' must be a string");
    if (value->empty())
      throw Error(where_ + ": key '" + key + "' is empty");
    return *value;
  }

  double real(const std::string& key) const {
    std::optional<double> value = node(key).value<double>();
    if (!value)
      throw Error(where_ + ": key '" + key + "' must be a number");
    if (!std::isfinite(*value))
      throw Error(where_ + ": key '" + key + "' is not finite");
    return *value;
  }

private:
  const toml::node& node(const std::string& key) const {
    const toml::node* found = table_.get(key);
    if (!found)
      throw Error(where_ + ": missing key '" + key + "'");
    return *found;
  }

  const toml::table& table_;
  std::string where_;
};

void check_duty(double duty) {
  if (!(duty >= 0.0 && duty <= 1.0))
    throw Error("duty " + number(duty) + " is outside 0..1");
}

}  // namespace

// ----------------------------------------------------------------------------
// names and lookup
// ----------------------------------------------------------------------------
std::string kind_name(DeviceKind kind) {
  return kind == DeviceKind::nmos ? "nmos" : "pmos";
}

const Law& AgeingModel::law(DeviceKind kind) const {
  return kind == DeviceKind::nmos ? nmos : pmos;
}

DeviceKind device_kind(const Kit& kit, const std::string& model) {
  auto listed = [&model](const std::vector<std::string>& models) {
    return std::find(models.begin(), models.end(), model) != models.end();
  };
  if (listed(kit.nmos_models)) return DeviceKind::nmos;
  if (listed(kit.pmos_models)) return DeviceKind::pmos;
  throw Error("device model '" + model + "' is in neither the NMOS nor the PMOS list of kit " +
              kit.name);
}

// ----------------------------------------------------------------------------
// ageing file
// ----------------------------------------------------------------------------
AgeingModel load_ageing(const std::filesystem::path& toml_path) {
  const std::string file = "ageing " + toml_path.string();
  if (!std::filesystem::is_regular_file(toml_path))
    throw Error("ageing file " + toml_path.string() + " does not exist");

  toml::table table;
  try {
    table = toml::parse_file(toml_path.string());
  } catch (const toml::parse_error& error) {
    throw Error(file + ": " + std::string(error.description()));
  }

  const toml::node* laws_node = table.get("law");
  if (!laws_node)
    throw Error(file + ": no [[law]] tables");
  const toml::array* laws = laws_node->as_array();
  if (!laws)
    throw Error(file + ": 'law' must be an array of tables ([[law]])");

  static const std::set<std::string> keys = {"name", "kind", "amplitude", "exponent",
                                             "assumption", "source"};
  AgeingModel model;
  bool have_nmos = false;
  bool have_pmos = false;
  std::size_t index = 0;
  for (const toml::node& element : *laws) {
    ++index;
    const std::string where = file + ": law " + std::to_string(index);
    const toml::table* entry = element.as_table();
    if (!entry)
      throw Error(where + " is not a table");
    for (const auto& [key, value] : *entry)
      if (!keys.count(std::string(key.str())))
        throw Error(where + ": unknown key '" + std::string(key.str()) + "'");
    LawReader reader(*entry, where);

    Law law;
    law.name = reader.text("name");
    const std::string kind = reader.text("kind");
    if (kind == "nmos")
      law.kind = DeviceKind::nmos;
    else if (kind == "pmos")
      law.kind = DeviceKind::pmos;
    else
      throw Error(where + ": kind '" + kind + "' is neither nmos nor pmos");
    law.amplitude = reader.real("amplitude");
    law.exponent = reader.real("exponent");
    law.assumption = reader.text("assumption");
    law.source = reader.text("source");

    if (law.amplitude <= 0)
      throw Error(where + ": amplitude " + number(law.amplitude) + " must be positive");
    if (law.exponent <= 0 || law.exponent >= 1)
      throw Error(where + ": exponent " + number(law.exponent) + " must lie in (0, 1)");

    bool& have = law.kind == DeviceKind::nmos ? have_nmos : have_pmos;
    if (have)
      throw Error(where + ": a second law for kind " + kind);
    have = true;
    (law.kind == DeviceKind::nmos ? model.nmos : model.pmos) = law;
  }

  if (!have_nmos)
    throw Error(file + ": no law for kind nmos");
  if (!have_pmos)
    throw Error(file + ": no law for kind pmos");
  return model;
}

// ----------------------------------------------------------------------------
// shift and lifetime
// ----------------------------------------------------------------------------
double stress_seconds(double hours) {
  return hours * 3600.0;
}

double threshold_shift(const AgeingModel& model, DeviceKind kind, double duty,
                       double stress_hours) {
  check_duty(duty);
  if (!(stress_hours >= 0.0) || !std::isfinite(stress_hours))
    throw Error("stress time " + number(stress_hours) + " h must be finite and not negative");
  if (duty == 0.0 || stress_hours == 0.0)
    return 0.0;

  const Law& law = model.law(kind);
  return law.amplitude * std::pow(duty * stress_seconds(stress_hours), law.exponent);
}

double gate_source_value(DeviceKind kind, double shift) {
  return kind == DeviceKind::nmos ? -shift : shift;
}

double lifetime_seconds(const Law& law, double critical_shift, double duty) {
  if (!(critical_shift > 0.0) || !std::isfinite(critical_shift))
    throw Error("critical shift " + number(critical_shift) + " V must be positive");
  if (!(law.amplitude > 0.0) || !(law.exponent > 0.0))
    throw Error("law '" + law.name + "' has a non-positive amplitude or exponent");
  check_duty(duty);
  if (duty == 0.0)
    return std::numeric_limits<double>::infinity();

  return std::pow(critical_shift / law.amplitude, 1.0 / law.exponent) / duty;
}

// ----------------------------------------------------------------------------
// fit
// ----------------------------------------------------------------------------
PowerFit fit_power_law(const std::vector<double>& times, const std::vector<double>& shifts) {
  if (times.size() != shifts.size())
    throw Error("power-law fit: " + std::to_string(times.size()) + " times but " +
                std::to_string(shifts.size()) + " shifts");
  if (times.size() < 2)
    throw Error("power-law fit needs at least two points");
  for (std::size_t k = 0; k < times.size(); ++k) {
    if (!std::isfinite(times[k]) || !std::isfinite(shifts[k]))
      throw Error("power-law fit: point " + std::to_string(k) + " is not finite");
    if (times[k] <= 0)
      throw Error("power-law fit: time " + number(times[k]) + " is not positive");
    if (shifts[k] <= 0)
      throw Error("power-law fit: shift " + number(shifts[k]) + " is not positive");
  }

  std::vector<double> sorted = times;
  std::sort(sorted.begin(), sorted.end());
  if (std::adjacent_find(sorted.begin(), sorted.end()) != sorted.end())
    throw Error("power-law fit: two points share one time");

  // least squares in log-log
  const double count = static_cast<double>(times.size());
  double mean_x = 0, mean_y = 0;
  for (std::size_t k = 0; k < times.size(); ++k) {
    mean_x += std::log(times[k]);
    mean_y += std::log(shifts[k]);
  }
  mean_x /= count;
  mean_y /= count;

  double sxx = 0, sxy = 0;
  for (std::size_t k = 0; k < times.size(); ++k) {
    const double dx = std::log(times[k]) - mean_x;
    sxx += dx * dx;
    sxy += dx * (std::log(shifts[k]) - mean_y);
  }

  PowerFit fit;
  fit.exponent = sxy / sxx;
  fit.amplitude = std::exp(mean_y - fit.exponent * mean_x);
  return fit;
}

double fitted_lifetime(const PowerFit& fit, double criterion) {
  if (!(criterion > 0.0) || !std::isfinite(criterion))
    throw Error("lifetime criterion " + number(criterion) + " V must be positive");
  if (!(fit.amplitude > 0.0) || !std::isfinite(fit.amplitude))
    throw Error("fitted amplitude " + number(fit.amplitude) + " must be positive");
  // A shift that does not grow never reaches the criterion, and a lifetime
  // from such a fit would mislead, so it is refused rather than made infinite.
  if (!(fit.exponent > 0.0) || !std::isfinite(fit.exponent))
    throw Error("fitted exponent " + number(fit.exponent) + " must be positive");

  return std::pow(criterion / fit.amplitude, 1.0 / fit.exponent);
}

}  // namespace ogive::ageing
