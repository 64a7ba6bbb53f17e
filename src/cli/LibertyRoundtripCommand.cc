#include "cli/LibertyRoundtripCommand.h"

#include <unistd.h>

#include <chrono>
#include <filesystem>
#include <iostream>

#include "check/Spec.h"
#include "liberty/AstCompare.h"
#include "liberty/Compare.h"
#include "liberty/LibertyIO.h"
#include "liberty/Parser.h"
#include "liberty/Reader.h"
#include "liberty/Writer.h"
#include "util/Error.h"
#include "util/Kit.h"

namespace {

double secondsSince(std::chrono::steady_clock::time_point t0) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}

}  // namespace

int cmdLibertyRoundtrip(const std::vector<std::string> &args) {
  std::string lib, kit_file, out, pdk;
  for (std::size_t i = 0; i < args.size(); ++i) {
    if (args[i] == "--kit-file" && i + 1 < args.size()) kit_file = args[++i];
    else if (args[i] == "--out" && i + 1 < args.size()) out = args[++i];
    else if (args[i] == "--pdk" && i + 1 < args.size()) pdk = args[++i];
    else if (!args[i].empty() && args[i][0] == '-') throw wulk::Error("liberty-roundtrip: unknown option " + args[i]);
    else if (lib.empty()) lib = args[i];
    else throw wulk::Error("liberty-roundtrip: more than one Liberty file given");
  }
  if (lib.empty() == kit_file.empty())
    throw wulk::Error("usage: wulk liberty-roundtrip <lib> | --kit-file <path inside the kit> [--pdk NAME] [--out FILE]");
  if (!kit_file.empty()) {
    wulk::Kit kit = wulk::Kit::locate(wulk::Spec::load(wulk::Spec::defaultPath()), "", pdk);
    lib = kit.file(kit_file);
  }
  if (out.empty())
    out = (std::filesystem::temp_directory_path() / ("wulk-roundtrip-" + std::to_string(getpid())) /
           std::filesystem::path(lib).filename())
              .string();

  auto t0 = std::chrono::steady_clock::now();
  wulk::liberty::ast::File tree = wulk::liberty::Parser::parseFile(lib);
  double t_parse = secondsSince(t0);
  t0 = std::chrono::steady_clock::now();
  wulk::liberty::Library a = wulk::liberty::Reader::read(tree);
  double t_read = secondsSince(t0);
  t0 = std::chrono::steady_clock::now();
  wulk::liberty::writeLibertyFile(a, out);
  double t_write = secondsSince(t0);
  wulk::liberty::Library b = wulk::liberty::readLibertyFile(out);

  // The syntax tree, written node by node and parsed again, must be the same tree.
  std::string tree_text = wulk::liberty::Writer::write(tree);
  wulk::liberty::ast::File tree2 = wulk::liberty::Parser::parseText(tree_text, out + " (syntax tree)");
  std::string tree_diff = wulk::liberty::AstCompare::firstDifference(tree, tree2);

  std::size_t pins = 0, timings = 0, tables = 0, extras = a.extras.nodes.size();
  for (const auto &c : a.cells) {
    pins += c.pins.size();
    extras += c.extras.nodes.size();
    for (const auto &p : c.pins) {
      extras += p.extras.nodes.size();
      timings += p.timings.size();
      for (const auto &t : p.timings)
        tables += (t.cell_rise ? 1 : 0) + (t.cell_fall ? 1 : 0) + (t.rise_transition ? 1 : 0) +
                  (t.fall_transition ? 1 : 0);
    }
  }
  std::cout << "parsed  " << lib << " (" << t_parse << " s, " << wulk::liberty::AstCompare::countNodes(tree)
            << " syntax-tree nodes), read into the model (" << t_read << " s)\n";
  std::cout << "wrote   " << out << " (" << t_write << " s)\n";
  std::cout << "cells " << a.cells.size() << ", pins " << pins << ", timing groups " << timings
            << ", NLDM tables " << tables << ", extras kept (library, cell and pin level) " << extras << "\n";
  wulk::liberty::Compare::Tolerances exact;
  auto diffs = wulk::liberty::Compare::libraries(a, b, exact);
  for (const auto &d : diffs) std::cout << "  " << d.str() << "\n";
  if (!tree_diff.empty()) {
    std::cout << "liberty round trip: FAIL the syntax tree written and parsed again differs: " << tree_diff << "\n";
    return 1;
  }
  std::cout << "syntax tree written and parsed again: same nodes, values and comments\n";
  if (!diffs.empty()) {
    std::cout << "liberty round trip: FAIL " << diffs.size() << " differences between " << lib << " and " << out
              << "\n";
    return 1;
  }
  if (a.cells.empty()) {
    std::cout << "liberty round trip: FAIL no cells in " << lib << "\n";
    return 1;
  }
  std::cout << "liberty round trip: PASS (syntax trees equal; models equal, exact comparison, extras included)\n";
  return 0;
}
