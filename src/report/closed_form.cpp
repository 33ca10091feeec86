#include "report/closed_form.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <optional>

#include <fmt/format.h>
#include <fmt/ranges.h>
#include <nlohmann/json.hpp>

#include "characterise/deck.h"
#include "formats/files.h"
#include "report/histogram.h"
#include "spice/pool.h"
#include "text.h"

namespace fs = std::filesystem;

namespace snaq::report {

namespace {

// Search limits of the fit
constexpr double vth_step = 1e-3;
constexpr size_t least_fit_points = 10;

// Smallest of a function on [low, high] that falls and then rises
double golden_minimum(const std::function<double(double)>& cost, double low, double high, double tolerance) {
  const double ratio = (std::sqrt(5.0) - 1) / 2;
  double a = high - ratio * (high - low), b = low + ratio * (high - low);
  double cost_a = cost(a), cost_b = cost(b);
  while (high - low > tolerance) {
    if (cost_a < cost_b) {
      high = b;
      b = a;
      cost_b = cost_a;
      a = high - ratio * (high - low);
      cost_a = cost(a);
    } else {
      low = a;
      a = b;
      cost_a = cost_b;
      b = low + ratio * (high - low);
      cost_b = cost(b);
    }
  }
  return (low + high) / 2;
}

// Best K for a given Vth and n, and the squared error left
struct Partial {
  double k = 0, error = 0;
};

Partial best_k(const std::vector<double>& gate, const std::vector<double>& current, double vth, double n) {
  double cross = 0, square = 0, total = 0;
  for (size_t i = 0; i < gate.size(); ++i) {
    double term = std::pow(gate[i] - vth, n);
    cross += current[i] * term;
    square += term * term;
    total += current[i] * current[i];
  }
  return {cross / square, total - cross * cross / square};
}

double best_n(const std::vector<double>& gate, const std::vector<double>& current, double vth) {
  return golden_minimum([&](double n) { return best_k(gate, current, vth, n).error; }, least_n, most_n, 1e-7);
}

double squared_error(const std::vector<double>& gate, const std::vector<double>& current, double vth) {
  return best_k(gate, current, vth, best_n(gate, current, vth)).error;
}

bool is_rail(const std::string& net) { return net == "VDD" || net == "VSS"; }

using Levels = std::map<std::string, bool>;

bool conducts(const netlist::Transistor& device, const Levels& levels) {
  auto found = levels.find(device.gate);
  return found != levels.end() && found->second == (device.channel == bti::Channel::nmos);
}

// Every device on a simple path of conducting devices of one channel from `net` to
// that channel's rail
std::set<std::string> pulling(const netlist::Subckt& subckt, const std::string& net, bti::Channel channel,
                              const Levels& levels) {
  std::string rail = channel == bti::Channel::nmos ? "VSS" : "VDD";
  std::set<std::string> found;
  std::vector<std::string> visited{net}, stack;
  std::function<void(const std::string&)> visit = [&](const std::string& from) {
    for (auto& device : subckt.transistors) {
      if (device.channel != channel || !conducts(device, levels)) continue;
      auto end = netlist::channel_end(device, from);
      if (!end) continue;
      auto& other = *end;
      if (other == rail) {
        found.insert(stack.begin(), stack.end());
        found.insert(device.name);
        continue;
      }
      if (is_rail(other) || std::find(visited.begin(), visited.end(), other) != visited.end()) continue;
      visited.push_back(other);
      stack.push_back(device.name);
      visit(other);
      stack.pop_back();
      visited.pop_back();
    }
  };
  visit(net);
  return found;
}

// Switch-level levels of every channel net for the given inputs. A net that both
// rails or neither pull stays without a level.
Levels settle(const netlist::Subckt& subckt, const Levels& inputs) {
  Levels levels = inputs;
  levels["VDD"] = true;
  levels["VSS"] = false;
  std::set<std::string> nets;
  for (auto& device : subckt.transistors)
    for (auto& net : {device.drain, device.source})
      if (!is_rail(net) && !inputs.count(net)) nets.insert(net);

  for (size_t round = 0; round <= subckt.transistors.size(); ++round) {
    bool changed = false;
    for (auto& net : nets) {
      bool up = !pulling(subckt, net, bti::Channel::pmos, levels).empty();
      bool down = !pulling(subckt, net, bti::Channel::nmos, levels).empty();
      auto known = levels.find(net);
      if (up != down) {
        if (known == levels.end() || known->second != up) {
          levels[net] = up;
          changed = true;
        }
      } else if (known != levels.end()) {
        levels.erase(known);
        changed = true;
      }
    }
    if (!changed) return levels;
  }
  throw Error(fmt::format("{}: the switch-level levels do not settle", subckt.name));
}

struct Edge {
  Levels before, after;
};

Edge settle_edge(const netlist::Subckt& subckt, const characterise::SideState& state, bool input_rising) {
  Levels before = state.others, after = state.others;
  before[state.pin] = !input_rising;
  after[state.pin] = input_rising;
  return {settle(subckt, before), settle(subckt, after)};
}

bool level_is(const Levels& levels, const std::string& net, bool level) {
  auto found = levels.find(net);
  return found != levels.end() && found->second == level;
}

bool switches(const Edge& edge, const Path& path) {
  for (auto& step : path)
    if (!level_is(edge.before, step.net, !step.rising) || !level_is(edge.after, step.net, step.rising)) return false;
  return true;
}

std::string path_nets(const Path& path) {
  std::vector<std::string> nets;
  for (auto& step : path) nets.push_back(fmt::format("{} {}", step.net, step.rising ? "rises" : "falls"));
  return fmt::format("{}", fmt::join(nets, ", "));
}

std::string signed_points(double value) { return fmt::format("{:+.2f}", value); }

std::string arc_text(const Estimate& estimate) {
  return fmt::format("{} {} {}", estimate.pin, estimate.when, estimate.table);
}

}  // namespace

double spice_number(const std::string& text, const std::string& where) {
  static const std::vector<std::pair<std::string, double>> scales = {
      {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
      {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},   {"t", 1e12}};
  try {
    size_t used = 0;
    double value = std::stod(text, &used);
    auto suffix = lower(text.substr(used));
    if (suffix.empty() && std::isfinite(value)) return value;
    for (auto& [name, scale] : scales)
      if (suffix == name && std::isfinite(value)) return value * scale;
  } catch (const std::exception&) {
  }
  throw Error(fmt::format("{}: '{}' is not a SPICE number", where, text));
}

DeviceSize device_size(const std::string& line, const std::string& where) {
  std::map<std::string, std::string> parameters;
  auto words = split_words(line);
  if (words.size() < 7) throw Error(fmt::format("{}: instance line '{}' has no parameters", where, trim(line)));
  for (size_t i = 6; i < words.size(); ++i) {
    auto equals = words[i].find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == words[i].size())
      throw Error(fmt::format("{}: '{}' is not a name=value parameter", where, words[i]));
    parameters[lower(words[i].substr(0, equals))] = words[i].substr(equals + 1);
  }

  auto number = [&](const std::string& name) -> std::optional<double> {
    auto found = parameters.find(name);
    if (found == parameters.end()) return std::nullopt;
    double value = spice_number(found->second, fmt::format("{} {}", where, name));
    if (!(value > 0)) throw Error(fmt::format("{}: {} is {}, and must be positive", where, name, found->second));
    return value;
  };
  auto width = number("w"), length = number("l");
  if (!width) throw Error(fmt::format("{}: the instance has no w=", where));
  if (!length) throw Error(fmt::format("{}: the instance has no l=", where));
  return {*width * number("m").value_or(1), *length};
}

std::string instance_line(const netlist::Subckt& subckt, const std::string& device) {
  for (auto& line : subckt.lines) {
    auto words = split_words(line);
    if (!words.empty() && words[0] == device) return line;
  }
  throw Error(fmt::format("{} has no instance line for {}", subckt.name, device));
}

bool n_on_search_edge(double n) { return n < least_n + 1e-3 || n > most_n - 1e-3; }

AlphaPower fit_alpha_power(const Sweep& sweep, double low, double high, const std::string& what) {
  if (sweep.gate.size() != sweep.current.size())
    throw Error(fmt::format("{}: {} gate voltages against {} currents", what, sweep.gate.size(), sweep.current.size()));
  std::vector<double> gate, current;
  for (size_t i = 0; i < sweep.gate.size(); ++i) {
    if (sweep.gate[i] < low - 1e-9 || sweep.gate[i] > high + 1e-9) continue;
    if (!(sweep.current[i] > 0))
      throw Error(fmt::format("{}: the current at {:.4f} V is {:.4g} A, and the fit needs a positive one", what,
                              sweep.gate[i], sweep.current[i]));
    gate.push_back(sweep.gate[i]);
    current.push_back(sweep.current[i]);
  }
  if (gate.size() < least_fit_points)
    throw Error(fmt::format("{}: {} points between {:.4f} and {:.4f} V, and the fit needs {}", what, gate.size(), low,
                            high, least_fit_points));
  double first = *std::min_element(gate.begin(), gate.end());

  // A 1 mV grid over Vth finds the valley, and a golden section finishes it
  std::vector<double> grid;
  for (double vth = 0; vth < first - vth_step / 2; vth += vth_step) grid.push_back(vth);
  if (grid.size() < 3) throw Error(fmt::format("{}: the fitted range starts at {:.4f} V, too low for a Vth", what, first));
  size_t best = 0;
  std::vector<double> errors;
  for (double vth : grid) errors.push_back(squared_error(gate, current, vth));
  for (size_t i = 1; i < grid.size(); ++i)
    if (errors[i] < errors[best]) best = i;
  if (best == 0 || best + 1 == grid.size())
    throw Error(fmt::format("{}: the fitted Vth ends at {:.4f} V, the edge of its search from 0 to {:.4f} V", what,
                            grid[best], grid.back()));
  double vth = golden_minimum([&](double value) { return squared_error(gate, current, value); }, grid[best - 1],
                              grid[best + 1], 1e-8);

  AlphaPower fit;
  fit.vth = vth;
  fit.n = best_n(gate, current, vth);
  if (n_on_search_edge(fit.n))
    throw Error(fmt::format("{}: the fitted n ends at {:.4f}, the edge of its search from {} to {}", what, fit.n,
                            least_n, most_n));
  fit.k = best_k(gate, current, vth, fit.n).k;
  fit.low = low;
  fit.high = high;
  for (size_t i = 0; i < gate.size(); ++i)
    fit.worst_error = std::max(fit.worst_error,
                               std::abs(fit.k * std::pow(gate[i] - vth, fit.n) - current[i]) / current[i]);
  return fit;
}

Sweeps sweep_devices(spice::Session& session, const characterise::Corner& corner, const fs::path& decks) {
  auto inverter = netlist::read_subckt(netlist::kit_netlist(), "sg13g2_inv_1");
  auto parameters = [&](bti::Channel channel) {
    for (auto& device : inverter.transistors)
      if (device.channel == channel) {
        auto words = split_words(instance_line(inverter, device.name));
        return fmt::format("{}", fmt::join(words.begin() + 6, words.end(), " "));
      }
    throw Error("sg13g2_inv_1 in the kit netlist lacks a device type");
  };
  session.load(fill_template(read_file(decks / "iv.sp"),
                             {{"corner", corner.name},
                              {"process", corner.process},
                              {"temperature", fmt::format("{}", corner.temperature)},
                              {"vdd", fmt::format("{}", corner.vdd)},
                              {"nmos_parameters", parameters(bti::Channel::nmos)},
                              {"pmos_parameters", parameters(bti::Channel::pmos)}}));
  session.command("run");

  // Drain currents leave both supplies, so the branches read negative
  Sweeps sweeps;
  auto gate = session.vector("g");
  auto nmos_current = session.vector(characterise::branch("vdn"));
  auto supply = session.vector("sp");
  auto pmos_gate = session.vector("gp");
  auto pmos_current = session.vector(characterise::branch("vsp"));
  session.clear();
  for (size_t i = 0; i < gate.size(); ++i) {
    sweeps.nmos.gate.push_back(gate[i]);
    sweeps.nmos.current.push_back(-nmos_current.at(i));
    sweeps.pmos.gate.push_back(supply.at(i) - pmos_gate.at(i));
    sweeps.pmos.current.push_back(-pmos_current.at(i));
  }
  if (gate.empty()) throw Error(fmt::format("decks/iv.sp at {} gave no sweep", corner.name));
  return sweeps;
}

Sweeps run_sweeps(const characterise::Corner& corner, const fs::path& decks, const fs::path& runs) {
  auto result = fs::absolute(runs) / fmt::format("iv_{}.json", corner.name);
  auto absolute_decks = fs::absolute(decks);
  auto outcomes = spice::run_pool({"iv " + corner.name}, 1, runs, [&](size_t, spice::Session& session) {
    auto sweeps = sweep_devices(session, corner, absolute_decks);
    nlohmann::json json;
    for (auto [name, sweep] : {std::pair{"nmos", &sweeps.nmos}, std::pair{"pmos", &sweeps.pmos}})
      json[name] = {{"gate", sweep->gate}, {"current", sweep->current}};
    write_file_atomic(result, json.dump());
  });
  if (!outcomes.at(0).ok)
    throw Error(fmt::format("the I-V sweep at {} failed: {}", corner.name, outcomes.at(0).message));

  auto json = nlohmann::json::parse(read_file(result));
  Sweeps sweeps;
  for (auto [name, sweep] : {std::pair{"nmos", &sweeps.nmos}, std::pair{"pmos", &sweeps.pmos}}) {
    sweep->gate = json.at(name).at("gate").get<std::vector<double>>();
    sweep->current = json.at(name).at("current").get<std::vector<double>>();
  }
  return sweeps;
}

const AlphaPower& CornerFit::of(const std::string& type) const {
  if (type == "nmos") return nmos;
  if (type == "pmos") return pmos;
  throw Error(fmt::format("device type '{}' is neither nmos nor pmos", type));
}

CornerFit fit_corner(const characterise::Corner& corner, const Sweeps& sweeps) {
  // We fit from VDD/2 up because the delay runs from the input's 50 % crossing, so the
  // pulling device works between VDD/2 and VDD while it is measured.
  double low = fit_low * corner.vdd, high = fit_high * corner.vdd;
  CornerFit fit{corner.name, corner.vdd, {}, {}};
  fit.nmos = fit_alpha_power(sweeps.nmos, low, high, fmt::format("sg13_lv_nmos at {}", corner.name));
  fit.pmos = fit_alpha_power(sweeps.pmos, low, high, fmt::format("sg13_lv_pmos at {}", corner.name));
  return fit;
}

double path_estimate(const std::vector<PathDevice>& devices, const CornerFit& fit, const std::string& where) {
  if (devices.empty()) throw Error(fmt::format("{}: the switching path has no device", where));
  double total = 0;
  for (auto& device : devices) {
    if (!(device.size.width > 0) || !(device.size.length > 0))
      throw Error(fmt::format("{}: {} has no positive W and L", where, device.name));
    total += device.size.length / device.size.width;
  }
  double estimate = 0;
  for (auto& device : devices) {
    auto& law = fit.of(device.type);
    if (!(fit.vdd > law.vth))
      throw Error(fmt::format("{}: the {} Vth of {:.4f} V is not below VDD", where, device.type, law.vth));
    double weight = device.size.length / device.size.width / total;
    estimate += weight * law.n * device.millivolts * 1e-3 / (fit.vdd - law.vth);
  }
  return 100 * estimate;
}

std::vector<std::string> conducting_devices(const netlist::Subckt& subckt, const characterise::SideState& state,
                                            bool input_rising, const Path& path) {
  auto edge = settle_edge(subckt, state, input_rising);
  if (!switches(edge, path))
    throw Error(fmt::format("{}: the path {} from {} does not switch under {}", subckt.name, path_nets(path),
                            state.pin, state.when()));
  std::set<std::string> names;
  for (auto& step : path) {
    auto channel = step.rising ? bti::Channel::pmos : bti::Channel::nmos;
    auto pulled = pulling(subckt, step.net, channel, edge.after);
    bool through = std::any_of(step.devices.begin(), step.devices.end(),
                               [&](const std::string& device) { return pulled.count(device) > 0; });
    if (!through)
      throw Error(fmt::format("{}: net {} is not pulled through {} under {}", subckt.name, step.net,
                              fmt::join(step.devices, " or "), state.when()));
    names.insert(pulled.begin(), pulled.end());
  }
  std::vector<std::string> devices;
  for (auto& device : subckt.transistors)
    if (names.count(device.name)) devices.push_back(device.name);
  return devices;
}

std::vector<Estimate> cell_estimates(const characterise::Cell& cell, const characterise::CellResult& fresh,
                                     const characterise::CellResult& aged, const liberty::Index& index,
                                     const liberty::Units& units, const netlist::Subckt& subckt,
                                     const std::map<std::string, Shift>& shifts, const CornerFit& fit,
                                     const std::set<std::string>& left_out) {
  auto [slew, load] = liberty::index_centre(index, units, cell.name);
  auto fresh_source = fmt::format("the fresh tables of {}", fresh.corner_state);

  std::vector<Estimate> estimates;
  for (auto& arc : library_arcs(cell, left_out)) {
    auto where = arc.name(cell.name);
    auto centre = find_arc(cell, arc, fresh, aged, index, units, 0).centre;

    // The first state whose fresh delay is the default table's
    const characterise::SideState* state = &arc.states.front();
    if (arc.states.size() > 1) {
      double slowest = arc_delay(fresh, arc, slew, load, fresh_source);
      state = nullptr;
      for (auto& candidate : arc.states) {
        Arc single{arc.pin, candidate.when(), arc.edge, {candidate}};
        if (arc_delay(fresh, single, slew, load, fresh_source) == slowest) {
          state = &candidate;
          break;
        }
      }
      if (!state) throw Error(fmt::format("{}: no side state gives the default delay at the centre", where));
    }

    bool input_rising = arc.input_rising(*state);
    std::vector<Path> paths;
    for (auto& path : switching_paths(subckt, arc.pin, input_rising, cell.output, arc.edge == characterise::rise))
      if (switches(settle_edge(subckt, *state, input_rising), path)) paths.push_back(path);
    if (paths.empty())
      throw Error(fmt::format("{}: no switching path under {}", where, state->when()));
    if (paths.size() > 1)
      throw Error(fmt::format("{}: {} switching paths under {}, and the estimate follows one", where, paths.size(),
                              state->when()));

    std::vector<PathDevice> devices;
    for (auto& name : conducting_devices(subckt, *state, input_rising, paths.front())) {
      auto found = shifts.find(name);
      if (found == shifts.end()) throw Error(fmt::format("{} {}: no shift in the BTI table", cell.name, name));
      auto channel = subckt.transistor(name).channel == bti::Channel::nmos ? "nmos" : "pmos";
      if (found->second.type != channel)
        throw Error(fmt::format("{} {}: the BTI table says {} and the netlist {}", cell.name, name,
                                found->second.type, channel));
      devices.push_back({name, channel, device_size(instance_line(subckt, name), cell.name + " " + name),
                         found->second.millivolts});
    }

    Estimate estimate{cell.name, arc.pin, arc.when, arc.table(), state->when(), {}, 0, centre.percent()};
    std::vector<std::string> names;
    for (auto& device : devices) names.push_back(device.name);
    estimate.devices = fmt::format("{}", fmt::join(names, " "));
    estimate.estimate_percent = path_estimate(devices, fit, where);
    estimates.push_back(estimate);
  }
  return estimates;
}

Spread spread(const std::vector<double>& differences) {
  if (differences.empty()) throw Error("no differences to take a median and a worst from");
  Spread result;
  result.median = median(differences);
  for (size_t i = 1; i < differences.size(); ++i)
    if (std::abs(differences[i]) > std::abs(differences[result.worst])) result.worst = i;
  return result;
}

std::string closed_form_csv(const ClosedForm& report) {
  auto columns = formats::closed_form_columns();
  auto text = formats::csv_header(columns) + "\n";
  for (auto& estimate : report.estimates)
    text += formats::csv_line(columns, {{"cell", estimate.cell},
                                        {"pin", estimate.pin},
                                        {"when", estimate.when},
                                        {"table", estimate.table},
                                        {"estimate_pct", fmt::format("{:.4f}", estimate.estimate_percent)},
                                        {"simulated_pct", fmt::format("{:.4f}", estimate.simulated_percent)}}) +
            "\n";
  return text;
}

std::string closed_form_markdown(const ClosedForm& report) {
  if (report.estimates.empty()) throw Error(fmt::format("closed form at {}: no arcs", report.state));
  auto& fit = report.fit;

  std::string text = fmt::format("<!-- {} -->\n# Closed-form delay estimate at {}\n\n", report.first_line, report.state);
  text +=
      "The estimate of each arc is equation 4 of the reference summed over the devices that pull the stages of its "
      "switching path, each term weighted by the device's share of the path's L/W. The threshold shift already "
      "carries the duty cycle, so the activity factor of equation 4 is not applied again. A default arc is taken in "
      "the side state that sets its fresh delay. The simulated figure is the aged delay less the fresh one, over the "
      "fresh one, at the centre of the kit's index. Differences are the estimate less the simulated figure, in "
      "percentage points.\n\n";

  text += fmt::format(
      "The alpha-power law is fitted by least squares to the saturation current of one device of each type, sized as "
      "in the kit's inv_1, between {:g} and {:g} V of gate voltage at {} ({:g} V).\n\n",
      fit.nmos.low, fit.nmos.high, fit.corner, fit.vdd);
  text += "| type | n | Vth (V) | K (A/V^n) | worst fit error |\n|---|---|---|---|---|\n";
  for (auto [name, law] : {std::pair{"nmos", &fit.nmos}, std::pair{"pmos", &fit.pmos}})
    text += fmt::format("| {} | {:.3f} | {:.3f} | {:.4g} | {:.2f} % |\n", name, law->n, law->vth, law->k,
                        100 * law->worst_error);

  std::vector<std::string> cells;
  for (auto& estimate : report.estimates)
    if (std::find(cells.begin(), cells.end(), estimate.cell) == cells.end()) cells.push_back(estimate.cell);
  cells.push_back("");

  text += "\n| cell | arcs | median difference | worst difference | worst arc | devices of the worst arc |\n";
  text += "|---|---|---|---|---|---|\n";
  for (auto& cell : cells) {
    std::vector<const Estimate*> rows;
    std::vector<double> differences;
    for (auto& estimate : report.estimates)
      if (cell.empty() || estimate.cell == cell) {
        rows.push_back(&estimate);
        differences.push_back(estimate.difference());
      }
    auto figures = spread(differences);
    auto& worst = *rows[figures.worst];
    text += fmt::format("| {} | {} | {} | {} | {}{} | {} |\n", cell.empty() ? "all cells" : cell, rows.size(),
                        signed_points(figures.median), signed_points(differences[figures.worst]),
                        cell.empty() ? worst.cell + " " : "", arc_text(worst), worst.devices);
  }
  return text;
}

std::string closed_form_caption(const ClosedForm& report) {
  return fmt::format(
      "The shift already carries the duty cycle, so the activity factor of equation 4 is not applied again. "
      "Terms weighted by L/W, n and Vth fitted at {} between {:g} and {:g} V.",
      report.fit.corner, report.fit.nmos.low, report.fit.nmos.high);
}

}  // namespace snaq::report
