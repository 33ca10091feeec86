#pragma once

#include <filesystem>
#include <string>

#include "bti/parameters.h"

namespace snaq::bti {

enum class Channel { pmos, nmos };

// How equation 2 of the reference is applied to a stress that repeats every input period.
enum class Reading {
  single_pair,  // one stress and one relaxation phase, t_o = gamma*t and t_r = (1 - gamma)*t
  per_cycle,    // each cycle's new traps relax, earlier ones are kept
};

Reading reading_from_name(const std::string& name);
std::string reading_name(Reading reading);

// Gate oxide of the kit's lv devices, thickness in metres.
struct Oxide {
  double pmos_thickness = 0;
  double nmos_thickness = 0;
  double relative_permittivity = 0;
};

Oxide read_oxide(const std::filesystem::path& parameter_library);
Oxide kit_oxide();

class Model {
 public:
  explicit Model(const Oxide& oxide, Reading reading = Reading::single_pair,
                 double activation_energy = parameters::activation_energy);

  // Threshold shift in volts after `seconds` of operation at stress fraction gamma.
  double shift(Channel channel, double gamma, double seconds, double celsius) const;

  // Interface traps per cm^2, closed form.
  double traps(double gamma, double seconds, double celsius) const;

  // Interface traps per cm^2 after a whole count of input periods, by the per-cycle recursion.
  double traps_after_cycles(double gamma, double period, long cycles, double celsius) const;

  double growth_constant(double celsius) const;
  double hydrogen_ratio() const { return hydrogen_ratio_; }
  double oxide_capacitance(Channel channel) const;
  Reading reading() const { return reading_; }
  double activation_energy() const { return activation_energy_; }

 private:
  double growth_constant_without_hydrogen(double celsius) const;

  Oxide oxide_;
  Reading reading_;
  double activation_energy_ = 0;  // eV
  double hydrogen_ratio_ = 0;
};

double seconds_from_years(double years);

// The per_cycle recursion after a short stress against its closed-form limit over the
// same whole count of cycles. Traps are per cm^2.
struct RecursionPoint {
  double frequency = 0;  // Hz
  long cycles = 0;
  double recursion = 0;
  double limit = 0;
  double shortfall = 0;  // 1 - recursion / limit
};

constexpr long most_recursion_cycles = 1000000;

RecursionPoint recursion_after(const Model& model, double gamma, double frequency, double seconds, double celsius);

}  // namespace snaq::bti
