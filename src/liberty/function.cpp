// ----------------------------------------------------------------------------
// function.cpp  Liberty boolean function expressions
// ----------------------------------------------------------------------------
#include "liberty/function.hpp"

#include <cctype>
#include <cstring>
#include <set>

#include "common/error.hpp"

namespace ogive::liberty {

struct Function::Node {
  enum class Kind { constant, pin, negate, conjunction, disjunction, exclusive };
  Kind kind = Kind::constant;
  bool constant = false;
  std::string pin;
  std::shared_ptr<const Node> left, right;
};

namespace {

using Node = Function::Node;
using NodePointer = std::shared_ptr<const Node>;

NodePointer make(Node::Kind kind, NodePointer left, NodePointer right = nullptr) {
  auto node = std::make_shared<Node>();
  node->kind = kind;
  node->left = std::move(left);
  node->right = std::move(right);
  return node;
}

bool is_pin_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool is_pin_char(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']' || c == '.';
}

// ----------------------------------------------------------------------------
// recursive descent, precedence ! ' > & * space > ^ > | +
// ----------------------------------------------------------------------------
class Reader {
public:
  explicit Reader(const std::string& text) : text_(text) {}

  NodePointer read() {
    NodePointer root = disjunction();
    skip_blank();
    if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
    return root;
  }

private:
  const std::string& text_;
  std::size_t position_ = 0;

  [[noreturn]] void fail(const std::string& reason) const {
    throw Error("malformed function \"" + text_ + "\" at column " + std::to_string(position_ + 1) +
                ": " + reason);
  }

  void skip_blank() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
      ++position_;
  }

  bool accept(const char* symbols) {
    skip_blank();
    if (position_ < text_.size() && std::strchr(symbols, text_[position_]) != nullptr) {
      ++position_;
      return true;
    }
    return false;
  }

  bool starts_operand() {
    skip_blank();
    if (position_ >= text_.size()) return false;
    char c = text_[position_];
    return is_pin_start(c) || c == '(' || c == '!' || c == '0' || c == '1';
  }

  NodePointer disjunction() {
    NodePointer left = exclusive();
    while (accept("|+")) left = make(Node::Kind::disjunction, left, exclusive());
    return left;
  }

  NodePointer exclusive() {
    NodePointer left = conjunction();
    while (accept("^")) left = make(Node::Kind::exclusive, left, conjunction());
    return left;
  }

  // Juxtaposed operands separated by blanks are an AND.
  NodePointer conjunction() {
    NodePointer left = unary();
    while (true) {
      if (accept("&*"))
        left = make(Node::Kind::conjunction, left, unary());
      else if (starts_operand())
        left = make(Node::Kind::conjunction, left, unary());
      else
        return left;
    }
  }

  NodePointer unary() {
    if (accept("!")) return make(Node::Kind::negate, unary());
    NodePointer operand = primary();
    while (accept("'")) operand = make(Node::Kind::negate, operand);
    return operand;
  }

  NodePointer primary() {
    skip_blank();
    if (position_ >= text_.size()) fail("operand expected at end of text");
    char c = text_[position_];
    if (c == '(') {
      ++position_;
      NodePointer inner = disjunction();
      if (!accept(")")) fail("')' expected");
      return inner;
    }
    if (c == '0' || c == '1') {
      ++position_;
      if (position_ < text_.size() && is_pin_char(text_[position_])) fail("bad constant");
      auto node = std::make_shared<Node>();
      node->kind = Node::Kind::constant;
      node->constant = c == '1';
      return node;
    }
    if (!is_pin_start(c)) fail("operand expected");
    std::size_t start = position_;
    while (position_ < text_.size() && is_pin_char(text_[position_])) ++position_;
    auto node = std::make_shared<Node>();
    node->kind = Node::Kind::pin;
    node->pin = text_.substr(start, position_ - start);
    return node;
  }
};

bool evaluate_node(const Node& node, const std::map<std::string, bool>& inputs) {
  switch (node.kind) {
    case Node::Kind::constant:
      return node.constant;
    case Node::Kind::pin: {
      auto found = inputs.find(node.pin);
      if (found == inputs.end()) throw Error("function refers to pin " + node.pin + " with no value");
      return found->second;
    }
    case Node::Kind::negate:
      return !evaluate_node(*node.left, inputs);
    case Node::Kind::conjunction:
      return evaluate_node(*node.left, inputs) && evaluate_node(*node.right, inputs);
    case Node::Kind::disjunction:
      return evaluate_node(*node.left, inputs) || evaluate_node(*node.right, inputs);
    case Node::Kind::exclusive:
      return evaluate_node(*node.left, inputs) != evaluate_node(*node.right, inputs);
  }
  return false;
}

void collect(const Node& node, std::set<std::string>& pins) {
  if (node.kind == Node::Kind::pin) pins.insert(node.pin);
  if (node.left) collect(*node.left, pins);
  if (node.right) collect(*node.right, pins);
}

}  // namespace

Function Function::parse(const std::string& text) {
  Function function;
  function.root_ = Reader(text).read();
  return function;
}

bool Function::evaluate(const std::map<std::string, bool>& inputs) const {
  if (!root_) throw Error("empty function evaluated");
  return evaluate_node(*root_, inputs);
}

std::vector<std::string> Function::variables() const {
  std::set<std::string> pins;
  if (root_) collect(*root_, pins);
  return {pins.begin(), pins.end()};
}

}  // namespace ogive::liberty
