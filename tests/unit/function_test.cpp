#include <functional>
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/arcs.h"
#include "characterise/cells.h"
#include "characterise/function.h"
#include "text.h"

using snaq::characterise::Cell;
using snaq::characterise::Function;
using snaq::characterise::SideState;
using snaq::characterise::condition;
using snaq::characterise::input_vectors;
using snaq::characterise::side_states;

namespace {

using Levels = std::map<std::string, bool>;

Cell make_cell(const std::string& name, std::vector<std::string> inputs, const std::string& output,
               const std::string& function) {
  return Cell{name, std::move(inputs), output, Function::parse(function)};
}

// Compares a parsed function with the expected logic on every input vector
void expect_truth_table(const std::string& text, const std::vector<std::string>& inputs,
                        const std::function<bool(const Levels&)>& expected) {
  auto function = Function::parse(text);
  for (auto& vector : input_vectors(inputs))
    EXPECT_EQ(function.evaluate(vector), expected(vector))
        << text << " at " << condition(vector, inputs);
}

std::vector<std::string> whens(const std::vector<SideState>& states) {
  std::vector<std::string> conditions;
  for (auto& state : states) conditions.push_back(state.when());
  return conditions;
}

}  // namespace

// Operators

TEST(LibertyFunction, Inversion) {
  expect_truth_table("!A", {"A"}, [](const Levels& v) { return !v.at("A"); });
  expect_truth_table("A'", {"A"}, [](const Levels& v) { return !v.at("A"); });
  expect_truth_table("A''", {"A"}, [](const Levels& v) { return v.at("A"); });
  expect_truth_table("!!A", {"A"}, [](const Levels& v) { return v.at("A"); });
  expect_truth_table("(A&B)'", {"A", "B"}, [](const Levels& v) { return !(v.at("A") && v.at("B")); });
}

TEST(LibertyFunction, ExclusiveOr) {
  expect_truth_table("A^B", {"A", "B"}, [](const Levels& v) { return v.at("A") != v.at("B"); });
  expect_truth_table("(A^B)", {"A", "B"}, [](const Levels& v) { return v.at("A") != v.at("B"); });
}

TEST(LibertyFunction, ConjunctionSpellings) {
  auto both = [](const Levels& v) { return v.at("A") && v.at("B"); };
  expect_truth_table("A&B", {"A", "B"}, both);
  expect_truth_table("A*B", {"A", "B"}, both);
  expect_truth_table("A B", {"A", "B"}, both);
  expect_truth_table("A (B)", {"A", "B"}, both);
  expect_truth_table("A !B", {"A", "B"}, [](const Levels& v) { return v.at("A") && !v.at("B"); });
}

TEST(LibertyFunction, DisjunctionSpellings) {
  auto either = [](const Levels& v) { return v.at("A") || v.at("B"); };
  expect_truth_table("A|B", {"A", "B"}, either);
  expect_truth_table("A+B", {"A", "B"}, either);
  expect_truth_table(" A | B ", {"A", "B"}, either);
}

TEST(LibertyFunction, Constants) {
  expect_truth_table("A&1", {"A"}, [](const Levels& v) { return v.at("A"); });
  expect_truth_table("A|0", {"A"}, [](const Levels& v) { return v.at("A"); });
  expect_truth_table("A&0", {"A"}, [](const Levels&) { return false; });
  EXPECT_TRUE(Function::parse("1").variables().empty());
}

TEST(LibertyFunction, Parentheses) {
  expect_truth_table("(A|B)&C", {"A", "B", "C"},
                     [](const Levels& v) { return (v.at("A") || v.at("B")) && v.at("C"); });
  expect_truth_table("!(A|B|C)", {"A", "B", "C"},
                     [](const Levels& v) { return !(v.at("A") || v.at("B") || v.at("C")); });
  expect_truth_table("((A))", {"A"}, [](const Levels& v) { return v.at("A"); });
}

// Precedence is ! then ^ then & then |

TEST(LibertyFunction, InversionBindsTightest) {
  expect_truth_table("!A^B", {"A", "B"}, [](const Levels& v) { return !v.at("A") != v.at("B"); });
  expect_truth_table("!A&B", {"A", "B"}, [](const Levels& v) { return !v.at("A") && v.at("B"); });
  expect_truth_table("!A|B", {"A", "B"}, [](const Levels& v) { return !v.at("A") || v.at("B"); });
  expect_truth_table("A'&B", {"A", "B"}, [](const Levels& v) { return !v.at("A") && v.at("B"); });
}

TEST(LibertyFunction, ExclusiveOrBindsTighterThanAnd) {
  expect_truth_table("A^B&C", {"A", "B", "C"},
                     [](const Levels& v) { return (v.at("A") != v.at("B")) && v.at("C"); });
  expect_truth_table("A&B^C", {"A", "B", "C"},
                     [](const Levels& v) { return v.at("A") && (v.at("B") != v.at("C")); });
  expect_truth_table("A B^C", {"A", "B", "C"},
                     [](const Levels& v) { return v.at("A") && (v.at("B") != v.at("C")); });
}

TEST(LibertyFunction, AndBindsTighterThanOr) {
  expect_truth_table("A&B|C", {"A", "B", "C"},
                     [](const Levels& v) { return (v.at("A") && v.at("B")) || v.at("C"); });
  expect_truth_table("A|B&C", {"A", "B", "C"},
                     [](const Levels& v) { return v.at("A") || (v.at("B") && v.at("C")); });
  expect_truth_table("A|B C", {"A", "B", "C"},
                     [](const Levels& v) { return v.at("A") || (v.at("B") && v.at("C")); });
  expect_truth_table("!(A1&A2|B1&B2)", {"A1", "A2", "B1", "B2"}, [](const Levels& v) {
    return !((v.at("A1") && v.at("A2")) || (v.at("B1") && v.at("B2")));
  });
}

TEST(LibertyFunction, ExclusiveOrBindsTighterThanOr) {
  expect_truth_table("A|B^C", {"A", "B", "C"},
                     [](const Levels& v) { return v.at("A") || (v.at("B") != v.at("C")); });
  expect_truth_table("A^B|C", {"A", "B", "C"},
                     [](const Levels& v) { return (v.at("A") != v.at("B")) || v.at("C"); });
}

TEST(LibertyFunction, VariablesInOrderOfFirstUse) {
  auto function = Function::parse("!(A1&A2|B1&B2|A1)");
  EXPECT_EQ(function.variables(), (std::vector<std::string>{"A1", "A2", "B1", "B2"}));
  EXPECT_EQ(function.text(), "!(A1&A2|B1&B2|A1)");
}

TEST(LibertyFunction, GarbledTextIsRefused) {
  for (std::string text : {"A&(B", "A&&", "", "   ", "A|", "(A", "A)", "!", "A^", "A#B", "()", "A&(B|C))"})
    EXPECT_THROW(Function::parse(text), snaq::Error) << "'" << text << "'";
}

// The parser reads the null character past a text's end as its end, so one inside the
// text must not end it early
TEST(LibertyFunction, SpacesAtTheEndsAndANullCharacterInside) {
  EXPECT_TRUE(Function::parse("  A' ").evaluate({{"A", false}}));
  EXPECT_FALSE(Function::parse("A B ").evaluate({{"A", true}, {"B", false}}));
  EXPECT_THROW(Function::parse(std::string("A\0B", 3)), snaq::Error);
  EXPECT_THROW(Function::parse(std::string("A&\0", 3)), snaq::Error);
}

TEST(LibertyFunction, InputWithoutValueIsRefused) {
  auto function = Function::parse("A&B");
  EXPECT_THROW(function.evaluate({{"A", true}}), snaq::Error);
}

// Side states

TEST(SideStates, Nor3HasOneNegativeStatePerPin) {
  auto cell = make_cell("sg13g2_nor3_2", {"A", "B", "C"}, "Y", "!(A|B|C)");
  auto states = side_states(cell);
  ASSERT_EQ(states.size(), 3u);

  std::vector<std::string> pins = {"A", "B", "C"};
  std::vector<std::string> conditions = {"!B&!C", "!A&!C", "!A&!B"};
  for (size_t i = 0; i < states.size(); ++i) {
    EXPECT_EQ(states[i].pin, pins[i]);
    EXPECT_EQ(states[i].when(), conditions[i]);
    EXPECT_FALSE(states[i].positive);
    EXPECT_EQ(states[i].sense(), "negative_unate");
    EXPECT_EQ(states[i].key(), pins[i] + ":" + conditions[i]);
  }
  EXPECT_EQ(side_states(cell, "B").size(), 1u);
}

TEST(SideStates, InverterHasNoCondition) {
  auto cell = make_cell("sg13g2_inv_8", {"A"}, "Y", "!A");
  auto states = side_states(cell);
  ASSERT_EQ(states.size(), 1u);
  EXPECT_TRUE(states[0].others.empty());
  EXPECT_EQ(states[0].when(), "");
  EXPECT_EQ(states[0].key(), "A");
  EXPECT_EQ(states[0].sense(), "negative_unate");
}

TEST(SideStates, Xor2PinHasStatesOfOppositeSense) {
  auto cell = make_cell("sg13g2_xor2_1", {"A", "B"}, "X", "A^B");
  auto states = side_states(cell, "A");
  ASSERT_EQ(states.size(), 2u);
  EXPECT_EQ(whens(states), (std::vector<std::string>{"!B", "B"}));
  EXPECT_TRUE(states[0].positive);
  EXPECT_FALSE(states[1].positive);
  EXPECT_EQ(states[0].sense(), "positive_unate");
  EXPECT_EQ(states[1].sense(), "negative_unate");
  EXPECT_EQ(side_states(cell).size(), 4u);
}

TEST(SideStates, Mux2SelectNeedsUnequalData) {
  auto cell = make_cell("sg13g2_mux2_1", {"A0", "A1", "S"}, "X", "(A0&!S)|(A1&S)");
  auto states = side_states(cell, "S");
  ASSERT_EQ(states.size(), 2u);
  for (auto& state : states) EXPECT_NE(state.others.at("A0"), state.others.at("A1"));
  EXPECT_EQ(whens(states), (std::vector<std::string>{"!A0&A1", "A0&!A1"}));
  EXPECT_TRUE(states[0].positive);
  EXPECT_FALSE(states[1].positive);

  // Data pins follow whatever the other data pin does, always positive
  for (auto pin : {"A0", "A1"}) {
    auto data = side_states(cell, pin);
    EXPECT_EQ(data.size(), 2u) << pin;
    for (auto& state : data) EXPECT_TRUE(state.positive) << pin << " " << state.when();
  }
  EXPECT_EQ(whens(side_states(cell, "A0")), (std::vector<std::string>{"!A1&!S", "A1&!S"}));
}

TEST(SideStates, A22oiHasThreeStatesPerPin) {
  auto cell = make_cell("sg13g2_a22oi_1", {"A1", "A2", "B1", "B2"}, "Y", "!(A1&A2|B1&B2)");
  for (auto pin : {"A1", "A2", "B1", "B2"}) EXPECT_EQ(side_states(cell, pin).size(), 3u) << pin;
  auto states = side_states(cell);
  EXPECT_EQ(states.size(), 12u);
  for (auto& state : states) EXPECT_FALSE(state.positive) << state.key();
  EXPECT_EQ(whens(side_states(cell, "A1")), (std::vector<std::string>{"A2&!B1&!B2", "A2&!B1&B2", "A2&B1&!B2"}));
  EXPECT_EQ(whens(side_states(cell, "B2")), (std::vector<std::string>{"!A1&!A2&B1", "!A1&A2&B1", "A1&!A2&B1"}));
}

TEST(SideStates, PinTheOutputIgnoresIsRefused) {
  auto cell = make_cell("redundant", {"A", "B"}, "Y", "A&!A|B");
  EXPECT_THROW(side_states(cell, "A"), snaq::Error);
  EXPECT_THROW(side_states(cell), snaq::Error);

  // B still passes through for either level of A
  EXPECT_EQ(whens(side_states(cell, "B")), (std::vector<std::string>{"!A", "A"}));
}

// Input vectors and conditions

TEST(InputVectors, FirstInputIsTheMostSignificantBit) {
  auto vectors = input_vectors({"A", "B", "C"});
  ASSERT_EQ(vectors.size(), 8u);
  for (size_t code = 0; code < vectors.size(); ++code) {
    EXPECT_EQ(vectors[code].at("A"), bool(code & 4)) << code;
    EXPECT_EQ(vectors[code].at("B"), bool(code & 2)) << code;
    EXPECT_EQ(vectors[code].at("C"), bool(code & 1)) << code;
  }
  EXPECT_EQ(condition(vectors[1], {"A", "B", "C"}), "!A&!B&C");
  EXPECT_EQ(condition(vectors[4], {"A", "B", "C"}), "A&!B&!C");
  EXPECT_EQ(condition(vectors[6], {"A", "B", "C"}), "A&B&!C");
}

TEST(InputVectors, OrderFollowsTheListNotTheName) {
  auto vectors = input_vectors({"S", "A0"});
  ASSERT_EQ(vectors.size(), 4u);
  EXPECT_EQ(vectors[1], (Levels{{"S", false}, {"A0", true}}));
  EXPECT_EQ(vectors[2], (Levels{{"S", true}, {"A0", false}}));
}

TEST(InputVectors, NoInputGivesOneEmptyVector) {
  auto vectors = input_vectors({});
  ASSERT_EQ(vectors.size(), 1u);
  EXPECT_TRUE(vectors[0].empty());
}

TEST(InputVectors, SeventeenInputsAreRefused) {
  std::vector<std::string> inputs;
  for (int i = 0; i < 17; ++i) inputs.push_back("I" + std::to_string(i));
  EXPECT_THROW(input_vectors(inputs), snaq::Error);
}

TEST(Condition, FollowsTheGivenOrder) {
  Levels levels{{"A", true}, {"B", false}, {"C", true}};
  EXPECT_EQ(condition(levels, {"A", "B", "C"}), "A&!B&C");
  EXPECT_EQ(condition(levels, {"C", "B", "A"}), "C&!B&A");
  EXPECT_EQ(condition(levels, {"C", "A"}), "C&A");
  EXPECT_EQ(condition(levels, {"D", "B"}), "!B");
  EXPECT_EQ(condition({}, {"A"}), "");
}
