#pragma once
/// @file StressAnnotation.h
/// @brief Gives every extracted device the length-of-diffusion stress parameters (sa, sb, sd) of its
/// matched device in the kit's CDL.

#include <map>
#include <string>
#include <vector>

#include "layout/SpiceSubckt.h"

namespace wulk::layout {

/// @brief sa, sb and sd from the CDL, through the LVS device correspondence (DeviceCorrespondence).
///
/// BSIM4 applies its stress term only when sa and sb are given (the kit's model subcircuits default
/// them to 0, which turns it off). The kit's CDL gives them on every device; Magic's ext2spice and
/// the kit's SPICE netlist leave them out. At 1.8 V, tt, 25 degC, with the ngspice set, Idsat of an
/// nfet_01v8 w=0.42 goes from 197.1 to 187.5 uA with the CDL's values and of a pfet_01v8_hvt w=0.84
/// from 124.6 to 142.9 uA (an ngspice operating point of both devices alone, run for this class).
class StressAnnotation {
 public:
  /// @brief The parameters carried over: sa, sb, sd.
  static const std::vector<std::string> &keys();

  /// @brief Sets sa, sb and sd of every device of `netlist` to the values written on its CDL device
  /// (`cdl_device_of`: device name -> CDL device name). Throws wulk::Error naming the netlist, line and
  /// device for a device with no CDL device, a CDL device absent from `cdl`, or one without the three
  /// values; no device gets a default.
  static void annotate(SpiceSubckt &netlist, const SpiceSubckt &cdl,
                       const std::map<std::string, std::string> &cdl_device_of);

  /// @brief One line per device of `netlist` that lacks sa, sb or sd, has no CDL device, or has a value
  /// outside kRelTol of its CDL device's; empty when every device carries its CDL device's values.
  static std::vector<std::string> check(const SpiceSubckt &netlist, const SpiceSubckt &cdl,
                                        const std::map<std::string, std::string> &cdl_device_of);

  /// @brief Relative tolerance of check(): the values are copied as written, so only a number read
  /// differently could differ; 1e-9 leaves room for nothing more.
  static constexpr double kRelTol = 1e-9;
};

}  // namespace wulk::layout
