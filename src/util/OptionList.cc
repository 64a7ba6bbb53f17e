#include "util/OptionList.h"

#include "util/Error.h"

namespace wulk {

OptionList::OptionList(const std::string &command, const std::vector<std::string> &args,
                       const std::set<std::string> &known, const std::string &usage)
    : command_(command), usage_(usage) {
  for (std::size_t i = 0; i < args.size(); ++i) {
    const std::string &a = args[i];
    if (a.rfind("--", 0) != 0) fail("unexpected argument '" + a + "'");
    std::string name = a.substr(2);
    if (!known.count(name)) fail("unknown option '" + a + "'");
    if (i + 1 >= args.size()) fail("option '" + a + "' needs a value");
    values_[name].push_back(args[++i]);
  }
}

void OptionList::fail(const std::string &what) const {
  // main puts "wulk <command>: error:" before the message, so the message does not name the command.
  if (usage_.empty()) throw Error(what);
  throw Error(what + "; " + usage_);
}

std::string OptionList::get(const std::string &name, const std::string &fallback) const {
  auto it = values_.find(name);
  return it == values_.end() ? fallback : it->second.back();
}

std::string OptionList::required(const std::string &name) const {
  auto it = values_.find(name);
  if (it == values_.end()) fail("option --" + name + " is required");
  return it->second.back();
}

std::vector<std::string> OptionList::all(const std::string &name) const {
  auto it = values_.find(name);
  return it == values_.end() ? std::vector<std::string>{} : it->second;
}

std::vector<std::string> splitCommaList(const std::string &s) {
  std::vector<std::string> out;
  std::string item;
  for (char c : s + ",") {
    if (c != ',') {
      item += c;
    } else if (!item.empty()) {
      out.push_back(item);
      item.clear();
    }
  }
  return out;
}

int jobsFrom(const std::string &text, const std::string &origin) {
  std::size_t used = 0;
  int n = 0;
  try {
    n = std::stoi(text, &used);
  } catch (const std::exception &) {
    used = 0;
  }
  if (used == 0 || used != text.size() || n < 1)
    throw Error(origin + " wants a whole number of at least 1, got '" + text + "'");
  return n;
}

}  // namespace wulk
