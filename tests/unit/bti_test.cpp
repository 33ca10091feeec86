#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "bti/model.h"
#include "bti/profile.h"
#include "bti/stress.h"
#include "characterise/cells.h"
#include "netlist/netlist.h"
#include "spice/pool.h"
#include "spice/vectors.h"
#include "error_text.h"
#include "scratch.h"
#include "text.h"

namespace fs = std::filesystem;
using snaq::Error;
using snaq::bti::Channel;
using snaq::bti::Model;
using snaq::bti::Profile;
using snaq::bti::Reading;

namespace {

const fs::path source_root = SNAQ_SOURCE_DIR;

constexpr double ten_years = 10 * 365.25 * 86400;

struct StressRun {
  snaq::spice::Outcome outcome;
  std::vector<snaq::bti::TransistorStress> stresses;
};

// Same steps as snaq stress: fresh netlist, one worker, gammas passed back through a file
StressRun stress_of(const std::string& cell_name, const Profile& profile) {
  auto cells = snaq::characterise::read_cells(source_root / "cells/cells.toml");
  auto corners = snaq::characterise::read_corners(source_root / "cells/corners.toml");
  auto& cell = snaq::characterise::find_cell(cells, cell_name);
  auto& corner = snaq::characterise::find_corner(corners, "slow");

  Scratch scratch("snaq_bti");
  auto netlist = scratch.path() / "netlists" / (cell.name + ".sp");
  auto result = scratch.path() / "stress.txt";
  snaq::write_file_atomic(netlist,
                          snaq::netlist::write_fresh(snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), cell.name)));

  auto outcomes = snaq::spice::run_pool({cell.name}, 1, scratch.path() / "runs", [&](size_t, snaq::spice::Session& session) {
    auto subckt = snaq::netlist::read_subckt(netlist, cell.name);
    std::vector<snaq::bti::VectorLevels> levels;
    for (auto& point : snaq::spice::run_vectors(session, cell, corner, subckt, netlist, source_root / "decks"))
      levels.push_back(snaq::bti::vector_levels(point.inputs, point.nets, profile));
    std::string text;
    for (auto& stress : snaq::bti::stress_fractions(subckt, levels, corner.vdd))
      text += fmt::format("{} {} {} {:.17g}\n", stress.name, stress.channel == Channel::pmos ? "pmos" : "nmos",
                          stress.stack_position, stress.gamma);
    snaq::write_file_atomic(result, text);
  });

  StressRun run;
  run.outcome = outcomes.at(0);
  if (!run.outcome.ok) return run;
  std::istringstream in(snaq::read_file(result));
  std::string name, channel;
  int position = 0;
  double gamma = 0;
  while (in >> name >> channel >> position >> gamma)
    run.stresses.push_back({name, channel == "pmos" ? Channel::pmos : Channel::nmos, position, gamma});
  return run;
}

const snaq::bti::TransistorStress* find_device(const StressRun& run, const std::string& name) {
  for (auto& stress : run.stresses)
    if (stress.name == name) return &stress;
  return nullptr;
}

std::string refusal(const std::string& text) {
  try {
    snaq::bti::parse_profile(text, "limits");
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

// A valid profile with one field replaced, or dropped when the value is empty
std::string profile_with(const std::string& field, const std::string& value) {
  std::vector<std::pair<std::string, std::string>> fields = {
      {"years", "10"}, {"temperature", "125"}, {"duty", "0.2"}, {"frequency_mhz", "166.66"}, {"margin_pct", "10"}};
  bool replaced = false;
  std::string text;
  for (auto& [name, setting] : fields) {
    if (name == field) {
      replaced = true;
      if (!value.empty()) text += name + " = " + value + "\n";
    } else {
      text += name + " = " + setting + "\n";
    }
  }
  if (!replaced) text += field + " = " + value + "\n";
  return text;
}

void expect_refused(const std::string& field, const std::string& value, const std::string& named) {
  auto text = profile_with(field, value);
  auto message = refusal(text);
  EXPECT_FALSE(message.empty()) << "accepted " << field << " = " << value;
  EXPECT_NE(message.find("'" + named + "'"), std::string::npos)
      << field << " = " << value << " refused without naming " << named << ": " << message;
}

// A valid profile at 55 C with the activation energy lines given, each dropped when empty
std::string profile_with_energy(const std::string& energy, const std::string& source) {
  auto text = profile_with("temperature", "55");
  if (!energy.empty()) text += "activation_energy_ev = " + energy + "\n";
  if (!source.empty()) text += "activation_energy_source = " + source + "\n";
  return text;
}

void expect_energy_refused(const std::string& energy, const std::string& source, const std::string& named) {
  auto message = refusal(profile_with_energy(energy, source));
  EXPECT_FALSE(message.empty()) << "accepted energy " << energy << ", source " << source;
  EXPECT_NE(message.find("'" + named + "'"), std::string::npos)
      << "energy " << energy << ", source " << source << " refused without naming " << named << ": " << message;
}

// N_IT at a stress temperature over N_IT at 125 C, same stress
double ratio_to_reference(const Model& model, double celsius) {
  return model.traps(0.5, ten_years, celsius) / model.traps(0.5, ten_years, 125);
}

Profile accepted(const std::string& field, const std::string& value) {
  auto text = profile_with(field, value);
  try {
    return snaq::bti::parse_profile(text, "limits");
  } catch (const Error& error) {
    ADD_FAILURE() << field << " = " << value << " refused: " << error.what();
  }
  return Profile();
}

}  // namespace

// Under hot10y A is high 20 % of the time, so the inv_8 PMOS sees a low gate 80 % of it
TEST(ShiftHandCalculation, Inv8UnderHot10y) {
  auto profile = snaq::bti::read_profile(source_root / "profiles/hot10y.toml");
  ASSERT_EQ(profile.name, "hot10y");
  ASSERT_EQ(profile.years, 10);
  ASSERT_EQ(profile.temperature, 125);
  ASSERT_EQ(profile.duty("A"), 0.2);

  auto run = stress_of("sg13g2_inv_8", profile);
  ASSERT_TRUE(run.outcome.ok) << "inv_8 stress run: " << run.outcome.message;
  ASSERT_EQ(run.stresses.size(), 2u);
  auto* pmos = find_device(run, "XP0");
  auto* nmos = find_device(run, "XN0");
  ASSERT_NE(pmos, nullptr) << "inv_8 has no XP0";
  ASSERT_NE(nmos, nullptr) << "inv_8 has no XN0";
  ASSERT_EQ(pmos->channel, Channel::pmos);
  ASSERT_EQ(nmos->channel, Channel::nmos);

  EXPECT_NEAR(pmos->gamma, 0.8, 1e-9) << "inv_8 PMOS gamma under hot10y";
  EXPECT_NEAR(nmos->gamma, 0.2, 1e-9) << "inv_8 NMOS gamma under hot10y";

  Model model(snaq::bti::kit_oxide(), profile.reading);
  double seconds = snaq::bti::seconds_from_years(profile.years);
  double pmos_shift = model.shift(pmos->channel, pmos->gamma, seconds, profile.temperature);
  double nmos_shift = model.shift(nmos->channel, nmos->gamma, seconds, profile.temperature);

  double pmos_by_hand = 53.16e-3 * std::pow(0.8 / 0.5, 1.0 / 6) * 1.5 / (1 + std::sqrt(0.5 * 0.2));
  double nmos_by_hand =
      53.16e-3 * 0.5 * (2.2404 / 1.9704) * std::pow(0.2 / 0.5, 1.0 / 6) * 1.5 / (1 + std::sqrt(0.5 * 0.8));
  EXPECT_NEAR(pmos_shift, pmos_by_hand, 0.005 * pmos_by_hand) << "inv_8 PMOS shift under hot10y";
  EXPECT_NEAR(nmos_shift, nmos_by_hand, 0.005 * nmos_by_hand) << "inv_8 NMOS shift under hot10y";
}

// Under leo5y A is high half the time, so both inv_8 devices are stressed half of it
TEST(ShiftHandCalculation, Inv8UnderLeo5y) {
  auto profile = snaq::bti::read_profile(source_root / "profiles/leo5y.toml");
  ASSERT_EQ(profile.name, "leo5y");
  ASSERT_EQ(profile.years, 5);
  ASSERT_EQ(profile.temperature, 55);
  ASSERT_EQ(profile.duty("A"), 0.5);
  ASSERT_FALSE(profile.activation_energy);

  auto run = stress_of("sg13g2_inv_8", profile);
  ASSERT_TRUE(run.outcome.ok) << "inv_8 stress run: " << run.outcome.message;
  ASSERT_EQ(run.stresses.size(), 2u);
  auto* pmos = find_device(run, "XP0");
  auto* nmos = find_device(run, "XN0");
  ASSERT_NE(pmos, nullptr) << "inv_8 has no XP0";
  ASSERT_NE(nmos, nullptr) << "inv_8 has no XN0";
  ASSERT_EQ(pmos->channel, Channel::pmos);
  ASSERT_EQ(nmos->channel, Channel::nmos);

  EXPECT_NEAR(pmos->gamma, 0.5, 1e-9) << "inv_8 PMOS gamma under leo5y";
  EXPECT_NEAR(nmos->gamma, 0.5, 1e-9) << "inv_8 NMOS gamma under leo5y";

  Model model(snaq::bti::kit_oxide(), profile.reading);
  double seconds = snaq::bti::seconds_from_years(profile.years);
  double pmos_shift = model.shift(pmos->channel, pmos->gamma, seconds, profile.temperature);
  double nmos_shift = model.shift(nmos->channel, nmos->gamma, seconds, profile.temperature);

  // Worked outside the model at gamma 0.5, E_a 0.49 eV, toxo 1.9704 and 2.2404 nm
  const double pmos_by_hand = 28.50e-3;
  const double nmos_by_hand = 16.20e-3;
  EXPECT_NEAR(pmos_shift, pmos_by_hand, 0.005 * pmos_by_hand) << "inv_8 PMOS shift under leo5y";
  EXPECT_NEAR(nmos_shift, nmos_by_hand, 0.005 * nmos_by_hand) << "inv_8 NMOS shift under leo5y";
}

TEST(Calibration, OxideFromTheKit) {
  auto oxide = snaq::bti::kit_oxide();
  EXPECT_DOUBLE_EQ(oxide.pmos_thickness, 1.9704e-9);
  EXPECT_DOUBLE_EQ(oxide.nmos_thickness, 2.2404e-9);
  EXPECT_DOUBLE_EQ(oxide.relative_permittivity, 3.9);

  Model model(oxide);
  EXPECT_NEAR(model.oxide_capacitance(Channel::pmos), 3.9 * 8.8541878128e-12 / 1.9704e-9, 1e-12);
  EXPECT_NEAR(model.oxide_capacitance(Channel::nmos), 3.9 * 8.8541878128e-12 / 2.2404e-9, 1e-12);
}

// Each of the three figures refused on its own, the others as in the kit
TEST(Calibration, OxideFigureNotAboveZeroIsRefused) {
  auto kit = snaq::bti::kit_oxide();
  EXPECT_NO_THROW(Model{kit});
  for (double value : {0.0, -1e-9}) {
    auto pmos = kit, nmos = kit, permittivity = kit;
    pmos.pmos_thickness = value;
    nmos.nmos_thickness = value;
    permittivity.relative_permittivity = value;
    EXPECT_THROW(Model{pmos}, Error) << value;
    EXPECT_THROW(Model{nmos}, Error) << value;
    EXPECT_THROW(Model{permittivity}, Error) << value;
  }
}

TEST(Calibration, TenYearsAreJulianYears) {
  EXPECT_DOUBLE_EQ(snaq::bti::seconds_from_years(10), 315576000.0);
}

TEST(Calibration, BothReadingsMeetTheReferenceShift) {
  for (auto reading : {Reading::single_pair, Reading::per_cycle}) {
    Model model(snaq::bti::kit_oxide(), reading);
    EXPECT_NEAR(model.shift(Channel::pmos, 0.5, ten_years, 125), 53.16e-3, 53.16e-3 * 1e-9)
        << snaq::bti::reading_name(reading);
  }
}

TEST(Calibration, ShiftGrowsAsSixthRootOfTime) {
  for (auto reading : {Reading::single_pair, Reading::per_cycle}) {
    Model model(snaq::bti::kit_oxide(), reading);
    for (auto channel : {Channel::pmos, Channel::nmos})
      for (double gamma : {0.2, 0.5, 0.8, 1.0}) {
        double once = model.shift(channel, gamma, ten_years, 125);
        double twice = model.shift(channel, gamma, 2 * ten_years, 125);
        EXPECT_NEAR(twice / once, std::pow(2.0, 1.0 / 6), 1e-9)
            << snaq::bti::reading_name(reading) << " gamma " << gamma;
      }
  }
}

TEST(Calibration, ZeroStressGivesZeroShift) {
  for (auto reading : {Reading::single_pair, Reading::per_cycle}) {
    Model model(snaq::bti::kit_oxide(), reading);
    EXPECT_EQ(model.shift(Channel::pmos, 0, ten_years, 125), 0) << snaq::bti::reading_name(reading);
    EXPECT_EQ(model.shift(Channel::nmos, 0, ten_years, 125), 0) << snaq::bti::reading_name(reading);
  }
}

TEST(Calibration, StressFractionOutsideZeroToOneIsRefused) {
  for (auto reading : {Reading::single_pair, Reading::per_cycle}) {
    Model model(snaq::bti::kit_oxide(), reading);
    for (auto channel : {Channel::pmos, Channel::nmos}) {
      EXPECT_THROW(model.shift(channel, -1e-9, ten_years, 125), Error);
      EXPECT_THROW(model.shift(channel, 1 + 1e-9, ten_years, 125), Error);
      EXPECT_NO_THROW(model.shift(channel, 0, ten_years, 125));
      EXPECT_NO_THROW(model.shift(channel, 1, ten_years, 125));
    }
  }
}

TEST(Temperature, LawAgainstItsClosedForm) {
  for (auto reading : {Reading::single_pair, Reading::per_cycle}) {
    Model model(snaq::bti::kit_oxide(), reading);
    for (double celsius : {-40.0, 25.0, 85.0, 125.0}) {
      double arrhenius = std::exp(-(0.49 / 8.617333262e-5) * (1 / (celsius + 273.15) - 1 / (125 + 273.15)));
      double by_hand = std::pow(arrhenius, 1.0 / 6);
      EXPECT_NEAR(ratio_to_reference(model, celsius), by_hand, 1e-9 * by_hand)
          << snaq::bti::reading_name(reading) << " at " << celsius << " C";
    }
  }
}

TEST(Temperature, RatiosToThreeDigits) {
  Model model(snaq::bti::kit_oxide());
  EXPECT_NEAR(ratio_to_reference(model, 85), 0.767, 0.0005);
  EXPECT_NEAR(ratio_to_reference(model, 55), 0.602, 0.0005);
  EXPECT_NEAR(ratio_to_reference(model, -40), 0.186, 0.0005);
}

TEST(Temperature, CalibrationDoesNotDependOnActivationEnergy) {
  Model given(snaq::bti::kit_oxide());
  Model doubled(snaq::bti::kit_oxide(), Reading::single_pair, 0.98);
  EXPECT_EQ(given.hydrogen_ratio(), doubled.hydrogen_ratio());
  EXPECT_EQ(given.growth_constant(125), doubled.growth_constant(125));
  EXPECT_NEAR(doubled.shift(Channel::pmos, 0.5, ten_years, 125), 53.16e-3, 53.16e-3 * 1e-9);
}

TEST(Temperature, ModelRefusesOutsideMinus40To125) {
  Model model(snaq::bti::kit_oxide());
  for (double celsius : {-40.1, 125.1}) {
    try {
      model.shift(Channel::pmos, 0.5, ten_years, celsius);
      ADD_FAILURE() << "shift at " << celsius << " C was computed";
    } catch (const Error& error) {
      std::string message = error.what();
      EXPECT_NE(message.find("temperature"), std::string::npos) << message;
      EXPECT_NE(message.find(fmt::format("{} C", celsius)), std::string::npos) << message;
    }
  }
  EXPECT_NO_THROW(model.shift(Channel::pmos, 0.5, ten_years, -40));
  EXPECT_NO_THROW(model.shift(Channel::pmos, 0.5, ten_years, 125));
}

TEST(Temperature, ProfileRefusesOutsideMinus40To125) {
  expect_refused("temperature", "-40.1", "temperature");
  expect_refused("temperature", "125.1", "temperature");
}

TEST(Temperature, ModelRefusesActivationEnergyNotAboveZero) {
  EXPECT_THROW(Model(snaq::bti::kit_oxide(), Reading::single_pair, 0), Error);
  EXPECT_THROW(Model(snaq::bti::kit_oxide(), Reading::single_pair, -0.49), Error);
  EXPECT_THROW(Model(snaq::bti::kit_oxide(), Reading::single_pair, std::nan("")), Error);
  EXPECT_NO_THROW(Model(snaq::bti::kit_oxide(), Reading::single_pair, 1e-6));
  EXPECT_EQ(Model(snaq::bti::kit_oxide()).activation_energy(), 0.49);
}

TEST(ActivationEnergy, OverrideSquaresTheRatios) {
  auto profile = snaq::bti::parse_profile(profile_with_energy("0.98", "\"doubled for this test\""), "doubled");
  ASSERT_TRUE(profile.activation_energy);
  EXPECT_EQ(*profile.activation_energy, 0.98);
  EXPECT_EQ(profile.activation_energy_source, "doubled for this test");

  Model given(snaq::bti::kit_oxide(), profile.reading);
  Model doubled(snaq::bti::kit_oxide(), profile.reading, *profile.activation_energy);
  for (double celsius : {-40.0, 25.0, 55.0, 85.0}) {
    double squared = std::pow(ratio_to_reference(given, celsius), 2);
    EXPECT_NEAR(ratio_to_reference(doubled, celsius), squared, 1e-9 * squared) << celsius << " C";
  }

  // 0.602 squared
  EXPECT_NEAR(ratio_to_reference(doubled, 55), 0.3622, 0.00005);
}

TEST(ActivationEnergy, ProfileWithoutOverrideKeepsNone) {
  auto profile = accepted("temperature", "55");
  EXPECT_FALSE(profile.activation_energy);
  EXPECT_EQ(profile.activation_energy_source, "");
}

TEST(ActivationEnergy, OneWithoutTheOtherIsRefused) {
  expect_energy_refused("0.98", "", "activation_energy_source");
  expect_energy_refused("", "\"doubled for this test\"", "activation_energy_ev");
}

TEST(ActivationEnergy, Limits) {
  expect_energy_refused("0", "\"doubled for this test\"", "activation_energy_ev");
  expect_energy_refused("-0.49", "\"doubled for this test\"", "activation_energy_ev");
  expect_energy_refused("2.5", "\"doubled for this test\"", "activation_energy_ev");
  expect_energy_refused("2.001", "\"doubled for this test\"", "activation_energy_ev");
  expect_energy_refused("nan", "\"doubled for this test\"", "activation_energy_ev");

  for (double energy : {1e-6, 2.0}) {
    auto text = profile_with_energy(fmt::format("{}", energy), "\"doubled for this test\"");
    try {
      EXPECT_EQ(snaq::bti::parse_profile(text, "limits").activation_energy, energy);
    } catch (const Error& error) {
      ADD_FAILURE() << energy << " eV refused: " << error.what();
    }
  }
}

TEST(ActivationEnergy, WrongTypesAreRefused) {
  expect_energy_refused("\"0.49\"", "\"doubled for this test\"", "activation_energy_ev");
  expect_energy_refused("true", "\"doubled for this test\"", "activation_energy_ev");
  expect_energy_refused("0.49", "0.49", "activation_energy_source");
  expect_energy_refused("0.49", "\"\"", "activation_energy_source");
  expect_energy_refused("0.49", "\"  \"", "activation_energy_source");
}

TEST(Recursion, ClosedFormIsKTimesSixthRootOfRhoGammaT) {
  Model model(snaq::bti::kit_oxide(), Reading::per_cycle);
  double growth = model.growth_constant(125);
  for (double gamma : {0.2, 0.5, 0.8}) {
    double rho = 1 / (1 + std::sqrt(0.5 * (1 - gamma)));
    double by_hand = growth * std::pow(rho * gamma * ten_years, 1.0 / 6);
    EXPECT_NEAR(model.traps(gamma, ten_years, 125), by_hand, 1e-12 * by_hand) << "gamma " << gamma;
  }
}

// One microsecond at the reference's three frequencies. Each 83.33 MHz period is
// 12.0 ns, so the counts round to 83, 167 and 333.
TEST(Recursion, ShortfallAfterOneMicrosecondFallsWithTheCycleCount) {
  Model model(snaq::bti::kit_oxide(), Reading::per_cycle);
  double growth = model.growth_constant(125);
  const std::vector<std::pair<double, long>> frequencies = {{83.33e6, 83}, {166.66e6, 167}, {333.33e6, 333}};
  for (double gamma : {0.5, 0.2, 0.8}) {
    double rho = 1 / (1 + std::sqrt(0.5 * (1 - gamma)));
    double previous = 1;
    for (auto [frequency, cycles] : frequencies) {
      SCOPED_TRACE(fmt::format("gamma {} at {} MHz", gamma, frequency / 1e6));
      auto point = snaq::bti::recursion_after(model, gamma, frequency, 1e-6, 125);
      ASSERT_EQ(point.cycles, cycles);
      EXPECT_EQ(point.frequency, frequency);

      double limit = growth * std::pow(rho * gamma * cycles / frequency, 1.0 / 6);
      EXPECT_NEAR(point.limit, limit, 1e-12 * limit);
      EXPECT_NEAR(point.shortfall, 1 - point.recursion / point.limit, 1e-15);

      EXPECT_GT(point.shortfall, 0);
      EXPECT_LT(point.shortfall, 0.6 / cycles) << "N * shortfall " << cycles * point.shortfall;
      EXPECT_LT(point.shortfall, previous);
      previous = point.shortfall;
    }
  }
}

// One cycle from no traps is one stress phase of gamma*T followed by one relaxation
TEST(Recursion, FirstCycleByHand) {
  Model model(snaq::bti::kit_oxide(), Reading::per_cycle);
  double growth = model.growth_constant(125);
  for (double gamma : {0.2, 0.5, 0.8}) {
    double period = 1 / 83.33e6;
    double by_hand = growth * std::pow(gamma * period, 1.0 / 6) / (1 + std::sqrt(0.5 * (1 - gamma)));
    auto point = snaq::bti::recursion_after(model, gamma, 83.33e6, period, 125);
    ASSERT_EQ(point.cycles, 1);
    EXPECT_NEAR(point.recursion, by_hand, 1e-12 * by_hand) << "gamma " << gamma;
  }
}

TEST(Recursion, RefusesWhatItCannotRun) {
  Model per_cycle(snaq::bti::kit_oxide(), Reading::per_cycle);
  Model single_pair(snaq::bti::kit_oxide(), Reading::single_pair);
  auto refusal_of = [&](const Model& model, double gamma, double frequency, double seconds) {
    return error_of([&] { snaq::bti::recursion_after(model, gamma, frequency, seconds, 125); });
  };
  auto refused = [&](const std::string& message, const std::string& named) {
    EXPECT_NE(message.find(named), std::string::npos) << "refused without naming " << named << ": '" << message << "'";
  };

  refused(refusal_of(single_pair, 0.5, 83.33e6, 1e-6), "per_cycle");
  refused(refusal_of(single_pair, 0.5, 83.33e6, 1e-6), "single_pair");

  refused(refusal_of(per_cycle, 0, 83.33e6, 1e-6), "stress fraction 0");
  refused(refusal_of(per_cycle, 1.000001, 83.33e6, 1e-6), "stress fraction 1.000001");
  EXPECT_EQ(refusal_of(per_cycle, 1e-9, 83.33e6, 1e-6), "");
  EXPECT_EQ(refusal_of(per_cycle, 1, 83.33e6, 1e-6), "");

  refused(refusal_of(per_cycle, 0.5, 0, 1e-6), "frequency 0 Hz");
  refused(refusal_of(per_cycle, 0.5, -83.33e6, 1e-6), "frequency -83330000 Hz");
  refused(refusal_of(per_cycle, 0.5, std::nan(""), 1e-6), "frequency nan Hz");
  refused(refusal_of(per_cycle, 0.5, 83.33e6, 0), "time 0 s");
  refused(refusal_of(per_cycle, 0.5, 83.33e6, -1e-6), "time -1e-06 s");

  // Half a cycle rounds to one, a little less to none
  refused(refusal_of(per_cycle, 0.5, 1e6, 0.49e-6), "0 whole cycles");
  EXPECT_EQ(refusal_of(per_cycle, 0.5, 1e6, 0.5e-6), "");

  refused(refusal_of(per_cycle, 0.5, 1e6 + 1, 1), "more than 1000000 cycles");
  EXPECT_EQ(refusal_of(per_cycle, 0.5, 1e6, 1), "");
}

TEST(Profile, ShippedProfileIsRead) {
  auto profile = snaq::bti::read_profile(source_root / "profiles/hot10y.toml");
  EXPECT_EQ(profile.name, "hot10y");
  EXPECT_EQ(profile.years, 10);
  EXPECT_EQ(profile.temperature, 125);
  EXPECT_EQ(profile.frequency, 166.66e6);
  EXPECT_EQ(profile.margin, 10);
  EXPECT_EQ(profile.reading, Reading::single_pair);
  EXPECT_EQ(profile.duty("A"), 0.2);
  EXPECT_EQ(profile.duty("B"), 0.2);
}

TEST(Profile, LongMissionProfilesAreRead) {
  auto leo = snaq::bti::read_profile(source_root / "profiles/leo5y.toml");
  EXPECT_EQ(leo.name, "leo5y");
  EXPECT_EQ(leo.years, 5);
  EXPECT_EQ(leo.temperature, 55);
  EXPECT_EQ(leo.duty("A"), 0.5);
  EXPECT_EQ(leo.frequency, 166.66e6);
  EXPECT_EQ(leo.margin, 10);

  auto geo = snaq::bti::read_profile(source_root / "profiles/geo15y.toml");
  EXPECT_EQ(geo.name, "geo15y");
  EXPECT_EQ(geo.years, 15);
  EXPECT_EQ(geo.temperature, 85);
  EXPECT_EQ(geo.duty("A"), 0.5);
  EXPECT_EQ(geo.frequency, 166.66e6);
  EXPECT_EQ(geo.margin, 10);
  EXPECT_FALSE(geo.activation_energy);
}

TEST(Profile, MissingFileIsRefused) {
  EXPECT_THROW(snaq::bti::read_profile(source_root / "tests/cases/no_such_profile.toml"), Error);
}

TEST(Profile, YearsLimits) {
  expect_refused("years", "0", "years");
  expect_refused("years", "-1", "years");
  EXPECT_EQ(accepted("years", "1e-3").years, 1e-3);
}

TEST(Profile, TemperatureLimits) {
  expect_refused("temperature", "-40.01", "temperature");
  expect_refused("temperature", "125.01", "temperature");
  EXPECT_EQ(accepted("temperature", "-40").temperature, -40);
  EXPECT_EQ(accepted("temperature", "125").temperature, 125);
}

TEST(Profile, DutyLimitsAsOneNumber) {
  expect_refused("duty", "-0.01", "duty");
  expect_refused("duty", "1.01", "duty");
  EXPECT_EQ(accepted("duty", "0").duty("A"), 0);
  EXPECT_EQ(accepted("duty", "1").duty("A"), 1);
}

TEST(Profile, DutyLimitsPerPin) {
  expect_refused("duty", "{ A = -0.01, B = 0.5 }", "duty.A");
  expect_refused("duty", "{ A = 0.5, B = 1.01 }", "duty.B");
  expect_refused("duty", "{ A = 0.5, default = 1.01 }", "duty.default");
  expect_refused("duty", "{ A = 0.5, default = -0.01 }", "duty.default");

  auto profile = accepted("duty", "{ A = 0, B = 1 }");
  EXPECT_EQ(profile.duty("A"), 0);
  EXPECT_EQ(profile.duty("B"), 1);
  EXPECT_THROW(profile.duty("C"), Error);

  profile = accepted("duty", "{ A = 1, default = 0 }");
  EXPECT_EQ(profile.duty("A"), 1);
  EXPECT_EQ(profile.duty("C"), 0);
}

TEST(Profile, DutyPerPinAsTableSection) {
  auto profile = snaq::bti::read_profile(source_root / "tests/cases/unequal_duty.toml");
  EXPECT_EQ(profile.name, "unequal_duty");
  EXPECT_EQ(profile.duty("A1"), 0.1);
  EXPECT_EQ(profile.duty("A2"), 0.9);
  EXPECT_EQ(profile.duty("S"), 0.9);
}

TEST(Profile, DutyOfTheWrongTypeIsRefused) {
  expect_refused("duty", "\"high\"", "duty");
  expect_refused("duty", "{ A = \"high\" }", "duty.A");
}

TEST(Profile, MarginLimits) {
  expect_refused("margin_pct", "0", "margin_pct");
  expect_refused("margin_pct", "100", "margin_pct");
  EXPECT_EQ(accepted("margin_pct", "0.01").margin, 0.01);
  EXPECT_EQ(accepted("margin_pct", "99.99").margin, 99.99);
}

TEST(Profile, FrequencyLimits) {
  expect_refused("frequency_mhz", "0", "frequency_mhz");
  expect_refused("frequency_mhz", "-166.66", "frequency_mhz");
  EXPECT_EQ(accepted("frequency_mhz", "0.001").frequency, 1e3);
}

TEST(Profile, MissingFieldsAreRefused) {
  for (std::string field : {"years", "temperature", "duty", "margin_pct"}) {
    auto message = refusal(profile_with(field, ""));
    EXPECT_NE(message.find("'" + field + "'"), std::string::npos) << "missing " << field << ": " << message;
    EXPECT_NE(message.find("missing"), std::string::npos) << "missing " << field << ": " << message;
  }
}

// Only the per-cycle reading takes the toggle frequency
TEST(Profile, FrequencyOnlyWhereThePerCycleReadingNeedsIt) {
  auto without = profile_with("frequency_mhz", "");
  auto profile = snaq::bti::parse_profile(without, "limits");
  EXPECT_FALSE(profile.frequency.has_value());
  EXPECT_EQ(snaq::bti::parse_profile(without + "relaxation = \"single_pair\"\n", "limits").frequency, std::nullopt);

  auto message = refusal(without + "relaxation = \"per_cycle\"\n");
  EXPECT_NE(message.find("'frequency_mhz'"), std::string::npos) << message;
  EXPECT_NE(message.find("per_cycle"), std::string::npos) << message;
  auto per_cycle = snaq::bti::parse_profile(profile_with("relaxation", "\"per_cycle\""), "limits");
  ASSERT_TRUE(per_cycle.frequency.has_value());
  EXPECT_DOUBLE_EQ(*per_cycle.frequency, 166.66e6);
}

TEST(Profile, MissingMarginIsRefused) {
  Scratch scratch("snaq_bti");
  auto path = scratch.path() / "nomargin.toml";
  snaq::write_file_atomic(path, "years = 10\ntemperature = 125\nduty = 0.2\nfrequency_mhz = 166.66\n");
  try {
    snaq::bti::read_profile(path);
    FAIL() << "a profile without a margin must fail";
  } catch (const snaq::Error& error) {
    EXPECT_NE(std::string(error.what()).find("margin_pct"), std::string::npos) << error.what();
  }
  snaq::write_file_atomic(path, "years = 10\ntemperature = 125\nduty = 0.2\nfrequency_mhz = 166.66\nmargin_pct = 10\n");
  EXPECT_EQ(snaq::bti::read_profile(path).margin, 10);
}

TEST(Profile, NumbersGivenAsTextAreRefused) {
  expect_refused("years", "\"10\"", "years");
  expect_refused("temperature", "\"125\"", "temperature");
  expect_refused("frequency_mhz", "\"166.66\"", "frequency_mhz");
  expect_refused("margin_pct", "\"10\"", "margin_pct");
}

TEST(Profile, UnknownFieldIsRefused) {
  expect_refused("humidity", "0.4", "humidity");
  expect_refused("Years", "10", "Years");
}

TEST(Profile, GarbledTomlIsRefused) {
  EXPECT_NE(refusal("years = = 10\n"), "");
  EXPECT_NE(refusal(profile_with("duty", "{ A = 0.5")), "");
  EXPECT_NE(refusal(profile_with("years", "10\nyears = 5")), "");
  EXPECT_NE(refusal(""), "");
}

TEST(Profile, RelaxationReading) {
  EXPECT_EQ(accepted("margin_pct", "10").reading, Reading::single_pair);
  EXPECT_EQ(accepted("relaxation", "\"single_pair\"").reading, Reading::single_pair);
  EXPECT_EQ(accepted("relaxation", "\"per_cycle\"").reading, Reading::per_cycle);

  auto message = refusal(profile_with("relaxation", "\"whole_population\""));
  EXPECT_NE(message.find("whole_population"), std::string::npos) << message;
  EXPECT_NE(refusal(profile_with("relaxation", "1")).find("'relaxation'"), std::string::npos);
  EXPECT_THROW(snaq::bti::reading_from_name("Per_cycle"), Error);
}

TEST(ReadingName, EachReadingByItsOwnName) {
  EXPECT_EQ(snaq::bti::reading_name(snaq::bti::Reading::single_pair), "single_pair");
  EXPECT_EQ(snaq::bti::reading_name(snaq::bti::Reading::per_cycle), "per_cycle");
  for (auto name : {"single_pair", "per_cycle"})
    EXPECT_EQ(snaq::bti::reading_name(snaq::bti::reading_from_name(name)), name);
}
