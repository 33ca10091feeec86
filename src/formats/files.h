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

// build/findings/<state>.csv, from snaq findings to the findings check
Columns findings_columns(const UnitColumns& units);

// One table point in build/tables/<state>/<cell>.json, from snaq characterise to the
// derates, findings and libraries
Columns point_columns();

}  // namespace snaq::formats
