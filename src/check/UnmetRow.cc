#include "check/UnmetRow.h"

namespace wulk::check {

namespace {

struct KindName {
  UnmetKind kind;
  const char *name;
};

const KindName kKindNames[] = {
    {UnmetKind::cell, "cell"},     {UnmetKind::arc, "arc"},       {UnmetKind::corner, "corner"},
    {UnmetKind::format, "format"}, {UnmetKind::fault, "fault"},   {UnmetKind::figure, "figure"},
    {UnmetKind::gate, "gate"},
};

}  // namespace

const char *toString(UnmetKind k) {
  for (const auto &kn : kKindNames)
    if (kn.kind == k) return kn.name;
  return "gate";
}

std::optional<UnmetKind> unmetKindFromString(const std::string &s) {
  for (const auto &kn : kKindNames)
    if (s == kn.name) return kn.kind;
  return std::nullopt;
}

}  // namespace wulk::check
