#pragma once

#include <filesystem>
#include <functional>
#include <optional>
#include <string>
#include <vector>

namespace snaq::checks {

// A line where a written report and its committed copy differ, counted from 1; a side
// with no such line holds an empty text
struct ReportDifference {
  size_t line = 0;
  std::string committed, written;
};

bool is_generator_line(const std::string& line);

// The first line where the two differ. A generator line at the top of both may differ,
// because it can name the run.
std::optional<ReportDifference> first_difference(const std::string& committed, const std::string& written);

// Each written report under `root` against the committed copy that `committed` gives
// for its path. A report that is missing on either side fails.
struct ReportsVerdict {
  std::string text;
  int differing = 0;
};
ReportsVerdict compare_reports(const std::filesystem::path& root, const std::vector<std::string>& files,
                               const std::function<std::string(const std::string&)>& committed);

}  // namespace snaq::checks
