#pragma once

#include <map>
#include <string>
#include <vector>

namespace snaq::formats {

// Column names of a file, in the order they are written
using Columns = std::vector<std::string>;

// One CSV row, by column name, with its line in the file
struct Row {
  size_t line = 0;
  std::map<std::string, std::string> fields;

  const std::string& at(const std::string& column) const;
};

std::string csv_header(const Columns& columns);

// A row with exactly one field per column, in the columns' order
std::string csv_line(const Columns& columns, const std::map<std::string, std::string>& fields);

// The rows of a CSV file whose first line names exactly `columns`, in any order. A column
// missing, renamed or added fails naming it, and a row of the wrong length names its line.
std::vector<Row> read_csv(const std::string& text, const Columns& columns, const std::string& source);

// Places of `columns` in a list of names that a file gives, failing as read_csv does
std::map<std::string, size_t> column_places(const std::vector<std::string>& names, const Columns& columns,
                                            const std::string& source);

}  // namespace snaq::formats
