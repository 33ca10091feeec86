#include "verbs/verbs.h"

#include <fmt/format.h>

#include "bti/model.h"
#include "bti/parameters.h"
#include "netlist/netlist.h"
#include "report/findings.h"
#include "text.h"

namespace fs = std::filesystem;

namespace snaq::verbs {

int age_verb(const Project& project, const Options& options) {
  auto& corner = characterise::find_corner(project.corners, options.corner);
  write_fresh_netlists(project, options, corner);
  if (!options.profile) return 0;

  auto profile = bti::read_profile(*options.profile);
  bti::Model model(bti::kit_oxide(), profile.reading,
                   profile.activation_energy.value_or(bti::parameters::activation_energy));
  if (profile.activation_energy)
    fmt::print(stderr, "profile {}: activation energy {} eV from {}\n", profile.name, *profile.activation_energy,
               profile.activation_energy_source);
  double seconds = bti::seconds_from_years(profile.years);
  auto stresses = run_stress(project, options, corner, profile);

  std::vector<report::ShiftRow> rows;
  for (auto* cell : project.cells(options)) {
    auto subckt = netlist::read_subckt(project.build / "netlists" / corner.name / (cell->name + ".sp"), cell->name);
    std::map<std::string, double> shifts;
    for (auto& stress : stresses.at(cell->name)) {
      double shift = model.shift(stress.channel, stress.gamma, seconds, profile.temperature);
      shifts[stress.name] = shift;
      rows.push_back({cell->name, stress.name,
                      {channel_name(stress.channel), stress.stack_position, stress.gamma, shift * 1e3}});
    }
    write_file_atomic(project.build / "netlists" / corner_state(corner.name, profile) / (cell->name + ".sp"),
                      netlist::write_aged(subckt, shifts, profile.name));
  }
  auto table = report::shifts_csv(rows);
  write_file_atomic(project.build / "bti" / (profile.name + ".csv"), table);
  fmt::print("{}", table);
  return 0;
}

}  // namespace snaq::verbs
