#include "report/plot.h"

#include <fmt/format.h>

#include "report/cost.h"
#include "text.h"

namespace fs = std::filesystem;

namespace snaq::report {

void draw_svg(const fs::path& script, const std::map<std::string, std::string>& variables, const fs::path& svg,
              const std::string& first_line, const fs::path& log) {
  if (first_line.find("--") != std::string::npos)
    throw Error(fmt::format("{}: a first line with '--' cannot stand in an XML comment", svg.string()));
  auto drawn = svg.parent_path() / (svg.filename().string() + ".gnuplot");
  fs::create_directories(svg.parent_path());
  fs::create_directories(log.parent_path());

  // gnuplot's own output, then the first line in place of its declaration
  std::string settings = fmt::format("output_file='{}'", fs::absolute(drawn).string());
  for (auto& [name, value] : variables) settings += fmt::format("; {}='{}'", name, value);
  run_process({"gnuplot", "-e", settings, fs::absolute(script).string()}, fs::current_path(), log, {});
  auto text = read_file(drawn);
  fs::remove(drawn);
  if (starts_with(text, "<?xml")) text = text.substr(text.find('\n') + 1);
  if (text.find("<svg") == std::string::npos) throw Error(fmt::format("gnuplot wrote no SVG for {}", svg.string()));
  write_file_atomic(svg, fmt::format("<!-- {} -->\n", first_line) + text);
}

}  // namespace snaq::report
