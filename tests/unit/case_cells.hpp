// ----------------------------------------------------------------------------
// case_cells.hpp  kit, header and scratch folders of own netlists
// ----------------------------------------------------------------------------
#pragma once

#include <unistd.h>

#include <filesystem>
#include <random>
#include <string>

#include "common/kit.hpp"
#include "liberty/header.hpp"

namespace ogive::cases {

inline const std::filesystem::path source_dir = OGIVE_SOURCE_DIR;

// A folder of its own under the temporary folder.
inline std::filesystem::path scratch(const std::string& name) {
  std::random_device random;
  const auto root = std::filesystem::temp_directory_path() /
                    ("ogive_" + name + "_" + std::to_string(::getpid()) + "_" +
                     std::to_string(random()));
  std::filesystem::create_directories(root);
  return root;
}

// Supplies VDD and VSS, devices case_nmos and case_pmos, models from the file.
inline Kit kit(const std::filesystem::path& models) {
  Kit kit;
  kit.name = "case";
  kit.model_lines = {".include \"" + models.string() + "\""};
  kit.model_paths = {models};
  kit.power_supplies = {"VDD"};
  kit.ground_supplies = {"VSS"};
  kit.nmos_models = {"case_nmos"};
  kit.pmos_models = {"case_pmos"};
  return kit;
}

// 1.8 V, 25 C, delay thresholds at 50 %, slew thresholds at 20 and 80 %.
inline liberty::KitHeader header() {
  liberty::KitHeader header;
  header.nom_voltage = 1.8;
  header.nom_temperature = 25;
  header.units.voltage = 1;
  header.units.time = 1e-9;
  header.units.capacitance = 1e-12;
  auto& th = header.thresholds;
  th.input_rise = th.input_fall = th.output_rise = th.output_fall = 50;
  th.slew_lower_rise = th.slew_lower_fall = 20;
  th.slew_upper_rise = th.slew_upper_fall = 80;
  return header;
}

}  // namespace ogive::cases
