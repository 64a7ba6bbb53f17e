#pragma once
/// @file LibraryNumber.h
/// @brief The library group's plain-number attributes and their fields in Library, in one table that
/// Reader, Writer and Compare share.

#include <optional>

#include "liberty/Model.h"

namespace wulk::liberty {

/// @brief One plain-number attribute of the library group (a threshold, the slew derate or a nominal
/// operating point) and the Library field that holds it.
struct LibraryNumber {
  const char *name;
  std::optional<double> Library::*field;
};

/// @brief Every plain-number attribute of the library group, in the order Writer writes them.
inline constexpr LibraryNumber kLibraryNumbers[] = {
    {"input_threshold_pct_rise", &Library::input_threshold_pct_rise},
    {"input_threshold_pct_fall", &Library::input_threshold_pct_fall},
    {"output_threshold_pct_rise", &Library::output_threshold_pct_rise},
    {"output_threshold_pct_fall", &Library::output_threshold_pct_fall},
    {"slew_lower_threshold_pct_rise", &Library::slew_lower_threshold_pct_rise},
    {"slew_lower_threshold_pct_fall", &Library::slew_lower_threshold_pct_fall},
    {"slew_upper_threshold_pct_rise", &Library::slew_upper_threshold_pct_rise},
    {"slew_upper_threshold_pct_fall", &Library::slew_upper_threshold_pct_fall},
    {"slew_derate_from_library", &Library::slew_derate_from_library},
    {"nom_process", &Library::nom_process},
    {"nom_temperature", &Library::nom_temperature},
    {"nom_voltage", &Library::nom_voltage},
};

}  // namespace wulk::liberty
