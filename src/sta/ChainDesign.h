#pragma once
/// @file ChainDesign.h
/// @brief The timed path of gate e as a design: a chain of one-input cells from port `in` to port
/// `out`, with an RC ladder on every net between two stages. Writes its Verilog, SPEF and SDC.

#include <string>
#include <vector>

#include "sta/RcNet.h"
#include "sta/TimedPathSetup.h"

namespace wulk::liberty {
struct Library;
}

namespace wulk::sta {

/// @brief One stage: instance u<k> of `cell`, from net in_net (pin in_pin) to out_net (pin out_pin).
struct ChainStage {
  std::string instance, cell, in_pin, out_pin, in_net, out_net;
};

/// @brief The chain design; net names: in, n1 .. n<N-1>, out; instance names u1 .. u<N>.
class ChainDesign {
 public:
  /// @brief Builds the chain of setup.cells; each cell must be in `lib` with exactly one input and
  /// one output pin (else wulk::Error naming the cell and the library).
  static ChainDesign build(const TimedPathSetup &setup, const liberty::Library &lib);

  /// @brief The structural Verilog netlist (module `top()`).
  std::string verilog() const;
  /// @brief The RC ladders of the nets between stages (the port nets carry no wire RC).
  std::vector<RcNet> nets() const;
  /// @brief The SPEF text of nets().
  std::string spef() const;
  /// @brief The SDC: tcl/sta/timed_path.sdc.tpl filled from the setup.
  std::string sdc() const;

  const std::vector<ChainStage> &stages() const { return stages_; }
  const TimedPathSetup &setup() const { return setup_; }
  static constexpr const char *kTop = "chain";
  static constexpr const char *kInPort = "in";
  static constexpr const char *kOutPort = "out";

 private:
  TimedPathSetup setup_;
  std::vector<ChainStage> stages_;
};

}  // namespace wulk::sta
