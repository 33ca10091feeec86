#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "bti/model.h"

namespace snaq::netlist {

struct Transistor {
  std::string name;
  bti::Channel channel = bti::Channel::nmos;
  std::string drain, gate, source, bulk;
  std::string model;
};

// A DC source inside the subcircuit, as the ageing writes them
struct Source {
  std::string name;
  std::string positive, negative;
  double volts = 0;
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Transistor> transistors;
  std::vector<Source> sources;
  std::vector<std::string> lines;  // the subcircuit as read, continuation lines joined

  bool is_port(const std::string& node) const;
  const Transistor& transistor(const std::string& name) const;
};

Subckt parse_subckt(const std::string& text, const std::string& cell, const std::string& source);
Subckt read_subckt(const std::filesystem::path& spice, const std::string& cell);
std::filesystem::path kit_netlist();

// Shifts are in volts, by transistor name. A transistor that is not named, or has a
// zero shift, keeps its gate on the net.
std::string write_fresh(const Subckt& subckt);
std::string write_aged(const Subckt& subckt, const std::map<std::string, double>& shifts,
                       const std::string& profile);

// The same with a 0 V source on every transistor, each set later by `alter`
std::string write_adjustable(const Subckt& subckt);

// The far end of the channel from `net`, or nothing where the channel does not touch it
std::optional<std::string> channel_end(const Transistor& transistor, const std::string& net);

std::string aged_gate_node(const Transistor& transistor);
std::string shift_source(const Transistor& transistor);

}  // namespace snaq::netlist
