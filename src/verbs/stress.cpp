#include "verbs/verbs.h"

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "netlist/netlist.h"
#include "spice/vectors.h"
#include "text.h"

namespace fs = std::filesystem;

namespace snaq::verbs {

std::map<std::string, std::vector<bti::TransistorStress>> run_stress(const Project& project, const Options& options,
                                                                     const characterise::Corner& corner,
                                                                     const bti::Profile& profile) {
  auto cells = project.cells(options);
  auto folder = project.build / "stress" / corner_state(corner.name, profile);
  std::vector<std::string> jobs;
  for (auto* cell : cells) jobs.push_back(cell->name);

  auto runs = project.build / "runs" / "stress" / corner_state(corner.name, profile);
  auto outcomes = spice::run_pool(jobs, options.jobs, runs, [&](size_t job, spice::Session& session) {
    auto& cell = *cells[job];
    auto netlist = project.build / "netlists" / corner.name / (cell.name + ".sp");
    auto subckt = netlist::read_subckt(netlist, cell.name);
    auto levels = spice::levels_under(spice::run_vectors(session, cell, corner, subckt, netlist, project.decks),
                                      cell, profile);
    nlohmann::json json = nlohmann::json::array();
    for (auto& stress : bti::stress_fractions(subckt, levels, corner.vdd))
      json.push_back({{"device", stress.name}, {"channel", channel_name(stress.channel)},
                      {"stack_position", stress.stack_position}, {"gamma", stress.gamma}});
    write_file_atomic(folder / (cell.name + ".json"), json.dump(1));
  });
  check_outcomes(jobs, outcomes);

  std::map<std::string, std::vector<bti::TransistorStress>> stresses;
  for (auto* cell : cells) {
    auto json = nlohmann::json::parse(read_file(folder / (cell->name + ".json")));
    for (auto& entry : json)
      stresses[cell->name].push_back({entry.at("device"),
                                      entry.at("channel") == "pmos" ? bti::Channel::pmos : bti::Channel::nmos,
                                      entry.at("stack_position"), entry.at("gamma")});
  }
  return stresses;
}

int stress_verb(const Project& project, const Options& options) {
  if (!options.profile) throw Error("snaq stress needs --profile");
  auto& corner = characterise::find_corner(project.corners, options.corner);
  auto profile = bti::read_profile(*options.profile);
  write_fresh_netlists(project, options, corner);
  for (auto& [cell, stresses] : run_stress(project, options, corner, profile))
    for (auto& stress : stresses)
      fmt::print("{} {} {} position {} gamma {:.4f}\n", cell, stress.name, channel_name(stress.channel),
                 stress.stack_position, stress.gamma);
  return 0;
}

}  // namespace snaq::verbs
