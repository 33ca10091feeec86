#include "studies/settings.h"

#include <algorithm>
#include <functional>
#include <map>
#include <set>

#include <fmt/format.h>
#include <fmt/ranges.h>
#include <toml++/toml.hpp>

#include "bti/parameters.h"
#include "text.h"

namespace snaq::studies {

namespace {

std::string joined(const std::vector<std::string>& words, const std::string& between) {
  return fmt::format("{}", fmt::join(words, between));
}

toml::table parse_toml(const std::string& text, const std::string& source) {
  try {
    return toml::parse(text);
  } catch (const toml::parse_error& error) {
    throw Error(fmt::format("{}: {}", source, error.description()));
  }
}

void refuse_unknown(const toml::table& table, const std::set<std::string>& known, const std::string& where) {
  for (auto& [key, node] : table)
    if (!known.count(std::string(key.str()))) throw Error(fmt::format("{}: unknown field '{}'", where, key.str()));
}

double number(const toml::table& table, const std::string& field, const std::string& where) {
  auto node = table[field];
  if (!node) throw Error(fmt::format("{}: field '{}' is missing", where, field));
  auto value = node.value<double>();
  if (!value || node.is_string()) throw Error(fmt::format("{}: field '{}' is not a number", where, field));
  return *value;
}

std::optional<double> optional_number(const toml::table& table, const std::string& field, const std::string& where) {
  if (!table[field]) return std::nullopt;
  return number(table, field, where);
}

std::string text(const toml::table& table, const std::string& field, const std::string& where) {
  auto value = table[field].value<std::string>();
  if (!value || value->empty()) throw Error(fmt::format("{}: field '{}' is missing or not a name", where, field));
  return *value;
}

int count(const toml::table& table, const std::string& field, const std::string& where) {
  auto value = table[field].value<int64_t>();
  if (!value || !table[field].is_integer() || *value < 1)
    throw Error(fmt::format("{}: field '{}' is not a whole number from 1", where, field));
  return static_cast<int>(*value);
}

double duty_of(const toml::table& table, const std::string& field, const std::string& where) {
  double duty = number(table, field, where);
  if (!(duty > 0 && duty < 1)) throw Error(fmt::format("{}: field '{}' = {} is not between 0 and 1", where, field, duty));
  return duty;
}

FigureKind kind_from_name(const std::string& name, const std::string& where) {
  static const std::map<std::string, FigureKind> kinds = {
      {"shift", FigureKind::shift},     {"mechanism", FigureKind::mechanism}, {"duty", FigureKind::duty},
      {"location", FigureKind::location}, {"stack", FigureKind::stack},       {"frequency", FigureKind::frequency}};
  auto found = kinds.find(name);
  if (found == kinds.end()) throw Error(fmt::format("{}: kind '{}' is not a kind of figure", where, name));
  return found->second;
}

FigureRow parse_row(const toml::table& table, FigureKind kind, const std::string& where) {
  FigureRow row;
  switch (kind) {
    case FigureKind::shift:
      refuse_unknown(table, {"channel", "millivolts"}, where);
      row.channel = text(table, "channel", where);
      if (row.channel != "pmos" && row.channel != "nmos")
        throw Error(fmt::format("{}: channel '{}' is neither pmos nor nmos", where, row.channel));
      row.millivolts = number(table, "millivolts", where);
      return row;
    case FigureKind::frequency:
      refuse_unknown(table, {"gate"}, where);
      row.gate = text(table, "gate", where);
      return row;
    case FigureKind::mechanism:
      refuse_unknown(table, {"gate", "cell", "nbti", "pbti"}, where);
      break;
    case FigureKind::duty:
      refuse_unknown(table, {"gate", "cell", "duty", "nbti", "pbti"}, where);
      row.duty = duty_of(table, "duty", where);
      break;
    case FigureKind::location: {
      refuse_unknown(table, {"gate", "cell", "devices", "place", "percent"}, where);
      auto* devices = table["devices"].as_array();
      if (!devices || devices->empty()) throw Error(fmt::format("{}: field 'devices' is missing or empty", where));
      for (auto& device : *devices) {
        auto name = device.value<std::string>();
        if (!name) throw Error(fmt::format("{}: a device is not a name", where));
        row.devices.push_back(*name);
      }
      row.place = text(table, "place", where);
      row.percent = optional_number(table, "percent", where);
      break;
    }
    case FigureKind::stack:
      refuse_unknown(table, {"gate", "cell", "pmos_series", "nmos_series", "nbti", "pbti"}, where);
      row.pmos_series = count(table, "pmos_series", where);
      row.nmos_series = count(table, "nmos_series", where);
      break;
  }
  row.gate = text(table, "gate", where);
  row.cell = text(table, "cell", where);
  row.nbti = optional_number(table, "nbti", where);
  row.pbti = optional_number(table, "pbti", where);
  return row;
}

}  // namespace

std::string mechanism_name(Mechanism mechanism) {
  switch (mechanism) {
    case Mechanism::nbti:
      return "NBTI";
    case Mechanism::pbti:
      return "PBTI";
    case Mechanism::both:
      return "both";
  }
  return "";
}

std::string Ageing::key() const {
  auto what = devices.empty() ? mechanism_name(mechanism) : "alone " + joined(devices, "+");
  return fmt::format("{} at {:g} % {}", what, 100 * duty, bti::reading_name(reading));
}

Settings parse_settings(const std::string& text_in, const std::string& source) {
  auto table = parse_toml(text_in, source);
  refuse_unknown(table, {"corner", "years", "temperature", "duty", "frequencies_mhz", "recursion_us", "figure"}, source);

  Settings settings;
  settings.corner = text(table, "corner", source);
  settings.years = number(table, "years", source);
  if (!(settings.years > 0)) throw Error(fmt::format("{}: field 'years' = {} is not positive", source, settings.years));
  settings.temperature = number(table, "temperature", source);
  if (!(settings.temperature >= bti::parameters::lowest_celsius &&
        settings.temperature <= bti::parameters::highest_celsius))
    throw Error(fmt::format("{}: field 'temperature' = {} is outside {} to {} C", source, settings.temperature,
                            bti::parameters::lowest_celsius, bti::parameters::highest_celsius));
  settings.duty = duty_of(table, "duty", source);

  auto* frequencies = table["frequencies_mhz"].as_array();
  if (!frequencies || frequencies->empty())
    throw Error(fmt::format("{}: field 'frequencies_mhz' is missing or empty", source));
  for (auto& node : *frequencies) {
    auto megahertz = node.value<double>();
    if (!megahertz || node.is_string() || !(*megahertz > 0))
      throw Error(fmt::format("{}: a frequency in 'frequencies_mhz' is not a positive number", source));
    settings.frequencies.push_back(*megahertz * 1e6);
  }
  double microseconds = number(table, "recursion_us", source);
  if (!(microseconds > 0)) throw Error(fmt::format("{}: field 'recursion_us' = {} is not positive", source, microseconds));
  settings.recursion_seconds = microseconds * 1e-6;

  auto* figures = table["figure"].as_array();
  if (!figures || figures->empty()) throw Error(fmt::format("{}: no [[figure]] entries", source));
  for (auto& entry : *figures) {
    auto* figure_table = entry.as_table();
    if (!figure_table) throw Error(fmt::format("{}: a [[figure]] entry is not a table", source));
    Figure figure;
    figure.name = text(*figure_table, "name", source);
    auto where = fmt::format("{} {}", source, figure.name);
    refuse_unknown(*figure_table, {"name", "section", "kind", "rows"}, where);
    figure.section = text(*figure_table, "section", where);
    figure.kind = kind_from_name(text(*figure_table, "kind", where), where);
    auto* rows = (*figure_table)["rows"].as_array();
    if (!rows || rows->empty()) throw Error(fmt::format("{}: field 'rows' is missing or empty", where));
    for (size_t place = 0; place < rows->size(); ++place) {
      auto* row = (*rows)[place].as_table();
      auto row_where = fmt::format("{} row {}", where, place + 1);
      if (!row) throw Error(fmt::format("{}: not a table", row_where));
      figure.rows.push_back(parse_row(*row, figure.kind, row_where));
    }
    settings.figures.push_back(figure);
  }
  return settings;
}

Settings read_settings(const std::filesystem::path& path) { return parse_settings(read_file(path), path.string()); }

std::vector<StudyCell> read_study_cells(const std::filesystem::path& kit_cells, const std::filesystem::path& own_cells) {
  std::vector<StudyCell> cells;
  for (auto& cell : characterise::read_cells(kit_cells)) cells.push_back({cell, std::nullopt, cell.name});

  auto table = parse_toml(read_file(own_cells), own_cells.string());
  auto own = characterise::read_cells(own_cells);
  auto* entries = table["cell"].as_array();
  for (size_t place = 0; place < own.size(); ++place) {
    auto& entry = *(*entries)[place].as_table();
    auto where = fmt::format("{} cell {}", own_cells.string(), own[place].name);
    refuse_unknown(entry, {"name", "inputs", "output", "function", "netlist", "index_from"}, where);
    StudyCell cell{own[place], std::nullopt, own[place].name};
    if (entry["netlist"]) {
      cell.netlist = text(entry, "netlist", where);
      cell.index_from = text(entry, "index_from", where);
    } else if (entry["index_from"]) {
      throw Error(fmt::format("{}: field 'index_from' is only for a cell with its own netlist", where));
    }
    for (auto& known : cells)
      if (known.cell.name == cell.cell.name)
        throw Error(fmt::format("{}: cell {} is already in {}", own_cells.string(), cell.cell.name, kit_cells.string()));
    cells.push_back(cell);
  }
  return cells;
}

const StudyCell& find_study_cell(const std::vector<StudyCell>& cells, const std::string& name) {
  for (auto& cell : cells)
    if (cell.cell.name == name) return cell;
  throw Error(fmt::format("cell {} is in neither cell list", name));
}

std::vector<std::string> figure_cells(const Settings& settings) {
  std::vector<std::string> cells;
  for (auto& figure : settings.figures)
    for (auto& row : figure.rows)
      if (!row.cell.empty() && std::find(cells.begin(), cells.end(), row.cell) == cells.end()) cells.push_back(row.cell);
  return cells;
}

Stacks stacks_of(const netlist::Subckt& subckt, const std::string& output) {
  // Depth-first over the channels of one type, never through another stage's output
  std::map<std::string, std::set<bti::Channel>> meeting;
  for (auto& transistor : subckt.transistors) {
    meeting[transistor.drain].insert(transistor.channel);
    meeting[transistor.source].insert(transistor.channel);
  }
  auto series = [&](bti::Channel channel, const std::string& rail, bool longest) {
    std::optional<int> best;
    std::set<std::string> visited{output};
    std::function<void(const std::string&, int)> walk = [&](const std::string& net, int depth) {
      if (net == rail) {
        best = !best ? depth : longest ? std::max(*best, depth) : std::min(*best, depth);
        return;
      }
      if (net != output && meeting[net].size() > 1) return;
      for (auto& transistor : subckt.transistors) {
        if (transistor.channel != channel) continue;
        auto end = netlist::channel_end(transistor, net);
        if (!end || visited.count(*end)) continue;
        auto far = *end;
        visited.insert(far);
        walk(far, depth + 1);
        visited.erase(far);
      }
    };
    walk(output, 0);
    if (!best) throw Error(fmt::format("{}: no {} path from {} to {}", subckt.name,
                                       channel == bti::Channel::pmos ? "PMOS" : "NMOS", output, rail));
    return *best;
  };
  return {series(bti::Channel::pmos, "VDD", true), series(bti::Channel::nmos, "VSS", false)};
}

void check_row(const Figure& figure, const FigureRow& row, const netlist::Subckt& subckt, const std::string& output) {
  auto where = fmt::format("{} cannot use {}", figure.name, subckt.name);
  if (figure.kind == FigureKind::location) {
    std::set<bti::Channel> channels;
    for (auto& device : row.devices) {
      auto found = std::find_if(subckt.transistors.begin(), subckt.transistors.end(),
                                [&](auto& transistor) { return transistor.name == device; });
      if (found == subckt.transistors.end()) throw Error(fmt::format("{}: it has no transistor {}", where, device));
      channels.insert(found->channel);
    }
    if (channels.size() > 1)
      throw Error(fmt::format("{}: {} mixes PMOS and NMOS, and one edge shows one type", where, joined(row.devices, " and ")));
  }
  if (figure.kind == FigureKind::stack) {
    auto stacks = stacks_of(subckt, output);
    if (stacks.pmos_series != row.pmos_series || stacks.nmos_series != row.nmos_series)
      throw Error(fmt::format("{}: it has at most {} PMOS and at least {} NMOS in series, and the row asks for {} and {}",
                              where, stacks.pmos_series, stacks.nmos_series, row.pmos_series, row.nmos_series));
  }
}

std::vector<Ageing> ageings_of(const Settings& settings, const std::string& cell) {
  std::vector<Ageing> ageings;
  auto add = [&](const Ageing& ageing) {
    for (auto& known : ageings)
      if (known.key() == ageing.key()) return;
    ageings.push_back(ageing);
  };
  for (auto& figure : settings.figures)
    for (auto& row : figure.rows) {
      if (row.cell != cell) continue;
      switch (figure.kind) {
        case FigureKind::mechanism:
        case FigureKind::stack:
          for (auto mechanism : {Mechanism::nbti, Mechanism::pbti, Mechanism::both})
            add({mechanism, {}, settings.duty, bti::Reading::single_pair});
          break;
        case FigureKind::duty:
          // Both readings meet the calibration at the study's own duty, so one run serves both there
          for (auto reading : {bti::Reading::single_pair, bti::Reading::per_cycle}) {
            if (reading == bti::Reading::per_cycle && row.duty == settings.duty) continue;
            for (auto mechanism : {Mechanism::nbti, Mechanism::pbti}) add({mechanism, {}, row.duty, reading});
          }
          break;
        case FigureKind::location:
          add({Mechanism::both, row.devices, settings.duty, bti::Reading::single_pair});
          break;
        case FigureKind::shift:
        case FigureKind::frequency:
          break;
      }
    }
  return ageings;
}

}  // namespace snaq::studies
