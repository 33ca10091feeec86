#pragma once

#include <functional>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "liberty/kit.h"

namespace report_cases {

using snaq::characterise::Cell;
using snaq::characterise::CellResult;
using snaq::characterise::Function;
using snaq::characterise::Transition;

inline Cell inverter() { return {"sg13g2_inv_8", {"A"}, "Y", Function::parse("!A")}; }
inline Cell nor3() { return {"sg13g2_nor3_2", {"A", "B", "C"}, "Y", Function::parse("!(A|B|C)")}; }
inline Cell xor2() { return {"sg13g2_xor2_1", {"A", "B"}, "X", Function::parse("A^B")}; }

inline snaq::liberty::Units nanoseconds_and_picofarads() {
  snaq::liberty::Units units;
  units.time = 1e-9;
  units.capacitance = 1e-12;
  units.voltage = 1;
  return units;
}

// Delay of a state's output edge at a point, all in SI
using DelayOf = std::function<double(size_t state, Transition edge, double slew, double load)>;

// A result on the given index (library units of `units`), every point from `delay`
inline CellResult result_of(const Cell& cell, const std::string& corner_state, const std::vector<double>& slews,
                            const std::vector<double>& loads, const snaq::liberty::Units& units,
                            const DelayOf& delay) {
  CellResult result;
  result.cell = cell.name;
  result.corner_state = corner_state;
  result.states = snaq::characterise::side_states(cell);
  for (double slew : slews) result.grid.slew.push_back(slew * units.time);
  for (double load : loads) result.grid.load.push_back(load * units.capacitance);
  result.grid.points.resize(result.states.size());
  for (size_t state = 0; state < result.states.size(); ++state)
    for (double slew : result.grid.slew)
      for (double load : result.grid.load) {
        snaq::characterise::Point point;
        for (auto edge : {snaq::characterise::rise, snaq::characterise::fall}) {
          point.delay[edge] = delay(state, edge, slew, load);
          point.slew[edge] = 2 * point.delay[edge];
        }
        result.grid.points[state][{slew, load}] = point;
      }
  return result;
}

}  // namespace report_cases
