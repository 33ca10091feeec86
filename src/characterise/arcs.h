#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/cells.h"

namespace snaq::characterise {

enum Transition { rise = 0, fall = 1 };

// Liberty's timing_type of an arc
enum class ArcType { combinational, rising_edge, clear, preset };

std::string arc_type_name(ArcType type);
ArcType arc_type_from_name(const std::string& name);

// One assignment of the other inputs under which the output follows `pin`. A
// sequential cell's arc also names its output. Its clock arc holds no other input:
// each output edge sets the data pin to the level that gives it, with the stored bit
// opposite. Its clear and preset arcs start with the bit that the clear removes.
struct SideState {
  std::string pin;
  std::map<std::string, bool> others;
  bool positive = false;  // output moves with the pin
  ArcType type = ArcType::combinational;
  std::string output;     // a sequential cell's output, empty for a combinational cell

  std::string when() const;  // Liberty condition, such as "!B&!C"
  std::string sense() const;
  std::string key() const;   // pin, output and condition, unique in a cell
  bool sequential() const { return type != ArcType::combinational; }

  // The output edges that the arc has: both, or the one that a clear or preset gives
  std::vector<Transition> output_edges() const;
  bool input_rising(Transition output_edge) const;

  // Inputs held before the pin's edge that gives this output edge, the pin included
  std::map<std::string, bool> start_inputs(const Cell& cell, Transition output_edge) const;

  // Stored bit before and after that edge; a combinational cell's is false
  bool start_bit(const Cell& cell, Transition output_edge) const;
  bool end_bit(const Cell& cell, Transition output_edge) const;
};

// The output pin that a side state drives
const std::string& output_of(const Cell& cell, const SideState& state);

// The stored bit after `pin` moves to `level` from `inputs` with `bit` stored
bool next_bit(const Cell& cell, const std::map<std::string, bool>& inputs, bool bit, const std::string& pin,
              bool level);

// Every input vector of a sequential cell with each bit it can hold: one bit where the
// clear fixes it, both elsewhere
struct StoredVector {
  std::map<std::string, bool> inputs;
  bool bit = false;
};
std::vector<StoredVector> stored_vectors(const Cell& cell);

// A vector with its bit, as Liberty's when names it, such as "!CLK&D&RESET_B&Q&!Q_N"
std::string stored_condition(const Cell& cell, const StoredVector& vector);

std::vector<SideState> side_states(const Cell& cell, const std::string& pin);
std::vector<SideState> side_states(const Cell& cell);

// Every input vector of the cell, in binary counting order with the first input as the
// most significant bit.
std::vector<std::map<std::string, bool>> input_vectors(const std::vector<std::string>& inputs);

// Every vector of a combinational cell's other inputs in which an edge of `pin` moves
// no output, each with the pin low
std::vector<std::map<std::string, bool>> held_states(const Cell& cell, const std::string& pin);

std::string condition(const std::map<std::string, bool>& inputs, const std::vector<std::string>& order);

}  // namespace snaq::characterise
