#pragma once

#include <filesystem>
#include <set>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "characterise/table.h"
#include "formats/files.h"
#include "liberty/kit.h"

namespace snaq::report {

// One timing group of the written library, with one of its delay tables. A pin with
// one side state has a single group without a condition. A pin with several has a
// default group, which takes the slowest state at each point, and one group per state.
// A sequential cell's clock and clear arcs are each one group without a condition, the
// slowest of their states, under the output they drive, and hold only the output edges
// that their states give.
struct Arc {
  std::string pin;
  std::string when;  // "default" for the group without a condition
  characterise::Transition edge = characterise::rise;
  std::vector<characterise::SideState> states;
  std::string output{};  // the cell's output for a combinational cell

  std::string table() const;  // cell_rise or cell_fall
  bool sequential() const;
  std::string pins() const;   // the pin as the derate and findings files name it, such as "CLK->Q"
  bool input_rising(const characterise::SideState& state) const;
  std::string name(const std::string& cell) const;  // cell/pins/when/table
};

// The output that an arc drives; an arc built without one drives the cell's output
const std::string& arc_output(const characterise::Cell& cell, const Arc& arc);

std::vector<Arc> library_arcs(const characterise::Cell& cell, const std::set<std::string>& left_out = {});

// The arc with these names, its pin as pins() gives it; one the library would not
// hold fails
Arc library_arc(const characterise::Cell& cell, const std::string& pin, const std::string& when,
                const std::string& table);

// A result file from build/tables. One that does not read fails, naming the file.
characterise::CellResult read_result(const std::filesystem::path& path, const characterise::Cell& cell);

// Pins that either result leaves out of the library
std::set<std::string> left_out_pins(const characterise::Cell& cell, const characterise::CellResult& fresh,
                                    const characterise::CellResult& aged);

// Delay of an arc at one point of a result, in seconds. The point is matched with a
// relative tolerance of 1e-9, and a missing state or point fails.
double arc_delay(const characterise::CellResult& result, const Arc& arc, double slew, double load,
                 const std::string& source);

// Name of a library unit, such as "ns" for 1e-9 s
std::string unit_name(double scale, const std::string& base);

// Names of the unit-carrying columns of the derate and findings files
formats::UnitColumns unit_columns(const liberty::Units& units);

// A number field of a CSV file we write; anything else fails, naming `where`
double csv_number(const std::string& text, const std::string& where);

struct DerateRow {
  std::string cell, pin, when, table;        // pin as Arc::pins() gives it
  double slew = 0, load = 0;                 // library units
  double fresh = 0, aged = 0, increase = 0;  // library units
};

struct Derate {
  liberty::Units units;
  std::vector<DerateRow> rows;
};

// Every library arc of the cell at every point of the kit index (library units)
std::vector<DerateRow> derate_rows(const characterise::Cell& cell, const characterise::CellResult& fresh,
                                   const characterise::CellResult& aged, const liberty::Index& index,
                                   const liberty::Units& units, const std::set<std::string>& left_out);

std::string derate_csv(const Derate& derate);
Derate parse_derate(const std::string& text, const liberty::Units& units, const std::string& source);

// The increase of one arc on its kit index, library units, with the pin as
// Arc::pins() gives it
characterise::Table increase_table(const Derate& derate, const std::string& cell, const std::string& pin,
                                   const std::string& when, const std::string& table);

// Fresh delays below this are left out of a cell's bound, where a ratio means little
constexpr double bound_least_fresh = 20e-12;

// A cell's derate bound: its largest aged-to-fresh delay ratio over every arc and kit
// index point whose fresh delay is at least bound_least_fresh, and where it was found
struct CellBound {
  std::string cell;
  double factor = 0;
  std::string pin, when, table;
  double slew = 0, load = 0;  // library units
};

// One bound per cell, in the order the derate file first names them. A cell with no
// point at bound_least_fresh or more fails naming it.
std::vector<CellBound> derate_bounds(const Derate& derate);

// OpenSTA commands, one set_timing_derate -cell_delay -late per library cell
std::string derate_tcl(const std::vector<CellBound>& bounds, const std::string& first_line);

}  // namespace snaq::report
