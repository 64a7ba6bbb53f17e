#pragma once
/// @file ChainDesign.h
/// @brief A timed path of gate e as a design: a chain of cells from port `in` to port `out` through
/// one input pin of each stage, with an RC ladder on every net between two stages. A stage's other
/// inputs (side inputs) are tied through ports of their own, held by set_case_analysis in the SDC at
/// values that make the output follow the path pin. Writes its Verilog, SPEF and SDC.

#include <map>
#include <string>
#include <vector>

#include "sta/RcNet.h"
#include "sta/TimedPathSetup.h"

namespace wulk::liberty {
struct Library;
struct Cell;
}  // namespace wulk::liberty

namespace wulk::sta {

/// @brief A side input of a stage: its pin, the value it is held at and the port that holds it.
struct ChainTie {
  std::string pin;
  int value = 0;
  std::string port;
};

/// @brief One stage: instance u<k> of `cell`, from net in_net (pin in_pin) to out_net (pin
/// out_pin); its side inputs in `ties`, in the cell's pin order.
struct ChainStage {
  std::string instance, cell, in_pin, out_pin, in_net, out_net;
  std::vector<ChainTie> ties;
};

/// @brief The chain design; net names: in, n1 .. n<N-1>, out; instance names u1 .. u<N>; the port
/// of a side input is <instance>_<pin>.
class ChainDesign {
 public:
  /// @brief Builds the chain of setup.cells; each cell must be in `lib` with one output pin and a
  /// path pin (pathPin). Side inputs take sideValues. Throws wulk::Error naming the stage, cell and
  /// library otherwise.
  static ChainDesign build(const TimedPathSetup &setup, const liberty::Library &lib);

  /// @brief The input pin the path runs through: `spec_pin` when given (it must be an input pin of
  /// the cell), else the cell's only input pin, else its one input pin with Liberty's
  /// `isolation_cell_data_pin : true`. Throws wulk::Error naming `where` when none or several fit.
  static std::string pathPin(const liberty::Cell &cell, const std::string &spec_pin, const std::string &where);
  /// @brief Values of the cell's other input pins that make `out_pin`'s function follow `path_pin`
  /// (the Boolean difference of the function in `path_pin` is 1 there): the first such values
  /// counting up in binary in the cell's pin order (characterisation::BoolFunction::sensitize).
  /// Empty for a cell with one input. Throws wulk::Error naming `where` when the output has no
  /// function, the function names a pin that is not an input, or it does not depend on `path_pin`.
  static std::map<std::string, int> sideValues(const liberty::Cell &cell, const std::string &path_pin,
                                               const std::string &out_pin, const std::string &where);
  /// @brief Why the chain of `setup` cannot be timed with `lib`, one clause per stage that fails
  /// ("stage 2: cell C is not in library L", "stage 4: cell C has no timing arc from pin P to pin
  /// O with a positive_unate or negative_unate timing_sense", or what build() refuses), "; "-joined;
  /// empty when every stage's cell, path pin, side-input values and arc are there.
  static std::string missing(const TimedPathSetup &setup, const liberty::Library &lib);
  /// @brief The port name of a side input: "<instance>_<pin>".
  static std::string tiePort(const std::string &instance, const std::string &pin);

  /// @brief The structural Verilog netlist (module `chain`).
  std::string verilog() const;
  /// @brief The RC ladders of the nets between stages (the port nets carry no wire RC).
  std::vector<RcNet> nets() const;
  /// @brief The SPEF text of nets().
  std::string spef() const;
  /// @brief The SDC: tcl/sta/timed_path.sdc.tpl filled from the setup, with a set_case_analysis
  /// per side input.
  std::string sdc() const;
  /// @brief The pins of the path as OpenSTA names them, from the input port to the output port:
  /// in, u1/<in_pin>, u1/<out_pin>, ..., out.
  std::vector<std::string> pathPins() const;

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
