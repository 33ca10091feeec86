#include "checks/pending.h"

#include <fmt/format.h>

#include "text.h"

namespace snaq::checks {

namespace {

// Unlike split(), keeps a trailing empty field, so that "own:" is refused
std::vector<std::string> key_fields(const std::string& key) {
  std::vector<std::string> fields;
  size_t start = 0;
  while (true) {
    auto colon = key.find(':', start);
    fields.push_back(key.substr(start, colon - start));
    if (colon == std::string::npos) return fields;
    start = colon + 1;
  }
}

// The accuracy check a key stands for, or an empty string for an allowed row
std::string accuracy_check(const std::vector<std::string>& fields) {
  // Sign-off takes a key as its own by the check in its second field, whatever the
  // name, so we refuse on that field alone. A configuration named like one of our
  // prefixes (release, say) would otherwise slip through.
  if (fields[1] == "reference") return "the kit median";
  if (fields[1] == "arcs") return "the points on and off the grid";

  // Our own
  if (fields[0] == "own" && fields[1] == "derate_playback") return "the derate playback";
  if (fields[0] == "own" && fields[1] == "timed_paths") return "the timed paths";
  if (fields[0] == "paths") return "the timed paths";

  // Items that snaq check reads as check:STATE:ITEM
  if (fields[0] == "check" && fields.size() > 2) {
    if (fields[2] == "playback") return "the derate playback";
    if (fields[2] == "paths") return "the timed paths";
  }
  return "";
}

}  // namespace

std::vector<AccuracyRow> accuracy_rows(const std::string& pending, const std::string& source) {
  std::vector<AccuracyRow> rows;
  int line = 0;
  for (auto& text : split(pending, '\n')) {
    ++line;
    auto words = split_words(text);
    if (words.empty()) continue;

    auto& key = words[0];
    auto fields = key_fields(key);
    bool empty_field = false;
    for (auto& field : fields) empty_field = empty_field || field.empty();
    if (fields.size() < 2 || empty_field)
      throw Error(fmt::format("{}:{}: \"{}\" is not a key of two or more fields joined by colons", source, line, key));
    if (words.size() < 2) throw Error(fmt::format("{}:{}: row {} gives no reason", source, line, key));

    auto check = accuracy_check(fields);
    if (!check.empty()) rows.push_back({key, check, line});
  }
  return rows;
}

}  // namespace snaq::checks
