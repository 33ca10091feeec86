#include "characterise/function.h"

#include <algorithm>
#include <cctype>

#include <fmt/format.h>

#include "text.h"

namespace snaq::characterise {

struct Function::Node {
  enum class Kind { variable, constant, invert, conjunction, disjunction, exclusive } kind;
  std::string name;
  bool value = false;
  std::shared_ptr<const Node> left, right;

  bool evaluate(const std::map<std::string, bool>& inputs) const {
    switch (kind) {
      case Kind::variable: {
        auto found = inputs.find(name);
        if (found == inputs.end()) throw Error(fmt::format("function input {} has no value", name));
        return found->second;
      }
      case Kind::constant: return value;
      case Kind::invert: return !left->evaluate(inputs);
      case Kind::conjunction: return left->evaluate(inputs) && right->evaluate(inputs);
      case Kind::disjunction: return left->evaluate(inputs) || right->evaluate(inputs);
      case Kind::exclusive: return left->evaluate(inputs) != right->evaluate(inputs);
    }
    return false;
  }
};

namespace {

using NodePointer = std::shared_ptr<const Function::Node>;
using Kind = Function::Node::Kind;

class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  NodePointer parse() {
    auto node = disjunction();
    skip_space();
    if (position_ != text_.size()) fail("unexpected character");
    return node;
  }

  std::vector<std::string> variables;

 private:
  [[noreturn]] void fail(const std::string& why) const {
    throw Error(fmt::format("function '{}': {} at column {}", text_, why, position_ + 1));
  }

  // At the end this is the null character that std::string keeps past its last one,
  // which no test below accepts
  char next() const { return text_[position_]; }

  void skip_space() {
    while (std::isspace(static_cast<unsigned char>(next()))) ++position_;
  }

  bool take(char symbol) {
    skip_space();
    if (next() == symbol) {
      ++position_;
      return true;
    }
    return false;
  }

  static NodePointer join(Kind kind, NodePointer left, NodePointer right) {
    return std::make_shared<Function::Node>(Function::Node{kind, "", false, left, right});
  }

  NodePointer disjunction() {
    auto node = conjunction();
    while (take('|') || take('+')) node = join(Kind::disjunction, node, conjunction());
    return node;
  }

  NodePointer exclusive() {
    auto node = factor();
    while (take('^')) node = join(Kind::exclusive, node, factor());
    return node;
  }

  bool starts_factor() {
    skip_space();
    char first = next();
    return first == '!' || first == '(' || std::isalnum(static_cast<unsigned char>(first)) || first == '_';
  }

  NodePointer conjunction() {
    auto node = exclusive();
    while (true) {
      if (take('&') || take('*')) {
        node = join(Kind::conjunction, node, exclusive());
      } else if (starts_factor()) {
        node = join(Kind::conjunction, node, exclusive());
      } else {
        return node;
      }
    }
  }

  NodePointer factor() {
    NodePointer node;
    if (take('!')) {
      node = join(Kind::invert, factor(), nullptr);
    } else if (take('(')) {
      node = disjunction();
      if (!take(')')) fail("missing ')'");
    } else {
      skip_space();
      size_t start = position_;
      while (std::isalnum(static_cast<unsigned char>(next())) || next() == '_') ++position_;
      if (start == position_) fail("expected an input");
      auto name = text_.substr(start, position_ - start);
      if (name == "0" || name == "1") {
        node = std::make_shared<Function::Node>(Function::Node{Kind::constant, "", name == "1", nullptr, nullptr});
      } else {
        if (std::find(variables.begin(), variables.end(), name) == variables.end()) variables.push_back(name);
        node = std::make_shared<Function::Node>(Function::Node{Kind::variable, name, false, nullptr, nullptr});
      }
    }
    while (take('\'')) node = join(Kind::invert, node, nullptr);
    return node;
  }

  const std::string& text_;
  size_t position_ = 0;
};

}  // namespace

Function Function::parse(const std::string& text) {
  Parser parser(text);
  Function function;
  function.root_ = parser.parse();
  function.text_ = text;
  function.variables_ = parser.variables;
  return function;
}

bool Function::evaluate(const std::map<std::string, bool>& inputs) const {
  return root_->evaluate(inputs);
}

}  // namespace snaq::characterise
