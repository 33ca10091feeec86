#include "bti/model.h"

#include <cmath>
#include <regex>

#include <fmt/format.h>

#include "bti/parameters.h"
#include "text.h"

namespace snaq::bti {

namespace {

constexpr double electron_charge = 1.602176634e-19;      // C
constexpr double vacuum_permittivity = 8.8541878128e-12;  // F/m
constexpr double boltzmann = 8.617333262e-5;               // eV/K
constexpr double zero_celsius = 273.15;                    // K

double relaxation_divisor(double gamma) {
  return 1.0 + std::sqrt(parameters::xi * (1.0 - gamma));
}

// Closed form of each reading, per unit of K.
double traps_per_growth(Reading reading, double gamma, double seconds) {
  if (gamma <= 0) return 0;
  switch (reading) {
    case Reading::single_pair:
      return std::pow(gamma * seconds, 1.0 / 6.0) / relaxation_divisor(gamma);
    case Reading::per_cycle:
      return std::pow(gamma * seconds / relaxation_divisor(gamma), 1.0 / 6.0);
  }
  return 0;
}

double read_thickness(const std::string& text, const std::string& device) {
  // The first model card of each device type carries the nominal toxo; the corner
  // files only scale it by sg13g2_lv_<device>_toxo.
  std::regex pattern("toxo\\s*=\\s*'([0-9.eE+-]+)\\*sg13g2_lv_" + device + "_toxo'");
  std::smatch match;
  if (!std::regex_search(text, match, pattern))
    throw Error(fmt::format("no toxo for sg13g2_lv_{} in the kit's lv parameter library", device));
  return std::stod(match[1]);
}

}  // namespace

Reading reading_from_name(const std::string& name) {
  if (name == "single_pair") return Reading::single_pair;
  if (name == "per_cycle") return Reading::per_cycle;
  throw Error(fmt::format("relaxation reading '{}' is not single_pair or per_cycle", name));
}

std::string reading_name(Reading reading) {
  return reading == Reading::single_pair ? "single_pair" : "per_cycle";
}

Oxide read_oxide(const std::filesystem::path& parameter_library) {
  auto text = read_file(parameter_library);
  Oxide oxide;
  oxide.pmos_thickness = read_thickness(text, "pmos");
  oxide.nmos_thickness = read_thickness(text, "nmos");
  std::smatch match;
  if (!std::regex_search(text, match, std::regex("epsroxo\\s*=\\s*([0-9.eE+-]+)")))
    throw Error("no epsroxo in the kit's lv parameter library");
  oxide.relative_permittivity = std::stod(match[1]);
  return oxide;
}

Oxide kit_oxide() {
  return read_oxide(kit_path("libs.tech/ngspice/models/sg13g2_moslv_parm.lib"));
}

double seconds_from_years(double years) { return years * 365.25 * 86400.0; }

Model::Model(const Oxide& oxide, Reading reading, double activation_energy)
    : oxide_(oxide), reading_(reading), activation_energy_(activation_energy) {
  if (oxide.pmos_thickness <= 0 || oxide.nmos_thickness <= 0 || oxide.relative_permittivity <= 0)
    throw Error("oxide thickness and permittivity must be positive");
  if (!(activation_energy > 0 && std::isfinite(activation_energy)))
    throw Error(fmt::format("activation energy {} eV is not a positive number", activation_energy));

  // Solve kH/kH2 so that the PMOS meets the calibration shift at T_ref.
  double target_traps = parameters::calibration_shift * oxide_capacitance(Channel::pmos) /
                        (parameters::chi_nbti * electron_charge) * 1e-4;
  double per_growth = traps_per_growth(reading_, parameters::calibration_gamma,
                                       seconds_from_years(parameters::calibration_years));
  double growth = target_traps / per_growth;
  hydrogen_ratio_ = std::pow(growth / growth_constant_without_hydrogen(parameters::reference_celsius), 3.0);
}

double Model::oxide_capacitance(Channel channel) const {
  double thickness = channel == Channel::pmos ? oxide_.pmos_thickness : oxide_.nmos_thickness;
  return vacuum_permittivity * oxide_.relative_permittivity / thickness;
}

double Model::growth_constant_without_hydrogen(double celsius) const {
  if (!(celsius >= parameters::lowest_celsius && celsius <= parameters::highest_celsius))
    throw Error(fmt::format("stress temperature {} C is outside {} to {} C", celsius, parameters::lowest_celsius,
                            parameters::highest_celsius));

  // Arrhenius on D_H2 from the calibration temperature
  double kelvin = celsius + zero_celsius;
  double reference_kelvin = parameters::reference_celsius + zero_celsius;
  double diffusion =
      parameters::d_h2 * std::exp(-(activation_energy_ / boltzmann) * (1.0 / kelvin - 1.0 / reference_kelvin));

  return std::pow(parameters::kf * parameters::n0 / parameters::kr, 2.0 / 3.0) * std::pow(6.0 * diffusion, 1.0 / 6.0);
}

double Model::growth_constant(double celsius) const {
  return growth_constant_without_hydrogen(celsius) * std::cbrt(hydrogen_ratio_);
}

double Model::traps(double gamma, double seconds, double celsius) const {
  if (gamma < 0 || gamma > 1) throw Error(fmt::format("stress fraction {} is outside 0 to 1", gamma));
  if (seconds < 0) throw Error("stress time is negative");
  return growth_constant(celsius) * traps_per_growth(reading_, gamma, seconds);
}

double Model::traps_after_cycles(double gamma, double period, long cycles, double celsius) const {
  double growth = growth_constant(celsius);
  double stress = gamma * period;
  double traps = 0;
  for (long cycle = 0; cycle < cycles; ++cycle) {
    double equivalent = std::pow(traps / growth, 6.0);
    double stressed = growth * std::pow(equivalent + stress, 1.0 / 6.0);
    traps += (stressed - traps) / relaxation_divisor(gamma);
  }
  return traps;
}

RecursionPoint recursion_after(const Model& model, double gamma, double frequency, double seconds, double celsius) {
  if (model.reading() != Reading::per_cycle)
    throw Error(fmt::format("the recursion needs the per_cycle reading, not {}", reading_name(model.reading())));
  if (!(gamma > 0 && gamma <= 1))
    throw Error(fmt::format("stress fraction {} for the recursion is not above 0 and at most 1", gamma));
  if (!(frequency > 0 && std::isfinite(frequency)))
    throw Error(fmt::format("recursion frequency {} Hz is not a positive number", frequency));
  if (!(seconds > 0 && std::isfinite(seconds)))
    throw Error(fmt::format("recursion time {} s is not a positive number", seconds));

  // The recursion takes one step per cycle, so a mission's count would never finish
  double count = seconds * frequency;
  if (count >= most_recursion_cycles + 0.5)
    throw Error(fmt::format("{} s at {} Hz holds more than {} cycles for the recursion", seconds, frequency,
                            most_recursion_cycles));

  RecursionPoint point;
  point.frequency = frequency;
  point.cycles = std::lround(count);
  if (point.cycles < 1)
    throw Error(fmt::format("{} s at {} Hz holds {} whole cycles, fewer than 1", seconds, frequency, point.cycles));

  double period = 1 / frequency;
  point.recursion = model.traps_after_cycles(gamma, period, point.cycles, celsius);
  point.limit = model.traps(gamma, point.cycles * period, celsius);
  point.shortfall = 1 - point.recursion / point.limit;
  return point;
}

double Model::shift(Channel channel, double gamma, double seconds, double celsius) const {
  double chi = channel == Channel::pmos ? parameters::chi_nbti : parameters::chi_pbti;
  double traps_per_square_metre = traps(gamma, seconds, celsius) * 1e4;
  return (1.0 + parameters::m) * chi * electron_charge * traps_per_square_metre /
         oxide_capacitance(channel);
}

}  // namespace snaq::bti
