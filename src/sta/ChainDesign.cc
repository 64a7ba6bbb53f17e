#include "sta/ChainDesign.h"

#include <cstdio>

#include "char/BoolFunction.h"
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

std::vector<std::string> pinsOf(const liberty::Cell &cell, const char *direction) {
  std::vector<std::string> v;
  for (const auto &p : cell.pins)
    if (p.direction && *p.direction == direction) v.push_back(p.name);
  return v;
}

bool isTrue(const liberty::Pin &p, const std::string &attr) {
  for (const auto &n : p.extras.nodes)
    if (n.name == attr && n.kind == liberty::ast::Node::Kind::simple_attribute && n.values.size() == 1 &&
        n.values[0].text == "true")
      return true;
  return false;
}

}  // namespace

std::string ChainDesign::pathPin(const liberty::Cell &cell, const std::string &spec_pin, const std::string &where) {
  const auto ins = pinsOf(cell, "input");
  if (!spec_pin.empty()) {
    for (const auto &p : ins)
      if (p == spec_pin) return p;
    throw Error(where + ": the specification's path pin " + spec_pin + " is not an input pin of the cell");
  }
  if (ins.size() == 1) return ins.front();
  if (ins.empty()) throw Error(where + ": the cell has no input pin");
  // Several inputs and no pin given: the data pin of an isolation cell is the one a signal passes.
  std::vector<std::string> data;
  for (const auto &p : cell.pins)
    if (p.direction && *p.direction == "input" && isTrue(p, "isolation_cell_data_pin")) data.push_back(p.name);
  if (data.size() == 1) return data.front();
  throw Error(where + ": the cell has " + std::to_string(ins.size()) + " input pins and " +
              std::to_string(data.size()) + " with isolation_cell_data_pin : true; the specification must name "
              "the path pin of this stage (key pins)");
}

std::map<std::string, int> ChainDesign::sideValues(const liberty::Cell &cell, const std::string &path_pin,
                                                   const std::string &out_pin, const std::string &where) {
  const auto ins = pinsOf(cell, "input");
  if (ins.size() <= 1) return {};
  const liberty::Pin *out = cell.findPin(out_pin);
  if (!out || !out->function)
    throw Error(where + "/pin(" + out_pin + "): no function to find the values of the side inputs from");
  characterisation::BoolFunction f(*out->function, where + "/pin(" + out_pin + ")/function");
  for (const auto &p : f.pins()) {
    bool input = false;
    for (const auto &i : ins) input = input || i == p;
    if (!input)
      throw Error(where + "/pin(" + out_pin + "): function \"" + *out->function + "\" names " + p +
                  ", which is not an input pin of the cell");
  }
  return f.sensitize(path_pin, ins);
}

std::string ChainDesign::missing(const TimedPathSetup &setup, const liberty::Library &lib) {
  std::string why;
  auto add = [&](std::size_t k, const std::string &what) {
    why += (why.empty() ? "" : "; ") + std::string("stage ") + std::to_string(k + 1) + ": " + what;
  };
  for (std::size_t k = 0; k < setup.cells.size(); ++k) {
    const std::string &name = setup.cells[k];
    const liberty::Cell *cell = lib.findCell(name);
    if (!cell) {
      add(k, "cell " + name + " is not in library " + lib.name);
      continue;
    }
    const std::string where = "inside library(" + lib.name + ")/cell(" + name + ")";
    try {
      const auto outs = pinsOf(*cell, "output");
      if (outs.size() != 1) throw Error(where + ": " + std::to_string(outs.size()) + " output pins, a stage needs one");
      const std::string in = pathPin(*cell, setup.pins.empty() ? "" : setup.pins[k], where);
      sideValues(*cell, in, outs.front(), where);
      bool arc = false;
      for (const auto &t : cell->findPin(outs.front())->timings)
        arc = arc || (t.related_pin == in && t.timing_sense && *t.timing_sense != liberty::TimingSense::non_unate);
      if (!arc)
        add(k, "cell " + name + " has no timing arc from pin " + in + " to pin " + outs.front() +
                   " with a positive_unate or negative_unate timing_sense in library " + lib.name);
    } catch (const Error &e) {
      add(k, e.what());
    }
  }
  return why;
}

std::string ChainDesign::tiePort(const std::string &instance, const std::string &pin) { return instance + "_" + pin; }

ChainDesign ChainDesign::build(const TimedPathSetup &setup, const liberty::Library &lib) {
  ChainDesign d;
  d.setup_ = setup;
  std::size_t n = setup.cells.size();
  for (std::size_t k = 0; k < n; ++k) {
    const std::string &name = setup.cells[k];
    const std::string stage = "timed path " + setup.key + " stage " + std::to_string(k + 1);
    const liberty::Cell *cell = lib.findCell(name);
    if (!cell) throw Error(stage + ": cell " + name + " is not in library " + lib.name);
    const std::string where = stage + ": inside library(" + lib.name + ")/cell(" + name + ")";
    const auto outs = pinsOf(*cell, "output");
    if (outs.size() != 1)
      throw Error(where + ": a chain stage needs one output pin, found " + std::to_string(outs.size()));
    ChainStage s;
    s.instance = "u" + std::to_string(k + 1);
    s.cell = name;
    s.in_pin = pathPin(*cell, setup.pins.empty() ? "" : setup.pins[k], where);
    s.out_pin = outs.front();
    s.in_net = k == 0 ? kInPort : "n" + std::to_string(k);
    s.out_net = k + 1 == n ? kOutPort : "n" + std::to_string(k + 1);
    const auto side = sideValues(*cell, s.in_pin, s.out_pin, where);
    for (const auto &p : cell->pins)
      if (side.count(p.name)) s.ties.push_back({p.name, side.at(p.name), tiePort(s.instance, p.name)});
    d.stages_.push_back(s);
  }
  return d;
}

std::string ChainDesign::verilog() const {
  std::string v = "// Timed path " + setup_.key +
                  " of gate e, written by wulk; timed_path_used.json names where its chain came from.\n";
  std::string ports = kInPort, inputs = std::string("  input ") + kInPort + ";\n";
  for (const auto &s : stages_)
    for (const auto &t : s.ties) {
      ports += ", " + t.port;
      inputs += "  input " + t.port + ";\n";
    }
  v += std::string("module ") + kTop + " (" + ports + ", " + kOutPort + ");\n";
  v += inputs + "  output " + kOutPort + ";\n";
  for (std::size_t k = 0; k + 1 < stages_.size(); ++k) v += "  wire " + stages_[k].out_net + ";\n";
  for (const auto &s : stages_) {
    v += "  " + s.cell + " " + s.instance + " (." + s.in_pin + "(" + s.in_net + ")";
    for (const auto &t : s.ties) v += ", ." + t.pin + "(" + t.port + ")";
    v += ", ." + s.out_pin + "(" + s.out_net + "));\n";
  }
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
  std::vector<SpefPort> ports{{kInPort, 'I'}};
  for (const auto &s : stages_)
    for (const auto &t : s.ties) ports.push_back({t.port, 'I'});
  ports.push_back({kOutPort, 'O'});
  return SpefWriter::write(kTop, ports, nets());
}

std::string ChainDesign::sdc() const {
  auto t = spice::DeckTemplate::load(StaRun::sourcePath("tcl/sta/timed_path.sdc.tpl"));
  // Side inputs: held constant, so that OpenSTA times only the arcs from the path pins.
  std::string cases;
  for (const auto &s : stages_)
    for (const auto &tie : s.ties)
      cases += "set_case_analysis " + std::to_string(tie.value) + " [get_ports " + tie.port + "]\n";
  if (cases.empty()) cases = "# (no side inputs)\n";
  return t.fill({{"CLOCK_PERIOD_NS", num(setup_.clock_period_ns)},
                 {"INPUT_DELAY_NS", num(setup_.input_delay_ns)},
                 {"OUTPUT_DELAY_NS", num(setup_.output_delay_ns)},
                 {"INPUT_TRANSITION_NS", num(setup_.input_transition_ns)},
                 {"OUTPUT_LOAD_PF", num(setup_.output_load_pf)},
                 {"DERATE", num(setup_.derate)},
                 {"IN_PORT", kInPort},
                 {"OUT_PORT", kOutPort},
                 {"CASE_ANALYSIS", cases}});
}

std::vector<std::string> ChainDesign::pathPins() const {
  std::vector<std::string> p{kInPort};
  for (const auto &s : stages_) {
    p.push_back(s.instance + "/" + s.in_pin);
    p.push_back(s.instance + "/" + s.out_pin);
  }
  p.push_back(kOutPort);
  return p;
}

}  // namespace wulk::sta
