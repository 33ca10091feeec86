#pragma once

#include <string>
#include <vector>

namespace snaq::checks {

// A row of the pending list that stands for a miss of an accuracy check
struct AccuracyRow {
  std::string key;
  std::string check;  // which accuracy check, such as "the kit median"
  int line = 0;
};

// The rows of a pending list that are keyed to an accuracy check. Every other row is
// allowed, and a row that names a part as absent (NAME:liberty:...:present, cell:...)
// is one of them. A line that is no "KEY reason" row is refused, naming `source` and
// the line.
std::vector<AccuracyRow> accuracy_rows(const std::string& pending, const std::string& source);

}  // namespace snaq::checks
