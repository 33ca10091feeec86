#include "formats/columns.h"

#include <algorithm>
#include <set>

#include <fmt/format.h>

#include "text.h"

namespace snaq::formats {

const std::string& Row::at(const std::string& column) const {
  auto found = fields.find(column);
  if (found == fields.end()) throw Error(fmt::format("line {} has no column '{}'", line, column));
  return found->second;
}

std::string csv_header(const Columns& columns) {
  std::string text;
  for (size_t place = 0; place < columns.size(); ++place) text += (place ? "," : "") + columns[place];
  return text;
}

std::string csv_line(const Columns& columns, const std::map<std::string, std::string>& fields) {
  if (fields.size() != columns.size())
    throw Error(fmt::format("{} fields for {} columns", fields.size(), columns.size()));
  std::string text;
  for (size_t place = 0; place < columns.size(); ++place) {
    auto found = fields.find(columns[place]);
    if (found == fields.end()) throw Error(fmt::format("no field for column '{}'", columns[place]));
    text += (place ? "," : "") + found->second;
  }
  return text;
}

std::map<std::string, size_t> column_places(const std::vector<std::string>& names, const Columns& columns,
                                            const std::string& source) {
  std::string given;
  for (size_t place = 0; place < names.size(); ++place) given += (place ? ", " : "") + names[place];
  for (auto& column : columns)
    if (std::find(names.begin(), names.end(), column) == names.end())
      throw Error(fmt::format("{}: no column '{}' among {}", source, column, given));

  std::map<std::string, size_t> places;
  for (size_t place = 0; place < names.size(); ++place) {
    if (std::find(columns.begin(), columns.end(), names[place]) == columns.end())
      throw Error(fmt::format("{}: unknown column '{}'", source, names[place]));
    if (!places.emplace(names[place], place).second)
      throw Error(fmt::format("{}: column '{}' appears twice", source, names[place]));
  }
  return places;
}

std::vector<Row> read_csv(const std::string& text, const Columns& columns, const std::string& source) {
  auto lines = split(text, '\n');
  if (lines.empty() || trim(lines[0]).empty()) throw Error(fmt::format("{}: no header line", source));
  auto places = column_places(split(trim(lines[0]), ','), columns, source);

  std::vector<Row> rows;
  for (size_t line = 1; line < lines.size(); ++line) {
    if (trim(lines[line]).empty()) continue;
    auto fields = split(trim(lines[line]), ',');
    if (fields.size() != columns.size())
      throw Error(fmt::format("{} line {}: {} fields, not {}", source, line + 1, fields.size(), columns.size()));
    Row row;
    row.line = line + 1;
    for (auto& [column, place] : places) row.fields[column] = fields[place];
    rows.push_back(row);
  }
  return rows;
}

}  // namespace snaq::formats
