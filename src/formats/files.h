#pragma once

#include <string>

#include "formats/columns.h"

namespace snaq::formats {

// build/bti/<profile>.csv, from snaq age to snaq findings
Columns shift_columns();

// Columns whose names carry the library's time and capacitance units (ns, pf)
struct UnitColumns {
  std::string time, capacitance;

  std::string in_time(const std::string& stem) const { return stem + "_" + time; }
  std::string in_capacitance(const std::string& stem) const { return stem + "_" + capacitance; }
};

// build/derate/<state>.csv, from snaq derate to the derate playback
Columns derate_columns(const UnitColumns& units);

// build/findings/<state>.csv, from snaq findings to the findings check. The shares of
// the path devices are text fields such as "XN0 61.20; XN1 40.10", or "none".
Columns findings_columns(const UnitColumns& units);

// One table point in build/tables/<state>/<cell>.json, from snaq characterise to the
// derates, findings and libraries
Columns point_columns();

// Sign-off's models/reference.<corner>.csv, read by snaq plots
Columns kit_reference_columns();

// build/plots/kit_error_<corner>.csv, from snaq plots to plots/kit_error.gp
Columns kit_error_columns();

// build/plots/closed_form_<corner>_<profile>.csv, from snaq plots to plots/closed_form.gp
Columns closed_form_columns();

}  // namespace snaq::formats
