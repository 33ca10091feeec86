#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "characterise/characterise.h"
#include "liberty/kit.h"
#include "netlist/netlist.h"
#include "report/derate.h"

namespace snaq::report {

// One static CMOS stage on the way from a pin to the output: the stage output net
// with its edge, and the devices gated by the stage's input net that turn on. On a
// flip-flop's path a step may also pass the edge on from the net before through the
// channel of a transmission gate, whose devices are then the step's.
struct PathStep {
  std::string net;
  bool rising = false;
  std::vector<std::string> devices;
  std::vector<std::string> held{};  // on a flip-flop's path, devices of the step that were on already
};

using Path = std::vector<PathStep>;

// Every path of stages from `pin` to `output` whose last stage gives the output edge.
// A stage output is a net where PMOS and NMOS meet, and every stage inverts.
std::vector<Path> switching_paths(const netlist::Subckt& subckt, const std::string& pin, bool input_rising,
                                  const std::string& output, bool output_rising);

// The paths by which a side state's input edge gives `edge` at its output: the stage
// paths above for a combinational cell. A flip-flop's loops and transmission gates
// break the stages, so its steps are the nets where PMOS and NMOS meet that change
// between switch levels settled before and after the edge, with the storage nets
// started at the state's bit. A step follows the changed net that gates a device
// turning on in its chain to the new rail, or the changed net that the chain passes
// through, by the pass devices between. A path never comes back to a net it has passed.
//
// A pass device's stack position is the BTI table's, one past the stage that drives
// its channel, and its share is its own degradation aged alone, as any device's.
std::vector<Path> switching_paths(const netlist::Subckt& subckt, const characterise::Cell& cell,
                                  const characterise::SideState& state, characterise::Transition edge);

// A row of build/bti/<profile>.csv
struct Shift {
  std::string type;
  int stack_position = 0;
  double gamma = 0;
  double millivolts = 0;
};

struct ShiftRow {
  std::string cell, device;
  Shift shift;
};

std::string shifts_csv(const std::vector<ShiftRow>& rows);

// Shifts by cell and device
std::map<std::string, std::map<std::string, Shift>> parse_shifts(const std::string& text, const std::string& source);

struct Degradation {
  double slew = 0, load = 0;   // library units
  double fresh = 0, aged = 0;  // seconds

  double picoseconds() const { return (aged - fresh) * 1e12; }
  double percent() const { return 100 * (aged - fresh) / fresh; }
};

// Positions of the largest and smallest degradation in percent. The first wins a tie.
std::pair<size_t, size_t> extremes(const std::vector<Degradation>& points);

bool past_margin(const Degradation& point, double margin);

// Below this direct-run degradation in magnitude no share is given
constexpr double least_share_base = 0.1e-12;

struct DeviceShare {
  std::string device;
  bool held = false;
  double picoseconds = 0;  // aged alone less fresh
  double percent = 0;      // of the direct-run degradation, where given
};

// Share of the centre degradation due to each path device, each aged alone
struct Shares {
  double direct = 0;  // fully aged less fresh, picoseconds
  bool given = false;
  std::vector<DeviceShare> devices;

  double sum() const;
};

struct Finding {
  std::string cell, pin, when, table;
  std::string devices;
  Degradation centre, largest, smallest;
  bool centre_past = false;
  int points = 0;
  int points_past = 0;  // the worst of them is the largest
  Shares shares;
};

// Degradation of one arc on the kit's index. A fresh delay that is not positive fails,
// because the percentage has no meaning there.
Finding find_arc(const characterise::Cell& cell, const Arc& arc, const characterise::CellResult& fresh,
                 const characterise::CellResult& aged, const liberty::Index& index, const liberty::Units& units,
                 double margin);

// Path devices of an arc with their shifts, as one line of text. A default arc lists
// the distinct paths of its states.
std::string path_text(const netlist::Subckt& subckt, const characterise::Cell& cell, const Arc& arc,
                      const std::map<std::string, Shift>& shifts);

std::vector<Finding> cell_findings(const characterise::Cell& cell, const characterise::CellResult& fresh,
                                   const characterise::CellResult& aged, const liberty::Index& index,
                                   const liberty::Units& units, const netlist::Subckt& subckt,
                                   const std::map<std::string, Shift>& shifts, double margin,
                                   const std::set<std::string>& left_out);

// Largest degradation at the centre first
void sort_findings(std::vector<Finding>& findings);

struct Report {
  std::string first_line;
  std::string state;
  double margin = 0;
  liberty::Units units;
  int cells = 0;
  std::vector<Finding> findings;
  std::vector<std::string> left_out;  // "cell pin" entries
};

std::string findings_csv(const Report& report);
std::string findings_markdown(const Report& report);

// The written centre figures of each row, as the check reads them back
struct WrittenFinding {
  std::string cell, pin, when, table;
  double slew = 0, load = 0;  // library units
  double centre_ps = 0;
  double centre_percent = 0;
  double direct_ps = 0;
  std::vector<std::pair<std::string, double>> shares{};  // percent, empty where none is given
};

std::vector<WrittenFinding> parse_findings(const std::string& text, const liberty::Units& units,
                                           const std::string& source);

}  // namespace snaq::report
