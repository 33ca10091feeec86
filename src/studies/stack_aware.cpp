#include "studies/stack_aware.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "bti/stress.h"
#include "text.h"

namespace snaq::studies {

bool has_stack(const netlist::Subckt& subckt) {
  auto positions = bti::stack_positions(subckt);
  return std::any_of(positions.begin(), positions.end(), [](auto& entry) { return entry.second >= 2; });
}

nlohmann::json to_json(const std::vector<DeviceUnderRules>& devices, const std::vector<ArcUnderRules>& arcs) {
  nlohmann::json json;
  json["devices"] = nlohmann::json::array();
  for (auto& device : devices)
    json["devices"].push_back({{"cell", device.cell}, {"device", device.device}, {"type", device.type},
                               {"position", device.position}, {"gamma", device.gamma},
                               {"millivolts", device.millivolts}});
  json["arcs"] = nlohmann::json::array();
  for (auto& arc : arcs)
    json["arcs"].push_back({{"cell", arc.cell}, {"pin", arc.pin}, {"when", arc.when}, {"table", arc.table},
                            {"fresh", arc.fresh}, {"aged", arc.aged}});
  return json;
}

void from_json(const nlohmann::json& json, const std::string& source, StackAware& study) {
  try {
    for (auto& entry : json.at("devices"))
      study.devices.push_back({entry.at("cell"), entry.at("device"), entry.at("type"), entry.at("position"),
                               entry.at("gamma"), entry.at("millivolts")});
    for (auto& entry : json.at("arcs"))
      study.arcs.push_back(
          {entry.at("cell"), entry.at("pin"), entry.at("when"), entry.at("table"), entry.at("fresh"), entry.at("aged")});
  } catch (const nlohmann::json::exception& error) {
    throw Error(fmt::format("{}: {}", source, error.what()));
  }
}

size_t largest_change(const std::vector<ArcUnderRules>& arcs) {
  if (arcs.empty()) throw Error("no arcs to pick the largest change from");
  size_t largest = 0;
  for (size_t place = 1; place < arcs.size(); ++place)
    if (std::abs(arcs[place].change()) > std::abs(arcs[largest].change())) largest = place;
  return largest;
}

std::string stack_aware_markdown(const StackAware& study) {
  std::string text = fmt::format("<!-- {} -->\n# Stack-aware stress at {}\n\n", study.first_line, study.state);
  text +=
      "The reference's rule, which SNAQ uses for its libraries, derates and findings, stresses a device whenever its "
      "gate is at stress, whatever its source does. In the stack-aware rule a device also needs its source within "
      "10 % of the supply of its own rail, taken from the same operating points, so a series device away from the "
      "rail is stressed only in the input vectors that pull its source to the rail. A device at the rail gets the "
      "same stress fraction under both rules. Every cell with a series chain of two or more devices is run, fresh "
      "and aged under each rule at the centre of the kit's index. Every run of a side state takes one fixed step, a "
      "twenty-fifth of its fresh output edges and delays (1 ps at least, 20 ps at most). The change is in "
      "percentage points of the fresh delay.\n\n";

  auto& largest = study.arcs.at(largest_change(study.arcs));
  text += fmt::format(
      "The largest change to an arc's degradation at the centre is {:+.2f} percentage points, on {} {} {} {} "
      "({:.2f} % under the gate-only rule, {:.2f} % stack aware).\n\n",
      largest.change(), largest.cell, largest.pin, largest.when, largest.table, largest.percent(0), largest.percent(1));

  text += "## Arcs\n\n| cell | pin | when | table | fresh | gate only | stack aware | change |\n"
          "|---|---|---|---|--:|--:|--:|--:|\n";
  auto arcs = study.arcs;
  std::stable_sort(arcs.begin(), arcs.end(),
                   [](auto& a, auto& b) { return std::abs(a.change()) > std::abs(b.change()); });
  for (auto& arc : arcs)
    text += fmt::format("| {} | {} | {} | {} | {:.2f} ps | {:.2f} ps, {:.2f} % | {:.2f} ps, {:.2f} % | {:+.2f} |\n",
                        arc.cell, arc.pin, arc.when, arc.table, arc.fresh * 1e12, (arc.aged[0] - arc.fresh) * 1e12,
                        arc.percent(0), (arc.aged[1] - arc.fresh) * 1e12, arc.percent(1), arc.change());

  text += "\n## Devices\n\n| cell | device | type | stack position | gamma, gate only | stack aware | shift, gate only "
          "| stack aware |\n|---|---|---|--:|--:|--:|--:|--:|\n";
  for (auto& device : study.devices)
    text += fmt::format("| {} | {} | {} | {} | {:.4f} | {:.4f} | {:.2f} mV | {:.2f} mV |\n", device.cell, device.device,
                        device.type, device.position, device.gamma[0], device.gamma[1], device.millivolts[0],
                        device.millivolts[1]);
  return text;
}

}  // namespace snaq::studies
