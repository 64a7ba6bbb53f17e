#include "spice/NgspiceRunner.h"

#include <string.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <cstdlib>
#include <condition_variable>
#include <filesystem>
#include <mutex>
#include <sstream>
#include <thread>

#include "spice/RunStats.h"
#include "util/Error.h"
#include "util/Process.h"

namespace wulk::spice {

namespace {

// At most this many ngspice processes at once in this Wulk process (one thread each); the main job
// sets it to its worker count, so that the cores are shared among the runs.
int g_max_concurrent = 2;
std::mutex g_slots_mutex;
std::condition_variable g_slots_cv;
int g_slots_used = 0;

class Slot {
 public:
  Slot() {
    std::unique_lock<std::mutex> lock(g_slots_mutex);
    g_slots_cv.wait(lock, [] { return g_slots_used < g_max_concurrent; });
    ++g_slots_used;
  }
  ~Slot() {
    {
      std::lock_guard<std::mutex> lock(g_slots_mutex);
      --g_slots_used;
    }
    g_slots_cv.notify_one();
  }
};

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

}  // namespace

void NgspiceRunner::setMaxConcurrent(int n) {
  std::lock_guard<std::mutex> lock(g_slots_mutex);
  g_max_concurrent = n < 1 ? 1 : n;
}

NgspiceRunner::NgspiceRunner(std::string program, std::string run_dir, std::string spinit)
    : program_(std::move(program)), run_dir_(std::filesystem::absolute(run_dir).lexically_normal().string()) {
  std::error_code ec;
  std::filesystem::create_directories(run_dir_, ec);
  if (!std::filesystem::is_directory(run_dir_)) throw Error("cannot create run folder " + run_dir_);
  if (program_.find('/') == std::string::npos && findOnPath(program_).empty())
    throw Error("ngspice program '" + program_ + "' not found on PATH");
  if (program_.find('/') != std::string::npos && access(program_.c_str(), X_OK) != 0)
    throw Error("ngspice program " + program_ + " is not an executable file");
  if (!spinit.empty()) {
    // Unique name, then rename: runners of other threads may share the folder and start ngspice.
    std::ostringstream tmp;
    tmp << run_dir_ << "/.spiceinit.tmp" << getpid() << "_" << std::this_thread::get_id();
    writeFile(tmp.str(), readFile(spinit));
    std::filesystem::rename(tmp.str(), run_dir_ + "/.spiceinit");
  }
}

void NgspiceRunner::checkLog(const std::string &log, const std::string &what) {
  static const char *kPatterns[] = {"error:",           "timestep too small",  "singular matrix",
                                    "no convergence",   "gmin stepping failed", "source stepping failed",
                                    "could not find",   "unknown subckt",       "fatal"};
  std::istringstream in(log);
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    std::string l = lower(line);
    bool bad = line.find("Error") != std::string::npos || line.find("ERROR") != std::string::npos;
    for (const char *p : kPatterns)
      if (l.find(p) != std::string::npos) bad = true;
    if (bad) throw Error(what + ": ngspice reported, log line " + std::to_string(n) + ": " + line);
  }
}

double NgspiceRunner::loadCpu(const std::string &log, const std::string &what) {
  static const std::string kHead = "ngspice cpu ticks: ";
  std::istringstream in(log);
  std::string line;
  double out = -1.0;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    if (line.rfind(kHead, 0) != 0) continue;
    std::istringstream words(line.substr(kHead.size()));
    long ticks = -1, per_s = -1;
    std::string per, second, rest;
    if (!(words >> ticks >> per >> second >> per_s) || per != "per" || second != "second:" || (words >> rest) ||
        ticks < 0 || per_s <= 0)
      throw Error(what + ", log line " + std::to_string(n) + ": '" + line + "' is not ngspice's CPU reading");
    out = static_cast<double>(ticks) / static_cast<double>(per_s);
  }
  return out;
}

void NgspiceRunner::checkNumbers(const std::string &text, const std::string &what) {
  std::istringstream in(text);
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    std::istringstream words(line);
    std::string w;
    while (words >> w) {
      std::string l = lower(w);
      if (l.front() == '-' || l.front() == '+') l.erase(0, 1);
      if (l.rfind("nan", 0) == 0 || l.rfind("inf", 0) == 0)
        throw Error(what + ", line " + std::to_string(n) + ": not a finite number '" + w + "'");
    }
  }
}

NgspiceRun NgspiceRunner::run(const std::string &deck_name, const std::string &deck_text,
                              const std::vector<std::string> &outputs, std::size_t min_output_lines) const {
  NgspiceRun r;
  r.deck_path = run_dir_ + "/" + deck_name;
  r.log_path = r.deck_path + ".log";
  std::string what = "ngspice deck " + r.deck_path + " (log " + r.log_path + ")";
  if (deck_text.find("set num_threads=1") == std::string::npos)
    throw Error(what + ": the deck does not set num_threads=1");
  for (const auto &o : outputs) std::filesystem::remove(run_dir_ + "/" + o);
  writeFile(r.deck_path, deck_text);
  ProcessResult c;
  auto t0 = std::chrono::steady_clock::now();
  try {
    Slot slot;
    // One thread: ngspice's OpenMP loops too.
    c = runProcess({program_, "-b", deck_name}, run_dir_, r.log_path, r.log_path, "", {{"OMP_NUM_THREADS", "1"}});
  } catch (const Error &e) {
    RunStats::record(0.0, 0.0, true, -1.0, RunStats::kindOf(deck_name));
    throw Error(what + ": " + e.what());
  }
  r.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  r.cpu_s = c.cpu_s;
  try {
    r.log = readFile(r.log_path);
    if (c.signaled)
      throw Error(what + ": ngspice killed by signal " + std::to_string(c.signal) + " (" + strsignal(c.signal) + ")");
    checkLog(r.log, what);
    if (c.exit_code != 0) throw Error(what + ": ngspice exit " + std::to_string(c.exit_code));
    r.load_cpu_s = loadCpu(r.log, what);
    if (deck_text.find("ngspice_cpu.sh") != std::string::npos && r.load_cpu_s < 0.0)
      throw Error(what + ": the deck runs scripts/ngspice_cpu.sh and the log holds no CPU reading from it");
    for (const auto &o : outputs) {
      std::string p = run_dir_ + "/" + o;
      if (!std::filesystem::exists(p)) throw Error(what + ": output file " + p + " was not written");
      std::string text = readFile(p);
      std::size_t lines = std::count(text.begin(), text.end(), '\n');
      if (lines < min_output_lines)
        throw Error(what + ": output file " + p + " is short (" + std::to_string(lines) + " lines, expected at least " +
                    std::to_string(min_output_lines) + ")");
      checkNumbers(text, "in " + p);
    }
  } catch (const Error &) {
    RunStats::record(r.cpu_s, r.wall_s, true, -1.0, RunStats::kindOf(deck_name));
    throw;
  }
  RunStats::record(r.cpu_s, r.wall_s, false, r.load_cpu_s, RunStats::kindOf(deck_name));
  return r;
}

}  // namespace wulk::spice
