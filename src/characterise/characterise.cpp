#include "characterise/characterise.h"
#include "characterise/testbench.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <optional>

#include <fmt/format.h>

#include "characterise/deck.h"
#include "formats/files.h"
#include "text.h"

namespace snaq::characterise {

namespace {

constexpr int chosen_edge_samples = 25;
constexpr double least_delay_step = 1e-12;
constexpr double window_margin = 1.3;
constexpr double least_window = 0.2e-9;
constexpr double retry_delay = 20e-12;
constexpr double retry_step_scale = 0.999;

// Time from the input's start to the end of the energy window, roughly
double settle_time(double delay, double slew) { return std::max(delay, 0.0) + 5 * slew; }

double settle_time(const Point& point, Transition edge) { return settle_time(point.delay[edge], point.slew[edge]); }

}  // namespace

double delay_step(double delay, int samples) { return std::max(least_delay_step, std::abs(delay) / samples); }

double first_step(double input_step, double expected_edge, std::optional<double> expected_delay) {
  double step = expected_edge > 0 ? expected_edge / chosen_edge_samples : input_step;
  if (expected_delay) step = std::min(step, delay_step(*expected_delay, chosen_edge_samples));
  return std::min(step_cap, step);
}

namespace {

// Value at `at` on a line through the points of one axis, keyed by their place on it
std::optional<double> along_line(const std::map<double, double>& line, double at) {
  auto above = line.lower_bound(at);
  if (above != line.end() && above->first == at) return above->second;
  std::pair<double, double> first, second;
  if (above != line.begin() && above != line.end()) {
    first = *std::prev(above);
    second = *above;
  } else if (above == line.end() && line.size() >= 2) {
    second = *std::prev(line.end());
    first = *std::prev(line.end(), 2);
  } else if (above == line.begin() && line.size() >= 2) {
    first = *line.begin();
    second = *std::next(line.begin());
  } else {
    return std::nullopt;
  }
  return first.second + (second.second - first.second) * (at - first.first) / (second.first - first.first);
}

// One quantity of a point expected from the points already run, by the order that
// expected_edge gives. An extrapolated line is taken only where `usable` accepts it.
template <typename Value, typename Usable>
std::optional<double> expected_value(const std::vector<std::map<PointKey, Point>>& states, size_t state, double slew,
                                     double load, Value value_of, Usable usable) {
  if (state < states.size()) {
    std::map<double, double> by_load, by_slew;
    for (auto& [key, point] : states[state]) {
      if (key.first == slew) by_load[key.second] = value_of(point);
      if (key.second == load) by_slew[key.first] = value_of(point);
    }
    for (auto estimate : {along_line(by_load, load), along_line(by_slew, slew)})
      if (estimate && usable(*estimate)) return estimate;
  }

  for (auto& points : states) {
    auto found = points.find({slew, load});
    if (found != points.end()) return value_of(found->second);
  }

  auto nearest_in = [&](const std::map<PointKey, Point>& points) -> const Point* {
    const Point* nearest = nullptr;
    double distance = 0;
    for (auto& [key, point] : points) {
      double here = std::abs(std::log(key.first / slew)) + std::abs(std::log(key.second / load));
      if (!nearest || here < distance) {
        nearest = &point;
        distance = here;
      }
    }
    return nearest;
  };
  if (state < states.size())
    if (auto* found = nearest_in(states[state])) return value_of(*found);
  for (auto& points : states)
    if (auto* found = nearest_in(points)) return value_of(*found);
  return std::nullopt;
}

}  // namespace

double expected_edge(const std::vector<std::map<PointKey, Point>>& states, size_t state, double slew, double load,
                     Transition edge, double slew_derate) {
  auto edge_of = [&](const Point& point) { return point.slew[edge] * slew_derate; };
  auto positive = [](double estimate) { return estimate > 0; };
  return expected_value(states, state, slew, load, edge_of, positive).value_or(0);
}

std::optional<double> expected_delay(const std::vector<std::map<PointKey, Point>>& states, size_t state,
                                     double slew, double load, Transition edge) {
  auto delay_of = [&](const Point& point) { return point.delay[edge]; };
  auto any = [](double) { return true; };
  return expected_value(states, state, slew, load, delay_of, any);
}

double input_step(const Thresholds& thresholds, double slew, bool rising) {
  return thresholds.edge_least_time(slew, rising, 1.0 / input_steps);
}

double stop_time(double start, double input_time, double window) { return start + input_time + window; }

bool settled_at(double value, bool output_rising, double vdd) {
  double rail = output_rising ? vdd : 0;
  return std::abs(value - rail) < settle_fraction * vdd;
}

std::optional<double> finer_step(const Edge& measured, double step, double slew_derate) {
  double delay_limit = delay_step(measured.delay, least_edge_samples);
  if (measured.samples >= least_edge_samples && step <= delay_limit) return std::nullopt;
  return std::min({step, measured.slew * slew_derate / least_edge_samples, delay_limit});
}

double net_charge(const std::vector<double>& time, const std::vector<double>& current, double from, double split,
                  double to, double before, double after) {
  return integrate(time, current, from, to) - before * (split - from) - after * (to - split);
}

std::vector<Try> transient_tries(double start, double maximum_step) {
  double later = start + retry_delay + 0.5 * maximum_step;
  return {{start, maximum_step}, {later, maximum_step}, {start, maximum_step * retry_step_scale}};
}

Try first_complete(const std::vector<Try>& tries, const std::function<void(const Try&)>& run, int& retries,
                   const std::string& where) {
  std::string failures;
  for (size_t place = 0; place < tries.size(); ++place) {
    if (place > 0) ++retries;
    auto& one = tries[place];
    try {
      run(one);
      return one;
    } catch (const spice::Aborted& error) {
      failures += fmt::format("\n  try {} (input edge from {:.6g} ps, maximum step {:.6e} s): {}", place + 1,
                              one.start * 1e12, one.maximum_step, error.what());
    }
  }
  throw Error(fmt::format("{}: ngspice aborted the transient at each of {} tries:{}", where, tries.size(), failures));
}

double first_window(const std::vector<std::map<PointKey, Point>>& states, size_t state, double slew, double load,
                    Transition edge) {
  auto nearest_at_load = [&](const std::map<PointKey, Point>& points) -> const Point* {
    const Point* nearest = nullptr;
    double distance = 0;
    for (auto& [key, point] : points)
      if (key.second == load && (!nearest || std::abs(key.first - slew) < distance)) {
        nearest = &point;
        distance = std::abs(key.first - slew);
      }
    return nearest;
  };

  std::vector<std::pair<double, double>> below;
  if (state < states.size())
    for (auto& [key, point] : states[state])
      if (key.first == slew && key.second < load) below.emplace_back(key.second, settle_time(point, edge));

  double estimate = 0.3e-9;
  const Point* reference = state < states.size() ? nearest_at_load(states[state]) : nullptr;
  if (reference) {
    estimate = settle_time(*reference, edge);
  } else if (below.size() >= 2) {
    auto& [near_load, near_settle] = below[below.size() - 1];
    auto& [far_load, far_settle] = below[below.size() - 2];
    estimate = near_settle + (near_settle - far_settle) / (near_load - far_load) * (load - near_load);
  } else {
    for (size_t other = 0; other < states.size() && !reference; ++other) reference = nearest_at_load(states[other]);
    if (reference)
      estimate = settle_time(*reference, edge);
    else if (below.size() == 1)
      estimate = below.back().second * std::min(load / below.back().first, 4.0);
  }
  return std::max(least_window, window_margin * estimate);
}

double expected_window(double delay, double edge, double lead) {
  double span = std::max(delay, 0.0) + energy_window_edges * edge;
  return std::max(least_window, expected_window_margin * span - lead);
}

double timing_window(double delay, double edge, double lead) {
  return std::max(least_window, expected_window_margin * (std::max(delay, 0.0) + edge) - lead);
}

Capacitance pin_capacitance(const CellResult& result, const std::string& pin, double slew,
                            const std::vector<std::array<double, 2>>& held) {
  auto& grid = result.grid;
  if (grid.slew.empty() || grid.load.empty()) throw Error(fmt::format("{}: empty grid", result.cell));
  if (std::find(grid.slew.begin(), grid.slew.end(), slew) == grid.slew.end())
    throw Error(fmt::format("{} pin {}: the kit's middle slew {:.6g} ns is not on the grid", result.cell, pin,
                            slew * 1e9));
  double least_load = grid.load.front();

  // Points of each state that moves the output
  std::vector<const std::map<PointKey, Point>*> switching;
  for (size_t state = 0; state < result.states.size(); ++state) {
    if (result.states[state].pin != pin) continue;
    if (state >= grid.points.size())
      throw Error(fmt::format("{} pin {}: no points for {}", result.cell, pin, result.states[state].key()));
    switching.push_back(&grid.points[state]);
  }
  if (switching.empty()) throw Error(fmt::format("{} pin {}: no side state", result.cell, pin));
  double count = static_cast<double>(switching.size() + held.size());

  // Mean over every state at one point of the grid
  auto mean_at = [&](double point_slew, double load) {
    std::array<double, 2> sum = {0, 0};
    for (size_t place = 0; place < switching.size(); ++place) {
      auto found = switching[place]->find({point_slew, load});
      if (found == switching[place]->end())
        throw Error(fmt::format("{} pin {}: no point at {}", result.cell, pin, point_text(point_slew, load)));
      for (auto edge : {rise, fall}) sum[edge] += found->second.input_capacitance[edge];
    }
    for (auto& figure : held)
      for (auto edge : {rise, fall}) sum[edge] += figure[edge];
    return std::array<double, 2>{sum[rise] / count, sum[fall] / count};
  };

  Capacitance capacitance;
  auto nominal = mean_at(slew, least_load);
  capacitance.rise = capacitance.rise_low = capacitance.rise_high = nominal[rise];
  capacitance.fall = capacitance.fall_low = capacitance.fall_high = nominal[fall];
  for (double point_slew : grid.slew)
    for (double load : grid.load) {
      auto mean = mean_at(point_slew, load);
      capacitance.rise_low = std::min(capacitance.rise_low, mean[rise]);
      capacitance.rise_high = std::max(capacitance.rise_high, mean[rise]);
      capacitance.fall_low = std::min(capacitance.fall_low, mean[fall]);
      capacitance.fall_high = std::max(capacitance.fall_high, mean[fall]);
    }
  if (!(capacitance.rise > 0 && capacitance.fall > 0))
    throw Error(fmt::format("{} pin {}: input capacitance is not positive", result.cell, pin));
  return capacitance;
}

std::set<std::string> CellResult::excluded_pins() const {
  std::set<std::string> pins;
  for (auto& miss : misses) pins.insert(states.at(miss.state).pin);
  return pins;
}

std::vector<std::optional<size_t>> companion_states(const std::vector<SideState>& states) {
  std::vector<std::optional<size_t>> companions(states.size());
  for (size_t one = 0; one < states.size(); ++one) {
    if (!states[one].sequential()) continue;
    for (size_t other = 0; other < states.size(); ++other) {
      bool same_event = other != one && states[other].pin == states[one].pin &&
                        states[other].others == states[one].others && states[other].output != states[one].output &&
                        (states[other].type == ArcType::rising_edge) == (states[one].type == ArcType::rising_edge);
      if (same_event) companions[one] = other;
    }
  }
  return companions;
}

CellResult characterise_cell(spice::Session& session, const Cell& cell, const Corner& corner,
                             const std::string& corner_state, const Thresholds& thresholds,
                             const std::vector<double>& slew_index, const std::vector<double>& load_index,
                             const std::filesystem::path& netlist, const std::filesystem::path& decks) {
  CellResult result;
  result.cell = cell.name;
  result.corner_state = corner_state;
  result.states = side_states(cell);
  result.grid.slew = slew_index;
  result.grid.load = load_index;

  Testbench testbench(session, cell, corner, thresholds, netlist, decks);
  // A flip-flop's arcs into Q and Q_N from the same pin and side state share their
  // events, so each event's window and step serve both outputs' edges
  auto companions = companion_states(result.states);
  auto simulate = [&](size_t state, double slew, double load) {
    std::array<double, 2> windows, expected;
    std::array<std::optional<double>, 2> delays;
    auto plan = [&](size_t one, Transition edge, Transition own) {
      double edge_time = expected_edge(result.grid.points, one, slew, load, edge, thresholds.slew_derate);
      auto delay = expected_delay(result.grid.points, one, slew, load, edge);
      bool input_rising = result.states[one].input_rising(edge);
      double window = edge_time > 0 && delay ? expected_window(*delay, edge_time,
                                                               thresholds.edge_after_threshold(slew, input_rising))
                                             : first_window(result.grid.points, one, slew, load, edge);
      if (one == state) {
        expected[own] = edge_time;
        delays[own] = delay;
        windows[own] = window;
        return;
      }
      windows[own] = std::max(windows[own], window);
      if (edge_time > 0 && (expected[own] <= 0 || edge_time < expected[own])) expected[own] = edge_time;
      if (delay && (!delays[own] || std::abs(*delay) < std::abs(*delays[own]))) delays[own] = delay;
    };
    for (auto edge : {rise, fall}) plan(state, edge, edge);
    auto companion = companions.at(state);
    if (companion) {
      auto& own = result.states[state];
      auto& other = result.states[*companion];
      for (auto edge : own.output_edges())
        for (auto other_edge : other.output_edges())
          if (other.start_inputs(cell, other_edge) == own.start_inputs(cell, edge) &&
              other.start_bit(cell, other_edge) == own.start_bit(cell, edge))
            plan(*companion, other_edge, edge);
    }
    auto point = testbench.arc(result.states[state], slew, load, windows, expected, delays);

    // The companion's point from the same events
    if (companion && !result.grid.points[*companion].count({slew, load}))
      if (auto other = testbench.cached_point(result.states[*companion], slew, load))
        result.grid.points[*companion][{slew, load}] = *other;
    return point;
  };
  result.misses = refine(result.grid, result.states.size(), simulate);

  // Refinement can move the grid's middle slew, so the figure is read at the kit's own
  double middle_slew = slew_index.at(slew_index.size() / 2);
  double least_load = load_index.front();
  if (!cell.sequential()) {
    for (auto& pin : cell.inputs) {
      auto states = held_states(cell, pin);
      if (side_states(cell, pin).size() + states.size() != size_t{1} << (cell.inputs.size() - 1))
        throw Error(fmt::format("{} pin {}: its side and held states do not cover the other inputs", cell.name, pin));
      std::vector<std::array<double, 2>> held;
      for (auto& before : states) held.push_back(testbench.held_capacitance(pin, before, middle_slew, least_load));
      result.capacitance[pin] = pin_capacitance(result, pin, middle_slew, held);
    }
    for (auto& inputs : input_vectors(cell.inputs)) result.leakage.push_back({inputs, testbench.leakage(inputs)});
    result.cost = testbench.cost();
    return result;
  }

  for (auto& pin : cell.inputs) result.capacitance[pin] = testbench.pin_capacitance(pin, middle_slew, least_load);
  for (double slew : slew_index) {
    result.quiet_slew.push_back(slew);
    result.quiet_energy.push_back(testbench.quiet_clock_energy(slew, least_load));
  }
  for (auto& vector : stored_vectors(cell))
    result.leakage.push_back({vector.inputs, testbench.leakage(vector.inputs, vector.bit), vector.bit});
  result.cost = testbench.cost();
  return result;
}

nlohmann::json to_json(const CellResult& result) {
  nlohmann::json json;
  json["cell"] = result.cell;
  json["corner_state"] = result.corner_state;
  auto& cost = result.cost;
  json["cost"] = {{"edges", cost.edges},           {"reruns", cost.reruns},
                  {"extensions", cost.extensions}, {"energy_extensions", cost.energy_extensions},
                  {"edge_extensions", cost.edge_extensions}, {"doubled_extensions", cost.doubled_extensions},
                  {"retries", cost.retries},
                  {"deck_loads", cost.deck_loads},
                  {"analysis_seconds", cost.analysis_seconds}, {"cpu_seconds", cost.cpu_seconds},
                  {"wall_seconds", cost.wall_seconds}};
  auto columns = formats::point_columns();
  json["point_columns"] = columns;
  json["slew_index"] = result.grid.slew;
  json["load_index"] = result.grid.load;
  for (size_t state = 0; state < result.states.size(); ++state) {
    auto& side = result.states[state];
    nlohmann::json entry;
    entry["pin"] = side.pin;
    entry["others"] = side.others;
    entry["positive"] = side.positive;
    if (side.sequential()) {
      entry["type"] = arc_type_name(side.type);
      entry["output"] = side.output;
    }
    for (auto& [key, point] : result.grid.points[state]) {
      std::map<std::string, double> fields = {{"slew", key.first},
                                              {"load", key.second},
                                              {"delay_rise", point.delay[rise]},
                                              {"delay_fall", point.delay[fall]},
                                              {"slew_rise", point.slew[rise]},
                                              {"slew_fall", point.slew[fall]},
                                              {"energy_rise", point.energy[rise]},
                                              {"energy_fall", point.energy[fall]},
                                              {"capacitance_rise", point.input_capacitance[rise]},
                                              {"capacitance_fall", point.input_capacitance[fall]}};
      nlohmann::json row = nlohmann::json::array();
      for (auto& column : columns) row.push_back(fields.at(column));
      entry["points"].push_back(row);
    }
    json["states"].push_back(entry);
  }
  json["misses"] = nlohmann::json::array();
  for (auto& miss : result.misses)
    json["misses"].push_back({{"state", miss.state}, {"table", miss.table}, {"slew", miss.slew}, {"load", miss.load},
                              {"interpolated", miss.interpolated}, {"simulated", miss.simulated}});
  for (auto& [pin, capacitance] : result.capacitance)
    json["capacitance"][pin] = {capacitance.rise, capacitance.fall, capacitance.rise_low,
                                capacitance.rise_high, capacitance.fall_low, capacitance.fall_high};
  for (auto& leakage : result.leakage) {
    nlohmann::json entry = {{"inputs", leakage.inputs}, {"power", leakage.power}};
    if (!result.quiet_slew.empty()) entry["bit"] = leakage.bit;
    json["leakage"].push_back(entry);
  }
  if (!result.quiet_slew.empty()) {
    json["quiet_slew"] = result.quiet_slew;
    json["quiet_energy"] = result.quiet_energy;
  }
  return json;
}

CellResult cell_result_from_json(const nlohmann::json& json, const Cell& cell) {
  try {
    CellResult result;
    result.cell = json.at("cell").get<std::string>();
    if (result.cell != cell.name) throw Error(fmt::format("result is for {}, not {}", result.cell, cell.name));
    result.corner_state = json.at("corner_state").get<std::string>();
    auto& cost = json.at("cost");
    result.cost.edges = cost.at("edges").get<int>();
    result.cost.reruns = cost.at("reruns").get<int>();
    result.cost.extensions = cost.at("extensions").get<int>();
    result.cost.energy_extensions = cost.at("energy_extensions").get<int>();
    result.cost.edge_extensions = cost.at("edge_extensions").get<int>();
    result.cost.doubled_extensions = cost.at("doubled_extensions").get<int>();
    result.cost.retries = cost.at("retries").get<int>();
    result.cost.deck_loads = cost.at("deck_loads").get<int>();
    result.cost.analysis_seconds = cost.at("analysis_seconds").get<double>();
    result.cost.cpu_seconds = cost.at("cpu_seconds").get<double>();
    result.cost.wall_seconds = cost.at("wall_seconds").get<double>();
    auto places = formats::column_places(json.at("point_columns").get<std::vector<std::string>>(),
                                         formats::point_columns(), "table points");
    result.grid.slew = json.at("slew_index").get<std::vector<double>>();
    result.grid.load = json.at("load_index").get<std::vector<double>>();
    for (auto& entry : json.at("states")) {
      SideState state{entry.at("pin").get<std::string>(), entry.at("others").get<std::map<std::string, bool>>(),
                      entry.at("positive").get<bool>()};
      if (entry.contains("type")) {
        state.type = arc_type_from_name(entry.at("type").get<std::string>());
        state.output = entry.at("output").get<std::string>();
      }
      result.states.push_back(state);
      std::map<PointKey, Point> points;
      for (auto& row : entry.at("points")) {
        auto values = row.get<std::vector<double>>();
        if (values.size() != places.size()) throw Error("a point has the wrong number of values");
        auto value = [&](const std::string& column) { return values[places.at(column)]; };
        Point point;
        point.delay[rise] = value("delay_rise");
        point.delay[fall] = value("delay_fall");
        point.slew[rise] = value("slew_rise");
        point.slew[fall] = value("slew_fall");
        point.energy[rise] = value("energy_rise");
        point.energy[fall] = value("energy_fall");
        point.input_capacitance[rise] = value("capacitance_rise");
        point.input_capacitance[fall] = value("capacitance_fall");
        points[{value("slew"), value("load")}] = point;
      }
      result.grid.points.push_back(points);
    }
    for (auto& entry : json.at("misses"))
      result.misses.push_back({entry.at("state").get<size_t>(), entry.at("table").get<std::string>(),
                               entry.at("slew").get<double>(), entry.at("load").get<double>(),
                               entry.at("interpolated").get<double>(), entry.at("simulated").get<double>()});
    for (auto& [pin, values] : json.at("capacitance").items()) {
      auto numbers = values.get<std::vector<double>>();
      if (numbers.size() != 6) throw Error("a capacitance entry has the wrong number of values");
      result.capacitance[pin] = {numbers[0], numbers[1], numbers[2], numbers[3], numbers[4], numbers[5]};
    }
    for (auto& entry : json.at("leakage"))
      result.leakage.push_back({entry.at("inputs").get<std::map<std::string, bool>>(), entry.at("power").get<double>(),
                                cell.sequential() ? entry.at("bit").get<bool>() : false});
    if (cell.sequential()) {
      result.quiet_slew = json.at("quiet_slew").get<std::vector<double>>();
      result.quiet_energy = json.at("quiet_energy").get<std::vector<std::array<double, 2>>>();
      if (result.quiet_slew.size() != result.quiet_energy.size())
        throw Error("the quiet clock energy has the wrong number of values");
    }
    return result;
  } catch (const nlohmann::json::exception& error) {
    throw Error(fmt::format("{} result: {}", cell.name, error.what()));
  }
}

}  // namespace snaq::characterise
