#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "checks/checks.h"

namespace snaq::report {

enum class TableKind { delay, slew };

// "delay" or "slew"
std::string kind_name(TableKind kind);

// One row of sign-off's models/reference.<corner>.csv
struct KitEntry {
  std::string cell, table;
  TableKind kind = TableKind::delay;
  double own_ps = 0, kit_ps = 0;
  double error_percent = 0;  // 100 * (own - kit) / kit, positive where ours is slower
};

// Every row of the file. A row that is not a delay or slew table, a number that does
// not parse and a kit value that is not positive fail naming the line, and a file
// without rows fails naming the file.
std::vector<KitEntry> parse_kit_reference(const std::string& text, const std::string& source);
std::vector<KitEntry> read_kit_reference(const std::filesystem::path& csv);

// Sign-off's median of the absolute error against the kit at one corner, and the
// number of entries it took
struct KitFigure {
  std::string corner;
  double median_percent = 0;
  size_t count = 0;
};

// From figures.kit_median_error_<corner>_plain_pct and the text of the item
// <corner>/plain of checks.reference. A corner that sign-off did not compare fails
// naming it.
KitFigure parse_kit_figure(const std::string& json, const std::string& corner, const std::string& source);
KitFigure read_kit_figure(const std::filesystem::path& report, const std::string& corner);

// The middle value, or the mean of the two middle ones
double median(std::vector<double> values);

// A bin holds the errors from its low edge up to, not including, its high edge, so an
// error that lies on an edge counts in the bin above it. Zero is an edge.
constexpr double bin_width_percent = 0.5;

struct Bin {
  double low = 0, high = 0;
  size_t count = 0;
};

// Signed errors of one table kind. The bins run without a gap from the bin of the
// least error to that of the greatest.
struct Histogram {
  TableKind kind = TableKind::delay;
  std::vector<Bin> bins;
  size_t count = 0;
  double median_percent = 0;
};

Histogram histogram(const std::vector<KitEntry>& entries, TableKind kind);

// The cell whose median absolute error is the largest, as sign-off names it. The
// first cell by name wins a tie.
struct Furthest {
  std::string cell;
  double median_percent = 0;
};

Furthest furthest_cell(const std::vector<KitEntry>& entries);

// Two comparisons with sign-off's figure. The count of every entry must equal its
// count (histogram:<corner>/count), and the median absolute error must lie within
// 0.1 % of its median (histogram:<corner>/median).
std::vector<checks::Comparison> histogram_check(const std::vector<KitEntry>& entries, const KitFigure& figure);

// The plot's data, one row per kind and bin, by kit_error_columns()
std::string kit_error_csv(const std::vector<Histogram>& histograms);

// Key and title parts of the plot, such as "delay: median -0.84 %, 8376 entries"
std::string histogram_key(const Histogram& histogram);
std::string furthest_text(const Furthest& furthest);

// Variables of plots/kit_error.gp but output_file, which draw_svg sets
std::map<std::string, std::string> kit_error_variables(const std::filesystem::path& csv, const std::string& corner,
                                                       const Histogram& delay, const Histogram& slew,
                                                       const Furthest& furthest);

}  // namespace snaq::report
