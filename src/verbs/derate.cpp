#include "verbs/verbs.h"

#include <fmt/format.h>

#include "report/derate.h"
#include "text.h"

namespace fs = std::filesystem;

namespace snaq::verbs {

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

}  // namespace snaq::verbs
