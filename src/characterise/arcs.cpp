#include "characterise/arcs.h"

#include <algorithm>

#include <fmt/format.h>

#include "text.h"

namespace snaq::characterise {

std::vector<std::map<std::string, bool>> input_vectors(const std::vector<std::string>& inputs) {
  if (inputs.size() > 16) throw Error("more than 16 inputs");
  std::vector<std::map<std::string, bool>> vectors;
  size_t count = size_t{1} << inputs.size();
  for (size_t code = 0; code < count; ++code) {
    std::map<std::string, bool> vector;
    for (size_t bit = 0; bit < inputs.size(); ++bit)
      vector[inputs[bit]] = (code >> (inputs.size() - 1 - bit)) & 1;
    vectors.push_back(vector);
  }
  return vectors;
}

std::string condition(const std::map<std::string, bool>& inputs, const std::vector<std::string>& order) {
  std::string text;
  for (auto& name : order) {
    auto found = inputs.find(name);
    if (found == inputs.end()) continue;
    if (!text.empty()) text += "&";
    text += (found->second ? "" : "!") + name;
  }
  return text;
}

std::string SideState::when() const {
  std::vector<std::string> order;
  for (auto& [name, level] : others) order.push_back(name);
  return condition(others, order);
}

std::string arc_type_name(ArcType type) {
  switch (type) {
    case ArcType::combinational: return "combinational";
    case ArcType::rising_edge: return "rising_edge";
    case ArcType::clear: return "clear";
    case ArcType::preset: return "preset";
  }
  return "";
}

ArcType arc_type_from_name(const std::string& name) {
  for (auto type : {ArcType::combinational, ArcType::rising_edge, ArcType::clear, ArcType::preset})
    if (arc_type_name(type) == name) return type;
  throw Error(fmt::format("arc type '{}' is not one of combinational, rising_edge, clear and preset", name));
}

std::string SideState::sense() const {
  if (type == ArcType::rising_edge) return "non_unate";
  return positive ? "positive_unate" : "negative_unate";
}

std::string SideState::key() const {
  auto arc = sequential() ? pin + "->" + output : pin;
  return others.empty() ? arc : arc + ":" + when();
}

std::vector<Transition> SideState::output_edges() const {
  if (type == ArcType::clear) return {fall};
  if (type == ArcType::preset) return {rise};
  return {rise, fall};
}

bool SideState::input_rising(Transition output_edge) const {
  if (type == ArcType::rising_edge) return true;
  return (output_edge == rise) == positive;
}

namespace {

// Level of IQ after the clock edge that gives this output edge
bool bit_after(const Cell& cell, const SideState& state, Transition output_edge) {
  for (auto& state_output : cell.state_outputs)
    if (state_output.pin == state.output) return (output_edge == rise) != state_output.inverted;
  throw Error(fmt::format("{}: {} is not one of its outputs", cell.name, state.output));
}

}  // namespace

std::map<std::string, bool> SideState::start_inputs(const Cell& cell, Transition output_edge) const {
  if (type != ArcType::rising_edge) {
    auto inputs = others;
    inputs[pin] = !input_rising(output_edge);
    return inputs;
  }

  // The first vector with the clock low, the clear off and the data giving the bit
  bool after = bit_after(cell, *this, output_edge);
  for (auto& inputs : input_vectors(cell.inputs))
    if (!inputs.at(pin) && !cell.cleared(inputs) && cell.ff->next_state.evaluate(inputs) == after) return inputs;
  throw Error(fmt::format("{}: no input vector clocks a {} into {}", cell.name, after ? 1 : 0, output));
}

bool SideState::start_bit(const Cell& cell, Transition output_edge) const {
  if (type == ArcType::combinational) return false;
  if (type == ArcType::rising_edge) return !bit_after(cell, *this, output_edge);
  return true;
}

bool SideState::end_bit(const Cell& cell, Transition output_edge) const {
  if (type == ArcType::combinational) return false;
  return next_bit(cell, start_inputs(cell, output_edge), start_bit(cell, output_edge), pin, input_rising(output_edge));
}

const std::string& output_of(const Cell& cell, const SideState& state) {
  return state.output.empty() ? cell.output : state.output;
}

std::vector<std::map<std::string, bool>> held_states(const Cell& cell, const std::string& pin) {
  if (cell.sequential()) throw Error(fmt::format("{}: held states are for combinational cells", cell.name));
  if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
    throw Error(fmt::format("{}: {} is not an input", cell.name, pin));
  std::vector<std::map<std::string, bool>> held;
  for (auto& low : input_vectors(cell.inputs)) {
    if (low.at(pin)) continue;
    auto high = low;
    high[pin] = true;
    if (cell.function.evaluate(low) == cell.function.evaluate(high)) held.push_back(low);
  }
  return held;
}

bool next_bit(const Cell& cell, const std::map<std::string, bool>& inputs, bool bit, const std::string& pin,
              bool level) {
  if (!cell.sequential()) return bit;
  auto after = inputs;
  after[pin] = level;
  if (cell.cleared(after)) return false;
  if (pin == cell.ff->clocked_on && !inputs.at(pin) && level) return cell.ff->next_state.evaluate(after);
  return bit;
}

std::vector<StoredVector> stored_vectors(const Cell& cell) {
  std::vector<StoredVector> vectors;
  for (auto& inputs : input_vectors(cell.inputs)) {
    vectors.push_back({inputs, false});
    if (!cell.cleared(inputs)) vectors.push_back({inputs, true});
  }
  return vectors;
}

std::string stored_condition(const Cell& cell, const StoredVector& vector) {
  auto text = condition(vector.inputs, cell.inputs);
  for (auto& pin : cell.output_pins())
    text += fmt::format("&{}{}", cell.output_level(pin, vector.inputs, vector.bit) ? "" : "!", pin);
  return text;
}

namespace {

// The clock arc into each output, and the clear's arcs in every state of the other inputs
std::vector<SideState> sequential_states(const Cell& cell, const std::string& pin) {
  std::vector<SideState> states;
  auto& ff = *cell.ff;
  if (pin == ff.clocked_on) {
    for (auto& output : cell.output_pins()) states.push_back(SideState{pin, {}, false, ArcType::rising_edge, output});
    return states;
  }
  if (!ff.clear) return states;
  auto& variables = ff.clear->variables();
  if (std::find(variables.begin(), variables.end(), pin) == variables.end()) return states;

  std::vector<std::string> others;
  for (auto& input : cell.inputs)
    if (input != pin) others.push_back(input);
  for (auto& output : cell.output_pins())
    for (auto& vector : input_vectors(others)) {
      auto low = vector;
      low[pin] = false;
      auto high = vector;
      high[pin] = true;
      if (cell.cleared(low) == cell.cleared(high)) continue;
      bool active_high = cell.cleared(high);
      bool cleared_level = cell.output_level(output, active_high ? high : low, true);
      bool positive = cleared_level == active_high;
      states.push_back(
          SideState{pin, vector, positive, cleared_level ? ArcType::preset : ArcType::clear, output});
    }
  return states;
}

}  // namespace

std::vector<SideState> side_states(const Cell& cell, const std::string& pin) {
  if (cell.sequential()) return sequential_states(cell, pin);
  std::vector<std::string> others;
  for (auto& input : cell.inputs)
    if (input != pin) others.push_back(input);

  std::vector<SideState> states;
  for (auto& vector : input_vectors(others)) {
    auto low = vector;
    low[pin] = false;
    auto high = vector;
    high[pin] = true;
    bool output_low = cell.function.evaluate(low);
    bool output_high = cell.function.evaluate(high);
    if (output_low == output_high) continue;
    states.push_back(SideState{pin, vector, output_high});
  }
  if (states.empty()) throw Error(fmt::format("{}: output never follows pin {}", cell.name, pin));
  return states;
}

std::vector<SideState> side_states(const Cell& cell) {
  std::vector<SideState> states;
  for (auto& pin : cell.inputs) {
    auto pin_states = side_states(cell, pin);
    states.insert(states.end(), pin_states.begin(), pin_states.end());
  }
  return states;
}

}  // namespace snaq::characterise
