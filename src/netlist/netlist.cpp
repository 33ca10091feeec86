#include "netlist/netlist.h"

#include <algorithm>
#include <sstream>

#include <fmt/format.h>

#include "text.h"

namespace snaq::netlist {

namespace {

std::vector<std::string> joined_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    auto stripped = trim(line);
    if (!stripped.empty() && stripped[0] == '+') {
      if (lines.empty()) throw Error("netlist starts with a continuation line");
      lines.back() += " " + trim(stripped.substr(1));
    } else {
      lines.push_back(line);
    }
  }
  return lines;
}

Transistor parse_transistor(const std::vector<std::string>& words, const std::string& where) {
  if (words.size() < 6) throw Error(fmt::format("{}: device line '{}' has too few fields", where, words[0]));
  Transistor transistor;
  transistor.name = words[0];
  transistor.drain = words[1];
  transistor.gate = words[2];
  transistor.source = words[3];
  transistor.bulk = words[4];
  transistor.model = words[5];
  auto model = lower(transistor.model);
  if (model == "sg13_lv_nmos")
    transistor.channel = bti::Channel::nmos;
  else if (model == "sg13_lv_pmos")
    transistor.channel = bti::Channel::pmos;
  else
    throw Error(fmt::format("{}: device {} has model {}, and only the lv MOS devices are modelled",
                            where, transistor.name, transistor.model));
  return transistor;
}

Source parse_source(const std::vector<std::string>& words, const std::string& where) {
  if (words.size() != 5 || lower(words[3]) != "dc")
    throw Error(fmt::format("{}: source line '{}' is not 'V+ - DC value'", where, words[0]));
  Source source{words[0], words[1], words[2], 0};
  try {
    size_t used = 0;
    source.volts = std::stod(words[4], &used);
    if (used != words[4].size()) throw std::invalid_argument(words[4]);
  } catch (const std::exception&) {
    throw Error(fmt::format("{}: source {} has value '{}'", where, words[0], words[4]));
  }
  return source;
}

}  // namespace

bool Subckt::is_port(const std::string& node) const {
  return std::find(ports.begin(), ports.end(), node) != ports.end();
}

const Transistor& Subckt::transistor(const std::string& device) const {
  for (auto& transistor : transistors)
    if (transistor.name == device) return transistor;
  throw Error(fmt::format("{} has no transistor {}", name, device));
}

Subckt parse_subckt(const std::string& text, const std::string& cell, const std::string& source) {
  auto lines = joined_lines(text);
  auto where = fmt::format("{} in {}", cell, source);

  Subckt subckt;
  bool inside = false;
  for (auto& line : lines) {
    auto words = split_words(line);
    if (words.empty() || words[0][0] == '*') {
      if (inside) subckt.lines.push_back(line);
      continue;
    }
    auto keyword = lower(words[0]);
    if (!inside) {
      if (keyword == ".subckt" && words.size() > 1 && words[1] == cell) {
        inside = true;
        subckt.name = cell;
        subckt.ports.assign(words.begin() + 2, words.end());
        subckt.lines.push_back(line);
      }
      continue;
    }
    subckt.lines.push_back(line);
    if (keyword == ".ends") {
      if (subckt.transistors.empty()) throw Error(fmt::format("{}: subcircuit has no transistors", where));
      if (subckt.ports.empty()) throw Error(fmt::format("{}: subcircuit has no ports", where));
      return subckt;
    }
    if (keyword[0] == 'x')
      subckt.transistors.push_back(parse_transistor(words, where));
    else if (keyword[0] == 'v')
      subckt.sources.push_back(parse_source(words, where));
    else
      throw Error(fmt::format("{}: line '{}' is not a subcircuit device", where, trim(line)));
  }
  if (inside) throw Error(fmt::format("{}: subcircuit has no .ends", where));
  throw Error(fmt::format("{}: subcircuit not found", where));
}

Subckt read_subckt(const std::filesystem::path& spice, const std::string& cell) {
  return parse_subckt(read_file(spice), cell, spice.string());
}

std::filesystem::path kit_netlist() {
  return kit_path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice");
}

std::optional<std::string> channel_end(const Transistor& transistor, const std::string& net) {
  if (transistor.drain == net) return transistor.source;
  if (transistor.source == net) return transistor.drain;
  return std::nullopt;
}

std::string aged_gate_node(const Transistor& transistor) {
  return transistor.gate + "_bti_" + transistor.name;
}

std::string write_fresh(const Subckt& subckt) {
  std::string out = fmt::format("* {} from the kit netlist, written by snaq age\n", subckt.name);
  for (auto& line : subckt.lines) out += line + "\n";
  return out;
}

namespace {

// Gate-series sources on the named transistors, or on every one where `every` is set
std::string with_sources(const Subckt& subckt, const std::map<std::string, double>& shifts, bool every,
                         const std::string& first_line) {
  std::string out = first_line + "\n";
  std::string sources;
  for (auto& line : subckt.lines) {
    auto words = split_words(line);
    if (words.empty() || words[0][0] == '*' || lower(words[0])[0] != 'x') {
      if (!words.empty() && lower(words[0]) == ".ends") out += sources;
      out += line + "\n";
      continue;
    }
    auto& transistor = subckt.transistor(words[0]);
    auto found = shifts.find(transistor.name);
    double shift = found == shifts.end() ? 0 : found->second;
    if (shift == 0 && !every) {
      out += line + "\n";
      continue;
    }

    // An NMOS gate sits below the net, a PMOS gate above it
    auto gate = aged_gate_node(transistor);
    words[2] = gate;
    std::string device_line;
    for (auto& word : words) device_line += (device_line.empty() ? "" : " ") + word;
    out += device_line + "\n";
    if (transistor.channel == bti::Channel::nmos)
      sources += fmt::format("{} {} {} DC {:.6e}\n", shift_source(transistor), transistor.gate, gate, shift);
    else
      sources += fmt::format("{} {} {} DC {:.6e}\n", shift_source(transistor), gate, transistor.gate, shift);
  }
  return out;
}

}  // namespace

std::string shift_source(const Transistor& transistor) { return "VBTI_" + transistor.name; }

std::string write_aged(const Subckt& subckt, const std::map<std::string, double>& shifts,
                       const std::string& profile) {
  for (auto& [device, shift] : shifts) {
    subckt.transistor(device);
    if (!(shift >= 0)) throw Error(fmt::format("{} {}: shift {} V is negative or not a number", subckt.name, device, shift));
  }
  return with_sources(subckt, shifts, false, fmt::format("* {} aged under {}, written by snaq age", subckt.name, profile));
}

std::string write_adjustable(const Subckt& subckt) {
  return with_sources(subckt, {}, true,
                      fmt::format("* {} with a gate-series source at 0 V on every transistor, written by snaq",
                                  subckt.name));
}

}  // namespace snaq::netlist
