#pragma once
/// @file Process.h
/// @brief Runs an external tool (ngspice, magic, netgen, sta, yosys) and reports how it ended.

#include <string>
#include <vector>

namespace wulk {

/// @brief How a child process ended. A crash is a signal, never an exit code of 0.
struct ProcessResult {
  int exit_code = -1;     ///< valid when !signaled
  bool signaled = false;  ///< killed by a signal (segfault, abort)
  int signal = 0;
  double cpu_s = 0.0;     ///< user + system CPU of this child alone (wait4), right when runs overlap
  std::string stdout_path, stderr_path;
  bool ok() const { return !signaled && exit_code == 0; }
  std::string describe() const;   ///< "exit 0", "exit 3", "killed by signal 11 (Segmentation fault)"
};

/// @brief Runs argv[0] with the arguments in directory `cwd`, stdin from /dev/null (or `stdin_path`),
/// stdout and stderr to the given files (both to one file when the paths are equal), with `env`
/// added to the child's environment. Throws wulk::Error when the program cannot be started.
ProcessResult runProcess(const std::vector<std::string> &argv, const std::string &cwd,
                         const std::string &stdout_path, const std::string &stderr_path,
                         const std::string &stdin_path = "",
                         const std::vector<std::pair<std::string, std::string>> &env = {});

/// @brief Reads a whole file; throws wulk::Error naming the path when it cannot.
std::string readFile(const std::string &path);
/// @brief Writes a whole file (creating parent folders); throws wulk::Error naming the path when it cannot.
void writeFile(const std::string &path, const std::string &text);
/// @brief The cores this process may run on (its CPU affinity, as `nproc` counts them), at least 1.
int usableCores();
/// @brief Finds a program on PATH; returns "" when absent.
std::string findOnPath(const std::string &program);

}  // namespace wulk
