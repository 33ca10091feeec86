#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "characterise/function.h"

namespace snaq::characterise {

struct Cell {
  std::string name;
  std::vector<std::string> inputs;
  std::string output;
  Function function;
  bool release_only = false;  // left out of the default cell list
};

struct Corner {
  std::string name;
  std::string process;  // section of cornerMOSlv.lib
  double vdd = 0;
  double temperature = 0;
  std::string kit_library;

  std::filesystem::path kit_liberty() const;
};

std::vector<Cell> read_cells(const std::filesystem::path& path);
std::vector<Corner> read_corners(const std::filesystem::path& path);

const Cell& find_cell(const std::vector<Cell>& cells, const std::string& name);
const Corner& find_corner(const std::vector<Corner>& corners, const std::string& name);

}  // namespace snaq::characterise
