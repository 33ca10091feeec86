#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "characterise/cells.h"
#include "liberty/kit.h"
#include "liberty/parser.h"
#include "spice/session.h"

namespace snaq::checks {

struct Comparison {
  std::string key;  // check and item, such as energy:sg13g2_inv_8/fall_power
  std::string item;
  double value = 0;      // the written or product figure
  double reference = 0;  // the second simulation
  std::string bound;
  bool pass = false;
};

bool within_percent(double value, double reference, double percent);
bool within_factor(double value, double reference, double factor);

// A written library of one corner state, with what it takes to simulate its cells again
struct Written {
  const liberty::Group& library;
  liberty::Header header;
  const characterise::Corner& corner;
  std::filesystem::path netlists;
  std::filesystem::path decks;
};

// The four grid corners of the cell's first arc against runs with a 1 ps step
std::vector<Comparison> time_step_check(spice::Session& session, const characterise::Cell& cell, const Written& written);

// Written energy at the least load against ngspice's own integral of the supply
// current, and the supply energy at two loads against (C2 - C1)*V^2
std::vector<Comparison> energy_check(spice::Session& session, const characterise::Cell& cell, const Written& written);

// Written rise and fall capacitance of every input pin, at `slew` and the least load,
// against the charge from its source that ngspice's meas integrates
std::vector<Comparison> capacitance_check(spice::Session& session, const characterise::Cell& cell,
                                          const Written& written, double slew);

// Written leakage of every input state against an operating point of decks/leakage.sp
std::vector<Comparison> leakage_check(spice::Session& session, const characterise::Cell& cell, const Written& written);

// Signs of the gate-series sources in the aged netlist, and aged delays above fresh
// ones at one point of the cell's first arc
std::vector<Comparison> sense_check(spice::Session& session, const characterise::Cell& cell,
                                    const characterise::Corner& corner, const characterise::Thresholds& thresholds,
                                    const std::filesystem::path& fresh, const std::filesystem::path& aged,
                                    const std::filesystem::path& decks, double slew, double load);

// A failed comparison whose key is listed is a known miss: it is printed as such and
// does not fail. A listed key that now passes is an error, so the list stays true.
struct Verdict {
  std::string text;
  int failed = 0;
  int missed = 0;
  std::vector<std::string> stale;
};

Verdict judge(const std::vector<Comparison>& comparisons, const std::vector<std::string>& listed);

// Keys of the pending list's rows "check:STATE:KEY reason". A playback row is refused,
// because the derate playback is an accuracy check.
std::vector<std::string> listed_misses(const std::string& pending, const std::string& state);

}  // namespace snaq::checks
