#include <sys/resource.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "bti/model.h"
#include "bti/profile.h"
#include "bti/stress.h"
#include "characterise/cells.h"
#include "checks/checks.h"
#include "checks/pending.h"
#include "checks/reports.h"
#include "checks/playback.h"
#include "characterise/characterise.h"
#include "liberty/kit.h"
#include "liberty/writer.h"
#include "netlist/netlist.h"
#include "paths/design.h"
#include "paths/spice.h"
#include "paths/sta.h"
#include "report/bench.h"
#include "report/derate.h"
#include "report/findings.h"
#include "report/paths.h"
#include "spice/pool.h"
#include "text.h"

namespace fs = std::filesystem;
using namespace snaq;

namespace {

const char* usage =
    "usage: snaq stress        --corner NAME --profile FILE [--cells A,B] [--jobs N]\n"
    "       snaq age           --corner NAME [--profile FILE] [--cells A,B] [--jobs N]\n"
    "       snaq characterise  --corner NAME [--profile FILE] [--cells A,B] [--jobs N]\n"
    "       snaq check         --corner NAME [--profile FILE] [--cells A,B] [--jobs N]\n"
    "       snaq bench         --corner NAME [--profile FILE] [--cells A,B] [--jobs N]\n"
    "       snaq derate        --corner NAME --profile FILE [--cells A,B]\n"
    "       snaq findings      --corner NAME --profile FILE [--cells A,B] [--reports FOLDER]\n"
    "       snaq paths         --corner NAME [--profile FILE] [--reports FOLDER]\n"
    "       snaq pending\n"
    "       snaq reports       FILE...\n";

struct Options {
  std::string verb;
  std::string corner;
  std::optional<fs::path> profile;
  std::vector<std::string> cells;
  int jobs = spice::default_workers();
  fs::path reports = "reports";
  std::vector<std::string> files;
};

Options parse_options(int argc, char** argv) {
  if (argc < 2) throw Error(usage);
  Options options;
  options.verb = argv[1];
  if (options.verb == "reports") {
    if (argc < 3) throw Error(fmt::format("snaq reports needs the reports to compare\n{}", usage));
    options.files.assign(argv + 2, argv + argc);
    return options;
  }
  for (int i = 2; i < argc; ++i) {
    std::string flag = argv[i];
    if (i + 1 >= argc) throw Error(fmt::format("{} needs a value\n{}", flag, usage));
    std::string value = argv[++i];
    if (flag == "--corner")
      options.corner = value;
    else if (flag == "--profile")
      options.profile = value;
    else if (flag == "--cells")
      options.cells = split(value, ',');
    else if (flag == "--jobs")
      options.jobs = std::stoi(value);
    else if (flag == "--reports")
      options.reports = value;
    else
      throw Error(fmt::format("unknown option {}\n{}", flag, usage));
  }
  if (options.verb == "pending") {
    if (argc > 2) throw Error(fmt::format("snaq pending takes no options\n{}", usage));
    return options;
  }
  if (options.corner.empty()) throw Error(fmt::format("--corner is required\n{}", usage));
  return options;
}

// The command as a generated file's first line gives it
std::string command_line(const std::string& verb, const Options& options) {
  auto line = fmt::format("snaq {} --corner {}", verb, options.corner);
  if (options.profile) line += " --profile " + options.profile->string();
  if (!options.cells.empty()) {
    line += " --cells ";
    for (size_t i = 0; i < options.cells.size(); ++i) line += (i ? "," : "") + options.cells[i];
  }
  if (options.reports != "reports") line += " --reports " + options.reports.string();
  return line;
}

struct Project {
  fs::path root = fs::current_path();
  fs::path build = root / "build";
  fs::path decks = root / "decks";
  std::vector<characterise::Cell> all_cells = characterise::read_cells(root / "cells/cells.toml");
  std::vector<characterise::Corner> corners = characterise::read_corners(root / "cells/corners.toml");

  // The chosen cells, longest job first, so that the pool's last jobs are short
  std::vector<const characterise::Cell*> cells(const Options& options) const {
    std::vector<const characterise::Cell*> chosen;
    if (!options.cells.empty()) {
      for (auto& name : options.cells) chosen.push_back(&characterise::find_cell(all_cells, name));
    } else {
      for (auto& cell : all_cells)
        if (!cell.release_only) chosen.push_back(&cell);
    }

    // A cell's runs grow with its side states and its transistors
    std::map<std::string, size_t> work;
    for (auto* cell : chosen)
      work[cell->name] = characterise::side_states(*cell).size() *
                         netlist::read_subckt(netlist::kit_netlist(), cell->name).transistors.size();
    std::stable_sort(chosen.begin(), chosen.end(),
                     [&](auto* a, auto* b) { return work.at(a->name) > work.at(b->name); });
    return chosen;
  }
};

std::string corner_state(const std::string& corner, const std::optional<bti::Profile>& profile) {
  return profile ? fmt::format("{}_{}", corner, profile->name) : corner;
}

std::string library_name(const characterise::Corner& corner, const std::optional<bti::Profile>& profile) {
  auto suffix = corner.kit_library.substr(std::string("sg13g2_stdcell_").size());
  return profile ? fmt::format("snaq_{}_{}", suffix, profile->name) : fmt::format("snaq_{}", suffix);
}

std::string channel_name(bti::Channel channel) { return channel == bti::Channel::pmos ? "pmos" : "nmos"; }

// CPU and wall seconds of one job in its worker, and the decks it loaded
class JobClock {
 public:
  explicit JobClock(const spice::Session& session)
      : session_(session), loads_(session.loads()), cpu_(cpu_seconds()), wall_(std::chrono::steady_clock::now()) {}

  void stop(characterise::Cost& cost) const {
    cost.deck_loads = session_.loads() - loads_;
    cost.cpu_seconds = cpu_seconds() - cpu_;
    cost.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall_).count();
  }

 private:
  static double cpu_seconds() {
    rusage usage{};
    getrusage(RUSAGE_SELF, &usage);
    auto seconds = [](const timeval& time) { return time.tv_sec + 1e-6 * time.tv_usec; };
    return seconds(usage.ru_utime) + seconds(usage.ru_stime);
  }

  const spice::Session& session_;
  int loads_;
  double cpu_;
  std::chrono::steady_clock::time_point wall_;
};

// Fails the run, naming every job that failed
void check_outcomes(const std::vector<std::string>& jobs, const std::vector<spice::Outcome>& outcomes) {
  int failed = 0;
  for (size_t job = 0; job < jobs.size(); ++job)
    if (!outcomes[job].ok) {
      std::fprintf(stderr, "%s: %s\n", jobs[job].c_str(), outcomes[job].message.c_str());
      ++failed;
    }
  if (failed) throw Error(fmt::format("{} of {} jobs failed; nothing was written for them", failed, jobs.size()));
}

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
    auto levels = bti::run_vectors(session, cell, corner, subckt, netlist, project.decks, profile);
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

void write_fresh_netlists(const Project& project, const Options& options, const characterise::Corner& corner) {
  for (auto* cell : project.cells(options)) {
    auto subckt = netlist::read_subckt(netlist::kit_netlist(), cell->name);
    write_file_atomic(project.build / "netlists" / corner.name / (cell->name + ".sp"), netlist::write_fresh(subckt));
  }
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

  std::string table = "cell,device,type,stack_position,gamma,dvth_mv\n";
  for (auto* cell : project.cells(options)) {
    auto subckt = netlist::read_subckt(project.build / "netlists" / corner.name / (cell->name + ".sp"), cell->name);
    std::map<std::string, double> shifts;
    for (auto& stress : stresses.at(cell->name)) {
      double shift = model.shift(stress.channel, stress.gamma, seconds, profile.temperature);
      shifts[stress.name] = shift;
      table += fmt::format("{},{},{},{},{:.6f},{:.4f}\n", cell->name, stress.name, channel_name(stress.channel),
                           stress.stack_position, stress.gamma, shift * 1e3);
    }
    write_file_atomic(project.build / "netlists" / corner_state(corner.name, profile) / (cell->name + ".sp"),
                      netlist::write_aged(subckt, shifts, profile.name));
  }
  write_file_atomic(project.build / "bti" / (profile.name + ".csv"), table);
  fmt::print("{}", table);
  return 0;
}

// A corner, fresh or aged under a profile
struct CornerState {
  const characterise::Corner& corner;
  std::optional<bti::Profile> profile;
  std::string name;
};

CornerState corner_state(const Project& project, const Options& options) {
  auto& corner = characterise::find_corner(project.corners, options.corner);
  std::optional<bti::Profile> profile;
  if (options.profile) profile = bti::read_profile(*options.profile);
  return {corner, profile, corner_state(corner.name, profile)};
}

// Characterises the chosen cells at one corner state into `folder`/tables/<state>, one
// pool job each, and reads the results back in the order of the cells
std::vector<characterise::CellResult> characterise_state(const Project& project, const Options& options,
                                                         const CornerState& target, const liberty::Group& kit,
                                                         const liberty::Header& header, const fs::path& folder) {
  auto& corner = target.corner;
  auto& state = target.name;
  auto cells = project.cells(options);
  auto tables = folder / "tables" / state;

  std::vector<std::string> jobs;
  for (auto* cell : cells) jobs.push_back(fmt::format("{} at {}", cell->name, state));
  auto runs = folder / "runs" / state;
  auto outcomes = spice::run_pool(jobs, options.jobs, runs, [&](size_t job, spice::Session& session) {
    auto& cell = *cells[job];
    auto index = liberty::cell_index(kit, cell.name);
    std::vector<double> slews, loads;
    for (double slew : index.slew) slews.push_back(slew * header.units.time);
    for (double load : index.load) loads.push_back(load * header.units.capacitance);
    auto netlist = project.build / "netlists" / state / (cell.name + ".sp");
    JobClock clock(session);
    auto result = characterise::characterise_cell(session, cell, corner, state, header.thresholds, slews, loads,
                                                  netlist, project.decks);
    clock.stop(result.cost);
    write_file_atomic(tables / (cell.name + ".json"), characterise::to_json(result).dump(1));
  });
  check_outcomes(jobs, outcomes);

  std::vector<characterise::CellResult> results;
  for (auto* cell : cells)
    results.push_back(
        characterise::cell_result_from_json(nlohmann::json::parse(read_file(tables / (cell->name + ".json"))), *cell));
  return results;
}

int characterise_verb(const Project& project, const Options& options) {
  auto target = corner_state(project, options);
  auto& corner = target.corner;
  auto& profile = target.profile;
  auto& state = target.name;
  auto cells = project.cells(options);

  auto kit = liberty::read_library(corner.kit_liberty());
  auto header = liberty::read_header(kit);
  auto results = characterise_state(project, options, target, kit, header, project.build);

  std::vector<liberty::LibraryCell> entries;
  for (size_t place = 0; place < cells.size(); ++place) {
    auto* cell = cells[place];
    liberty::LibraryCell entry{cell, std::move(results[place]), liberty::lef_area(liberty::kit_lef(), cell->name)};
    auto& grid = entry.result.grid;
    auto& cost = entry.result.cost;
    fmt::print("{} at {}: index {} by {}, {} side states, {} edges of which {} run again at a finer step, {} windows "
               "lengthened, {} aborted transients run again, {:.1f} s of CPU\n",
               cell->name, state, grid.slew.size(), grid.load.size(), entry.result.states.size(), cost.edges,
               cost.reruns, cost.extensions, cost.retries, cost.cpu_seconds);
    for (auto& miss : entry.result.misses)
      fmt::print("  miss {} {} at {:.4g} ns, {:.4g} pF: table {:.4g} ns, ngspice {:.4g} ns; pin left out\n",
                 entry.result.states[miss.state].key(), miss.table, miss.slew * 1e9, miss.load * 1e12,
                 miss.interpolated * 1e9, miss.simulated * 1e9);
    entries.push_back(std::move(entry));
  }

  auto name = library_name(corner, profile);
  auto first_line = fmt::format("Generated by {}; every table is from SNAQ's own ngspice runs",
                                command_line("characterise", options));
  auto path = project.build / "lib" / state / (name + ".lib");
  write_file_atomic(path, liberty::write_library(name, first_line, header, corner, entries));
  fmt::print("wrote {}\n", fs::relative(path, project.root).string());
  return 0;
}

// Derate playback of every cell and the findings check of the first findings row, for
// an aged state
struct ReportChecks {
  report::Derate derate;
  liberty::Group fresh_library;
  report::WrittenFinding first;
};

ReportChecks read_report_checks(const Project& project, const CornerState& target, const liberty::Units& units) {
  auto derate = project.build / "derate" / (target.name + ".csv");
  auto findings = project.build / "findings" / (target.name + ".csv");
  auto fresh = project.build / "lib" / target.corner.name / (library_name(target.corner, std::nullopt) + ".lib");
  return {report::parse_derate(read_file(derate), units, derate.string()), liberty::read_library(fresh),
          report::parse_findings(read_file(findings), units, findings.string()).front()};
}

void run_report_check(const Project& project, const CornerState& target, const ReportChecks& report_checks,
                      const std::vector<const characterise::Cell*>& cells, const checks::Written& written,
                      size_t index, spice::Session& session, const fs::path& folder) {
  std::clock_t start = std::clock();
  checks::TimedComparisons timed;
  fs::path path;
  if (index < cells.size()) {
    auto& cell = *cells[index];
    timed.comparisons = checks::playback_check(session, cell, report_checks.derate, report_checks.fresh_library, written);
    path = folder / (cell.name + "_playback.json");
  } else {
    auto& cell = characterise::find_cell(project.all_cells, report_checks.first.cell);
    auto fresh = project.build / "netlists" / target.corner.name / (cell.name + ".sp");
    timed.comparisons = checks::findings_check(session, cell, report_checks.first, fresh, written);
    path = folder / "findings.json";
  }
  timed.cpu_seconds = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
  checks::write_timed(path, timed);
}

int check_verb(const Project& project, const Options& options) {
  auto target = corner_state(project, options);
  auto& corner = target.corner;
  auto& profile = target.profile;
  auto& state = target.name;
  auto cells = project.cells(options);

  auto library = liberty::read_library(project.build / "lib" / state / (library_name(corner, profile) + ".lib"));
  auto kit = liberty::read_library(corner.kit_liberty());
  checks::Written written{library, liberty::read_header(library), corner, project.build / "netlists" / state,
                          project.decks};
  auto folder = project.build / "checks" / state;

  std::vector<std::string> jobs;
  for (auto* cell : cells) jobs.push_back(fmt::format("checks of {} at {}", cell->name, state));
  size_t own_jobs = jobs.size();
  std::optional<ReportChecks> report_checks;
  if (profile) {
    report_checks = read_report_checks(project, target, written.header.units);
    for (auto* cell : cells) jobs.push_back(fmt::format("derate playback of {} at {}", cell->name, state));
    jobs.push_back(fmt::format("findings check at {}", state));
  }
  auto runs = project.build / "runs" / "check" / state;
  auto outcomes = spice::run_pool(jobs, options.jobs, runs, [&](size_t job, spice::Session& session) {
    if (job >= own_jobs)
      return run_report_check(project, target, *report_checks, cells, written, job - own_jobs, session, folder);
    auto& cell = *cells[job];
    std::vector<checks::Comparison> comparisons;
    auto index = liberty::cell_index(kit, cell.name);
    double slew = index.slew[index.slew.size() / 2] * written.header.units.time;
    double load = index.load[index.load.size() / 2] * written.header.units.capacitance;
    checks::SettledStates settled(session, cell, written);
    for (auto& list : {checks::time_step_check(session, cell, written),
                       checks::energy_check(session, cell, written, settled),
                       checks::capacitance_check(session, cell, written, settled, slew),
                       checks::leakage_check(cell, written, settled)})
      comparisons.insert(comparisons.end(), list.begin(), list.end());
    if (profile) {
      auto sense = checks::sense_check(session, cell, corner, written.header.thresholds,
                                       project.build / "netlists" / corner.name / (cell.name + ".sp"),
                                       project.build / "netlists" / state / (cell.name + ".sp"), project.decks, slew, load);
      comparisons.insert(comparisons.end(), sense.begin(), sense.end());
    }
    nlohmann::json json = nlohmann::json::array();
    for (auto& comparison : comparisons)
      json.push_back({{"key", comparison.key}, {"item", comparison.item}, {"value", comparison.value},
                      {"reference", comparison.reference}, {"bound", comparison.bound}, {"pass", comparison.pass}});
    write_file_atomic(folder / (cell.name + ".json"), json.dump(1));
  });
  check_outcomes(jobs, outcomes);

  std::vector<checks::Comparison> comparisons;
  for (auto* cell : cells)
    for (auto& entry : nlohmann::json::parse(read_file(folder / (cell->name + ".json"))))
      comparisons.push_back({entry.at("key"), entry.at("item"), entry.at("value"), entry.at("reference"),
                             entry.at("bound"), entry.at("pass")});
  if (profile) {
    std::vector<std::pair<std::string, fs::path>> timed_files;
    for (auto* cell : cells)
      timed_files.emplace_back("derate playback of " + cell->name, folder / (cell->name + "_playback.json"));
    timed_files.emplace_back("findings check", folder / "findings.json");
    for (auto& [name, path] : timed_files) {
      auto timed = checks::read_timed(path);
      comparisons.insert(comparisons.end(), timed.comparisons.begin(), timed.comparisons.end());
      fmt::print("{} at {}: {} comparisons, {:.1f} CPU s\n", name, state, timed.comparisons.size(), timed.cpu_seconds);
    }
  }

  auto listed = checks::listed_misses(read_file(project.root / "signoff/pending"), state);
  auto verdict = checks::judge(comparisons, listed);
  fmt::print("{}", verdict.text);
  write_file_atomic(folder / "report.txt", verdict.text);
  for (auto& key : verdict.stale)
    std::fprintf(stderr, "pending row check:%s:%s lists a miss that did not fail here\n", state.c_str(), key.c_str());
  fmt::print("{} at {}: {} comparisons, {} failed, {} listed misses\n", "own checks", state, comparisons.size(),
             verdict.failed, verdict.missed);
  if (verdict.failed || !verdict.stale.empty()) throw Error(fmt::format("own checks at {} did not pass", state));
  return 0;
}

// Cost of characterising one corner state into build/bench, then the fixed sample run
// in one session and as one ngspice -b process per point, into reports/bench.md
int bench_verb(const Project& project, const Options& options) {
  auto target = corner_state(project, options);
  auto& corner = target.corner;
  auto cells = project.cells(options);
  auto kit = liberty::read_library(corner.kit_liberty());
  auto header = liberty::read_header(kit);
  auto folder = project.build / "bench";

  auto started = std::chrono::steady_clock::now();
  auto results = characterise_state(project, options, target, kit, header, folder);
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

  std::vector<report::CostRow> rows;
  for (auto& result : results) rows.push_back({result.cell, result.cost});
  int workers = std::min<int>(options.jobs, static_cast<int>(cells.size()));
  auto total = report::total_cost(rows, wall, workers);

  auto sample = report::run_sample({project.all_cells, corner, kit, header, project.build / "netlists" / target.name,
                                    project.decks, folder / "sample"},
                                   results);

  auto command = fmt::format("snaq bench --corner {}", corner.name);
  if (options.profile) command += " --profile " + options.profile->string();
  for (size_t place = 0; place < options.cells.size(); ++place)
    command += (place ? "," : " --cells ") + options.cells[place];
  command += fmt::format(" --jobs {}", options.jobs);
  auto first_line = fmt::format("Generated by {}, on a machine with {} cores", command, spice::default_workers());
  auto text = report::bench_report(first_line, target.name, rows, total, sample);
  fmt::print("{}", text);

  report::check_agreement(sample.runs, report::agreement_percent);
  auto path = project.root / "reports" / "bench.md";
  write_file_atomic(path, text);
  fmt::print("wrote {}\n", fs::relative(path, project.root).string());
  return 0;
}

// Fresh and aged results of one cell, with the pins either leaves out named on stderr
struct ResultPair {
  characterise::CellResult fresh, aged;
  std::set<std::string> left_out;
};

ResultPair read_results(const Project& project, const CornerState& target, const characterise::Cell& cell) {
  auto tables = project.build / "tables";
  ResultPair pair{report::read_result(tables / target.corner.name / (cell.name + ".json"), cell),
                  report::read_result(tables / target.name / (cell.name + ".json"), cell), {}};
  pair.left_out = report::left_out_pins(cell, pair.fresh, pair.aged);
  for (auto& pin : pair.left_out)
    std::fprintf(stderr, "%s pin %s is left out: its tables missed in refinement\n", cell.name.c_str(), pin.c_str());
  return pair;
}

int derate_verb(const Project& project, const Options& options) {
  if (!options.profile) throw Error("snaq derate needs --profile");
  auto target = corner_state(project, options);
  auto kit = liberty::read_library(target.corner.kit_liberty());
  report::Derate derate{liberty::read_header(kit).units, {}};
  for (auto* cell : project.cells(options)) {
    auto results = read_results(project, target, *cell);
    auto rows = report::derate_rows(*cell, results.fresh, results.aged, liberty::cell_index(kit, cell->name),
                                    derate.units, results.left_out);
    derate.rows.insert(derate.rows.end(), rows.begin(), rows.end());
  }
  auto path = project.build / "derate" / (target.name + ".csv");
  write_file_atomic(path, report::derate_csv(derate));
  fmt::print("wrote {}, {} rows\n", fs::relative(path, project.root).string(), derate.rows.size());
  return 0;
}

int findings_verb(const Project& project, const Options& options) {
  if (!options.profile) throw Error("snaq findings needs --profile");
  auto target = corner_state(project, options);
  auto& profile = *target.profile;
  double margin = profile.margin;
  auto kit = liberty::read_library(target.corner.kit_liberty());
  auto shifts_path = project.build / "bti" / (profile.name + ".csv");
  auto shifts = report::parse_shifts(read_file(shifts_path), shifts_path.string());

  report::Report findings;
  findings.first_line =
      fmt::format("Generated by {}; every figure is from SNAQ's own ngspice runs", command_line("findings", options));
  findings.state = target.name;
  findings.margin = margin;
  findings.units = liberty::read_header(kit).units;
  for (auto* cell : project.cells(options)) {
    auto results = read_results(project, target, *cell);
    for (auto& pin : results.left_out) findings.left_out.push_back(cell->name + " " + pin);
    auto found = shifts.find(cell->name);
    if (found == shifts.end()) throw Error(fmt::format("{} has no rows for {}", shifts_path.string(), cell->name));
    auto subckt = netlist::read_subckt(project.build / "netlists" / target.corner.name / (cell->name + ".sp"),
                                       cell->name);
    auto rows = report::cell_findings(*cell, results.fresh, results.aged, liberty::cell_index(kit, cell->name),
                                      findings.units, subckt, found->second, margin, results.left_out);
    findings.findings.insert(findings.findings.end(), rows.begin(), rows.end());
    ++findings.cells;
  }
  report::sort_findings(findings.findings);

  auto csv = project.build / "findings" / (target.name + ".csv");
  auto markdown = project.root / options.reports / "findings" / (target.name + ".md");
  write_file_atomic(csv, report::findings_csv(findings));
  write_file_atomic(markdown, report::findings_markdown(findings));
  fmt::print("wrote {} and {}, {} arcs\n", fs::relative(csv, project.root).string(),
             fs::relative(markdown, project.root).string(), findings.findings.size());
  return 0;
}

// Refuses every row of signoff/pending that would excuse a miss of an accuracy check
int pending_verb(const fs::path& root) {
  auto refused = checks::accuracy_rows(read_file(root / "signoff/pending"), "signoff/pending");
  for (auto& row : refused)
    std::fprintf(stderr, "signoff/pending:%d: row %s is keyed to %s, and an accuracy check cannot stand on the list\n",
                 row.line, row.key.c_str(), row.check.c_str());
  if (!refused.empty()) return 1;
  fmt::print("signoff/pending: no row is keyed to an accuracy check\n");
  return 0;
}

// Compares each report that a run wrote with its committed copy, which git gives
int reports_verb(const fs::path& root, const std::vector<std::string>& files) {
  auto folder = root / "build" / "reports";
  fs::create_directories(folder);
  auto verdict = checks::compare_reports(root, files, [&](const std::string& file) {
    return report::run_process({"git", "show", "HEAD:" + file}, root, folder / "git.log", {});
  });
  fmt::print("{}", verdict.text);
  if (verdict.differing) {
    std::fprintf(stderr, "%d of %zu reports differ from the committed ones; commit them with the change that moved them\n",
                 verdict.differing, files.size());
    return 1;
  }
  return 0;
}

// Maps the small design onto the written library, times its paths in OpenSTA and
// at transistor level, and reads its SDF back
int paths_verb(const Project& project, const Options& options) {
  auto target = corner_state(project, options);
  auto name = library_name(target.corner, target.profile);
  auto liberty = project.build / "lib" / target.name / (name + ".lib");
  auto folder = project.build / "paths" / target.name;
  auto design = paths::read_design(project.root / "tests/cases/designs/adder4_paths.toml");

  auto mapping = paths::map_design(design, liberty, project.root / "synth/map.tcl", folder);
  for (auto& path : design.paths) paths::check_vector(path, mapping.netlist);
  int cells = 0;
  for (auto& [cell, count] : mapping.netlist.cell_count()) cells += count;
  fmt::print("mapped {} onto {}: {} cells\n", design.top, name, cells);

  paths::Setup setup{liberty, mapping.verilog, design.top, design.input_slew, design.output_load};
  auto arrivals = paths::time_paths(setup, design.paths, project.root / "sta/paths.tcl", folder);
  paths::read_back_sdf(setup, folder / (design.top + ".sdf"), project.root / "sta/read_sdf.tcl", folder);
  fmt::print("OpenSTA timed {} paths and read {}.sdf back with no warning\n", design.paths.size(), design.top);

  auto header = liberty::read_header(liberty::read_library(liberty));
  auto& session = spice::Session::start(folder / "spice");
  report::PathsReport report{
      fmt::format("Generated by {}; every delay is from OpenSTA on the written library and from SNAQ's own ngspice "
                  "runs",
                  command_line("paths", options)),
      target.name, name, mapping.netlist.cell_count(), design.input_slew, design.output_load, {}};
  for (auto& path : design.paths) {
    double longest = std::max(paths::find_arrival(arrivals, path.name, true).arrival,
                              paths::find_arrival(arrivals, path.name, false).arrival);
    auto drive = paths::path_drive(design.input_slew, design.output_load, longest);

    // Each input edge from the operating point of the vector before it
    for (bool input_rising : {true, false}) {
      auto deck = paths::path_deck(project.decks / "path.sp", mapping.netlist, path,
                                   project.build / "netlists" / target.name, target.corner, header.thresholds, drive,
                                   input_rising, name);
      write_file_atomic(folder / fmt::format("{}_{}.sp", path.name, input_rising ? "rise" : "fall"), deck);
      auto waves = paths::run_path(session, deck, mapping.netlist, drive);
      auto edge = paths::measure_path(waves.time, waves.node(paths::node_name(path.from)),
                                      waves.node(paths::node_name(path.to)), drive, input_rising, header.thresholds,
                                      target.corner.vdd, path.name);
      auto result = paths::compare_edge(edge, arrivals, path.name);
      result.spice_stages =
          paths::stage_delays(waves, mapping.netlist, result.stages, drive, header.thresholds, target.corner.vdd);
      report.results.push_back(result);
    }
  }

  int failed = 0;
  for (auto& result : report.results) {
    fmt::print("{}  path {} input {} output {}: OpenSTA {:.1f} ps, ngspice {:.1f} ps, {:+.2f} %\n",
               result.pass ? "pass" : "FAIL", result.path, result.input_rising ? "rise" : "fall",
               result.output_rising ? "rise" : "fall", result.sta * 1e12, result.spice * 1e12, 100 * result.error);
    if (!result.pass) ++failed;
  }
  auto markdown = project.root / options.reports / "paths" / (target.name + ".md");
  write_file_atomic(markdown, report::paths_markdown(report));
  fmt::print("wrote {}\n", fs::relative(markdown, project.root).string());
  if (failed) {
    std::fprintf(stderr, "%d of %zu path edges are more than 10 %% from ngspice\n", failed, report.results.size());
    return 1;
  }
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    auto options = parse_options(argc, argv);
    if (options.verb == "pending") return pending_verb(fs::current_path());
    if (options.verb == "reports") return reports_verb(fs::current_path(), options.files);
    Project project;
    if (options.verb == "stress") return stress_verb(project, options);
    if (options.verb == "age") return age_verb(project, options);
    if (options.verb == "characterise") return characterise_verb(project, options);
    if (options.verb == "check") return check_verb(project, options);
    if (options.verb == "bench") return bench_verb(project, options);
    if (options.verb == "derate") return derate_verb(project, options);
    if (options.verb == "findings") return findings_verb(project, options);
    if (options.verb == "paths") return paths_verb(project, options);
    throw Error(fmt::format("unknown verb {}\n{}", options.verb, usage));
  } catch (const std::exception& error) {
    std::fprintf(stderr, "snaq: %s\n", error.what());
    return 1;
  }
}
