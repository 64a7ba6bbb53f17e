/// @file wulk.cc
/// @brief The `wulk` command: one entry per subcommand, each implemented in src/.

#include <cstring>
#include <iostream>
#include <string>
#include <vector>

#include "util/Error.h"

namespace {

struct Command {
  const char *name;
  const char *brief;
  int (*run)(const std::vector<std::string> &args);
};

// Subcommands are added here as modules provide them.
const Command kCommands[] = {
    {nullptr, nullptr, nullptr},
};

int usage() {
  std::cerr << "usage: wulk <command> [options]\n\ncommands:\n";
  for (const auto &c : kCommands)
    if (c.name) std::cerr << "  " << c.name << "  " << c.brief << "\n";
  return 2;
}

}  // namespace

int main(int argc, char **argv) {
  if (argc < 2) return usage();
  std::string name = argv[1];
  std::vector<std::string> args(argv + 2, argv + argc);
  for (const auto &c : kCommands) {
    if (c.name && name == c.name) {
      try {
        return c.run(args);
      } catch (const wulk::Error &e) {
        std::cerr << "wulk " << name << ": error: " << e.what() << "\n";
        return 1;
      }
    }
  }
  std::cerr << "wulk: unknown command '" << name << "'\n";
  return usage();
}
