#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "bti/model.h"
#include "characterise/cells.h"
#include "netlist/netlist.h"

namespace snaq::studies {

enum class Mechanism { nbti, pbti, both };

std::string mechanism_name(Mechanism mechanism);

// How one run ages a cell: one mechanism at a duty under a relaxation reading, or the
// named devices alone with the shifts that both mechanisms give them
struct Ageing {
  Mechanism mechanism = Mechanism::both;
  std::vector<std::string> devices;
  double duty = 0.5;
  bti::Reading reading = bti::Reading::single_pair;

  std::string key() const;
};

enum class FigureKind { shift, mechanism, duty, location, stack, frequency };

// One line of a figure with the reference's own percentages, where its text gives them
struct FigureRow {
  std::string gate;  // the reference's name for its gate
  std::string cell;
  std::optional<double> nbti, pbti;
  double duty = 0;
  std::vector<std::string> devices;
  std::string place;
  std::optional<double> percent;
  int pmos_series = 0, nmos_series = 0;
  std::string channel;
  std::optional<double> millivolts;
};

struct Figure {
  std::string name;
  std::string section;
  FigureKind kind = FigureKind::mechanism;
  std::vector<FigureRow> rows;
};

// A cell a figure runs: a kit cell, or a gate of ours with its own netlist whose centre
// point comes from the kit's index of a cell of the same drive
struct StudyCell {
  characterise::Cell cell;
  std::optional<std::filesystem::path> netlist;
  std::string index_from;
};

struct Settings {
  std::string corner;
  double years = 0;
  double temperature = 0;
  double duty = 0;
  std::vector<double> frequencies;  // Hz
  double recursion_seconds = 0;
  std::vector<Figure> figures;
};

Settings parse_settings(const std::string& text, const std::string& source);
Settings read_settings(const std::filesystem::path& path);

// Cells of cells/cells.toml and of cells/studies.toml, which may also give `netlist`
// and `index_from`
std::vector<StudyCell> read_study_cells(const std::filesystem::path& kit_cells, const std::filesystem::path& own_cells);

const StudyCell& find_study_cell(const std::vector<StudyCell>& cells, const std::string& name);

// Every cell the figures name, once each, in the order first named
std::vector<std::string> figure_cells(const Settings& settings);

// Largest count of PMOS in series on a path from the output to VDD, and least count of
// NMOS in series on a path from the output to VSS
struct Stacks {
  int pmos_series = 0, nmos_series = 0;
};

Stacks stacks_of(const netlist::Subckt& subckt, const std::string& output);

// Fails naming the figure and the cell where the cell cannot serve the row: a device
// that it does not hold, devices of both types aged alone together, or stacks other
// than the row states
void check_row(const Figure& figure, const FigureRow& row, const netlist::Subckt& subckt, const std::string& output);

// Every ageing the figures need of one cell, each once
std::vector<Ageing> ageings_of(const Settings& settings, const std::string& cell);

}  // namespace snaq::studies
