#include "formats/files.h"

namespace snaq::formats {

Columns shift_columns() { return {"cell", "device", "type", "stack_position", "gamma", "dvth_mv"}; }

Columns derate_columns(const UnitColumns& units) {
  return {"cell",
          "pin",
          "when",
          "table",
          units.in_time("input_slew"),
          units.in_capacitance("load"),
          units.in_time("fresh"),
          units.in_time("aged"),
          units.in_time("increase")};
}

Columns findings_columns(const UnitColumns& units) {
  return {"cell",
          "pin",
          "when",
          "table",
          units.in_time("centre_slew"),
          units.in_capacitance("centre_load"),
          units.in_time("centre_fresh"),
          units.in_time("centre_aged"),
          "centre_ps",
          "centre_pct",
          "largest_pct",
          "largest_ps",
          units.in_time("largest_slew"),
          units.in_capacitance("largest_load"),
          "smallest_pct",
          "smallest_ps",
          units.in_time("smallest_slew"),
          units.in_capacitance("smallest_load"),
          "centre_past_margin",
          "points_past_margin",
          "devices",
          "direct_ps",
          "held_on",
          "device_ps",
          "shares_pct",
          "share_sum_pct"};
}

Columns point_columns() {
  return {"slew",        "load",        "delay_rise",  "delay_fall",       "slew_rise",
          "slew_fall",   "energy_rise", "energy_fall", "capacitance_rise", "capacitance_fall"};
}

Columns kit_reference_columns() { return {"cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"}; }

Columns kit_error_columns() { return {"kind", "low_pct", "high_pct", "count"}; }

Columns closed_form_columns() { return {"cell", "pin", "when", "table", "estimate_pct", "simulated_pct"}; }

}  // namespace snaq::formats
