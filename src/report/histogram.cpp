#include "report/histogram.h"

#include <algorithm>
#include <cmath>
#include <regex>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "formats/files.h"
#include "report/derate.h"
#include "text.h"

namespace fs = std::filesystem;

namespace snaq::report {

std::string kind_name(TableKind kind) { return kind == TableKind::delay ? "delay" : "slew"; }

// Kit reference rows

std::vector<KitEntry> parse_kit_reference(const std::string& text, const std::string& source) {
  std::vector<KitEntry> entries;
  for (auto& row : formats::read_csv(text, formats::kit_reference_columns(), source)) {
    auto where = fmt::format("{} line {}", source, row.line);
    KitEntry entry;
    entry.cell = row.at("cell");
    entry.table = row.at("table");
    if (entry.cell.empty()) throw Error(fmt::format("{}: no cell", where));
    if (entry.table == "cell_rise" || entry.table == "cell_fall")
      entry.kind = TableKind::delay;
    else if (entry.table == "rise_transition" || entry.table == "fall_transition")
      entry.kind = TableKind::slew;
    else
      throw Error(fmt::format("{}: table '{}' is neither a delay nor a slew table", where, entry.table));

    entry.own_ps = csv_number(row.at("own_ps"), where);
    entry.kit_ps = csv_number(row.at("kit_ps"), where);
    if (entry.kit_ps <= 0)
      throw Error(fmt::format("{}: kit value {} ps is not positive, so it has no relative error", where,
                              row.at("kit_ps")));
    entry.error_percent = 100 * (entry.own_ps - entry.kit_ps) / entry.kit_ps;
    entries.push_back(entry);
  }
  if (entries.empty()) throw Error(fmt::format("{}: no rows", source));
  return entries;
}

std::vector<KitEntry> read_kit_reference(const fs::path& csv) {
  if (!fs::is_regular_file(csv)) throw Error(fmt::format("{} is missing", csv.string()));
  return parse_kit_reference(read_file(csv), csv.string());
}

// Sign-off figure

namespace {

// The member at `path` below `json`, or null where one of the steps is missing
const nlohmann::json* member(const nlohmann::json& json, const std::vector<std::string>& path) {
  const nlohmann::json* at = &json;
  for (auto& name : path) {
    if (!at->is_object() || !at->contains(name)) return nullptr;
    at = &(*at)[name];
  }
  return at;
}

// The note of checks.reference that says why `corner` was not compared, if any
std::string not_compared_note(const nlohmann::json& report, const std::string& corner) {
  auto notes = member(report, {"checks", "reference", "notes"});
  if (!notes || !notes->is_array()) return "";
  for (auto& note : *notes)
    if (note.is_string() && starts_with(note.get<std::string>(), fmt::format("corner {} was not compared", corner)))
      return note.get<std::string>();
  return "";
}

}  // namespace

KitFigure parse_kit_figure(const std::string& json, const std::string& corner, const std::string& source) {
  nlohmann::json report;
  try {
    report = nlohmann::json::parse(json);
  } catch (const nlohmann::json::exception& error) {
    throw Error(fmt::format("{}: not JSON ({})", source, error.what()));
  }
  auto figures = member(report, {"figures"});
  if (!figures || !figures->is_object()) throw Error(fmt::format("{}: no object 'figures'", source));

  KitFigure figure;
  figure.corner = corner;
  auto name = fmt::format("kit_median_error_{}_plain_pct", corner);
  if (!figures->contains(name)) {
    auto note = not_compared_note(report, corner);
    throw Error(fmt::format("{}: sign-off did not compare corner {} with the kit (no figure {}){}", source, corner,
                            name, note.empty() ? "" : fmt::format(". Its note reads \"{}\"", note)));
  }
  if (!(*figures)[name].is_number()) throw Error(fmt::format("{}: figure {} is not a number", source, name));
  figure.median_percent = (*figures)[name].get<double>();

  // The count is only in the item's text
  auto items = member(report, {"checks", "reference", "items"});
  if (!items || !items->is_array()) throw Error(fmt::format("{}: no list checks.reference.items", source));
  auto item_name = corner + "/plain";
  auto item = std::find_if(items->begin(), items->end(), [&](const nlohmann::json& entry) {
    auto named = member(entry, {"name"});
    return named && *named == item_name;
  });
  if (item == items->end()) throw Error(fmt::format("{}: no item '{}' in checks.reference.items", source, item_name));
  auto said = member(*item, {"text"});
  if (!said || !said->is_string()) throw Error(fmt::format("{}: item '{}' has no text", source, item_name));
  auto text = said->get<std::string>();
  std::smatch count;
  if (!std::regex_search(text, count, std::regex("the median of ([0-9]+) entries")))
    throw Error(fmt::format("{}: item '{}' gives no count of entries in \"{}\"", source, item_name, text));
  figure.count = std::stoul(count[1].str());
  return figure;
}

KitFigure read_kit_figure(const fs::path& report, const std::string& corner) {
  if (!fs::is_regular_file(report)) throw Error(fmt::format("{} is missing", report.string()));
  return parse_kit_figure(read_file(report), corner, report.string());
}

// Statistics

double median(std::vector<double> values) {
  if (values.empty()) throw Error("the median of no values");
  std::sort(values.begin(), values.end());
  size_t middle = values.size() / 2;
  if (values.size() % 2) return values[middle];
  return (values[middle - 1] + values[middle]) / 2;
}

Histogram histogram(const std::vector<KitEntry>& entries, TableKind kind) {
  std::vector<double> errors;
  for (auto& entry : entries)
    if (entry.kind == kind) errors.push_back(entry.error_percent);
  if (errors.empty()) throw Error(fmt::format("no {} entries among {}", kind_name(kind), entries.size()));

  // The width is a power of two, so dividing by it is exact and an error on an edge
  // gives a whole number
  auto place = [](double error) { return static_cast<long>(std::floor(error / bin_width_percent)); };
  auto [least, greatest] = std::minmax_element(errors.begin(), errors.end());
  long first = place(*least), last = place(*greatest);

  Histogram result;
  result.kind = kind;
  for (long bin = first; bin <= last; ++bin)
    result.bins.push_back({bin * bin_width_percent, (bin + 1) * bin_width_percent, 0});
  for (double error : errors) result.bins[place(error) - first].count += 1;
  result.count = errors.size();
  result.median_percent = median(errors);
  return result;
}

Furthest furthest_cell(const std::vector<KitEntry>& entries) {
  std::map<std::string, std::vector<double>> by_cell;
  for (auto& entry : entries) by_cell[entry.cell].push_back(std::abs(entry.error_percent));
  if (by_cell.empty()) throw Error("no entries to find the furthest cell among");

  Furthest furthest;
  bool found = false;
  for (auto& [cell, errors] : by_cell) {
    double middle = median(errors);
    if (!found || middle > furthest.median_percent) furthest = {cell, middle};
    found = true;
  }
  return furthest;
}

// Check against sign-off

std::vector<checks::Comparison> histogram_check(const std::vector<KitEntry>& entries, const KitFigure& figure) {
  std::vector<double> absolute;
  for (auto& entry : entries) absolute.push_back(std::abs(entry.error_percent));

  std::vector<checks::Comparison> comparisons;
  comparisons.push_back({fmt::format("histogram:{}/count", figure.corner),
                         fmt::format("{} entries against sign-off's count", figure.corner),
                         static_cast<double>(entries.size()), static_cast<double>(figure.count), "equal",
                         entries.size() == figure.count});

  // The median gets 0.1 % of itself because sign-off's CSV holds six significant digits
  double ours = absolute.empty() ? std::nan("") : median(absolute);
  comparisons.push_back({fmt::format("histogram:{}/median", figure.corner),
                         fmt::format("{} median absolute error against sign-off's, %", figure.corner), ours,
                         figure.median_percent, "0.1 % of sign-off's figure",
                         !absolute.empty() && checks::within_percent(ours, figure.median_percent, 0.1)});
  return comparisons;
}

// Plot data

std::string kit_error_csv(const std::vector<Histogram>& histograms) {
  auto columns = formats::kit_error_columns();
  std::string text = formats::csv_header(columns) + "\n";
  for (auto& histogram : histograms)
    for (auto& bin : histogram.bins)
      text += formats::csv_line(columns, {{"kind", kind_name(histogram.kind)},
                                          {"low_pct", fmt::format("{}", bin.low)},
                                          {"high_pct", fmt::format("{}", bin.high)},
                                          {"count", fmt::format("{}", bin.count)}}) +
              "\n";
  return text;
}

std::string histogram_key(const Histogram& histogram) {
  return fmt::format("{}: median {:.2f} %, {} entries", kind_name(histogram.kind), histogram.median_percent,
                     histogram.count);
}

std::string furthest_text(const Furthest& furthest) {
  return fmt::format("{} at {:.3g} % median absolute error", furthest.cell, furthest.median_percent);
}

std::map<std::string, std::string> kit_error_variables(const fs::path& csv, const std::string& corner,
                                                       const Histogram& delay, const Histogram& slew,
                                                       const Furthest& furthest) {
  if (delay.kind != TableKind::delay || slew.kind != TableKind::slew)
    throw Error("the kit error plot takes the delay histogram first and the slew one second");
  std::map<std::string, std::string> variables = {{"data", csv.string()},
                                                  {"corner", corner},
                                                  {"delay_key", histogram_key(delay)},
                                                  {"slew_key", histogram_key(slew)},
                                                  {"furthest", furthest_text(furthest)}};

  // gnuplot gets each value inside single quotes
  for (auto& [name, value] : variables)
    if (value.find('\'') != std::string::npos)
      throw Error(fmt::format("the plot's {} \"{}\" holds a single quote", name, value));
  return variables;
}

}  // namespace snaq::report
