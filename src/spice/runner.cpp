// ----------------------------------------------------------------------------
// runner.cpp  ngspice process, log checks and run cache
// ----------------------------------------------------------------------------
#include "spice/runner.hpp"
#include "common/text.hpp"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <functional>
#include <mutex>
#include <sstream>
#include <thread>

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

#include <openssl/evp.h>

extern char** environ;

namespace ogive::spice {

namespace fs = std::filesystem;

namespace {

const char* const entry_magic = "ogive-run 1";

std::string trim(const std::string& text) {
  std::size_t start = text.find_first_not_of(" \t\r\n");
  if (start == std::string::npos)
    return {};
  std::size_t end = text.find_last_not_of(" \t\r\n");
  return text.substr(start, end - start + 1);
}

bool read_whole(const fs::path& path, std::string& text) {
  std::ifstream file(path, std::ios::binary);
  if (!file)
    return false;
  std::ostringstream stream;
  stream << file.rdbuf();
  if (file.bad())
    return false;
  text = stream.str();
  return true;
}

std::string read_required(const fs::path& path, const std::string& what) {
  std::string text;
  if (!read_whole(path, text))
    throw Error(what + " " + path.string() + " can't be read");
  return text;
}

bool parse_double(const std::string& text, double& value) {
  if (text.empty())
    return false;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end == text.c_str() + text.size();
}

// ----------------------------------------------------------------------------
// process
// ----------------------------------------------------------------------------
std::string find_program(const std::string& program) {
  if (program.find('/') != std::string::npos)
    return program;
  const char* path = std::getenv("PATH");
  std::istringstream folders(path ? path : "");
  std::string folder;
  while (std::getline(folders, folder, ':')) {
    fs::path candidate = fs::path(folder.empty() ? "." : folder) / program;
    if (::access(candidate.c_str(), X_OK) == 0)
      return candidate.string();
  }
  throw Error("program " + program + " not found on PATH");
}

struct ExitStatus {
  bool good = false;
  std::string reason;
  double core_seconds = 0;   // user and system time of the child
  long peak_kib = 0;
};

// Every string is built before fork, so the child makes only
// async-signal-safe calls and workers may run from several threads.
ExitStatus spawn(const std::string& program, const std::vector<std::string>& arguments,
                 const std::map<std::string, std::string>& extra_environment,
                 const fs::path& folder, const fs::path& log) {
  std::string executable = find_program(program);

  std::vector<std::string> argument_text{program};
  argument_text.insert(argument_text.end(), arguments.begin(), arguments.end());
  std::vector<char*> argv;
  for (std::string& argument : argument_text)
    argv.push_back(argument.data());
  argv.push_back(nullptr);

  std::map<std::string, std::string> merged;
  for (char** entry = environ; entry && *entry; ++entry) {
    std::string text(*entry);
    std::size_t equals = text.find('=');
    if (equals != std::string::npos)
      merged[text.substr(0, equals)] = text.substr(equals + 1);
  }
  for (const auto& [name, value] : extra_environment)
    merged[name] = value;
  std::vector<std::string> environment_text;
  for (const auto& [name, value] : merged)
    environment_text.push_back(name + "=" + value);
  std::vector<char*> envp;
  for (std::string& entry : environment_text)
    envp.push_back(entry.data());
  envp.push_back(nullptr);

  std::string folder_text = folder.string();
  std::string log_text = log.string();
  static const char exec_failed[] = "ogive: exec of ngspice failed\n";

  pid_t child = ::fork();
  if (child < 0)
    throw Error(std::string("fork failed: ") + std::strerror(errno));
  if (child == 0) {
    if (::chdir(folder_text.c_str()) != 0)
      ::_exit(126);
    int output = ::open(log_text.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    int input = ::open("/dev/null", O_RDONLY);
    if (output < 0 || input < 0)
      ::_exit(126);
    ::dup2(input, 0);
    ::dup2(output, 1);
    ::dup2(output, 2);
    ::execve(executable.c_str(), argv.data(), envp.data());
    ssize_t ignored = ::write(2, exec_failed, sizeof exec_failed - 1);
    (void)ignored;
    ::_exit(127);
  }

  int status = 0;
  struct rusage usage {};
  while (::wait4(child, &status, 0, &usage) < 0) {
    if (errno != EINTR)
      throw Error(std::string("wait4 failed: ") + std::strerror(errno));
  }

  ExitStatus result;
  result.core_seconds = double(usage.ru_utime.tv_sec) + 1e-6 * double(usage.ru_utime.tv_usec) +
                        double(usage.ru_stime.tv_sec) + 1e-6 * double(usage.ru_stime.tv_usec);
  result.peak_kib = usage.ru_maxrss;
  if (WIFEXITED(status)) {
    result.good = WEXITSTATUS(status) == 0;
    result.reason = "exit status " + std::to_string(WEXITSTATUS(status));
  } else if (WIFSIGNALED(status)) {
    result.reason = "killed by signal " + std::to_string(WTERMSIG(status));
  } else {
    result.reason = "stopped with status " + std::to_string(status);
  }
  return result;
}

// ----------------------------------------------------------------------------
// cache entries
// ----------------------------------------------------------------------------
struct Entry {
  std::string log;
  std::map<std::string, std::string> files;
};

std::string format_entry(const std::string& key, const Entry& entry) {
  std::string text = std::string(entry_magic) + "\n";
  text += "key " + key + "\n";
  text += "log " + std::to_string(entry.log.size()) + "\n" + entry.log + "\n";
  for (const auto& [name, content] : entry.files)
    text += "file " + std::to_string(content.size()) + " " + name + "\n" + content + "\n";
  text += "end\n";
  return text;
}

// Returns false for anything but a whole, well-formed entry of this key.
bool parse_entry(const std::string& text, const std::string& key, Entry& entry) {
  std::size_t position = 0;
  auto next_line = [&](std::string& line) {
    std::size_t end = text.find('\n', position);
    if (end == std::string::npos)
      return false;
    line = text.substr(position, end - position);
    position = end + 1;
    return true;
  };
  auto next_block = [&](std::size_t size, std::string& block) {
    if (position + size >= text.size() || text[position + size] != '\n')
      return false;
    block = text.substr(position, size);
    position += size + 1;
    return true;
  };

  std::string line;
  if (!next_line(line) || line != entry_magic)
    return false;
  if (!next_line(line) || line != "key " + key)
    return false;

  bool have_log = false;
  while (next_line(line)) {
    if (line == "end")
      return have_log && position == text.size();
    std::vector<std::string> tokens = split(line);
    if (tokens.size() < 2 || tokens[1].size() > 15 ||
        !std::all_of(tokens[1].begin(), tokens[1].end(),
                     [](unsigned char c) { return std::isdigit(c); }))
      return false;
    std::size_t size = std::stoul(tokens[1]);
    if (tokens[0] == "log" && tokens.size() == 2 && !have_log) {
      if (!next_block(size, entry.log))
        return false;
      have_log = true;
    } else if (tokens[0] == "file" && tokens.size() == 3) {
      if (!next_block(size, entry.files[tokens[2]]))
        return false;
    } else {
      return false;
    }
  }
  return false;
}

std::string temporary_suffix() {
  static std::atomic<unsigned long> counter{0};
  std::size_t thread = std::hash<std::thread::id>{}(std::this_thread::get_id());
  return ".tmp." + std::to_string(::getpid()) + "." + std::to_string(thread) + "." +
         std::to_string(counter++);
}

// Empty when the log and files satisfy the request, else the reason.
std::string check_run(const ParsedLog& parsed, const std::vector<std::string>& expected) {
  if (!parsed.errors.empty())
    return "error line '" + parsed.errors.front() + "'";
  if (!parsed.failed.empty())
    return "measure " + parsed.failed.front() + " failed";
  for (const std::string& name : expected) {
    auto found = parsed.measures.find(lower(name));
    if (found == parsed.measures.end())
      return "measure " + name + " missing";
    if (!std::isfinite(found->second))
      return "measure " + name + " is not finite";
  }
  return {};
}

std::string first_line(const std::string& text) {
  std::istringstream stream(text);
  std::string line;
  std::getline(stream, line);
  return trim(line);
}

}  // namespace

// ----------------------------------------------------------------------------
// fingerprints and keys
// ----------------------------------------------------------------------------
std::string sha256_hex(const std::string& data) {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  if (EVP_Digest(data.data(), data.size(), digest, &length, EVP_sha256(), nullptr) != 1)
    throw Error("SHA-256 digest failed");
  static const char hex[] = "0123456789abcdef";
  std::string text;
  for (unsigned int i = 0; i < length; ++i) {
    text += hex[digest[i] >> 4];
    text += hex[digest[i] & 0x0f];
  }
  return text;
}

std::string model_fingerprint(const Kit& kit) {
  std::vector<fs::path> files;
  for (const fs::path& model_path : kit.model_paths) {
    if (fs::is_directory(model_path)) {
      std::vector<fs::path> found;
      for (const auto& item : fs::recursive_directory_iterator(model_path)) {
        if (item.is_regular_file())
          found.push_back(item.path());
      }
      std::sort(found.begin(), found.end());
      files.insert(files.end(), found.begin(), found.end());
    } else if (fs::is_regular_file(model_path)) {
      files.push_back(model_path);
    } else {
      throw Error("model path " + model_path.string() + " does not exist");
    }
  }
  if (!kit.spiceinit.empty())
    files.push_back(kit.spiceinit);
  if (files.empty())
    throw Error("kit " + kit.name + " has no model files to fingerprint");

  std::string fingerprint;
  for (const fs::path& file : files) {
    std::string content = read_required(file, "model file");
    fingerprint += file.string() + " " + std::to_string(content.size()) + " " +
                   sha256_hex(content) + "\n";
  }
  return fingerprint;
}

std::string ngspice_version(const std::string& program) {
  static std::mutex mutex;
  static std::map<std::string, std::string> versions;
  std::lock_guard<std::mutex> lock(mutex);
  if (auto known = versions.find(program); known != versions.end())
    return known->second;

  std::string command = "'" + find_program(program) + "' -v 2>&1";
  FILE* pipe = ::popen(command.c_str(), "r");
  if (!pipe)
    throw Error("can't start " + program + " -v");
  std::string output;
  char buffer[4096];
  std::size_t count = 0;
  while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
    output.append(buffer, count);
  int status = ::pclose(pipe);
  if (status != 0)
    throw Error(program + " -v failed with status " + std::to_string(status));

  std::istringstream lines(output);
  std::string line;
  while (std::getline(lines, line)) {
    if (line.find("ngspice") == std::string::npos)
      continue;
    std::size_t start = line.find_first_not_of("* \t");
    std::string version = trim(line.substr(start == std::string::npos ? 0 : start));
    versions[program] = version;
    return version;
  }
  throw Error(program + " -v printed no ngspice version");
}

std::string ngspice_version() {
  return ngspice_version("ngspice");
}

std::string cache_key(const Deck& deck, const std::string& fingerprint,
                      const std::string& version) {
  // Every field is length-prefixed so that no two inputs give the same text.
  std::string material;
  auto add = [&material](const std::string& label, const std::string& value) {
    material += label + " " + std::to_string(value.size()) + "\n" + value + "\n";
  };
  add("deck", deck.text);
  for (const fs::path& include : deck.includes) {
    add("include", include.string());
    add("content", read_required(include, "deck include"));
  }
  add("models", fingerprint);
  add("ngspice", version);
  return sha256_hex(material);
}

// ----------------------------------------------------------------------------
// log
// ----------------------------------------------------------------------------
// No benign ngspice line matched the error rules in the sky130 and sg13g2 test
// runs. Only the convergence-aid warnings are exempt ("Warning: Dynamic gmin
// stepping failed" and the like), because ngspice then tries the next aid and
// a real failure still shows as an error line or a missing measure.
ParsedLog parse_log(const std::string& log) {
  ParsedLog parsed;
  std::istringstream stream(log);
  std::string raw;
  while (std::getline(stream, raw)) {
    std::string line = trim(raw);
    if (line.empty())
      continue;
    std::string folded = lower(line);
    std::vector<std::string> tokens = split(line);

    // failed measures
    auto fail = [&parsed](const std::string& name) {
      if (std::find(parsed.failed.begin(), parsed.failed.end(), name) == parsed.failed.end())
        parsed.failed.push_back(name);
    };
    if (folded.rfind("error: measure", 0) == 0 && tokens.size() >= 3) {
      fail(lower(tokens[2]));
      continue;
    }
    bool measure_card = folded.rfind("meas", 0) == 0 || folded.rfind(".meas", 0) == 0;
    if (folded.find("failed") != std::string::npos) {
      if (measure_card && tokens.size() >= 3) {
        fail(lower(tokens[2]));
        continue;
      }
      if (folded.rfind("warning:", 0) == 0 && folded.find("stepping failed") != std::string::npos)
        continue;
      parsed.errors.push_back(line);
      continue;
    }

    // error lines
    if (folded.rfind("error", 0) == 0 || folded.find("error:") != std::string::npos ||
        folded.find("simulation(s) aborted") != std::string::npos ||
        folded.find("timestep too small") != std::string::npos) {
      parsed.errors.push_back(line);
      continue;
    }

    // name = value, then only key=value fields
    if (tokens.size() >= 3 && tokens[1] == "=" && tokens[0].find('=') == std::string::npos) {
      double value = 0;
      if (!parse_double(tokens[2], value))
        continue;
      if (tokens.size() > 3 && tokens[3].find('=') == std::string::npos)
        continue;
      parsed.measures[lower(tokens[0])] = value;
    }
  }

  // A measure reported failed never keeps a value.
  for (const std::string& name : parsed.failed)
    parsed.measures.erase(name);
  return parsed;
}

// ----------------------------------------------------------------------------
// ledger
// ----------------------------------------------------------------------------
int count_transients(const std::string& deck_text) {
  std::istringstream stream(deck_text);
  std::string line;
  int count = 0;
  while (std::getline(stream, line)) {
    std::vector<std::string> tokens = split(line);
    if (!tokens.empty() && lower(tokens[0]) == "tran") ++count;
  }
  return count;
}

std::string format_ledger_line(const LedgerLine& line) {
  char seconds[32];
  std::snprintf(seconds, sizeof seconds, "%.3f", line.core_seconds);
  return line.command + "," + line.corner + "," + line.cell + "," +
         std::to_string(line.transients) + "," + std::to_string(line.model_loads) + "," +
         seconds + "," + std::to_string(line.peak_kib) + "," + (line.cached ? "1" : "0") + "\n";
}

LedgerLine parse_ledger_line(const std::string& text) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream stream(trim(text));
  while (std::getline(stream, field, ','))
    fields.push_back(field);
  auto whole = [&](const std::string& value, int& number) {
    if (value.empty() || value.size() > 9 ||
        !std::all_of(value.begin(), value.end(), [](unsigned char c) { return std::isdigit(c); }))
      throw Error("ledger line '" + text + "': '" + value + "' is not a count");
    number = std::stoi(value);
  };
  if (fields.size() != 8 || fields[0].empty())
    throw Error("ledger line '" + text + "' does not have eight fields");
  LedgerLine line;
  line.command = fields[0];
  line.corner = fields[1];
  line.cell = fields[2];
  whole(fields[3], line.transients);
  whole(fields[4], line.model_loads);
  if (!parse_double(fields[5], line.core_seconds) || !(line.core_seconds >= 0))
    throw Error("ledger line '" + text + "': '" + fields[5] + "' is not a time");
  int peak = 0;
  whole(fields[6], peak);
  line.peak_kib = peak;
  if (fields[7] != "0" && fields[7] != "1")
    throw Error("ledger line '" + text + "': cache flag '" + fields[7] + "'");
  line.cached = fields[7] == "1";
  return line;
}

namespace {

// Appends one whole line with a single write, so parallel workers that share
// a ledger never interleave within a line.
void append_ledger(const RunnerOptions& options, const Deck& deck, bool cached,
                   double core_seconds, long peak_kib) {
  if (options.ledger.empty())
    return;
  std::vector<std::string> tag;
  std::string field;
  std::istringstream stream(options.tag);
  while (std::getline(stream, field, ','))
    tag.push_back(field);
  tag.resize(3);
  LedgerLine line{tag[0], tag[1], tag[2], cached ? 0 : count_transients(deck.text),
                  cached ? 0 : 1, core_seconds, peak_kib, cached};
  const std::string text = format_ledger_line(line);
  if (options.ledger.has_parent_path())
    fs::create_directories(options.ledger.parent_path());
  int file = ::open(options.ledger.c_str(), O_WRONLY | O_CREAT | O_APPEND, 0644);
  if (file < 0)
    throw Error("can't open ledger " + options.ledger.string());
  ssize_t written = ::write(file, text.data(), text.size());
  ::close(file);
  if (written != ssize_t(text.size()))
    throw Error("can't write ledger " + options.ledger.string());
}

}  // namespace

// ----------------------------------------------------------------------------
// runner
// ----------------------------------------------------------------------------
Runner::Runner(const Kit& kit, RunnerOptions options)
    : kit_(kit), options_(std::move(options)) {
  if (options_.run_folder.empty())
    throw Error("runner has no run folder");
  if (options_.cache_folder.empty())
    throw Error("runner has no cache folder");
  fingerprint_ = model_fingerprint(kit_);
  version_ = ngspice_version(options_.ngspice);
  fs::create_directories(options_.cache_folder);
}

RunOutput Runner::run(const Deck& deck, const std::vector<std::string>& expected_measures,
                      const std::vector<std::string>& output_files,
                      const FileTransform& transform, const std::string& transform_tag) {
  if (transform && transform_tag.empty())
    throw Error("a file transform needs a tag for the cache key");
  std::string key = cache_key(deck, fingerprint_, version_);
  if (transform) key = sha256_hex(key + "\ntransform " + transform_tag);
  fs::path entry_path = options_.cache_folder / (key + ".run");

  // cache hit
  if (fs::exists(entry_path)) {
    std::string text;
    Entry entry;
    bool usable = read_whole(entry_path, text) && parse_entry(text, key, entry);
    if (usable) {
      ParsedLog parsed = parse_log(entry.log);
      usable = check_run(parsed, expected_measures).empty() &&
               std::all_of(output_files.begin(), output_files.end(),
                           [&entry](const std::string& name) { return entry.files.count(name); });
      if (usable) {
        RunOutput output;
        output.measures = parsed.measures;
        output.log = entry.log;
        for (const std::string& name : output_files)
          output.files[name] = entry.files[name];
        output.from_cache = true;
        append_ledger(options_, deck, true, 0.0, 0);
        return output;
      }
    }
    std::error_code ignored;
    fs::remove(entry_path, ignored);
  }

  // fresh run folder
  const fs::path& folder = options_.run_folder;
  fs::remove_all(folder);
  fs::create_directories(folder);
  {
    std::ofstream file(folder / "deck.sp", std::ios::binary);
    file << deck.text;
    if (!file)
      throw Error("can't write " + (folder / "deck.sp").string());
  }
  if (!kit_.spiceinit.empty())
    fs::copy_file(kit_.spiceinit, folder / ".spiceinit", fs::copy_options::overwrite_existing);

  std::map<std::string, std::string> environment = kit_.environment;
  environment["OMP_NUM_THREADS"] = "1";
  fs::path log_path = folder / "ngspice.out";
  ExitStatus status = spawn(options_.ngspice, {"-b", "deck.sp"}, environment, folder, log_path);
  append_ledger(options_, deck, false, status.core_seconds, status.peak_kib);

  auto failure = [&](const std::string& reason) {
    return RunFailure("deck '" + first_line(deck.text) + "': " + reason + " (run folder " +
                      folder.string() + ")");
  };

  // checks
  std::string log;
  if (!read_whole(log_path, log))
    throw failure("no ngspice log");
  if (!status.good)
    throw failure("ngspice " + status.reason);
  ParsedLog parsed = parse_log(log);
  std::string reason = check_run(parsed, expected_measures);
  if (!reason.empty())
    throw failure(reason);

  Entry entry;
  entry.log = log;
  for (const std::string& name : output_files) {
    if (!read_whole(folder / name, entry.files[name]))
      throw failure("output file " + name + " missing");
    if (transform) {
      try {
        entry.files[name] = transform(name, entry.files[name]);
      } catch (const std::exception& error) {
        throw failure("output file " + name + ": " + error.what());
      }
    }
  }

  // cache entry, renamed into place
  fs::path temporary = entry_path;
  temporary += temporary_suffix();
  {
    std::ofstream file(temporary, std::ios::binary);
    file << format_entry(key, entry);
    file.close();
    if (!file)
      throw Error("can't write cache entry " + temporary.string());
  }
  fs::rename(temporary, entry_path);

  RunOutput output;
  output.measures = parsed.measures;
  output.files = entry.files;
  output.log = log;
  return output;
}

}  // namespace ogive::spice
