#pragma once
/// @file DeckTemplate.h
/// @brief A SPICE deck written as text under templates/spice/, with {{NAME}} placeholders.

#include <map>
#include <string>

namespace wulk::spice {

/// @brief A text template loaded from a file; fill() replaces every {{NAME}} and rejects leftovers.
class DeckTemplate {
 public:
  /// @brief Loads a template file; throws wulk::Error naming the path when it cannot be read.
  static DeckTemplate load(const std::string &path);
  /// @brief Loads templates/spice/<name> of the source tree (or $WULK_TEMPLATES/<name> when set).
  static DeckTemplate named(const std::string &name);
  /// @brief The built-in placeholder {{NGSPICE_CPU_PROBE}}: filled, unless a value is given, with
  /// cpuProbePath(), the script a control deck runs with `shell sh` right after `source` to print
  /// the CPU ngspice has used so far (the model loading part of the run's CPU).
  static constexpr const char *kCpuProbe = "NGSPICE_CPU_PROBE";
  /// @brief scripts/ngspice_cpu.sh of the source tree.
  static std::string cpuProbePath();
  /// @brief The folder that named() reads from.
  static std::string templateDir();

  /// @brief A template from text; `origin` names it in error messages.
  DeckTemplate(std::string text, std::string origin);

  /// @brief The text with every placeholder replaced. Throws wulk::Error "in FILE, line N: ..." for
  /// a placeholder with no value, a value with no placeholder, or a malformed "{{".
  std::string fill(const std::map<std::string, std::string> &values) const;

  const std::string &origin() const { return origin_; }
  const std::string &text() const { return text_; }

 private:
  std::string text_;
  std::string origin_;
};

}  // namespace wulk::spice
