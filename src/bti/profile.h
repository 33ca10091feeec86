#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>

#include "bti/model.h"

namespace snaq::bti {

struct Profile {
  std::string name;
  double years = 0;
  double temperature = 0;  // stress temperature, C
  std::optional<double> frequency;  // input toggle frequency, Hz
  double margin = 0;       // timing margin, percent
  Reading reading = Reading::single_pair;
  std::optional<double> default_duty;
  std::map<std::string, double> pin_duty;

  // Team override of parameters::activation_energy, eV, with the document it comes from
  std::optional<double> activation_energy;
  std::string activation_energy_source;

  double duty(const std::string& pin) const;
};

Profile read_profile(const std::filesystem::path& path);
Profile parse_profile(const std::string& text, const std::string& name);

}  // namespace snaq::bti
