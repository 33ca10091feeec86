#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "characterise/cells.h"
#include "checks/checks.h"
#include "liberty/parser.h"
#include "report/derate.h"

namespace snaq::checks {

// The port of one cell's pin in the bound check's netlist
std::string bound_port(const std::string& cell, const std::string& pin);

// A top module with one instance of each cell, every pin on a port of its own
std::string bound_netlist(const std::vector<const characterise::Cell*>& cells, const std::string& top);

// The files the bound check reads
struct BoundInputs {
  const report::Derate& derate;
  const liberty::Group& fresh_library;
  std::filesystem::path fresh_liberty, derate_tcl, script, folder;
};

// The fresh library under the derate bound in OpenSTA, at the derate playback's points
// of every default arc whose fresh delay is at least report::bound_least_fresh, against
// the playback's direct aged runs. One-sided: a derated delay below the aged run fails.
std::vector<Comparison> derate_bound_check(const std::vector<const characterise::Cell*>& cells,
                                           const BoundInputs& inputs, const std::vector<Comparison>& playback);

}  // namespace snaq::checks
