#include "bti/profile.h"

#include <set>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "bti/parameters.h"
#include "text.h"

namespace snaq::bti {

namespace {

double number(const toml::table& table, const std::string& profile, const std::string& field) {
  auto node = table[field];
  if (!node) throw Error(fmt::format("profile {}: field '{}' is missing", profile, field));
  auto value = node.value<double>();
  if (!value) throw Error(fmt::format("profile {}: field '{}' is not a number", profile, field));
  return *value;
}

void check_duty(const std::string& profile, const std::string& field, double value) {
  if (!(value >= 0 && value <= 1))
    throw Error(fmt::format("profile {}: field '{}' = {} is outside 0 to 1", profile, field, value));
}

}  // namespace

double Profile::duty(const std::string& pin) const {
  auto found = pin_duty.find(pin);
  if (found != pin_duty.end()) return found->second;
  if (default_duty) return *default_duty;
  throw Error(fmt::format("profile {}: no duty for pin {} and no default", name, pin));
}

Profile parse_profile(const std::string& text, const std::string& name) {
  toml::table table;
  try {
    table = toml::parse(text);
  } catch (const toml::parse_error& error) {
    throw Error(fmt::format("profile {}: {}", name, error.description()));
  }

  static const std::set<std::string> known = {"years", "temperature", "duty", "frequency_mhz", "margin_pct",
                                              "relaxation", "activation_energy_ev", "activation_energy_source"};
  for (auto& [key, node] : table)
    if (!known.count(std::string(key.str())))
      throw Error(fmt::format("profile {}: unknown field '{}'", name, key.str()));

  Profile profile;
  profile.name = name;

  profile.years = number(table, name, "years");
  if (!(profile.years > 0))
    throw Error(fmt::format("profile {}: field 'years' = {} is not positive", name, profile.years));

  profile.temperature = number(table, name, "temperature");
  if (!(profile.temperature >= parameters::lowest_celsius && profile.temperature <= parameters::highest_celsius))
    throw Error(fmt::format("profile {}: field 'temperature' = {} is outside {} to {} C", name, profile.temperature,
                            parameters::lowest_celsius, parameters::highest_celsius));

  profile.margin = number(table, name, "margin_pct");
  if (!(profile.margin > 0 && profile.margin < 100))
    throw Error(fmt::format("profile {}: field 'margin_pct' = {} is outside 0 to 100", name, profile.margin));

  // Duty: one number for every input, or a table by pin with an optional default
  auto duty = table["duty"];
  if (!duty) throw Error(fmt::format("profile {}: field 'duty' is missing", name));
  if (auto value = duty.value<double>()) {
    check_duty(name, "duty", *value);
    profile.default_duty = *value;
  } else if (auto pins = duty.as_table()) {
    for (auto& [pin, node] : *pins) {
      auto field = fmt::format("duty.{}", pin.str());
      auto value = node.value<double>();
      if (!value) throw Error(fmt::format("profile {}: field '{}' is not a number", name, field));
      check_duty(name, field, *value);
      if (pin.str() == "default")
        profile.default_duty = *value;
      else
        profile.pin_duty[std::string(pin.str())] = *value;
    }
  } else {
    throw Error(fmt::format("profile {}: field 'duty' is neither a number nor a table", name));
  }

  if (auto relaxation = table["relaxation"]) {
    auto value = relaxation.value<std::string>();
    if (!value) throw Error(fmt::format("profile {}: field 'relaxation' is not a string", name));
    profile.reading = reading_from_name(*value);
  }

  // Toggle frequency, which only the per-cycle reading needs
  if (table["frequency_mhz"]) {
    double frequency_mhz = number(table, name, "frequency_mhz");
    if (!(frequency_mhz > 0))
      throw Error(fmt::format("profile {}: field 'frequency_mhz' = {} is not positive", name, frequency_mhz));
    profile.frequency = frequency_mhz * 1e6;
  } else if (profile.reading == Reading::per_cycle) {
    throw Error(fmt::format("profile {}: field 'frequency_mhz' is missing, and relaxation = \"{}\" needs it", name,
                            reading_name(profile.reading)));
  }

  // Activation energy override, only with its source
  bool has_energy = static_cast<bool>(table["activation_energy_ev"]);
  bool has_source = static_cast<bool>(table["activation_energy_source"]);
  if (has_energy && !has_source)
    throw Error(fmt::format("profile {}: field 'activation_energy_source' is missing, so the activation "
                            "energy given has no source", name));
  if (has_source && !has_energy)
    throw Error(fmt::format("profile {}: field 'activation_energy_ev' is missing, so the source given "
                            "has no value", name));
  if (has_energy) {
    double energy = number(table, name, "activation_energy_ev");
    if (!(energy > 0 && energy <= 2))
      throw Error(fmt::format("profile {}: field 'activation_energy_ev' = {} is not above 0 and at most 2 eV", name,
                              energy));
    auto source = table["activation_energy_source"].value<std::string>();
    if (!source) throw Error(fmt::format("profile {}: field 'activation_energy_source' is not a string", name));
    if (source->find_first_not_of(" \t") == std::string::npos)
      throw Error(fmt::format("profile {}: field 'activation_energy_source' is empty", name));
    profile.activation_energy = energy;
    profile.activation_energy_source = *source;
  }
  return profile;
}

Profile read_profile(const std::filesystem::path& path) {
  return parse_profile(read_file(path), path.stem().string());
}

}  // namespace snaq::bti
