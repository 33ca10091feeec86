#include "verbs/verbs.h"

#include <cstdio>

#include <fmt/format.h>

#include "checks/reports.h"
#include "report/cost.h"
#include "text.h"

namespace fs = std::filesystem;

namespace snaq::verbs {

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

}  // namespace snaq::verbs
