#include "characterise/cells.h"

#include <algorithm>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "text.h"

namespace snaq::characterise {

namespace {

toml::table parse_toml(const std::filesystem::path& path) {
  try {
    return toml::parse(read_file(path));
  } catch (const toml::parse_error& error) {
    throw Error(fmt::format("{}: {}", path.string(), error.description()));
  }
}

template <typename Value>
Value field(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<Value>();
  if (!value) throw Error(fmt::format("{}: field '{}' is missing or of the wrong type", where, key));
  return *value;
}

}  // namespace

std::filesystem::path Corner::kit_liberty() const {
  return kit_path(fmt::format("libs.ref/sg13g2_stdcell/lib/{}.lib", kit_library));
}

std::vector<Cell> read_cells(const std::filesystem::path& path) {
  auto table = parse_toml(path);
  auto* entries = table["cell"].as_array();
  if (!entries || entries->empty()) throw Error(fmt::format("{}: no [[cell]] entries", path.string()));

  std::vector<Cell> cells;
  for (auto& entry : *entries) {
    auto* cell_table = entry.as_table();
    if (!cell_table) throw Error(fmt::format("{}: a [[cell]] entry is not a table", path.string()));
    Cell cell;
    cell.name = field<std::string>(*cell_table, "name", path.string());
    auto where = fmt::format("{} cell {}", path.string(), cell.name);
    cell.output = field<std::string>(*cell_table, "output", where);
    cell.function = Function::parse(field<std::string>(*cell_table, "function", where));
    auto* inputs = (*cell_table)["inputs"].as_array();
    if (!inputs || inputs->empty()) throw Error(fmt::format("{}: field 'inputs' is missing", where));
    for (auto& input : *inputs) {
      auto name = input.value<std::string>();
      if (!name) throw Error(fmt::format("{}: an input is not a string", where));
      cell.inputs.push_back(*name);
    }
    auto release_only = (*cell_table)["release_only"];
    if (release_only) {
      auto value = release_only.value<bool>();
      if (!value) throw Error(fmt::format("{}: field 'release_only' is not true or false", where));
      cell.release_only = *value;
    }
    for (auto& variable : cell.function.variables())
      if (std::find(cell.inputs.begin(), cell.inputs.end(), variable) == cell.inputs.end())
        throw Error(fmt::format("{}: function names {}, which is not an input", where, variable));
    cells.push_back(cell);
  }
  return cells;
}

std::vector<Corner> read_corners(const std::filesystem::path& path) {
  auto table = parse_toml(path);
  auto* entries = table["corner"].as_array();
  if (!entries || entries->empty()) throw Error(fmt::format("{}: no [[corner]] entries", path.string()));

  std::vector<Corner> corners;
  for (auto& entry : *entries) {
    auto* corner_table = entry.as_table();
    if (!corner_table) throw Error(fmt::format("{}: a [[corner]] entry is not a table", path.string()));
    Corner corner;
    corner.name = field<std::string>(*corner_table, "name", path.string());
    auto where = fmt::format("{} corner {}", path.string(), corner.name);
    corner.process = field<std::string>(*corner_table, "process", where);
    corner.vdd = field<double>(*corner_table, "vdd", where);
    corner.temperature = field<double>(*corner_table, "temperature", where);
    corner.kit_library = field<std::string>(*corner_table, "kit_library", where);
    corners.push_back(corner);
  }
  return corners;
}

const Cell& find_cell(const std::vector<Cell>& cells, const std::string& name) {
  for (auto& cell : cells)
    if (cell.name == name) return cell;
  throw Error(fmt::format("cell {} is not in the cell list", name));
}

const Corner& find_corner(const std::vector<Corner>& corners, const std::string& name) {
  for (auto& corner : corners)
    if (corner.name == name) return corner;
  throw Error(fmt::format("corner {} is not in the corner list", name));
}

}  // namespace snaq::characterise
