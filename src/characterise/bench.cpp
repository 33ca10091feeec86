#include "characterise/bench.h"

#include <algorithm>

#include <fmt/format.h>

#include "text.h"

namespace snaq::characterise {

std::string source_name(const std::string& pin) { return "vin_" + lower(pin); }

std::string net_name(const std::string& pin) { return lower(pin); }

std::string branch(const std::string& source) { return lower(source) + "#branch"; }

std::string cell_deck(const std::filesystem::path& deck_template, const Cell& cell, const Corner& corner,
                      const netlist::Subckt& subckt, const std::filesystem::path& netlist,
                      const Fields& fields, const std::map<std::string, std::string>& sources) {
  std::string source_lines;
  for (auto& pin : cell.inputs) {
    auto given = sources.find(pin);
    source_lines += fmt::format("{} {} 0 {}\n", source_name(pin), net_name(pin),
                                given == sources.end() ? "PULSE(0 0 0 1e-12 1e-12 1 2)" : given->second);
  }

  std::string connections;
  for (auto& port : subckt.ports) {
    std::string net;
    if (port == "VDD")
      net = "vdd";
    else if (port == "VSS")
      net = "vss";
    else if (port == cell.output || std::find(cell.inputs.begin(), cell.inputs.end(), port) != cell.inputs.end())
      net = net_name(port);
    else
      throw Error(fmt::format("{}: port {} is neither a supply nor a pin of the cell list", cell.name, port));
    connections += (connections.empty() ? "" : " ") + net;
  }
  if (!subckt.is_port(cell.output)) throw Error(fmt::format("{}: netlist has no output port {}", cell.name, cell.output));
  for (auto& pin : cell.inputs)
    if (!subckt.is_port(pin)) throw Error(fmt::format("{}: netlist has no input port {}", cell.name, pin));

  Fields all_fields = {
      {"cell", cell.name},
      {"corner", corner.name},
      {"process", corner.process},
      {"netlist", std::filesystem::absolute(netlist).string()},
      {"temperature", fmt::format("{}", corner.temperature)},
      {"vdd", fmt::format("{}", corner.vdd)},
      {"sources", trim(source_lines)},
      {"connections", connections},
      {"output", net_name(cell.output)},
  };
  all_fields.insert(all_fields.end(), fields.begin(), fields.end());
  return fill_template(read_file(deck_template), all_fields);
}

std::string held_values(double volts) { return fmt::format("{:.6e} {:.6e} 0 1e-12 1e-12 1 2", volts, volts); }

std::string pulse_values(double low, double high, double delay, double rise, double fall, double width, double period) {
  return fmt::format("{:.6e} {:.6e} {:.6e} {:.6e} {:.6e} {:.6e} {:.6e}", low, high, delay, rise, fall, width, period);
}

std::string hold_command(const std::string& pin, double volts) {
  return fmt::format("alter @{}[pulse] = [ {} ]", source_name(pin), held_values(volts));
}

std::string pulse_command(const std::string& pin, double low, double high, double delay, double rise,
                          double fall, double width, double period) {
  return pulse_command(pin, pulse_values(low, high, delay, rise, fall, width, period));
}

std::string pulse_command(const std::string& pin, const std::string& values) {
  return fmt::format("alter @{}[pulse] = [ {} ]", source_name(pin), values);
}

}  // namespace snaq::characterise
