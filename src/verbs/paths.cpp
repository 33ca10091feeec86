#include "verbs/verbs.h"

#include <algorithm>
#include <cstdio>

#include <fmt/format.h>

#include "paths/design.h"
#include "paths/spice.h"
#include "paths/sta.h"
#include "report/paths.h"
#include "text.h"

namespace fs = std::filesystem;

namespace snaq::verbs {

namespace {

// Each design has its own folder under build/paths/<state> and its own section of the report
const std::vector<std::string> timed_designs = {"adder4_paths.toml", "chain16_paths.toml", "nand12_paths.toml"};

struct Timing {
  const Project& project;
  const CornerState& target;
  std::string library;
  fs::path liberty;
  liberty::Header header;
  spice::Session& session;
};

// Gives the number of edges that failed
int time_design(const Timing& timing, const paths::Design& design, const fs::path& folder,
                report::PathsDesign& section) {
  auto& project = timing.project;
  auto& target = timing.target;

  // Mapping
  auto mapping = paths::map_design(design, timing.liberty, project.root / "synth/map.tcl", folder);
  paths::check_cells(design, mapping.netlist);
  paths::check_unloaded(design, mapping.netlist);
  for (auto& path : design.paths) paths::check_vector(path, mapping.netlist);
  int cells = 0;
  for (auto& [cell, count] : mapping.netlist.cell_count()) cells += count;
  fmt::print("mapped {} onto {}: {} cells\n", design.top, timing.library, cells);

  // OpenSTA arrivals and the SDF read back
  paths::Setup setup{timing.liberty, mapping.verilog, design.top, design.input_slew, design.output_load, {},
                     design.unloaded};
  auto arrivals = paths::time_paths(setup, design.paths, project.root / "sta/paths.tcl", folder);
  paths::read_back_sdf(setup, folder / (design.top + ".sdf"), project.root / "sta/read_sdf.tcl", folder);
  fmt::print("OpenSTA timed {} paths and read {}.sdf back with no warning\n", design.paths.size(), design.top);

  // ngspice on the mapped netlist, each input edge its own run
  section = {design.top, mapping.netlist.cell_count(), design.input_slew, design.output_load, design.unloaded, {}};
  for (auto& path : design.paths) {
    double longest = std::max(paths::find_arrival(arrivals, path.name, true).arrival,
                              paths::find_arrival(arrivals, path.name, false).arrival);
    auto drive = paths::path_drive(design.input_slew, design.output_load, longest);
    drive.unloaded = design.unloaded;

    // Each input edge from the operating point of the vector before it
    for (bool input_rising : {true, false}) {
      auto edge_name = input_rising ? "rising" : "falling";
      auto deck = paths::path_deck(project.decks / "path.sp", mapping.netlist, path,
                                   project.build / "netlists" / target.name, target.corner, timing.header.thresholds,
                                   drive, input_rising, timing.library);
      write_file_atomic(folder / fmt::format("{}_{}.sp", path.name, input_rising ? "rise" : "fall"), deck);
      JobClock clock(timing.session);
      auto waves = paths::run_path(timing.session, deck, mapping.netlist, drive,
                                   fmt::format("{} path {}, input {}", design.top, path.name, edge_name));
      characterise::Cost cost;
      clock.stop(cost);
      fmt::print("ran {} path {} input {}: {:.1f} ns window, {} points, {:.1f} s of CPU\n", design.top, path.name,
                 edge_name, drive.window * 1e9, waves.time.size(), cost.cpu_seconds);

      auto edge = paths::measure_path(waves.time, waves.node(paths::node_name(path.from)),
                                      waves.node(paths::node_name(path.to)), drive, input_rising,
                                      timing.header.thresholds, target.corner.vdd, path.name);
      auto result = paths::compare_edge(edge, arrivals, path.name);
      result.spice_stages = paths::stage_delays(waves, mapping.netlist, result.stages, drive,
                                                timing.header.thresholds, target.corner.vdd);
      section.results.push_back(result);
    }
  }

  // Comparison
  int failed = 0;
  for (auto& result : section.results) {
    fmt::print("{}  path {} input {} output {}: OpenSTA {:.1f} ps, ngspice {:.1f} ps, {:+.2f} %\n",
               result.pass ? "pass" : "FAIL", result.path, result.input_rising ? "rise" : "fall",
               result.output_rising ? "rise" : "fall", result.sta * 1e12, result.spice * 1e12, 100 * result.error);
    if (!result.pass) ++failed;
  }

  // The fresh library under the derate bound, never below the aged paths in ngspice
  if (target.profile) {
    auto fresh = project.build / "lib" / target.corner.name / (library_name(target.corner, std::nullopt) + ".lib");
    auto derate = project.build / "derate" / (target.name + ".tcl");
    if (!fs::exists(derate)) throw Error(fmt::format("no derate bound {}; snaq derate writes it", derate.string()));
    paths::Setup bounded{fresh,  mapping.verilog,    design.top, design.input_slew, design.output_load,
                         derate, design.unloaded};
    auto bound = paths::time_paths(bounded, design.paths, project.root / "sta/paths.tcl", folder / "bound");
    for (auto& result : section.results) {
      double arrival = paths::find_arrival(bound, result.path, result.output_rising).arrival;
      bool below = !(arrival >= result.spice);
      fmt::print("{}  path {} output {}: fresh library under the bound {:.1f} ps, aged ngspice {:.1f} ps, {:+.2f} %\n",
                 below ? "FAIL" : "pass", result.path, result.output_rising ? "rise" : "fall", arrival * 1e12,
                 result.spice * 1e12, 100 * (arrival - result.spice) / result.spice);
      if (below) ++failed;
    }
  }
  return failed;
}

}  // namespace

// Maps each small design onto the written library, times its paths in OpenSTA and at
// transistor level, and reads its SDF back
int paths_verb(const Project& project, const Options& options) {
  auto target = corner_state(project, options);
  auto name = library_name(target.corner, target.profile);
  auto liberty = project.build / "lib" / target.name / (name + ".lib");
  auto folder = project.build / "paths" / target.name;
  std::vector<fs::path> files;
  for (auto& file : timed_designs) files.push_back(project.root / "tests/cases/designs" / file);
  auto designs = paths::read_designs(files);

  auto header = project.header(liberty::read_library(liberty));
  auto& session = spice::Session::start(folder / "spice");
  Timing timing{project, target, name, liberty, header, session};
  report::PathsReport report{
      fmt::format("Generated by {}; every delay is from OpenSTA on the written library and from SNAQ's own ngspice "
                  "runs",
                  command_line("paths", options)),
      target.name, name, {}};
  int failed = 0;
  for (auto& design : designs) {
    report.designs.emplace_back();
    failed += time_design(timing, design, folder / design.top, report.designs.back());
  }

  auto markdown = project.root / options.reports / "paths" / (target.name + ".md");
  write_file_atomic(markdown, report::paths_markdown(report));
  fmt::print("wrote {}\n", fs::relative(markdown, project.root).string());
  if (failed) {
    std::fprintf(stderr, "%d path edges are more than 10 %% from ngspice, or under the derate bound below it\n",
                 failed);
    return 1;
  }
  return 0;
}

}  // namespace snaq::verbs
