#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace snaq::report {

// Draws an SVG with gnuplot from `script`, each variable set with -e before it runs.
// The XML declaration that gnuplot writes first gives way to `first_line` as an XML
// comment, so that the file begins by naming its generator.
void draw_svg(const std::filesystem::path& script, const std::map<std::string, std::string>& variables,
              const std::filesystem::path& svg, const std::string& first_line, const std::filesystem::path& log);

}  // namespace snaq::report
