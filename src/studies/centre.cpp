#include "studies/centre.h"

#include <algorithm>

#include <fmt/format.h>

#include "text.h"

namespace snaq::studies {

std::vector<std::string> shift_commands(const netlist::Subckt& subckt, const std::map<std::string, double>& shifts) {
  for (auto& [device, shift] : shifts) {
    subckt.transistor(device);
    if (!(shift >= 0)) throw Error(fmt::format("{} {}: shift {} V is negative or not a number", subckt.name, device, shift));
  }
  std::vector<std::string> commands;
  for (auto& transistor : subckt.transistors) {
    auto found = shifts.find(transistor.name);
    commands.push_back(fmt::format("alter v.xdut.{} dc = {:.6e}", lower(netlist::shift_source(transistor)),
                                   found == shifts.end() ? 0.0 : found->second));
  }
  return commands;
}

CentreBench::CentreBench(spice::Session& session, const characterise::Cell& cell, const characterise::Corner& corner,
                         const characterise::Thresholds& thresholds, const netlist::Subckt& subckt,
                         const std::filesystem::path& folder, const std::filesystem::path& decks, double slew,
                         double load)
    : session_(session), subckt_(subckt), slew_(slew), load_(load) {
  if (!(slew > 0 && load > 0))
    throw Error(fmt::format("{}: centre slew {:.4g} s and load {:.4g} F must be positive", cell.name, slew, load));
  auto netlist = folder / (cell.name + ".adjustable.sp");
  write_file_atomic(netlist, netlist::write_adjustable(subckt));
  testbench_ = std::make_unique<characterise::Testbench>(session, cell, corner, thresholds, netlist, decks);
}

characterise::Point CentreBench::run(const characterise::SideState& state, const std::map<std::string, double>& shifts) {
  for (auto& command : shift_commands(subckt_, shifts)) session_.command(command);

  // A state's first run starts from a window of twice the slew, which the testbench
  // lengthens where the output needs more, and later runs from its result
  auto found = windows_.find(state.key());
  std::array<double, 2> windows = found != windows_.end() ? found->second : std::array<double, 2>{2 * slew_, 2 * slew_};
  auto point = testbench_->timing_at_step(state, slew_, load_, windows, centre_step);
  for (auto edge : {characterise::rise, characterise::fall})
    windows[edge] = 1.5 * (std::max(point.delay[edge], 0.0) + point.slew[edge]);
  windows_[state.key()] = windows;
  return point;
}

}  // namespace snaq::studies
