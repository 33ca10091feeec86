#include "report/findings.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <tuple>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "bti/profile.h"
#include "formats/files.h"
#include "text.h"

namespace snaq::report {

namespace {

struct Stage {
  std::string output;
  std::vector<const netlist::Transistor*> devices;
};

bool is_rail(const std::string& net) { return net == "VDD" || net == "VSS"; }

// Channel-connected groups of devices, split at the rails
std::vector<Stage> stages_of(const netlist::Subckt& subckt) {
  std::map<std::string, std::string> parent;
  std::function<std::string(const std::string&)> root = [&](const std::string& net) -> std::string {
    auto found = parent.find(net);
    if (found == parent.end() || found->second == net) return net;
    return found->second = root(found->second);
  };
  for (auto& device : subckt.transistors) {
    if (is_rail(device.drain) && is_rail(device.source))
      throw Error(fmt::format("{} {}: the channel joins two rails", subckt.name, device.name));
    if (!is_rail(device.drain) && !is_rail(device.source)) parent[root(device.drain)] = root(device.source);
  }

  std::vector<std::string> order;
  std::map<std::string, std::vector<const netlist::Transistor*>> groups;
  std::map<std::string, std::map<std::string, std::set<bti::Channel>>> meeting;
  for (auto& device : subckt.transistors) {
    auto group = root(is_rail(device.drain) ? device.source : device.drain);
    if (!groups.count(group)) order.push_back(group);
    groups[group].push_back(&device);
    for (auto& net : {device.drain, device.source})
      if (!is_rail(net)) meeting[group][net].insert(device.channel);
  }

  std::vector<Stage> stages;
  for (auto& group : order) {
    std::vector<std::string> outputs;
    for (auto& [net, channels] : meeting[group])
      if (channels.size() > 1) outputs.push_back(net);
    if (outputs.size() != 1)
      throw Error(fmt::format("{}: the stage of {} has {} nets where PMOS and NMOS meet, and only static CMOS "
                              "stages with one output are traced",
                              subckt.name, groups[group].front()->name, outputs.size()));
    stages.push_back({outputs.front(), groups[group]});
  }
  return stages;
}

void walk(const std::vector<Stage>& stages, const std::string& net, bool rising, const std::string& output,
          bool output_rising, Path& path, std::vector<Path>& paths) {
  for (auto& stage : stages) {
    PathStep step{stage.output, !rising, {}};
    for (auto* device : stage.devices)
      if (device->gate == net && (device->channel == bti::Channel::nmos) == rising) step.devices.push_back(device->name);
    if (step.devices.empty()) continue;
    for (auto& earlier : path)
      if (earlier.net == stage.output) throw Error(fmt::format("stages loop back to net {}", stage.output));

    path.push_back(step);
    if (stage.output == output) {
      if (step.rising == output_rising) paths.push_back(path);
    } else {
      walk(stages, stage.output, step.rising, output, output_rising, path, paths);
    }
    path.pop_back();
  }
}

// Switch levels

using Levels = std::map<std::string, bool>;

bool conducts(const netlist::Transistor& device, const Levels& levels) {
  auto found = levels.find(device.gate);
  return found != levels.end() && found->second == (device.channel == bti::Channel::nmos);
}

// Chains of conducting devices from a net to a rail, listed from the net outward. A
// chain passes neither the other rail nor an input pin.
class Chains {
 public:
  Chains(const netlist::Subckt& subckt, const Levels& levels, const std::set<std::string>& inputs)
      : subckt_(subckt), levels_(levels), inputs_(inputs) {}

  std::vector<std::vector<const netlist::Transistor*>> from(const std::string& net, const std::string& rail) {
    found_.clear();
    visited_ = {net};
    chain_.clear();
    walk(net, rail, false);
    return found_;
  }

  bool any(const std::string& net, const std::string& rail) {
    found_.clear();
    visited_ = {net};
    chain_.clear();
    return walk(net, rail, true);
  }

 private:
  bool walk(const std::string& net, const std::string& rail, bool first_only) {
    for (auto& device : subckt_.transistors) {
      if (!conducts(device, levels_)) continue;
      auto end = netlist::channel_end(device, net);
      if (!end) continue;
      auto& far = *end;
      if (far == rail) {
        chain_.push_back(&device);
        found_.push_back(chain_);
        chain_.pop_back();
        if (first_only) return true;
        continue;
      }
      if (is_rail(far) || inputs_.count(far) || visited_.count(far)) continue;
      visited_.insert(far);
      chain_.push_back(&device);
      bool done = walk(far, rail, first_only);
      chain_.pop_back();
      visited_.erase(far);
      if (done) return true;
    }
    return false;
  }

  const netlist::Subckt& subckt_;
  const Levels& levels_;
  const std::set<std::string>& inputs_;
  std::set<std::string> visited_;
  std::vector<const netlist::Transistor*> chain_;
  std::vector<std::vector<const netlist::Transistor*>> found_;
};

std::vector<std::string> channel_nets(const netlist::Subckt& subckt, const std::set<std::string>& inputs) {
  std::vector<std::string> nets;
  for (auto& device : subckt.transistors)
    for (auto& net : {device.drain, device.source})
      if (!is_rail(net) && !inputs.count(net) && std::find(nets.begin(), nets.end(), net) == nets.end())
        nets.push_back(net);
  return nets;
}

// Levels with the inputs held: each net that one rail alone pulls takes that rail's
// level, and a net that neither pulls keeps the level it had. Nets move one at a time
// in netlist order, so that a loop does not swing as a whole from one round to the
// next. A net that both rails still pull at the end fails.
Levels settle(const netlist::Subckt& subckt, Levels levels, const std::set<std::string>& inputs,
              const std::string& where) {
  levels["VDD"] = true;
  levels["VSS"] = false;
  auto nets = channel_nets(subckt, inputs);
  Chains chains(subckt, levels, inputs);
  for (size_t round = 0; round <= 2 * subckt.transistors.size(); ++round) {
    bool moved = false;
    for (auto& net : nets) {
      bool up = chains.any(net, "VDD"), down = chains.any(net, "VSS");
      if (up == down) continue;
      auto known = levels.find(net);
      if (known == levels.end() || known->second != up) {
        levels[net] = up;
        moved = true;
      }
    }
    if (moved) continue;

    std::vector<std::string> fights;
    for (auto& net : nets)
      if (chains.any(net, "VDD") && chains.any(net, "VSS")) fights.push_back(net);
    if (!fights.empty())
      throw Error(fmt::format("{}: both rails pull {} at the switch levels", where, fmt::join(fights, ", ")));
    return levels;
  }
  throw Error(fmt::format("{}: the switch levels do not settle", where));
}

// Devices that brought a net's edge from one earlier net, and those of their chains
// that were on already
struct Cause {
  std::set<std::string> devices, held;
};

std::vector<std::string> in_netlist_order(const netlist::Subckt& subckt, const std::set<std::string>& names) {
  std::vector<std::string> ordered;
  for (auto& device : subckt.transistors)
    if (names.count(device.name)) ordered.push_back(device.name);
  return ordered;
}

// Levels of the state's edge before and after, each checked against the outputs that
// the cell's function gives
struct SequentialEdge {
  Levels before, after;
  std::set<std::string> inputs;
};

SequentialEdge sequential_edge(const netlist::Subckt& subckt, const characterise::Cell& cell,
                               const characterise::SideState& state, characterise::Transition edge) {
  auto where = fmt::format("{} {} output {}", cell.name, state.key(), edge == characterise::rise ? "rising" : "falling");
  auto inputs = state.start_inputs(cell, edge);
  bool bit = state.start_bit(cell, edge);
  bool input_rising = state.input_rising(edge);
  auto after_inputs = inputs;
  after_inputs[state.pin] = input_rising;
  bool bit_after = characterise::next_bit(cell, inputs, bit, state.pin, input_rising);

  SequentialEdge result;
  for (auto& pin : cell.inputs) result.inputs.insert(pin);
  Levels start(inputs.begin(), inputs.end());
  for (auto& [net, holds_bit] : cell.storage) start[net] = holds_bit == bit;
  result.before = settle(subckt, start, result.inputs, where + ", before the edge");
  auto next = result.before;
  for (auto& [pin, level] : after_inputs) next[pin] = level;
  result.after = settle(subckt, next, result.inputs, where + ", after the edge");

  for (auto [moment, levels, pins, stored] : {std::tuple{"before", &result.before, &inputs, bit},
                                               std::tuple{"after", &result.after, &after_inputs, bit_after}})
    for (auto& output : cell.output_pins()) {
      auto found = levels->find(output);
      bool wanted = cell.output_level(output, *pins, stored);
      if (found == levels->end() || found->second != wanted)
        throw Error(fmt::format("{}: {} the edge the switch levels give {} {} with bit {}, not {}", where, moment,
                                output, found == levels->end() ? "no level" : found->second ? "1" : "0",
                                stored ? 1 : 0, wanted ? 1 : 0));
    }
  bool rising = edge == characterise::rise;
  if (result.after.at(state.output) != rising || result.before.at(state.output) == rising)
    throw Error(fmt::format("{}: the output does not switch that way", where));
  return result;
}

// By net that switches, then by the earlier net that it switches from
std::map<std::string, std::map<std::string, Cause>> causes_of(const netlist::Subckt& subckt,
                                                               const SequentialEdge& edge, const std::string& pin) {
  std::map<std::string, std::set<bti::Channel>> meeting;
  for (auto& device : subckt.transistors)
    for (auto& net : {device.drain, device.source}) meeting[net].insert(device.channel);
  auto changed = [&](const std::string& net) {
    auto before = edge.before.find(net), after = edge.after.find(net);
    return before != edge.before.end() && after != edge.after.end() && before->second != after->second;
  };
  auto node = [&](const std::string& net) { return net == pin || (meeting[net].size() > 1 && changed(net)); };

  std::map<std::string, std::map<std::string, Cause>> causes;
  Chains chains(subckt, edge.after, edge.inputs);
  for (auto& net : channel_nets(subckt, edge.inputs)) {
    if (!node(net) || net == pin) continue;
    for (auto& chain : chains.from(net, edge.after.at(net) ? "VDD" : "VSS")) {
      auto gate_changed = [&](size_t place) { return changed(chain[place]->gate); };

      // Where the first net along the chain where PMOS and NMOS meet has changed, the
      // edge came through the devices before it. Otherwise it came from a device before
      // that net that turned on.
      std::string far = net;
      size_t stop = chain.size();
      bool passed = false;
      for (size_t place = 0; place + 1 < chain.size(); ++place) {
        far = *netlist::channel_end(*chain[place], far);
        if (meeting[far].size() < 2) continue;
        stop = place + 1;
        passed = changed(far);
        break;
      }
      if (passed) {
        auto& cause = causes[net][far];
        for (size_t place = 0; place < stop; ++place) {
          cause.devices.insert(chain[place]->name);
          if (!gate_changed(place)) cause.held.insert(chain[place]->name);
        }
        continue;
      }
      for (size_t place = 0; place < stop; ++place) {
        if (!gate_changed(place) || !node(chain[place]->gate)) continue;
        auto& cause = causes[net][chain[place]->gate];
        cause.devices.insert(chain[place]->name);
        for (size_t other = 0; other < chain.size(); ++other)
          if (!gate_changed(other)) cause.held.insert(chain[other]->name);
      }
    }
  }
  return causes;
}

void walk_causes(const netlist::Subckt& subckt, const std::map<std::string, std::map<std::string, Cause>>& causes,
                 const Levels& after, const std::string& net, const std::string& output, Path& path,
                 std::vector<Path>& paths) {
  for (auto& [target, sources] : causes) {
    auto cause = sources.find(net);
    if (cause == sources.end()) continue;
    bool seen = std::any_of(path.begin(), path.end(), [&](const PathStep& step) { return step.net == target; });
    if (seen) continue;

    path.push_back({target, after.at(target), in_netlist_order(subckt, cause->second.devices),
                    in_netlist_order(subckt, cause->second.held)});
    if (target == output)
      paths.push_back(path);
    else
      walk_causes(subckt, causes, after, target, output, path, paths);
    path.pop_back();
  }
}

std::string point_text(double slew, double load, const liberty::Units& units) {
  return fmt::format("{:g} {}, {:g} {}", slew, unit_name(units.time, "s"), load, unit_name(units.capacitance, "F"));
}


// Devices with a figure each, such as "XN0 61.20; XN1 40.10", or "none"
std::string device_figures(const std::vector<std::pair<std::string, double>>& figures, int decimals) {
  if (figures.empty()) return "none";
  std::vector<std::string> parts;
  for (auto& [device, value] : figures) parts.push_back(fmt::format("{} {:.{}f}", device, value, decimals));
  return fmt::format("{}", fmt::join(parts, "; "));
}

std::vector<std::pair<std::string, double>> parse_device_figures(const std::string& text, const std::string& where) {
  std::vector<std::pair<std::string, double>> figures;
  if (text == "none") return figures;
  for (auto& part : split(text, ';')) {
    auto words = split_words(part);
    if (words.size() != 2) throw Error(fmt::format("{}: '{}' is not a device and a figure", where, trim(part)));
    figures.push_back({words[0], csv_number(words[1], where)});
  }
  return figures;
}

std::string shares_text(const Shares& shares) {
  std::vector<std::string> parts;
  for (auto& device : shares.devices) {
    auto name = device.held ? device.device + " held on" : device.device;
    parts.push_back(shares.given ? fmt::format("{} {:.1f} % ({:.2f} ps)", name, device.percent, device.picoseconds)
                                 : fmt::format("{} {:.2f} ps", name, device.picoseconds));
  }
  auto list = fmt::format("{}", fmt::join(parts, ", "));
  if (shares.given) return fmt::format("{}, sum {:.1f} % of {:.2f} ps", list, shares.sum(), shares.direct);
  return fmt::format("{}, no share at {:.2f} ps", list, shares.direct);
}

std::string figure(const Degradation& point, const liberty::Units& units) {
  return fmt::format("{:.2f} % ({:.2f} ps) at {}", point.percent(), point.picoseconds(),
                     point_text(point.slew, point.load, units));
}

}  // namespace

std::vector<Path> switching_paths(const netlist::Subckt& subckt, const std::string& pin, bool input_rising,
                                  const std::string& output, bool output_rising) {
  auto stages = stages_of(subckt);
  Path path;
  std::vector<Path> paths;
  walk(stages, pin, input_rising, output, output_rising, path, paths);
  if (paths.empty())
    throw Error(fmt::format("{}: no path of stages from {} {} gives a {} {}", subckt.name, pin,
                            input_rising ? "rising" : "falling", output_rising ? "rising" : "falling", output));
  return paths;
}

std::vector<Path> switching_paths(const netlist::Subckt& subckt, const characterise::Cell& cell,
                                  const characterise::SideState& state, characterise::Transition edge) {
  if (!cell.sequential())
    return switching_paths(subckt, state.pin, state.input_rising(edge), cell.output, edge == characterise::rise);

  auto levels = sequential_edge(subckt, cell, state, edge);
  auto causes = causes_of(subckt, levels, state.pin);
  Path path;
  std::vector<Path> paths;
  walk_causes(subckt, causes, levels.after, state.pin, state.output, path, paths);
  if (paths.empty())
    throw Error(fmt::format("{}: no path from {} {} gives a {} {} under {}", subckt.name, state.pin,
                            state.input_rising(edge) ? "rising" : "falling",
                            edge == characterise::rise ? "rising" : "falling", state.output, state.key()));
  return paths;
}

std::string shifts_csv(const std::vector<ShiftRow>& rows) {
  auto columns = formats::shift_columns();
  std::string text = formats::csv_header(columns) + "\n";
  for (auto& row : rows)
    text += formats::csv_line(columns, {{"cell", row.cell},
                                        {"device", row.device},
                                        {"type", row.shift.type},
                                        {"stack_position", fmt::format("{}", row.shift.stack_position)},
                                        {"gamma", fmt::format("{:.6f}", row.shift.gamma)},
                                        {"dvth_mv", fmt::format("{:.4f}", row.shift.millivolts)}}) +
            "\n";
  return text;
}

std::map<std::string, std::map<std::string, Shift>> parse_shifts(const std::string& text, const std::string& source) {
  std::map<std::string, std::map<std::string, Shift>> shifts;
  for (auto& row : formats::read_csv(text, formats::shift_columns(), source)) {
    auto where = fmt::format("{} line {}", source, row.line);
    auto& type = row.at("type");
    if (type != "pmos" && type != "nmos") throw Error(fmt::format("{}: type '{}' is neither pmos nor nmos", where, type));
    double position = csv_number(row.at("stack_position"), where);
    if (position < 1 || position != std::floor(position))
      throw Error(fmt::format("{}: stack position '{}' is not a whole number from 1", where, row.at("stack_position")));
    shifts[row.at("cell")][row.at("device")] = {type, static_cast<int>(position), csv_number(row.at("gamma"), where),
                                                csv_number(row.at("dvth_mv"), where)};
  }
  if (shifts.empty()) throw Error(fmt::format("{}: no rows", source));
  return shifts;
}

double Shares::sum() const {
  double total = 0;
  for (auto& device : devices) total += device.percent;
  return total;
}

std::pair<size_t, size_t> extremes(const std::vector<Degradation>& points) {
  if (points.empty()) throw Error("no points to pick the largest and smallest degradation from");
  size_t largest = 0, smallest = 0;
  for (size_t i = 1; i < points.size(); ++i) {
    if (points[i].percent() > points[largest].percent()) largest = i;
    if (points[i].percent() < points[smallest].percent()) smallest = i;
  }
  return {largest, smallest};
}

bool past_margin(const Degradation& point, double margin) { return point.percent() > margin; }

Finding find_arc(const characterise::Cell& cell, const Arc& arc, const characterise::CellResult& fresh,
                 const characterise::CellResult& aged, const liberty::Index& index, const liberty::Units& units,
                 double margin) {
  if (index.slew.empty() || index.load.empty()) throw Error(fmt::format("{}: the kit index is empty", cell.name));
  auto fresh_source = fmt::format("the fresh tables of {}", fresh.corner_state);
  auto aged_source = fmt::format("the aged tables of {}", aged.corner_state);

  std::vector<Degradation> points;
  for (double slew : index.slew)
    for (double load : index.load) {
      Degradation point{slew, load};
      point.fresh = arc_delay(fresh, arc, slew * units.time, load * units.capacitance, fresh_source);
      point.aged = arc_delay(aged, arc, slew * units.time, load * units.capacitance, aged_source);
      if (!(point.fresh > 0))
        throw Error(fmt::format("{}: the fresh delay at {} is {:.4g} ps, and a degradation in percent needs a "
                                "positive one",
                                arc.name(cell.name), point_text(slew, load, units), point.fresh * 1e12));
      points.push_back(point);
    }

  Finding finding;
  finding.cell = cell.name;
  finding.pin = arc.pins();
  finding.when = arc.when;
  finding.table = arc.table();
  finding.centre = points[(index.slew.size() / 2) * index.load.size() + index.load.size() / 2];
  auto [largest, smallest] = extremes(points);
  finding.largest = points[largest];
  finding.smallest = points[smallest];
  finding.centre_past = past_margin(finding.centre, margin);
  finding.points = static_cast<int>(points.size());
  finding.points_past = static_cast<int>(
      std::count_if(points.begin(), points.end(), [&](const Degradation& point) { return past_margin(point, margin); }));
  return finding;
}

std::string path_text(const netlist::Subckt& subckt, const characterise::Cell& cell, const Arc& arc,
                      const std::map<std::string, Shift>& shifts) {
  std::vector<std::string> texts;
  for (auto& state : arc.states)
    for (auto& path : switching_paths(subckt, cell, state, arc.edge)) {
      std::vector<std::string> steps;
      for (auto& step : path) {
        std::vector<std::string> devices;
        for (auto& device : step.devices) {
          auto found = shifts.find(device);
          if (found == shifts.end())
            throw Error(fmt::format("{} {}: no shift in the BTI table", cell.name, device));
          auto& shift = found->second;
          devices.push_back(fmt::format("{} {} position {} gamma {:.3g} {:.2f} mV", device, shift.type,
                                        shift.stack_position, shift.gamma, shift.millivolts));
        }
        steps.push_back(fmt::format("{}", fmt::join(devices, " + ")));
      }
      auto text = fmt::format("{}", fmt::join(steps, " > "));
      if (std::find(texts.begin(), texts.end(), text) == texts.end()) texts.push_back(text);
    }
  return fmt::format("{}", fmt::join(texts, "; "));
}

std::vector<Finding> cell_findings(const characterise::Cell& cell, const characterise::CellResult& fresh,
                                   const characterise::CellResult& aged, const liberty::Index& index,
                                   const liberty::Units& units, const netlist::Subckt& subckt,
                                   const std::map<std::string, Shift>& shifts, double margin,
                                   const std::set<std::string>& left_out) {
  std::vector<Finding> findings;
  for (auto& arc : library_arcs(cell, left_out)) {
    auto finding = find_arc(cell, arc, fresh, aged, index, units, margin);
    finding.devices = path_text(subckt, cell, arc, shifts);
    findings.push_back(finding);
  }
  return findings;
}

void sort_findings(std::vector<Finding>& findings) {
  std::stable_sort(findings.begin(), findings.end(), [](const Finding& a, const Finding& b) {
    return a.centre.percent() > b.centre.percent();
  });
}

std::string findings_csv(const Report& report) {
  auto& units = report.units;
  auto names = unit_columns(units);
  auto columns = formats::findings_columns(names);
  auto text = formats::csv_header(columns) + "\n";
  for (auto& finding : report.findings) {
    auto& centre = finding.centre;
    std::map<std::string, std::string> fields = {{"cell", finding.cell},
                                                 {"pin", finding.pin},
                                                 {"when", finding.when},
                                                 {"table", finding.table},
                                                 {names.in_time("centre_slew"), fmt::format("{:g}", centre.slew)},
                                                 {names.in_capacitance("centre_load"), fmt::format("{:g}", centre.load)},
                                                 {names.in_time("centre_fresh"), fmt::format("{:.9g}", centre.fresh / units.time)},
                                                 {names.in_time("centre_aged"), fmt::format("{:.9g}", centre.aged / units.time)},
                                                 {"centre_ps", fmt::format("{:.4f}", centre.picoseconds())},
                                                 {"centre_pct", fmt::format("{:.4f}", centre.percent())},
                                                 {"centre_past_margin", finding.centre_past ? "yes" : "no"},
                                                 {"points_past_margin", fmt::format("{}", finding.points_past)},
                                                 {"devices", finding.devices}};
    auto& shares = finding.shares;
    std::vector<std::string> held;
    std::vector<std::pair<std::string, double>> own, percent;
    for (auto& device : shares.devices) {
      if (device.held) held.push_back(device.device);
      own.push_back({device.device, device.picoseconds});
      if (shares.given) percent.push_back({device.device, device.percent});
    }
    fields["direct_ps"] = fmt::format("{:.4f}", shares.direct);
    fields["held_on"] = held.empty() ? "none" : fmt::format("{}", fmt::join(held, "; "));
    fields["device_ps"] = device_figures(own, 4);
    fields["shares_pct"] = device_figures(percent, 2);
    fields["share_sum_pct"] = shares.given ? fmt::format("{:.2f}", shares.sum()) : "none";
    for (auto [name, point] : {std::pair{"largest", &finding.largest}, std::pair{"smallest", &finding.smallest}}) {
      auto prefix = std::string(name);
      fields[prefix + "_pct"] = fmt::format("{:.4f}", point->percent());
      fields[prefix + "_ps"] = fmt::format("{:.4f}", point->picoseconds());
      fields[names.in_time(prefix + "_slew")] = fmt::format("{:g}", point->slew);
      fields[names.in_capacitance(prefix + "_load")] = fmt::format("{:g}", point->load);
    }
    text += formats::csv_line(columns, fields) + "\n";
  }
  return text;
}

std::string findings_markdown(const Report& report) {
  auto& units = report.units;
  std::set<std::string> cells_centre, cells_any;
  int arcs_centre = 0, arcs_any = 0;
  for (auto& finding : report.findings) {
    if (finding.centre_past) {
      cells_centre.insert(finding.cell);
      ++arcs_centre;
    }
    if (finding.points_past > 0) {
      cells_any.insert(finding.cell);
      ++arcs_any;
    }
  }
  size_t arcs = report.findings.size();

  std::string text = fmt::format("<!-- {} -->\n# Findings at {}\n\n", report.first_line, report.state);
  text += fmt::format(
      "Each row is one timing arc of the written library with one output edge. The degradation is the aged delay "
      "less the fresh one, taken on the kit's own index for the cell. The centre is the middle point of that "
      "index, and the margin is the profile's {:g} %. Stress follows the gate alone, the reference's rule, and "
      "reports/studies/stack_aware.md sets the stack-aware rule beside it.\n\n",
      report.margin);
  text += fmt::format("| past the {:g} % margin | cells | arcs |\n|---|---|---|\n", report.margin);
  text += fmt::format("| at the centre | {} of {} | {} of {} |\n", cells_centre.size(), report.cells, arcs_centre, arcs);
  text += fmt::format("| at any index point | {} of {} | {} of {} |\n\n", cells_any.size(), report.cells, arcs_any,
                      arcs);

  text += "| cell | pin | when | table | centre | largest | smallest | margin | devices on the path | "
          "share of the direct-run degradation |\n";
  text += "|---|---|---|---|---|---|---|---|---|---|\n";
  for (auto& finding : report.findings) {
    auto& centre = finding.centre;
    std::string margin;
    if (finding.centre_past) margin = "past at the centre";
    if (finding.points_past > 0)
      margin += fmt::format("{}{} of {} points past, worst {:.2f} %", margin.empty() ? "" : ", ", finding.points_past,
                            finding.points, finding.largest.percent());
    if (margin.empty()) margin = "within";
    text += fmt::format("| {} | {} | {} | {} | {:.2f} ps, {:.2f} % at {} | {} | {} | {} | {} | {} |\n", finding.cell,
                        finding.pin, finding.when, finding.table, centre.picoseconds(), centre.percent(),
                        point_text(centre.slew, centre.load, units), figure(finding.largest, units),
                        figure(finding.smallest, units), margin, finding.devices, shares_text(finding.shares));
  }
  text += fmt::format(
      "\nWe measure the shares at the centre point of each row. Each device of the row's conducting path is aged "
      "alone, with every other device fresh, and its share is its own degradation (aged alone less fresh) in percent "
      "of the direct-run degradation (fully aged less fresh). The fresh, fully aged and single-device runs load one "
      "deck with a source on every gate. Every run of a side state takes one fixed step, a twenty-fifth of its fresh "
      "output edges and delays (1 ps at least, 20 ps at most), so the direct-run degradation, which is the shares' "
      "denominator, can differ slightly from the row's centre figure from the tables. The shares of a row "
      "need not sum to 100 %. A device marked held on is a series device of the conducting path that a side input "
      "holds on. A default arc takes the largest delay over its states in each run, as its table does. A device "
      "with no shift needs no run, and its share is zero. Where the direct-run degradation is below {:g} ps in "
      "magnitude a share has no meaning, so only each device's own degradation is given.\n",
      least_share_base * 1e12);
  bool flip_flop = std::any_of(report.findings.begin(), report.findings.end(),
                               [](const Finding& finding) { return finding.pin.find("->") != std::string::npos; });
  if (flip_flop)
    text += "\nA flip-flop's arc is named by its pin and the output it drives, such as CLK->Q, and takes the slowest "
            "of its states, as the library's group without a condition does. Its paths come from switch levels before "
            "and after the edge with the storage loops holding the state's bit, and a transmission gate is on the path "
            "where the edge passes through its channel. A gate that the clock holds open is marked held on.\n";
  if (!report.left_out.empty())
    text += fmt::format("\nLeft out because their tables missed in refinement: {}.\n",
                        fmt::join(report.left_out, ", "));
  return text;
}

std::vector<WrittenFinding> parse_findings(const std::string& text, const liberty::Units& units,
                                           const std::string& source) {
  auto names = unit_columns(units);
  std::vector<WrittenFinding> findings;
  for (auto& row : formats::read_csv(text, formats::findings_columns(names), source)) {
    auto where = fmt::format("{} line {}", source, row.line);
    WrittenFinding finding{row.at("cell"), row.at("pin"), row.at("when"), row.at("table")};
    if (finding.table != "cell_rise" && finding.table != "cell_fall")
      throw Error(fmt::format("{}: table '{}' is neither cell_rise nor cell_fall", where, finding.table));
    finding.slew = csv_number(row.at(names.in_time("centre_slew")), where);
    finding.load = csv_number(row.at(names.in_capacitance("centre_load")), where);
    finding.centre_ps = csv_number(row.at("centre_ps"), where);
    finding.centre_percent = csv_number(row.at("centre_pct"), where);
    finding.direct_ps = csv_number(row.at("direct_ps"), where);
    parse_device_figures(row.at("device_ps"), fmt::format("{} device_ps", where));
    finding.shares = parse_device_figures(row.at("shares_pct"), fmt::format("{} shares_pct", where));
    auto& sum_text = row.at("share_sum_pct");
    if (finding.shares.empty() != (sum_text == "none"))
      throw Error(fmt::format("{}: shares '{}' do not go with their sum '{}'", where, row.at("shares_pct"), sum_text));
    if (!finding.shares.empty()) {
      double sum = 0;
      for (auto& [device, percent] : finding.shares) sum += percent;
      double written = csv_number(sum_text, fmt::format("{} share_sum_pct", where));
      if (std::abs(sum - written) > 0.005 * (finding.shares.size() + 1) + 1e-9)
        throw Error(fmt::format("{}: the shares add up to {:.2f} %, not the written sum {}", where, sum, sum_text));
    }
    if (!findings.empty() && finding.centre_percent > findings.back().centre_percent)
      throw Error(fmt::format("{}: rows are not sorted by the degradation at the centre", where));
    findings.push_back(finding);
  }
  if (findings.empty()) throw Error(fmt::format("{}: no rows", source));
  return findings;
}

}  // namespace snaq::report
