#pragma once
/// @file Waveforms.h
/// @brief Vectors read from an ngspice `wrdata` text file written with `set wr_singlescale` and
/// `set wr_vecnames`: a header line of names, then one row per time point (time first).

#include <string>
#include <vector>

namespace wulk::spice {

/// @brief Named columns sharing one scale (time for a transient).
class Waveforms {
 public:
  /// @brief Reads a wrdata file; throws wulk::Error "in FILE, line N: ..." on a missing header, a
  /// row of the wrong width, a word that is not a number, NaN or inf, or no rows at all.
  static Waveforms readWrdata(const std::string &path);
  /// @brief Parses wrdata text; `origin` names it in error messages.
  static Waveforms parse(const std::string &text, const std::string &origin);

  /// @brief The column named `name` (as ngspice wrote it, e.g. "v(y)" or "i(vin)"); throws
  /// wulk::Error naming the file and the names present when there is none.
  const std::vector<double> &column(const std::string &name) const;
  const std::vector<double> &scale() const { return columns_.front(); }
  const std::vector<std::string> &names() const { return names_; }
  const std::string &origin() const { return origin_; }
  std::size_t rows() const { return columns_.empty() ? 0 : columns_.front().size(); }

 private:
  std::string origin_;
  std::vector<std::string> names_;
  std::vector<std::vector<double>> columns_;
};

}  // namespace wulk::spice
