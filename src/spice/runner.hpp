// ----------------------------------------------------------------------------
// runner.hpp  ngspice runs and their cache
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "spice/deck.hpp"

namespace ogive::spice {

class RunFailure : public ogive::Error {
public:
  using ogive::Error::Error;
};

struct RunOutput {
  std::map<std::string, double> measures;       // lower-case names
  std::map<std::string, std::string> files;     // requested output files by name
  std::string log;
  bool from_cache = false;
};

// Fingerprint of the kit's model files and .spiceinit: paths, sizes and
// SHA-256 of their content, as text, one file a line.
std::string model_fingerprint(const Kit& kit);
std::string ngspice_version();
std::string ngspice_version(const std::string& program);   // cached per program
std::string sha256_hex(const std::string& data);

// Key over the deck text, the content of every included file, the model
// fingerprint and the ngspice version. A missing include is an Error.
std::string cache_key(const Deck& deck, const std::string& fingerprint,
                      const std::string& version);

struct RunnerOptions {
  std::filesystem::path run_folder;     // this worker's own folder
  std::filesystem::path cache_folder;   // shared; entries are renamed into place
  std::string ngspice = "ngspice";
  std::filesystem::path ledger;         // one line per run appended here, when set
  std::string tag;                      // command,corner,cell of the ledger line
};

// One ledger line: tag, transients, model loads, child core-seconds, peak
// memory and whether the run came from the cache. Exposed for the benchmark.
struct LedgerLine {
  std::string command, corner, cell;
  int transients = 0;
  int model_loads = 0;
  double core_seconds = 0;
  long peak_kib = 0;        // largest resident set of the ngspice process
  bool cached = false;
};
std::string format_ledger_line(const LedgerLine& line);
LedgerLine parse_ledger_line(const std::string& text);   // garbled text is an Error
int count_transients(const std::string& deck_text);

class Runner {
public:
  Runner(const Kit& kit, RunnerOptions options);

  // Runs the deck in the worker's folder, or reads the cached run. Throws
  // RunFailure when ngspice exits non-zero, prints an error, a measure reports
  // failed, or an expected measure is missing or not finite. Requested files
  // are read from the run folder after the run, and passed through the
  // transform, when given, before they are cached. The transform's tag is
  // part of the cache key, so a new tag never reads an old entry.
  using FileTransform = std::function<std::string(const std::string& name,
                                                  const std::string& text)>;
  RunOutput run(const Deck& deck, const std::vector<std::string>& expected_measures,
                const std::vector<std::string>& output_files = {},
                const FileTransform& transform = {}, const std::string& transform_tag = {});

  const std::string& fingerprint() const { return fingerprint_; }

private:
  const Kit& kit_;
  RunnerOptions options_;
  std::string fingerprint_;
  std::string version_;
};

// Measures from an ngspice log: "name = value" lines. Names reported as failed
// are returned in failed. Exposed for tests.
struct ParsedLog {
  std::map<std::string, double> measures;
  std::vector<std::string> failed;
  std::vector<std::string> errors;   // error lines
};
ParsedLog parse_log(const std::string& log);

}  // namespace ogive::spice
