// ----------------------------------------------------------------------------
// parser.cpp  Liberty reader (Boost.Spirit X3)
// ----------------------------------------------------------------------------
#include "liberty/parser.hpp"

#include <algorithm>
#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>

#include <boost/spirit/home/x3.hpp>

#include "common/error.hpp"

namespace ogive::liberty {
namespace {

namespace x3 = boost::spirit::x3;
using Iterator = std::string::const_iterator;

// ----------------------------------------------------------------------------
// tree builder
// ----------------------------------------------------------------------------
struct Builder {
  Iterator begin;
  Iterator counted;
  int counted_line = 1;

  Group root;
  std::vector<Group*> open;
  std::string name;
  int name_line = 0;
  std::vector<Value> values;
  bool have_root = false;

  // Lines are counted forward from the last position asked for, because the
  // actions fire in text order apart from rare backtracking.
  int line_at(Iterator position) {
    if (position < counted) {
      counted = begin;
      counted_line = 1;
    }
    counted_line += static_cast<int>(std::count(counted, position, '\n'));
    counted = position;
    return counted_line;
  }
};

struct builder_tag;

template <typename Context>
Builder& builder_of(const Context& context) { return x3::get<builder_tag>(context).get(); }

// Backslash-newline inside a quoted string is a continuation and is dropped.
std::string without_continuations(Iterator first, Iterator last) {
  std::string text(first, last);
  if (text.find('\\') == std::string::npos) return text;
  std::string result;
  result.reserve(text.size());
  for (std::size_t i = 0; i < text.size(); ++i) {
    if (text[i] == '\\') {
      std::size_t next = i + 1;
      if (next < text.size() && text[next] == '\r') ++next;
      if (next < text.size() && text[next] == '\n') {
        i = next;
        continue;
      }
    }
    result.push_back(text[i]);
  }
  return result;
}

// ----------------------------------------------------------------------------
// actions
// ----------------------------------------------------------------------------
auto const on_name = [](auto& context) {
  Builder& builder = builder_of(context);
  auto const& range = x3::_attr(context);
  builder.name.assign(range.begin(), range.end());
  builder.name_line = builder.line_at(range.begin());
  builder.values.clear();
};

auto const on_quoted = [](auto& context) {
  auto const& range = x3::_attr(context);
  builder_of(context).values.push_back({without_continuations(range.begin(), range.end()), true});
};

auto const on_bare = [](auto& context) {
  auto const& range = x3::_attr(context);
  builder_of(context).values.push_back({std::string(range.begin(), range.end()), false});
};

auto const on_attribute = [](bool complex) {
  return [complex](auto& context) {
    Builder& builder = builder_of(context);
    if (builder.open.empty()) {
      x3::_pass(context) = false;
      return;
    }
    Attribute attribute;
    attribute.name = std::move(builder.name);
    attribute.values = std::move(builder.values);
    attribute.complex = complex;
    attribute.line = builder.name_line;
    builder.open.back()->attributes.push_back(std::move(attribute));
    builder.values.clear();
  };
};

auto const on_open = [](auto& context) {
  Builder& builder = builder_of(context);
  Group* group = nullptr;
  if (builder.open.empty()) {
    if (builder.have_root) {
      x3::_pass(context) = false;
      return;
    }
    builder.have_root = true;
    group = &builder.root;
  } else {
    builder.open.back()->groups.emplace_back();
    group = &builder.open.back()->groups.back();
  }
  group->type = std::move(builder.name);
  group->names = std::move(builder.values);
  group->line = builder.name_line;
  builder.values.clear();
  builder.open.push_back(group);
};

auto const on_close = [](auto& context) { builder_of(context).open.pop_back(); };

// ----------------------------------------------------------------------------
// grammar
// ----------------------------------------------------------------------------
using x3::char_;
using x3::eol;
using x3::lit;

auto const skipper = x3::space
                   | (lit("/*") >> *(char_ - lit("*/")) >> lit("*/"))
                   | (lit("//") >> *(char_ - eol))
                   | (lit('\\') >> eol);

auto const identifier = x3::lexeme[x3::raw[char_("A-Za-z_") >> *char_("A-Za-z0-9_.")]];

auto const quoted = x3::lexeme[lit('"') >> x3::raw[*((lit('\\') >> char_) | ~char_('"'))] >> lit('"')];

auto const bare = x3::lexeme[x3::raw[+~char_(" \t\r\n,;(){}\"")]];

auto const value = quoted[on_quoted] | bare[on_bare];

x3::rule<class statement_class> const statement = "statement";

auto const simple = lit(':') > value > -lit(';') > x3::eps[on_attribute(false)];

auto const body = lit('{')[on_open] > *statement > lit('}')[on_close];

auto const list_or_group = lit('(') > -(value % ',') > lit(')')
                   > (body | (-lit(';') >> x3::eps[on_attribute(true)]));

auto const statement_def = identifier[on_name] > (simple | list_or_group);

BOOST_SPIRIT_DEFINE(statement)

auto const library = statement > x3::eoi;

// The end of a file that closes with a newline counts as its last line.
int line_of(const std::string& text, Iterator position) {
  int line = 1 + static_cast<int>(std::count(text.begin(), position, '\n'));
  if (position == text.end() && !text.empty() && text.back() == '\n') --line;
  return line;
}

std::string excerpt(const std::string& text, Iterator position) {
  while (position != text.end() && (*position == ' ' || *position == '\t')) ++position;
  Iterator stop = position;
  while (stop != text.end() && *stop != '\n' && stop - position < 40) ++stop;
  return position == text.end() ? std::string("end of text") : "\"" + std::string(position, stop) + "\"";
}

}  // namespace

// ----------------------------------------------------------------------------
// entry points
// ----------------------------------------------------------------------------
Group parse(const std::string& text, const std::string& source_name) {
  Builder builder;
  builder.begin = text.begin();
  builder.counted = text.begin();

  Iterator first = text.begin();
  auto const grammar = x3::with<builder_tag>(std::ref(builder))[library];
  bool ok = false;
  try {
    ok = x3::phrase_parse(first, text.end(), grammar, skipper);
  } catch (const x3::expectation_failure<Iterator>& failure) {
    int line = line_of(text, failure.where());
    throw Error(source_name + ":" + std::to_string(line) + ": Liberty syntax error near " +
                excerpt(text, failure.where()));
  }
  if (!ok || !builder.have_root || !builder.open.empty()) {
    int line = line_of(text, first);
    throw Error(source_name + ":" + std::to_string(line) +
                ": Liberty syntax error, one top-level group expected");
  }
  return std::move(builder.root);
}

Group parse_file(const std::filesystem::path& path) {
  std::ifstream stream(path, std::ios::binary);
  if (!stream) throw Error("cannot open Liberty file " + path.string());
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return parse(buffer.str(), path.string());
}

std::vector<double> parse_number_list(const std::string& text) {
  std::vector<double> numbers;
  const char* cursor = text.c_str();
  const char* end = cursor + text.size();
  auto skip_blank = [&] {
    while (cursor < end && (*cursor == ' ' || *cursor == '\t' || *cursor == '\r' ||
                            *cursor == '\n' || *cursor == '\\'))
      ++cursor;
  };

  skip_blank();
  if (cursor == end) return numbers;
  while (true) {
    char* stop = nullptr;
    errno = 0;
    double number = std::strtod(cursor, &stop);
    if (stop == cursor || errno == ERANGE)
      throw Error("malformed number list \"" + text + "\"");
    numbers.push_back(number);
    cursor = stop;
    skip_blank();
    if (cursor == end) break;
    if (*cursor != ',') throw Error("malformed number list \"" + text + "\"");
    ++cursor;
    skip_blank();
  }
  return numbers;
}

}  // namespace ogive::liberty
