#include "sta/ChainDesign.h"

#include <cstdio>

#include "liberty/Model.h"
#include "spice/DeckTemplate.h"
#include "sta/SpefWriter.h"
#include "sta/StaRun.h"
#include "util/Error.h"

namespace wulk::sta {

namespace {

std::string num(double v) {
  char b[64];
  std::snprintf(b, sizeof b, "%.9g", v);
  return b;
}

}  // namespace

ChainDesign ChainDesign::build(const TimedPathSetup &setup, const liberty::Library &lib) {
  ChainDesign d;
  d.setup_ = setup;
  std::size_t n = setup.cells.size();
  for (std::size_t k = 0; k < n; ++k) {
    const std::string &name = setup.cells[k];
    const liberty::Cell *cell = lib.findCell(name);
    if (!cell) throw Error("timed path stage " + std::to_string(k + 1) + ": cell " + name +
                           " is not in library " + lib.name);
    std::vector<std::string> ins, outs;
    for (const auto &p : cell->pins) {
      if (p.direction == "input") ins.push_back(p.name);
      if (p.direction == "output") outs.push_back(p.name);
    }
    if (ins.size() != 1 || outs.size() != 1)
      throw Error("timed path stage " + std::to_string(k + 1) + ": inside library(" + lib.name +
                  ")/cell(" + name + "): a chain stage needs one input and one output pin, found " +
                  std::to_string(ins.size()) + " and " + std::to_string(outs.size()));
    ChainStage s;
    s.instance = "u" + std::to_string(k + 1);
    s.cell = name;
    s.in_pin = ins.front();
    s.out_pin = outs.front();
    s.in_net = k == 0 ? kInPort : "n" + std::to_string(k);
    s.out_net = k + 1 == n ? kOutPort : "n" + std::to_string(k + 1);
    d.stages_.push_back(s);
  }
  return d;
}

std::string ChainDesign::verilog() const {
  std::string v = "// Timed path of gate e, written by wulk; timed_path_used.json names where its chain came from.\n";
  v += std::string("module ") + kTop + " (" + kInPort + ", " + kOutPort + ");\n";
  v += std::string("  input ") + kInPort + ";\n  output " + kOutPort + ";\n";
  for (std::size_t k = 0; k + 1 < stages_.size(); ++k) v += "  wire " + stages_[k].out_net + ";\n";
  for (const auto &s : stages_)
    v += "  " + s.cell + " " + s.instance + " (." + s.in_pin + "(" + s.in_net + "), ." + s.out_pin + "(" +
         s.out_net + "));\n";
  v += "endmodule\n";
  return v;
}

std::vector<RcNet> ChainDesign::nets() const {
  std::vector<RcNet> nets;
  for (std::size_t k = 0; k + 1 < stages_.size(); ++k) {
    const ChainStage &a = stages_[k], &b = stages_[k + 1];
    RcPin drv{a.instance, a.out_pin, a.cell, 'O'};
    RcPin load{b.instance, b.in_pin, b.cell, 'I'};
    nets.push_back(RcNet::ladder(a.out_net, drv, load, setup_.wire_res_ohm, setup_.wire_cap_pf,
                                 setup_.wire_segments));
  }
  return nets;
}

std::string ChainDesign::spef() const {
  return SpefWriter::write(kTop, {{kInPort, 'I'}, {kOutPort, 'O'}}, nets());
}

std::string ChainDesign::sdc() const {
  auto t = spice::DeckTemplate::load(StaRun::sourcePath("tcl/sta/timed_path.sdc.tpl"));
  return t.fill({{"CLOCK_PERIOD_NS", num(setup_.clock_period_ns)},
                 {"INPUT_DELAY_NS", num(setup_.input_delay_ns)},
                 {"OUTPUT_DELAY_NS", num(setup_.output_delay_ns)},
                 {"INPUT_TRANSITION_NS", num(setup_.input_transition_ns)},
                 {"OUTPUT_LOAD_PF", num(setup_.output_load_pf)},
                 {"DERATE", num(setup_.derate)},
                 {"IN_PORT", kInPort},
                 {"OUT_PORT", kOutPort}});
}

}  // namespace wulk::sta
