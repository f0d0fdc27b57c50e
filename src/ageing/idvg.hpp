// ----------------------------------------------------------------------------
// idvg.hpp  device-level Id-Vg benches and shift confirmation
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "ageing/law.hpp"
#include "common/kit.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"

namespace ogive::ageing {

// One device of one corner netlist, with its drain current against gate
// voltage magnitude at |Vds| of 50 mV (linear) and at VDD (saturation).
struct IdVgCurve {
  std::string cell;
  std::string device;
  DeviceKind kind = DeviceKind::nmos;
  double width = 0;             // as the kit writes it
  double length = 0;
  std::vector<double> gate;     // |Vgs|, V
  std::vector<double> linear;   // |Id| at |Vds| = 50 mV, A
  std::vector<double> saturation;
  double threshold = 0;         // constant-current threshold magnitude, V
  double on_current = 0;        // |Id| at |Vgs| = |Vds| = VDD, A
};

// Constant-current threshold: the |Vgs| at which the linear current reaches
// 100 nA times W/L, by linear interpolation. Never reached: Error.
double constant_current_threshold(const std::vector<double>& gate,
                                  const std::vector<double>& current, double width_over_length);

// Gate shift that lowers the current at |Vgs| = VDD by 10 %: VDD minus the
// |Vgs| at which the saturation current is 0.9 times its value at VDD.
double critical_shift(const std::vector<double>& gate, const std::vector<double>& saturation);

struct IdVgContext {
  const Kit& kit;
  double vdd = 0;
  double temperature = 0;
  std::filesystem::path decks;
  spice::Runner& runner;
};

// Every transistor of every listed netlist in one Id-Vg deck, each device
// built from its own card and gate source in that netlist.
std::vector<IdVgCurve> run_idvg(const IdVgContext& context,
                                const std::vector<std::filesystem::path>& netlists,
                                const std::vector<std::string>& cells);

// Confirms one aged device against its fresh curve and the engine's shift:
// the measured threshold shift equals the engine's within 1 mV or 2 %,
// whichever is larger, with the same sign; the aged on-current is lower where
// the shift is not zero and equal (within 0.1 %) where it is. Returns an empty
// string when confirmed, else the reason.
std::string confirm_shift(const IdVgCurve& fresh, const IdVgCurve& aged, double engine_shift);

}  // namespace ogive::ageing
