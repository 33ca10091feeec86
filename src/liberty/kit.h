#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "characterise/measure.h"
#include "liberty/parser.h"

namespace snaq::liberty {

// Units in SI per library unit, with the header lines that set them.
struct Units {
  double time = 0;
  double capacitance = 0;
  double voltage = 0;
  double current = 0;
  double leakage_power = 0;
  double resistance = 0;
  double energy() const { return capacitance * voltage * voltage; }
};

struct Header {
  Units units;
  characterise::Thresholds thresholds;
  std::vector<std::string> lines;  // unit and threshold statements, as Liberty text
};

struct Index {
  std::vector<double> slew, load;  // library units
};

// The middle slew and middle load of an index, in seconds and farads. An empty index fails.
struct Centre {
  double slew = 0, load = 0;
};

Centre index_centre(const Index& index, const Units& units, const std::string& cell);

Group read_library(const std::filesystem::path& path);
Header read_header(const Group& library);
// Whether a timing_type is a constraint, whose tables have indices of their own
bool is_constraint(const std::string& timing_type);

Index cell_index(const Group& library, const std::string& cell);

double lef_area(const std::filesystem::path& lef, const std::string& cell);
std::filesystem::path kit_lef();

}  // namespace snaq::liberty
