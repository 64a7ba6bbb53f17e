#include "cli/GateCommand.h"

#include <iostream>
#include <map>
#include <nlohmann/json.hpp>

#include "check/KitMedianGate.h"
#include "check/LeakageGate.h"
#include "check/SelfCheckGate.h"
#include "check/Spec.h"
#include "check/TimedPathGate.h"
#include "check/UnmetList.h"
#include "check/UnseenPointsGate.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using nlohmann::json;
using namespace wulk::check;

const char *kUsage =
    "usage: wulk gate kit-median|unseen|timed-path|leakage|self-check --input FILE [--spec FILE] [--run DIR]";

// Reads typed fields of the input file; every error names the file and the JSON path of the field.
class Input {
 public:
  Input(const json &j, std::string where) : j_(j), where_(std::move(where)) {}

  Input operator[](const std::string &key) const {
    if (!j_.is_object() || !j_.contains(key)) throw wulk::Error(where_ + ": missing \"" + key + "\"");
    return Input(j_[key], where_ + "." + key);
  }
  Input operator[](std::size_t i) const { return Input(j_[i], where_ + "[" + std::to_string(i) + "]"); }
  std::size_t size() const {
    if (!j_.is_array()) throw wulk::Error(where_ + ": expected a list");
    return j_.size();
  }
  bool has(const std::string &key) const { return j_.is_object() && j_.contains(key); }
  double number() const {
    if (!j_.is_number()) throw wulk::Error(where_ + ": expected a number");
    return j_.get<double>();
  }
  std::string string() const {
    if (!j_.is_string()) throw wulk::Error(where_ + ": expected a string");
    return j_.get<std::string>();
  }
  std::vector<double> numbers() const {
    std::vector<double> v;
    for (std::size_t i = 0; i < size(); ++i) v.push_back((*this)[i].number());
    return v;
  }
  const std::string &where() const { return where_; }

 private:
  const json &j_;
  std::string where_;
};

json parseFile(const std::string &path) {
  std::string text = wulk::readFile(path);
  try {
    return json::parse(text);
  } catch (const json::parse_error &e) {
    std::size_t line = 1;
    for (std::size_t i = 0; i < e.byte && i < text.size(); ++i)
      if (text[i] == '\n') ++line;
    throw wulk::Error("in " + path + ", line " + std::to_string(line) + ": JSON syntax error: " + e.what());
  }
}

TableId tableId(const Input &in) {
  TableId id;
  id.cell = in["cell"].string();
  id.related_pin = in["related_pin"].string();
  id.pin = in["pin"].string();
  auto k = tableKindFromString(in["table"].string());
  if (!k) throw wulk::Error(in.where() + ".table: not one of cell_rise, cell_fall, rise_transition, fall_transition");
  id.kind = *k;
  auto n = netlistKindFromString(in["netlist"].string());
  if (!n) throw wulk::Error(in.where() + ".netlist: not one of extracted, plain");
  id.netlist = *n;
  return id;
}

wulk::liberty::Table table(const Input &in) {
  wulk::liberty::Table t;
  t.index_1 = in["index_1"].numbers();
  if (in.has("index_2")) t.index_2 = in["index_2"].numbers();
  t.values = in["values"].numbers();
  return t;
}

GateResult kitMedian(const Input &in, const wulk::Spec &spec) {
  std::vector<KitMedianGate::TablePair> tables;
  Input ts = in["tables"];
  for (std::size_t i = 0; i < ts.size(); ++i)
    tables.push_back({tableId(ts[i]), table(ts[i]["ours"]), table(ts[i]["kit"])});
  return KitMedianGate::run(tables, KitMedianGate::Limits::fromSpec(spec), in["time_unit_s"].number());
}

GateResult unseen(const Input &in, const wulk::Spec &spec) {
  std::vector<UnseenPointsGate::Point> points;
  Input ps = in["points"];
  for (std::size_t i = 0; i < ps.size(); ++i)
    points.push_back({tableId(ps[i]), ps[i]["x1"].number(), ps[i]["x2"].number(), ps[i]["ours"].number(),
                      ps[i]["direct"].number()});
  return UnseenPointsGate::run(points, UnseenPointsGate::Limits::fromSpec(spec), in["time_unit_s"].number());
}

GateResult timedPath(const Input &in, const wulk::Spec &spec) {
  std::vector<TimedPathGate::Path> paths;
  Input ps = in["paths"];
  for (std::size_t i = 0; i < ps.size(); ++i)
    paths.push_back({ps[i]["name"].string(), ps[i]["sta"].number(), ps[i]["spice"].number()});
  return TimedPathGate::run(paths, TimedPathGate::Limits::fromSpec(spec), in["time_unit_s"].number());
}

GateResult leakage(const Input &in, const wulk::Spec &spec) {
  std::vector<LeakageGate::PgPinEntry> pg;
  std::vector<LeakageGate::StateEntry> st;
  Input ps = in["pg_pins"];
  for (std::size_t i = 0; i < ps.size(); ++i)
    pg.push_back({ps[i]["cell"].string(), ps[i]["state"].string(), ps[i]["pg_pin"].string(),
                  ps[i]["ours_nW"].number(), ps[i]["reference_nW"].number()});
  Input ss = in["states"];
  for (std::size_t i = 0; i < ss.size(); ++i)
    st.push_back({ss[i]["cell"].string(), ss[i]["state"].string(), ss[i]["ours_nW"].number(),
                  ss[i]["kit_nW"].number()});
  return LeakageGate::run(pg, st, LeakageGate::boundFromSpec(spec));
}

GateResult selfCheck(const Input &in, const wulk::Spec &spec) {
  const auto t = SelfCheckGate::Tolerances::fromSpec(spec);
  std::vector<SelfCheckGate::Entry> entries;
  Input es = in["entries"];
  for (std::size_t i = 0; i < es.size(); ++i) {
    SelfCheckGate::Entry e;
    e.name = es[i]["name"].string();
    std::string q = es[i]["quantity"].string();
    if (q == "timing_sense") {
      e.quantity = SelfCheckGate::Quantity::timing_sense;
      e.written_sense = es[i]["written"].string();
      e.rerun_sense = es[i]["rerun"].string();
    } else {
      if (q == "time")
        e.quantity = SelfCheckGate::Quantity::time;
      else if (q == "capacitance")
        e.quantity = SelfCheckGate::Quantity::capacitance;
      else if (q == "power")
        e.quantity = SelfCheckGate::Quantity::power;
      else if (q == "current")
        e.quantity = SelfCheckGate::Quantity::current;
      else
        throw wulk::Error(es[i].where() + ".quantity: not one of time, capacitance, power, current, timing_sense");
      e.written = es[i]["written"].number();
      e.rerun = es[i]["rerun"].number();
    }
    entries.push_back(e);
  }
  return SelfCheckGate::run(entries, t);
}

}  // namespace

int cmdGate(const std::vector<std::string> &args) {
  if (args.empty()) throw wulk::Error(std::string("no gate named; ") + kUsage);
  const std::string kind = args[0];
  std::map<std::string, std::string> o;
  for (std::size_t i = 1; i < args.size(); ++i) {
    if (args[i] != "--input" && args[i] != "--spec" && args[i] != "--run")
      throw wulk::Error("unknown argument '" + args[i] + "'; " + kUsage);
    if (i + 1 >= args.size()) throw wulk::Error(args[i] + " needs a value; " + kUsage);
    o[args[i]] = args[i + 1];
    ++i;
  }
  if (!o.count("--input")) throw wulk::Error(std::string("missing --input; ") + kUsage);
  auto spec = wulk::Spec::load(o.count("--spec") ? o["--spec"] : wulk::Spec::defaultPath());
  json j = parseFile(o["--input"]);
  Input in(j, "in " + o["--input"] + ", input");
  GateResult r;
  if (kind == "kit-median")
    r = kitMedian(in, spec);
  else if (kind == "unseen")
    r = unseen(in, spec);
  else if (kind == "timed-path")
    r = timedPath(in, spec);
  else if (kind == "leakage")
    r = leakage(in, spec);
  else if (kind == "self-check")
    r = selfCheck(in, spec);
  else
    throw wulk::Error("unknown gate '" + kind + "'; " + kUsage);
  for (const auto &l : r.lines) std::cout << l << "\n";
  if (o.count("--run") && !r.misses.empty()) {
    const std::string path = o["--run"] + "/unmet.json";
    UnmetList::appendJson(path, r.misses);
    std::cout << r.misses.size() << " miss(es) added to " << path << "\n";
  }
  return r.pass ? 0 : 3;
}
