#include "verbs/verbs.h"

#include <cstdio>

#include <fmt/format.h>

#include "checks/pending.h"
#include "text.h"

namespace fs = std::filesystem;

namespace snaq::verbs {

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

}  // namespace snaq::verbs
