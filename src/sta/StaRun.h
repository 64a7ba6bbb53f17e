#pragma once
/// @file StaRun.h
/// @brief Runs an OpenSTA Tcl script of tcl/sta/ with its arguments set in a generated Tcl file.

#include <map>
#include <vector>
#include <string>

#include "util/Process.h"

namespace wulk::sta {

/// @brief What one sta run left behind: how it ended, its stdout and stderr text and their files.
struct StaRunOutput {
  ProcessResult how;
  std::string out, err;
  std::string args_file;
};

/// @brief Runs `sta -no_init -no_splash -exit ARGS` where ARGS (written to the run folder) sets each
/// variable as a Tcl word and then sources the script. Arguments never go through stdin: an error in
/// a script read from stdin does not stop sta.
class StaRun {
 public:
  /// @brief Runs `script` (absolute path) in `run_dir` with `vars` (name -> value; lists are passed
  /// as already-formed Tcl lists through tclList). `name` names the files (NAME.args.tcl, NAME.out,
  /// NAME.err). Throws wulk::Error when sta is not on PATH or cannot be started.
  static StaRunOutput run(const std::string &run_dir, const std::string &name,
                          const std::string &script, const std::map<std::string, std::string> &vars);
  /// @brief One Tcl word in braces; throws wulk::Error for text that braces cannot hold
  /// (a brace or backslash), naming the text.
  static std::string tclWord(const std::string &text);
  /// @brief A Tcl list of words, each made by tclWord.
  static std::string tclList(const std::vector<std::string> &words);
  /// @brief The absolute path of a script of the source tree, e.g. "tcl/sta/read_check.tcl".
  static std::string sourcePath(const std::string &relative);
};

}  // namespace wulk::sta
