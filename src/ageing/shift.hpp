// ----------------------------------------------------------------------------
// shift.hpp  shifted netlists with gate-series sources
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

#include "ageing/law.hpp"
#include "spice/netlist.hpp"

namespace ogive::ageing {

struct DeviceShift {
  DeviceKind kind = DeviceKind::nmos;
  double shift = 0;   // magnitude, V
};

// The subcircuit with each listed transistor's gate reached through its own
// source (Vdvth_X3 X3_g G DC value, value from gate_source_value). Every
// device must be listed, and a listed device that is not in the cell is an
// Error. The device cards are otherwise unchanged.
std::string shifted_subcircuit(const spice::Subcircuit& cell,
                               const std::map<std::string, DeviceShift>& shifts);

// Gate-series source value of each device in a written netlist, by device
// name; a device with no source is absent from the map.
std::map<std::string, double> read_gate_sources(const spice::Subcircuit& cell);

}  // namespace ogive::ageing
