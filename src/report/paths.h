#pragma once

#include <map>
#include <string>
#include <vector>

#include "paths/spice.h"

namespace snaq::report {

struct PathsReport {
  std::string first_line;
  std::string state;
  std::string library;
  std::map<std::string, int> cells;  // mapped cell counts
  double input_slew = 0, output_load = 0;
  std::vector<paths::PathResult> results;
};

std::string paths_markdown(const PathsReport& report);

}  // namespace snaq::report
