#include "liberty/kit.h"

#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "text.h"

namespace snaq::liberty {

namespace {

double prefix_scale(const std::string& prefix, const std::string& where) {
  if (prefix.empty()) return 1;
  static const std::vector<std::pair<std::string, double>> prefixes = {
      {"k", 1e3}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
  for (auto& [name, scale] : prefixes)
    if (prefix == name) return scale;
  throw Error(fmt::format("{}: unit prefix '{}' is not known", where, prefix));
}

// "1ns" with base unit "s" gives 1e-9
double unit_value(const std::string& text, const std::string& base, const std::string& where) {
  std::smatch match;
  std::regex pattern("^\\s*([0-9]+(?:\\.[0-9]*)?|\\.[0-9]+)\\s*([a-zA-Z]*)\\s*$");
  if (!std::regex_match(text, match, pattern)) throw Error(fmt::format("{}: '{}' is not a unit", where, text));
  auto name = lower(match[2]);
  auto unit = lower(base);
  if (name.size() < unit.size() || name.compare(name.size() - unit.size(), unit.size(), unit) != 0)
    throw Error(fmt::format("{}: '{}' is not in {}", where, text, base));
  // "1kohm" and "1ohm"; a lone "m" before the base is milli
  return std::stod(match[1]) * prefix_scale(name.substr(0, name.size() - unit.size()), where);
}

const std::string& required(const Group& library, const std::string& name) {
  auto* value = library.attribute(name);
  if (!value) throw Error(fmt::format("library header has no {}", name));
  return *value;
}

double percent(const Group& library, const std::string& name) {
  return numbers(required(library, name)).at(0);
}

}  // namespace

Group read_library(const std::filesystem::path& path) {
  auto group = parse(read_file(path), path.string());
  if (group.type != "library") throw Error(fmt::format("{} is not a Liberty library", path.string()));
  return group;
}

Header read_header(const Group& library) {
  Header header;
  auto& units = header.units;
  units.time = unit_value(required(library, "time_unit"), "s", "time_unit");
  units.voltage = unit_value(required(library, "voltage_unit"), "V", "voltage_unit");
  units.current = unit_value(required(library, "current_unit"), "A", "current_unit");
  units.leakage_power = unit_value(required(library, "leakage_power_unit"), "W", "leakage_power_unit");
  units.resistance = unit_value(required(library, "pulling_resistance_unit"), "ohm", "pulling_resistance_unit");
  auto* load = library.complex_attribute("capacitive_load_unit");
  if (!load || load->size() != 2) throw Error("library header has no capacitive_load_unit");
  units.capacitance = std::stod((*load)[0]) * prefix_scale(lower((*load)[1]).substr(0, 1), "capacitive_load_unit");
  if (lower((*load)[1]).substr(1) != "f") throw Error("capacitive_load_unit is not in farads");

  auto& thresholds = header.thresholds;
  thresholds.input_rise = percent(library, "input_threshold_pct_rise");
  thresholds.input_fall = percent(library, "input_threshold_pct_fall");
  thresholds.output_rise = percent(library, "output_threshold_pct_rise");
  thresholds.output_fall = percent(library, "output_threshold_pct_fall");
  thresholds.slew_lower_rise = percent(library, "slew_lower_threshold_pct_rise");
  thresholds.slew_upper_rise = percent(library, "slew_upper_threshold_pct_rise");
  thresholds.slew_lower_fall = percent(library, "slew_lower_threshold_pct_fall");
  thresholds.slew_upper_fall = percent(library, "slew_upper_threshold_pct_fall");
  thresholds.slew_derate = numbers(required(library, "slew_derate_from_library")).at(0);
  thresholds.check();

  for (auto name : {"time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"})
    header.lines.push_back(fmt::format("{} : \"{}\";", name, required(library, name)));
  header.lines.push_back(fmt::format("capacitive_load_unit ({},{});", (*load)[0], (*load)[1]));
  for (auto name : {"input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
                    "output_threshold_pct_rise", "slew_derate_from_library", "slew_lower_threshold_pct_fall",
                    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise"})
    header.lines.push_back(fmt::format("{} : {};", name, required(library, name)));
  return header;
}

Centre index_centre(const Index& index, const Units& units, const std::string& cell) {
  if (index.slew.empty() || index.load.empty()) throw Error(fmt::format("{}: the kit index is empty", cell));
  return {index.slew[index.slew.size() / 2] * units.time, index.load[index.load.size() / 2] * units.capacitance};
}

namespace {

std::string trim_quotes(const std::string& text) {
  if (text.size() >= 2 && text.front() == '"' && text.back() == '"') return text.substr(1, text.size() - 2);
  return text;
}

}  // namespace

bool is_constraint(const std::string& timing_type) {
  for (auto* prefix : {"setup_", "hold_", "recovery_", "removal_", "skew_", "non_seq_", "nochange_"})
    if (timing_type.rfind(prefix, 0) == 0) return true;
  return timing_type == "min_pulse_width" || timing_type == "minimum_period";
}

Index cell_index(const Group& library, const std::string& cell) {
  auto* group = library.child("cell", cell);
  if (!group) throw Error(fmt::format("the kit library has no cell {}", cell));

  // Every delay table of the cell must share one index; we take it only if they do.
  // Constraint tables have indices of their own.
  Index index;
  bool found = false;
  for (auto* pin : group->children("pin")) {
    for (auto* timing : pin->children("timing")) {
      auto* type = timing->attribute("timing_type");
      if (type && is_constraint(trim_quotes(*type))) continue;
      for (auto& table : timing->groups) {
        auto* first = table.complex_attribute("index_1");
        auto* second = table.complex_attribute("index_2");
        if (!first || !second || first->empty() || second->empty())
          throw Error(fmt::format("{}: a timing table has no index", cell));
        auto slew = numbers((*first)[0]);
        auto load = numbers((*second)[0]);
        if (found && (slew != index.slew || load != index.load))
          throw Error(fmt::format("{}: timing tables do not share one index", cell));
        index = {slew, load};
        found = true;
      }
    }
  }
  if (!found) throw Error(fmt::format("{}: the kit library has no timing table for it", cell));
  return index;
}

std::filesystem::path kit_lef() { return kit_path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"); }

double lef_area(const std::filesystem::path& lef, const std::string& cell) {
  std::istringstream in(read_file(lef));
  std::string line;
  bool inside = false;
  while (std::getline(in, line)) {
    auto words = split_words(line);
    if (words.size() >= 2 && words[0] == "MACRO") inside = words[1] == cell;
    if (inside && words.size() >= 4 && words[0] == "SIZE" && words[2] == "BY")
      return std::stod(words[1]) * std::stod(words[3]);
    if (inside && words.size() >= 2 && words[0] == "END" && words[1] == cell) break;
  }
  throw Error(fmt::format("{} has no SIZE for MACRO {}", lef.string(), cell));
}

}  // namespace snaq::liberty
