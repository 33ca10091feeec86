#include "report/findings.h"

#include <algorithm>
#include <cmath>
#include <functional>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "bti/profile.h"
#include "text.h"

namespace snaq::report {

namespace {

struct Stage {
  std::string output;
  std::vector<const netlist::Transistor*> devices;
};

bool is_rail(const std::string& net) { return net == "VDD" || net == "VSS"; }

// Channel-connected groups of devices, split at the rails
std::vector<Stage> stages_of(const netlist::Subckt& subckt) {
  std::map<std::string, std::string> parent;
  std::function<std::string(const std::string&)> root = [&](const std::string& net) -> std::string {
    auto found = parent.find(net);
    if (found == parent.end() || found->second == net) return net;
    return found->second = root(found->second);
  };
  for (auto& device : subckt.transistors) {
    if (is_rail(device.drain) && is_rail(device.source))
      throw Error(fmt::format("{} {}: the channel joins two rails", subckt.name, device.name));
    if (!is_rail(device.drain) && !is_rail(device.source)) parent[root(device.drain)] = root(device.source);
  }

  std::vector<std::string> order;
  std::map<std::string, std::vector<const netlist::Transistor*>> groups;
  std::map<std::string, std::map<std::string, std::set<bti::Channel>>> meeting;
  for (auto& device : subckt.transistors) {
    auto group = root(is_rail(device.drain) ? device.source : device.drain);
    if (!groups.count(group)) order.push_back(group);
    groups[group].push_back(&device);
    for (auto& net : {device.drain, device.source})
      if (!is_rail(net)) meeting[group][net].insert(device.channel);
  }

  std::vector<Stage> stages;
  for (auto& group : order) {
    std::vector<std::string> outputs;
    for (auto& [net, channels] : meeting[group])
      if (channels.size() > 1) outputs.push_back(net);
    if (outputs.size() != 1)
      throw Error(fmt::format("{}: the stage of {} has {} nets where PMOS and NMOS meet, and only static CMOS "
                              "stages with one output are traced",
                              subckt.name, groups[group].front()->name, outputs.size()));
    stages.push_back({outputs.front(), groups[group]});
  }
  return stages;
}

void walk(const std::vector<Stage>& stages, const std::string& net, bool rising, const std::string& output,
          bool output_rising, Path& path, std::vector<Path>& paths) {
  for (auto& stage : stages) {
    PathStep step{stage.output, !rising, {}};
    for (auto* device : stage.devices)
      if (device->gate == net && (device->channel == bti::Channel::nmos) == rising) step.devices.push_back(device->name);
    if (step.devices.empty()) continue;
    for (auto& earlier : path)
      if (earlier.net == stage.output) throw Error(fmt::format("stages loop back to net {}", stage.output));

    path.push_back(step);
    if (stage.output == output) {
      if (step.rising == output_rising) paths.push_back(path);
    } else {
      walk(stages, stage.output, step.rising, output, output_rising, path, paths);
    }
    path.pop_back();
  }
}

std::string point_text(double slew, double load, const liberty::Units& units) {
  return fmt::format("{:g} {}, {:g} {}", slew, unit_name(units.time, "s"), load, unit_name(units.capacitance, "F"));
}

std::string findings_header(const liberty::Units& units) {
  return fmt::format(
      "cell,pin,when,table,centre_slew_{0},centre_load_{1},centre_fresh_{0},centre_aged_{0},centre_ps,centre_pct,"
      "largest_pct,largest_ps,largest_slew_{0},largest_load_{1},smallest_pct,smallest_ps,smallest_slew_{0},"
      "smallest_load_{1},centre_past_margin,points_past_margin,devices",
      unit_name(units.time, "s"), unit_name(units.capacitance, "f"));
}

std::string figure(const Degradation& point, const liberty::Units& units) {
  return fmt::format("{:.2f} % ({:.2f} ps) at {}", point.percent(), point.picoseconds(),
                     point_text(point.slew, point.load, units));
}

}  // namespace

std::vector<Path> switching_paths(const netlist::Subckt& subckt, const std::string& pin, bool input_rising,
                                  const std::string& output, bool output_rising) {
  auto stages = stages_of(subckt);
  Path path;
  std::vector<Path> paths;
  walk(stages, pin, input_rising, output, output_rising, path, paths);
  if (paths.empty())
    throw Error(fmt::format("{}: no path of stages from {} {} gives a {} {}", subckt.name, pin,
                            input_rising ? "rising" : "falling", output_rising ? "rising" : "falling", output));
  return paths;
}

std::map<std::string, std::map<std::string, Shift>> parse_shifts(const std::string& text, const std::string& source) {
  auto lines = split(text, '\n');
  if (lines.empty() || trim(lines[0]) != "cell,device,type,stack_position,gamma,dvth_mv")
    throw Error(fmt::format("{}: first line is not cell,device,type,stack_position,gamma,dvth_mv", source));
  std::map<std::string, std::map<std::string, Shift>> shifts;
  for (size_t line = 1; line < lines.size(); ++line) {
    if (trim(lines[line]).empty()) continue;
    auto where = fmt::format("{} line {}", source, line + 1);
    auto fields = split(trim(lines[line]), ',');
    if (fields.size() != 6) throw Error(fmt::format("{}: {} fields, not 6", where, fields.size()));
    if (fields[2] != "pmos" && fields[2] != "nmos")
      throw Error(fmt::format("{}: type '{}' is neither pmos nor nmos", where, fields[2]));
    double position = csv_number(fields[3], where);
    if (position < 1 || position != std::floor(position))
      throw Error(fmt::format("{}: stack position '{}' is not a whole number from 1", where, fields[3]));
    shifts[fields[0]][fields[1]] = {fields[2], static_cast<int>(position), csv_number(fields[4], where),
                                    csv_number(fields[5], where)};
  }
  if (shifts.empty()) throw Error(fmt::format("{}: no rows", source));
  return shifts;
}

std::pair<size_t, size_t> extremes(const std::vector<Degradation>& points) {
  if (points.empty()) throw Error("no points to pick the largest and smallest degradation from");
  size_t largest = 0, smallest = 0;
  for (size_t i = 1; i < points.size(); ++i) {
    if (points[i].percent() > points[largest].percent()) largest = i;
    if (points[i].percent() < points[smallest].percent()) smallest = i;
  }
  return {largest, smallest};
}

bool past_margin(const Degradation& point, double margin) { return point.percent() > margin; }

Finding find_arc(const characterise::Cell& cell, const Arc& arc, const characterise::CellResult& fresh,
                 const characterise::CellResult& aged, const liberty::Index& index, const liberty::Units& units,
                 double margin) {
  if (index.slew.empty() || index.load.empty()) throw Error(fmt::format("{}: the kit index is empty", cell.name));
  auto fresh_source = fmt::format("the fresh tables of {}", fresh.corner_state);
  auto aged_source = fmt::format("the aged tables of {}", aged.corner_state);

  std::vector<Degradation> points;
  for (double slew : index.slew)
    for (double load : index.load) {
      Degradation point{slew, load};
      point.fresh = arc_delay(fresh, arc, slew * units.time, load * units.capacitance, fresh_source);
      point.aged = arc_delay(aged, arc, slew * units.time, load * units.capacitance, aged_source);
      if (!(point.fresh > 0))
        throw Error(fmt::format("{}: the fresh delay at {} is {:.4g} ps, and a degradation in percent needs a "
                                "positive one",
                                arc.name(cell.name), point_text(slew, load, units), point.fresh * 1e12));
      points.push_back(point);
    }

  Finding finding;
  finding.cell = cell.name;
  finding.pin = arc.pin;
  finding.when = arc.when;
  finding.table = arc.table();
  finding.centre = points[(index.slew.size() / 2) * index.load.size() + index.load.size() / 2];
  auto [largest, smallest] = extremes(points);
  finding.largest = points[largest];
  finding.smallest = points[smallest];
  finding.centre_past = past_margin(finding.centre, margin);
  finding.points = static_cast<int>(points.size());
  finding.points_past = static_cast<int>(
      std::count_if(points.begin(), points.end(), [&](const Degradation& point) { return past_margin(point, margin); }));
  return finding;
}

std::string path_text(const netlist::Subckt& subckt, const characterise::Cell& cell, const Arc& arc,
                      const std::map<std::string, Shift>& shifts) {
  std::vector<std::string> texts;
  for (auto& state : arc.states)
    for (auto& path : switching_paths(subckt, arc.pin, arc.input_rising(state), cell.output,
                                      arc.edge == characterise::rise)) {
      std::vector<std::string> steps;
      for (auto& step : path) {
        std::vector<std::string> devices;
        for (auto& device : step.devices) {
          auto found = shifts.find(device);
          if (found == shifts.end())
            throw Error(fmt::format("{} {}: no shift in the BTI table", cell.name, device));
          auto& shift = found->second;
          devices.push_back(fmt::format("{} {} position {} gamma {:.3g} {:.2f} mV", device, shift.type,
                                        shift.stack_position, shift.gamma, shift.millivolts));
        }
        steps.push_back(fmt::format("{}", fmt::join(devices, " + ")));
      }
      auto text = fmt::format("{}", fmt::join(steps, " > "));
      if (std::find(texts.begin(), texts.end(), text) == texts.end()) texts.push_back(text);
    }
  return fmt::format("{}", fmt::join(texts, "; "));
}

std::vector<Finding> cell_findings(const characterise::Cell& cell, const characterise::CellResult& fresh,
                                   const characterise::CellResult& aged, const liberty::Index& index,
                                   const liberty::Units& units, const netlist::Subckt& subckt,
                                   const std::map<std::string, Shift>& shifts, double margin,
                                   const std::set<std::string>& left_out) {
  std::vector<Finding> findings;
  for (auto& arc : library_arcs(cell, left_out)) {
    auto finding = find_arc(cell, arc, fresh, aged, index, units, margin);
    finding.devices = path_text(subckt, cell, arc, shifts);
    findings.push_back(finding);
  }
  return findings;
}

void sort_findings(std::vector<Finding>& findings) {
  std::stable_sort(findings.begin(), findings.end(), [](const Finding& a, const Finding& b) {
    return a.centre.percent() > b.centre.percent();
  });
}

std::string findings_csv(const Report& report) {
  auto& units = report.units;
  auto text = findings_header(units) + "\n";
  for (auto& finding : report.findings) {
    auto& centre = finding.centre;
    text += fmt::format("{},{},{},{},{:g},{:g},{:.9g},{:.9g},{:.4f},{:.4f},", finding.cell, finding.pin,
                        finding.when, finding.table, centre.slew, centre.load, centre.fresh / units.time,
                        centre.aged / units.time, centre.picoseconds(), centre.percent());
    for (auto* point : {&finding.largest, &finding.smallest})
      text += fmt::format("{:.4f},{:.4f},{:g},{:g},", point->percent(), point->picoseconds(), point->slew, point->load);
    text += fmt::format("{},{},{}\n", finding.centre_past ? "yes" : "no", finding.points_past, finding.devices);
  }
  return text;
}

std::string findings_markdown(const Report& report) {
  auto& units = report.units;
  std::set<std::string> cells_centre, cells_any;
  int arcs_centre = 0, arcs_any = 0;
  for (auto& finding : report.findings) {
    if (finding.centre_past) {
      cells_centre.insert(finding.cell);
      ++arcs_centre;
    }
    if (finding.points_past > 0) {
      cells_any.insert(finding.cell);
      ++arcs_any;
    }
  }
  size_t arcs = report.findings.size();

  std::string text = fmt::format("<!-- {} -->\n# Findings at {}\n\n", report.first_line, report.state);
  text += fmt::format(
      "Each row is one timing arc of the written library with one output edge. The degradation is the aged delay "
      "less the fresh one, taken on the kit's own index for the cell. The centre is the middle point of that "
      "index, and the margin is the profile's {:g} %.\n\n",
      report.margin);
  text += fmt::format("| past the {:g} % margin | cells | arcs |\n|---|---|---|\n", report.margin);
  text += fmt::format("| at the centre | {} of {} | {} of {} |\n", cells_centre.size(), report.cells, arcs_centre, arcs);
  text += fmt::format("| at any index point | {} of {} | {} of {} |\n\n", cells_any.size(), report.cells, arcs_any,
                      arcs);

  text += "| cell | pin | when | table | centre | largest | smallest | margin | devices on the path |\n";
  text += "|---|---|---|---|---|---|---|---|---|\n";
  for (auto& finding : report.findings) {
    auto& centre = finding.centre;
    std::string margin;
    if (finding.centre_past) margin = "past at the centre";
    if (finding.points_past > 0)
      margin += fmt::format("{}{} of {} points past, worst {:.2f} %", margin.empty() ? "" : ", ", finding.points_past,
                            finding.points, finding.largest.percent());
    if (margin.empty()) margin = "within";
    text += fmt::format("| {} | {} | {} | {} | {:.2f} ps, {:.2f} % at {} | {} | {} | {} | {} |\n", finding.cell,
                        finding.pin, finding.when, finding.table, centre.picoseconds(), centre.percent(),
                        point_text(centre.slew, centre.load, units), figure(finding.largest, units),
                        figure(finding.smallest, units), margin, finding.devices);
  }
  if (!report.left_out.empty())
    text += fmt::format("\nLeft out because their tables missed in refinement: {}.\n",
                        fmt::join(report.left_out, ", "));
  return text;
}

std::vector<WrittenFinding> parse_findings(const std::string& text, const liberty::Units& units,
                                           const std::string& source) {
  auto lines = split(text, '\n');
  if (lines.empty() || trim(lines[0]) != findings_header(units))
    throw Error(fmt::format("{}: first line is not the findings header", source));
  std::vector<WrittenFinding> findings;
  for (size_t line = 1; line < lines.size(); ++line) {
    if (trim(lines[line]).empty()) continue;
    auto where = fmt::format("{} line {}", source, line + 1);
    auto fields = split(trim(lines[line]), ',');
    if (fields.size() != 21) throw Error(fmt::format("{}: {} fields, not 21", where, fields.size()));
    WrittenFinding finding{fields[0], fields[1], fields[2], fields[3]};
    if (finding.table != "cell_rise" && finding.table != "cell_fall")
      throw Error(fmt::format("{}: table '{}' is neither cell_rise nor cell_fall", where, finding.table));
    finding.slew = csv_number(fields[4], where);
    finding.load = csv_number(fields[5], where);
    finding.centre_ps = csv_number(fields[8], where);
    finding.centre_percent = csv_number(fields[9], where);
    if (!findings.empty() && finding.centre_percent > findings.back().centre_percent)
      throw Error(fmt::format("{}: rows are not sorted by the degradation at the centre", where));
    findings.push_back(finding);
  }
  if (findings.empty()) throw Error(fmt::format("{}: no rows", source));
  return findings;
}

}  // namespace snaq::report
