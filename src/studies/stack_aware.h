#pragma once

#include <array>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "netlist/netlist.h"

namespace snaq::studies {

// By stress rule: gate only first, stack aware second
using ByRule = std::array<double, 2>;

struct DeviceUnderRules {
  std::string cell, device, type;
  int position = 0;
  ByRule gamma{}, millivolts{};
};

// One library arc's delay at the centre, fresh and aged under each rule, seconds
struct ArcUnderRules {
  std::string cell, pin, when, table;
  double fresh = 0;
  ByRule aged{};

  double percent(int rule) const { return 100 * (aged[rule] - fresh) / fresh; }
  double change() const { return percent(1) - percent(0); }  // percentage points
};

struct StackAware {
  std::string first_line;
  std::string state;
  std::vector<DeviceUnderRules> devices;
  std::vector<ArcUnderRules> arcs;
};

// Whether the cell has a series chain of two or more devices on either side
bool has_stack(const netlist::Subckt& subckt);

nlohmann::json to_json(const std::vector<DeviceUnderRules>& devices, const std::vector<ArcUnderRules>& arcs);
void from_json(const nlohmann::json& json, const std::string& source, StackAware& study);

// Largest change of an arc's degradation in magnitude; the first wins a tie
size_t largest_change(const std::vector<ArcUnderRules>& arcs);

std::string stack_aware_markdown(const StackAware& study);

}  // namespace snaq::studies
