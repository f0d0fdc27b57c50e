// ----------------------------------------------------------------------------
// path.hpp  timed paths, OpenSTA against ngspice
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <set>

#include <string>
#include <vector>

namespace ogive::paths {

// ----------------------------------------------------------------------------
// design
// ----------------------------------------------------------------------------
struct Instance {
  std::string name;
  std::string cell;
  std::vector<std::pair<std::string, std::string>> pins;  // pin, net; 1'b0, 1'b1 or empty
};

struct Design {
  std::string top;
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::vector<Instance> instances;
};

// Gate-level Verilog: one module of ports, wires and cell instances with
// named connections. Anything else is an Error.
Design parse_verilog(const std::string& text);

// Output pins of each cell; every other signal pin is an input.
using OutputPins = std::map<std::string, std::set<std::string>>;

// ----------------------------------------------------------------------------
// parasitics
// ----------------------------------------------------------------------------
struct Net {
  std::string name;
  std::string driver;                   // inst:pin or port
  std::vector<std::string> loads;       // inst:pin or port
  std::vector<std::pair<std::string, double>> caps;                  // node, F
  struct Resistor {
    std::string from, to;
    double ohms = 0;
  };
  std::vector<Resistor> resistors;
};

// One RC tree a net: a trunk of two segments from the driver, then one
// segment to each load. Values are drawn from the seed.
std::vector<Net> rc_nets(const Design& design, const OutputPins& outputs, unsigned seed);
std::string write_spef(const Design& design, const std::vector<Net>& nets);
std::vector<Net> parse_spef(const std::string& text);

// ----------------------------------------------------------------------------
// stimulus
// ----------------------------------------------------------------------------
struct PathSetup {
  std::string kit;
  std::filesystem::path verilog;
  std::filesystem::path spef;
  unsigned seed = 0;
  std::string endpoint;                 // inst/pin or port
  std::string launch;                   // input port whose edges start the paths
  bool clocked = false;                 // the launching port is the clock
  double transition = 0;                // s, library slew definition
  double load = 0;                      // F on every output port
  double stop = 0;                      // s
  double step = 0;                      // s, largest transient step
  std::map<std::string, std::vector<std::pair<double, int>>> ports;  // s, level
  std::vector<double> timed;            // s, launch edges that start a timed path
};

PathSetup read_setup(const std::filesystem::path& toml_path);

// Node of an instance pin or port in the deck and in the SPEF.
std::string spice_node(const std::string& pin);

// Ramp of an input port: each level change starts a linear edge whose time
// between the slew thresholds is the transition.
std::string pwl_of(const std::vector<std::pair<double, int>>& levels, double transition,
                   double lower, double upper, double vdd);

// ----------------------------------------------------------------------------
// waveforms and reports
// ----------------------------------------------------------------------------
struct Crossing {
  bool rise = false;
  double time = 0;        // s, delay threshold
  double slew = 0;        // s, between slew thresholds over the derate
};

struct Thresholds {
  double delay = 0.5, lower = 0.2, upper = 0.8, derate = 1, vdd = 0;
};

// First crossing of the delay threshold after a time, with its slew. A
// waveform that does not cross, or does not reach a slew threshold, is an
// Error.
Crossing crossing_after(const std::vector<double>& time, const std::vector<double>& volts,
                        double after, const Thresholds& thresholds);

struct StaPoint {
  std::string pin;        // inst/pin or port
  bool rise = false;
  double arrival = 0;     // s, from the launch edge
  double slew = 0;        // s
};

struct StaPath {
  bool endpoint_rise = false;
  bool unconstrained = false;     // OpenSTA found no check at the endpoint
  double arrival = 0;             // s, data arrival less the launch clock edge
  std::vector<StaPoint> points;   // data path, in order
};

// Reads the first report_checks path of OpenSTA, in the report's time unit.
// Arrivals count from the first pin, the launching port. A report without a
// path, a missing data arrival line or an unparsed line of the path is an
// Error.
StaPath parse_sta_path(const std::string& report, double time_unit);

struct PathResult {
  std::string corner;
  std::string calculator;
  bool endpoint_rise = false;
  double spice = 0;        // s
  double sta = 0;          // s
  double error() const { return (sta - spice) / spice; }
};

// The result with the largest error magnitude, the first of equals.
const PathResult& worst_path(const std::vector<PathResult>& results);

// Paths whose arrival misses the bound.
std::vector<PathResult> path_misses(const std::vector<PathResult>& results, double bound);

}  // namespace ogive::paths

namespace ogive {
struct Kit;
}

namespace ogive::paths {

// ----------------------------------------------------------------------------
// deck
// ----------------------------------------------------------------------------
struct PathDeck {
  std::string text;
  std::vector<std::filesystem::path> includes;
  std::vector<std::string> probes;    // pins and ports written to path.txt
};

struct Cell {
  std::filesystem::path netlist;      // corner netlist
  std::vector<std::string> ports;     // subcircuit order
};

PathDeck path_deck(const std::string& template_text, const Kit& kit, const PathSetup& setup,
                   const Design& design, const std::vector<Net>& nets,
                   const std::map<std::string, Cell>& cells, const Thresholds& thresholds,
                   double temperature);

}  // namespace ogive::paths
