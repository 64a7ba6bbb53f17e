#include "sta/OptionList.h"

#include "util/Error.h"

namespace wulk::sta {

OptionList::OptionList(const std::string &command, const std::vector<std::string> &args,
                       const std::set<std::string> &known)
    : command_(command) {
  for (std::size_t i = 0; i < args.size(); ++i) {
    const std::string &a = args[i];
    if (a.rfind("--", 0) != 0) throw Error("wulk " + command + ": unexpected argument '" + a + "'");
    std::string name = a.substr(2);
    if (!known.count(name)) throw Error("wulk " + command + ": unknown option '" + a + "'");
    if (i + 1 >= args.size()) throw Error("wulk " + command + ": option '" + a + "' needs a value");
    values_[name].push_back(args[++i]);
  }
}

std::string OptionList::get(const std::string &name, const std::string &fallback) const {
  auto it = values_.find(name);
  return it == values_.end() ? fallback : it->second.back();
}

std::string OptionList::required(const std::string &name) const {
  auto it = values_.find(name);
  if (it == values_.end()) throw Error("wulk " + command_ + ": option --" + name + " is required");
  return it->second.back();
}

std::vector<std::string> OptionList::all(const std::string &name) const {
  auto it = values_.find(name);
  return it == values_.end() ? std::vector<std::string>{} : it->second;
}

}  // namespace wulk::sta
