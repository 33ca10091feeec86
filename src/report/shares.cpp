#include "report/shares.h"

#include <algorithm>
#include <cmath>
#include <functional>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "report/closed_form.h"
#include "text.h"

namespace snaq::report {

namespace {

std::string shift_key(const std::map<std::string, double>& shifts) {
  std::string key;
  for (auto& [device, volts] : shifts) key += fmt::format("{}={:.9g};", device, volts);
  return key;
}

std::array<double, 2> delays_of(const characterise::Point& point) {
  return {point.delay[characterise::rise], point.delay[characterise::fall]};
}

std::string edge_name(int edge) { return edge == characterise::rise ? "rise" : "fall"; }

std::array<double, 2> pair_of(const nlohmann::json& json) {
  if (!json.is_array() || json.size() != 2 || !json[0].is_number() || !json[1].is_number())
    throw Error(fmt::format("'{}' is not a pair of rise and fall delays", json.dump()));
  return {json[0].get<double>(), json[1].get<double>()};
}

}  // namespace

std::vector<ShareDevice> share_devices(const netlist::Subckt& subckt, const characterise::Cell& cell, const Arc& arc) {
  std::set<std::string> switching, held;
  for (auto& state : arc.states) {
    if (cell.sequential()) {
      for (auto& path : switching_paths(subckt, cell, state, arc.edge))
        for (auto& step : path) {
          held.insert(step.held.begin(), step.held.end());
          for (auto& device : step.devices)
            if (std::find(step.held.begin(), step.held.end(), device) == step.held.end()) switching.insert(device);
        }
      continue;
    }
    bool input_rising = arc.input_rising(state);
    for (auto& path : switching_paths(subckt, arc.pin, input_rising, cell.output, arc.edge == characterise::rise)) {
      std::set<std::string> turned_on;
      for (auto& step : path) turned_on.insert(step.devices.begin(), step.devices.end());
      for (auto& device : conducting_devices(subckt, state, input_rising, path))
        (turned_on.count(device) ? switching : held).insert(device);
    }
  }

  std::vector<ShareDevice> devices;
  for (auto& transistor : subckt.transistors)
    if (switching.count(transistor.name) || held.count(transistor.name))
      devices.push_back({transistor.name, !switching.count(transistor.name)});
  return devices;
}

Shares arc_shares(const std::string& cell, const Arc& arc, const std::vector<ShareDevice>& devices,
                  const std::map<std::string, Shift>& shifts, const CentreRuns& runs) {
  if (arc.states.empty()) throw Error(fmt::format("{}: the arc has no side state", arc.name(cell)));

  // Largest delay over the arc's states
  using DelayOf = std::function<double(const characterise::SideState&, const StateRuns&)>;
  auto largest = [&](const DelayOf& delay_of) {
    double worst = -INFINITY;
    for (auto& state : arc.states) {
      auto found = runs.find(state.key());
      if (found == runs.end())
        throw Error(fmt::format("{}: side state {} has no centre runs", arc.name(cell), state.key()));
      worst = std::max(worst, delay_of(state, found->second));
    }
    return worst;
  };
  double fresh = largest([&](const characterise::SideState&, const StateRuns& state) { return state.fresh[arc.edge]; });
  double aged = largest([&](const characterise::SideState&, const StateRuns& state) { return state.aged[arc.edge]; });

  Shares shares;
  shares.direct = (aged - fresh) * 1e12;
  shares.given = std::abs(aged - fresh) >= least_share_base;
  for (auto& device : devices) {
    auto shift = shifts.find(device.name);
    if (shift == shifts.end()) throw Error(fmt::format("{} {}: no shift in the BTI table", cell, device.name));
    DeviceShare share{device.name, device.held};
    if (shift->second.millivolts != 0) {
      double alone = largest([&](const characterise::SideState& state, const StateRuns& state_runs) {
        auto found = state_runs.alone.find(device.name);
        if (found == state_runs.alone.end())
          throw Error(fmt::format("{}: {} has no run aged alone with {}", arc.name(cell), device.name, state.key()));
        auto edge = found->second.find(edge_name(arc.edge));
        if (edge == found->second.end())
          throw Error(fmt::format("{}: {} has no {} run aged alone with {}", arc.name(cell), device.name,
                                  edge_name(arc.edge), state.key()));
        return edge->second;
      });
      share.picoseconds = (alone - fresh) * 1e12;
      if (shares.given) share.percent = 100 * (alone - fresh) / (aged - fresh);
    }
    shares.devices.push_back(share);
  }
  return shares;
}

CentreRuns centre_runs(studies::CentreBench& bench, const characterise::Cell& cell,
                       const std::set<std::string>& left_out, const std::map<std::string, Shift>& shifts) {
  auto& subckt = bench.subckt();
  std::map<std::string, double> every;
  for (auto& transistor : subckt.transistors) {
    auto found = shifts.find(transistor.name);
    if (found == shifts.end()) throw Error(fmt::format("{} {}: no shift in the BTI table", cell.name, transistor.name));
    if (found->second.millivolts != 0) every[transistor.name] = found->second.millivolts / 1000;
  }

  // Path devices and output edges of every arc that uses each state
  std::vector<characterise::SideState> states;
  std::map<std::string, std::map<std::string, std::set<characterise::Transition>>> wanted;
  for (auto& arc : library_arcs(cell, left_out)) {
    auto devices = share_devices(subckt, cell, arc);
    for (auto& state : arc.states) {
      if (!wanted.count(state.key())) states.push_back(state);
      auto& names = wanted[state.key()];
      for (auto& device : devices) names[device.name].insert(arc.edge);
    }
  }

  CentreRuns runs;
  for (auto& state : states) {
    std::map<std::string, characterise::Point> points;
    auto run = [&](const std::map<std::string, double>& set) {
      auto key = shift_key(set);
      auto found = points.find(key);
      if (found == points.end()) found = points.emplace(key, bench.run(state, set)).first;
      return delays_of(found->second);
    };
    auto& entry = runs[state.key()];
    entry.fresh = run({});
    entry.aged = run(every);

    // A flip-flop's bench holds a circuit per stored bit, and shifts set in one do not
    // reach the other. An aged edge exactly as fast as the fresh one ran without them.
    if (cell.sequential() && !every.empty())
      for (auto edge : state.output_edges())
        if (entry.aged[edge] == entry.fresh[edge])
          throw Error(fmt::format("{} {}: the fully aged {} delay is the fresh one to the last digit, so the shifts "
                                  "did not reach the circuit it ran in",
                                  cell.name, state.key(), edge_name(edge)));

    for (auto& [device, edges] : wanted[state.key()]) {
      auto shift = every.find(device);
      if (shift == every.end()) continue;

      // A clock edge does not say which output edge it gives, so both run together
      if (state.type == characterise::ArcType::rising_edge) {
        auto delays = run({{device, shift->second}});
        for (auto edge : edges) entry.alone[device][edge_name(edge)] = delays[edge];
        continue;
      }
      for (auto edge : edges) entry.alone[device][edge_name(edge)] = bench.delay(state, {{device, shift->second}}, edge);
    }
  }
  return runs;
}

std::string runs_json(const CentreRuns& runs) {
  nlohmann::json json = nlohmann::json::object();
  for (auto& [state, entry] : runs) {
    nlohmann::json alone = nlohmann::json::object();
    for (auto& [device, delays] : entry.alone) alone[device] = delays;
    json[state] = {{"fresh", entry.fresh}, {"aged", entry.aged}, {"alone", alone}};
  }
  return json.dump(1);
}

CentreRuns parse_runs(const std::string& text, const std::string& source) {
  CentreRuns runs;
  try {
    auto json = nlohmann::json::parse(text);
    if (!json.is_object() || json.empty()) throw Error("no side states");
    for (auto& [state, entry] : json.items()) {
      try {
        auto& runs_of = runs[state];
        runs_of.fresh = pair_of(entry.at("fresh"));
        runs_of.aged = pair_of(entry.at("aged"));
        if (!entry.at("alone").is_object()) throw Error("'alone' is not an object by device");
        for (auto& [device, delays] : entry.at("alone").items()) {
          if (!delays.is_object() || delays.empty()) throw Error(fmt::format("'{}' is not delays by edge", device));
          for (auto& [edge, delay] : delays.items()) {
            if ((edge != "rise" && edge != "fall") || !delay.is_number())
              throw Error(fmt::format("{} {}: '{}' is not a rise or fall delay", device, edge, delay.dump()));
            runs_of.alone[device][edge] = delay.get<double>();
          }
        }
      } catch (const std::exception& error) {
        throw Error(fmt::format("side state {}: {}", state, error.what()));
      }
    }
  } catch (const std::exception& error) {
    throw Error(fmt::format("centre runs {} do not read: {}", source, error.what()));
  }
  return runs;
}

}  // namespace snaq::report
