#include "report/paths.h"

#include <cmath>

#include <fmt/format.h>

namespace snaq::report {

namespace {

const char* edge_name(bool rising) { return rising ? "rise" : "fall"; }

}  // namespace

std::string paths_markdown(const PathsReport& report) {
  int total = 0;
  std::string counts;
  for (auto& [cell, count] : report.cells) {
    total += count;
    counts += fmt::format("{}{} {}", counts.empty() ? "" : ", ", count, cell);
  }

  std::string text = fmt::format("<!-- {} -->\n# Timed paths at {}\n\n", report.first_line, report.state);
  text += fmt::format(
      "The design maps onto {} as {} cells ({}). Every input has a slew of {:.4g} ps and every output a load of "
      "{:.4g} fF. Each arrival is OpenSTA's with the path's side inputs set by case analysis and the default arcs "
      "off, and each delay is ngspice's on the cell netlists of {}, from the input's 50 % crossing to the output's "
      "last. Each input edge runs in a transient of its own from the operating point of the vector before it, as "
      "the characterisation's edges do. The bound is 10 % of the ngspice delay.\n\n",
      report.library, total, counts, report.input_slew * 1e12, report.output_load * 1e15, report.state);

  text += "| path | input | output | OpenSTA | ngspice | difference | within 10 % |\n|---|---|---|---|---|---|---|\n";
  for (auto& result : report.results)
    text += fmt::format("| {} | {} | {} | {:.1f} ps | {:.1f} ps | {:+.2f} % | {} |\n", result.path,
                        edge_name(result.input_rising), edge_name(result.output_rising), result.sta * 1e12,
                        result.spice * 1e12, 100 * result.error, result.pass ? "yes" : "no");

  text += "\nThe arc that OpenSTA used at each stage, where \"default\" is the only arc of a cell with no `when` "
          "groups, and the same stage in ngspice, between the last crossings of its input and output:\n\n"
          "| path | output | instance | cell | from | to | when | OpenSTA | ngspice |\n"
          "|---|---|---|---|---|---|---|---|---|\n";
  for (auto& result : report.results)
    for (size_t i = 0; i < result.stages.size(); ++i) {
      auto& stage = result.stages[i];
      auto spice = i < result.spice_stages.size() ? fmt::format("{:.1f} ps", result.spice_stages[i] * 1e12)
                                                  : std::string("not run");
      text += fmt::format("| {} | {} | {} | {} | {} {} | {} {} | {} | {:.1f} ps | {} |\n", result.path,
                          edge_name(result.output_rising), stage.instance, stage.cell, stage.from_pin,
                          edge_name(stage.from_rising), stage.to_pin, edge_name(stage.to_rising), stage.arcs,
                          stage.delay * 1e12, spice);
    }
  return text;
}

}  // namespace snaq::report
