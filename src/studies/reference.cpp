#include "studies/reference.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "characterise/grid.h"
#include "text.h"

namespace snaq::studies {

namespace {

using characterise::fall;
using characterise::rise;

std::string percent_text(std::optional<double> value) {
  return value ? fmt::format("{:.2f} %", *value) : std::string("not given");
}

std::string worst_text(const Worst& worst) { return fmt::format("{:.2f} %", worst.percent); }

Ageing mechanism_ageing(Mechanism mechanism, double duty, bti::Reading reading = bti::Reading::single_pair) {
  return {mechanism, {}, duty, reading};
}

const CellRuns& runs_of(const Reference& reference, const std::string& cell) {
  auto found = reference.runs.find(cell);
  if (found == reference.runs.end()) throw Error(fmt::format("the study has no runs of {}", cell));
  return found->second;
}

// The ageing as the study ran it: at the study's own duty one reading stands for both
std::string run_key(const Settings& settings, Ageing ageing) {
  if (ageing.duty == settings.duty) ageing.reading = bti::Reading::single_pair;
  return ageing.key();
}

// The first row of the first mechanism figure, which every other gate is set against
const FigureRow& inverter_row(const Settings& settings) {
  for (auto& figure : settings.figures)
    if (figure.kind == FigureKind::mechanism) return figure.rows.front();
  throw Error("the study's settings have no mechanism figure for the inverter");
}

struct MechanismFigures {
  Worst nbti, pbti, both_rise, both_fall;
};

MechanismFigures mechanism_figures(const Reference& reference, const std::string& cell) {
  auto& settings = reference.settings;
  auto& runs = runs_of(reference, cell);
  auto both_key = mechanism_ageing(Mechanism::both, settings.duty).key();
  return {worst_increase(runs, mechanism_ageing(Mechanism::nbti, settings.duty).key(), rise),
          worst_increase(runs, mechanism_ageing(Mechanism::pbti, settings.duty).key(), fall),
          worst_increase(runs, both_key, rise), worst_increase(runs, both_key, fall)};
}

std::string ratio_text(std::optional<double> value, std::optional<double> base) {
  return value && base ? fmt::format("{:.2f}", *value / *base) : std::string("not given");
}

std::string table_of_mechanisms(const Reference& reference, const Figure& figure) {
  auto& inverter = inverter_row(reference.settings);
  auto base = mechanism_figures(reference, inverter.cell);
  std::string text =
      "| gate | cell | NBTI rise, reference | ours | arc | PBTI fall, reference | ours | arc | both, rise and fall |\n"
      "|---|---|--:|--:|---|--:|--:|---|---|\n";
  std::string ratios = fmt::format(
      "\n| gate | cell | NBTI over PBTI, reference | ours | NBTI over the inverter's, reference | ours | PBTI over "
      "the inverter's, reference | ours |\n|---|---|--:|--:|--:|--:|--:|--:|\n");
  for (auto& row : figure.rows) {
    auto figures = mechanism_figures(reference, row.cell);
    text += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {}, {} |\n", row.gate, row.cell,
                        percent_text(row.nbti), worst_text(figures.nbti), figures.nbti.state, percent_text(row.pbti),
                        worst_text(figures.pbti), figures.pbti.state, worst_text(figures.both_rise),
                        worst_text(figures.both_fall));
    ratios += fmt::format("| {} | {} | {} | {:.2f} | {} | {:.2f} | {} | {:.2f} |\n", row.gate, row.cell,
                          ratio_text(row.nbti, row.pbti), figures.nbti.percent / figures.pbti.percent,
                          ratio_text(row.nbti, inverter.nbti), figures.nbti.percent / base.nbti.percent,
                          ratio_text(row.pbti, inverter.pbti), figures.pbti.percent / base.pbti.percent);
  }
  return text + ratios;
}

std::string table_of_stacks(const Reference& reference, const Figure& figure) {
  auto& inverter = inverter_row(reference.settings);
  auto base = mechanism_figures(reference, inverter.cell);
  std::string text =
      "| gate | cell | PMOS in series | NMOS in series | NBTI rise, reference | ours | arc | PBTI fall, reference | "
      "ours | arc |\n|---|---|--:|--:|--:|--:|---|--:|--:|---|\n";
  std::string ratios =
      "\n| gate | cell | NBTI over the inverter's, reference | ours | PBTI over the inverter's, reference | ours |\n"
      "|---|---|--:|--:|--:|--:|\n";
  for (auto& row : figure.rows) {
    auto figures = mechanism_figures(reference, row.cell);
    text += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", row.gate, row.cell, row.pmos_series,
                        row.nmos_series, percent_text(row.nbti), worst_text(figures.nbti), figures.nbti.state,
                        percent_text(row.pbti), worst_text(figures.pbti), figures.pbti.state);
    ratios += fmt::format("| {} | {} | {} | {:.2f} | {} | {:.2f} |\n", row.gate, row.cell,
                          ratio_text(row.nbti, inverter.nbti), figures.nbti.percent / base.nbti.percent,
                          ratio_text(row.pbti, inverter.pbti), figures.pbti.percent / base.pbti.percent);
  }
  return text + ratios;
}

struct DutyFigures {
  double nbti[2] = {0, 0}, pbti[2] = {0, 0};  // by reading
};

DutyFigures duty_figures(const Reference& reference, const std::string& cell, double duty) {
  auto& runs = runs_of(reference, cell);
  DutyFigures figures;
  for (auto reading : {bti::Reading::single_pair, bti::Reading::per_cycle}) {
    int place = reading == bti::Reading::single_pair ? 0 : 1;
    figures.nbti[place] =
        worst_increase(runs, run_key(reference.settings, mechanism_ageing(Mechanism::nbti, duty, reading)), rise).percent;
    figures.pbti[place] =
        worst_increase(runs, run_key(reference.settings, mechanism_ageing(Mechanism::pbti, duty, reading)), fall).percent;
  }
  return figures;
}

std::string table_of_duties(const Reference& reference, const Figure& figure) {
  auto& settings = reference.settings;
  std::string text =
      "| gate | cell | duty | NBTI rise, reference | single_pair | per_cycle | PBTI fall, reference | single_pair | "
      "per_cycle |\n|---|---|--:|--:|--:|--:|--:|--:|--:|\n";
  for (auto& row : figure.rows) {
    auto figures = duty_figures(reference, row.cell, row.duty);
    bool construction = row.duty == settings.duty;
    auto second = [&](double value) {
      return construction ? std::string("the same by construction") : fmt::format("{:.2f} %", value);
    };
    text += fmt::format("| {} | {} | {:g} % | {} | {:.2f} % | {} | {} | {:.2f} % | {} |\n", row.gate, row.cell,
                        100 * row.duty, percent_text(row.nbti), figures.nbti[0], second(figures.nbti[1]),
                        percent_text(row.pbti), figures.pbti[0], second(figures.pbti[1]));
  }

  // Change from 20 to 80 % duty over the 50 % figure
  std::vector<std::string> cells;
  for (auto& row : figure.rows)
    if (std::find(cells.begin(), cells.end(), row.cell) == cells.end()) cells.push_back(row.cell);
  std::vector<double> duties;
  for (auto& row : figure.rows)
    if (std::find(duties.begin(), duties.end(), row.duty) == duties.end()) duties.push_back(row.duty);
  std::sort(duties.begin(), duties.end());
  std::string ratios;
  for (auto& [gamma, by_reading] : reference.shift_ratios)
    ratios += fmt::format("{}{:.3f} times it at a stress fraction of {:g} ({:.3f} under per_cycle)",
                          ratios.empty() ? "" : " and ", by_reading[0], gamma, by_reading[1]);
  if (!ratios.empty())
    text += fmt::format("\nEach column's slope follows its reading's shift. Against the shift at a stress fraction of "
                        "{:g}, single_pair gives {}.\n",
                        settings.duty, ratios);
  if (duties.size() < 3) return text;
  text += fmt::format(
      "\nThe change from {:g} to {:g} % duty, over the {:g} % figure, is the NBTI figure's fall and the PBTI "
      "figure's rise.\n\n| cell | NBTI, single_pair | per_cycle | PBTI, single_pair | per_cycle |\n|---|--:|--:|--:|--:|\n",
      100 * duties.front(), 100 * duties.back(), 100 * settings.duty);
  for (auto& cell : cells) {
    auto low = duty_figures(reference, cell, duties.front());
    auto middle = duty_figures(reference, cell, settings.duty);
    auto high = duty_figures(reference, cell, duties.back());
    text += fmt::format("| {} | {:.1f} % | {:.1f} % | {:.1f} % | {:.1f} % |\n", cell,
                        100 * (low.nbti[0] - high.nbti[0]) / middle.nbti[0],
                        100 * (low.nbti[1] - high.nbti[1]) / middle.nbti[0],
                        100 * (high.pbti[0] - low.pbti[0]) / middle.pbti[0],
                        100 * (high.pbti[1] - low.pbti[1]) / middle.pbti[0]);
  }
  return text;
}

std::string table_of_locations(const Reference& reference, const Figure& figure) {
  auto& settings = reference.settings;
  std::string text =
      "| reference's device | cell | aged alone | place | shift | edge | reference | ours | arc |\n"
      "|---|---|---|---|--:|---|--:|--:|---|\n";
  for (auto& row : figure.rows) {
    auto& runs = runs_of(reference, row.cell);
    Ageing ageing{Mechanism::both, row.devices, settings.duty, bti::Reading::single_pair};
    auto& shifts = runs.shifts.at(ageing.key());
    std::vector<std::string> millivolts;
    for (auto& device : row.devices) millivolts.push_back(fmt::format("{:.2f} mV", 1e3 * shifts.at(device)));
    bool pmos = row.devices.front().rfind("XP", 0) == 0;
    int edge = pmos ? rise : fall;
    auto worst = worst_increase(runs, ageing.key(), edge);
    text += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", row.gate, row.cell,
                        fmt::join(row.devices, " and "), row.place, fmt::join(millivolts, ", "), edge_name(edge),
                        percent_text(row.percent), worst_text(worst), worst.state);
  }
  return text;
}

std::string table_of_frequencies(const Reference& reference) {
  std::string text = fmt::format(
      "| frequency | cycles N in {:g} us | shortfall from the limit | N times the shortfall |\n|--:|--:|--:|--:|\n",
      reference.settings.recursion_seconds * 1e6);
  for (auto& frequency : reference.frequencies)
    text += fmt::format("| {:g} MHz | {} | {:.3e} | {:.3f} |\n", frequency.frequency / 1e6, frequency.cycles,
                        frequency.shortfall, frequency.cycles * frequency.shortfall);
  return text;
}

}  // namespace

std::map<std::string, double> ageing_shifts(const std::vector<bti::TransistorStress>& stresses,
                                            const bti::Model& model, double seconds, double celsius,
                                            const Ageing& ageing, const std::string& cell) {
  for (auto& device : ageing.devices)
    if (std::none_of(stresses.begin(), stresses.end(), [&](auto& stress) { return stress.name == device; }))
      throw Error(fmt::format("{} has no transistor {} to age alone", cell, device));

  std::map<std::string, double> shifts;
  for (auto& stress : stresses) {
    bool chosen = ageing.devices.empty()
                      ? ageing.mechanism == Mechanism::both ||
                            (ageing.mechanism == Mechanism::nbti) == (stress.channel == bti::Channel::pmos)
                      : std::find(ageing.devices.begin(), ageing.devices.end(), stress.name) != ageing.devices.end();
    if (!chosen) continue;
    double shift = model.shift(stress.channel, stress.gamma, seconds, celsius);
    if (!ageing.devices.empty() && !(shift > 0))
      throw Error(fmt::format("{} {} is never stressed at {:g} % duty, so ageing it alone shows nothing", cell,
                              stress.name, 100 * ageing.duty));
    if (shift > 0) shifts[stress.name] = shift;
  }
  return shifts;
}

nlohmann::json to_json(const CellRuns& runs) {
  nlohmann::json json;
  json["cell"] = runs.cell;
  json["slew"] = runs.slew;
  json["load"] = runs.load;
  json["states"] = runs.states;
  for (auto& [state, delays] : runs.fresh) json["fresh"][state] = delays;
  for (auto& [ageing, states] : runs.aged)
    for (auto& [state, delays] : states) json["aged"][ageing][state] = delays;
  json["shifts"] = runs.shifts;
  json["stress_fractions"] = runs.stress_fractions;
  return json;
}

CellRuns cell_runs_from_json(const nlohmann::json& json, const std::string& source) {
  try {
    CellRuns runs;
    runs.cell = json.at("cell");
    runs.slew = json.at("slew");
    runs.load = json.at("load");
    runs.states = json.at("states").get<std::vector<std::string>>();
    runs.fresh = json.at("fresh").get<std::map<std::string, Delays>>();
    runs.aged = json.at("aged").get<std::map<std::string, std::map<std::string, std::map<std::string, double>>>>();
    runs.shifts = json.at("shifts").get<std::map<std::string, std::map<std::string, double>>>();
    runs.stress_fractions = json.at("stress_fractions").get<std::map<std::string, std::map<std::string, double>>>();
    return runs;
  } catch (const nlohmann::json::exception& error) {
    throw Error(fmt::format("{}: {}", source, error.what()));
  }
}

Worst worst_increase(const CellRuns& runs, const std::string& ageing, int edge) {
  auto found = runs.aged.find(ageing);
  if (found == runs.aged.end()) throw Error(fmt::format("{} was not run under {}", runs.cell, ageing));
  std::optional<Worst> worst;
  for (auto& state : runs.states) {
    auto fresh = runs.fresh.find(state);
    auto aged = found->second.find(state);
    if (fresh == runs.fresh.end() || aged == found->second.end())
      throw Error(fmt::format("{} {} has no {} run under {}", runs.cell, state,
                              fresh == runs.fresh.end() ? "fresh" : "aged", ageing));
    auto ran = aged->second.find(edge_name(edge));
    if (ran == aged->second.end())
      throw Error(fmt::format("{} {} has no aged {} run under {}", runs.cell, state, edge_name(edge), ageing));
    double before = fresh->second[edge], after = ran->second;
    if (!(before > 0))
      throw Error(fmt::format("{} {}: the fresh {} delay {:.4g} ps is not positive", runs.cell, state,
                              edge_name(edge), before * 1e12));
    Worst candidate{100 * (after - before) / before, 1e12 * (after - before), state};
    if (!worst || candidate.percent > worst->percent) worst = candidate;
  }
  if (!worst) throw Error(fmt::format("{} has no side states", runs.cell));
  return *worst;
}

int slowed_edge(Mechanism mechanism) {
  if (mechanism == Mechanism::both) throw Error("both mechanisms slow both edges");
  return mechanism == Mechanism::nbti ? rise : fall;
}

int slowed_edge(bti::Channel channel) { return channel == bti::Channel::pmos ? rise : fall; }

std::vector<characterise::Transition> edges_of(const Ageing& ageing, const netlist::Subckt& subckt) {
  if (!ageing.devices.empty()) {
    auto channel = subckt.transistor(ageing.devices.front()).channel;
    return {channel == bti::Channel::pmos ? rise : fall};
  }
  switch (ageing.mechanism) {
    case Mechanism::nbti:
      return {rise};
    case Mechanism::pbti:
      return {fall};
    case Mechanism::both:
      break;
  }
  return {rise, fall};
}

std::string edge_name(int edge) { return edge == rise ? "rise" : "fall"; }

bool within_study_bound(double study, double second) {
  return std::abs(study - second) <= std::max(0.05 * std::abs(second), 2e-12);
}

std::map<double, std::array<double, 2>> shift_ratios(const Settings& settings, const bti::Oxide& oxide) {
  double seconds = bti::seconds_from_years(settings.years);
  std::map<double, std::array<double, 2>> ratios;
  for (auto& figure : settings.figures)
    if (figure.kind == FigureKind::duty)
      for (auto& row : figure.rows)
        for (double fraction : {row.duty, 1 - row.duty}) {
          double gamma = std::round(fraction * 1e6) / 1e6;
          if (gamma == settings.duty) continue;
          for (auto reading : {bti::Reading::single_pair, bti::Reading::per_cycle}) {
            bti::Model model(oxide, reading);
            ratios[gamma][reading == bti::Reading::single_pair ? 0 : 1] =
                model.shift(bti::Channel::pmos, gamma, seconds, settings.temperature) /
                model.shift(bti::Channel::pmos, settings.duty, seconds, settings.temperature);
          }
        }
  return ratios;
}

std::string reference_markdown(const Reference& reference) {
  auto& settings = reference.settings;
  std::string text = fmt::format("<!-- {} -->\n# The reference's figures on the kit's cells\n\n", reference.first_line);
  text += fmt::format(
      "We repeat the experiments of \"BTI Impact on Logical Gates in Nano-scale CMOS Technology\" on the kit's own "
      "cells, with the kit's models and our ageing, and set each of its figures beside ours. Its percentages are for "
      "45 nm devices, so they are compared against and never used as pass marks. Every figure of ours is the increase "
      "of a delay at the centre of the kit's index for the cell, rise for NBTI and fall for PBTI, taken as the largest "
      "over the cell's arcs with the arc named.\n\n"
      "| setting | value |\n|---|---|\n"
      "| corner | {} |\n"
      "| stress | {:g} years at {:g} C, every input high {:g} % of the time |\n"
      "| stress rule | gate only |\n"
      "| runs | one fixed step for every run of a side state, a twenty-fifth of its fresh output edges and delays "
      "(1 ps at least, 20 ps at most), each run stopped once the output has passed its far slew threshold |\n\n",
      reference.corner_text, settings.years, settings.temperature, 100 * settings.duty);
  text += fmt::format(
      "Both relaxation readings are calibrated to 53.16 mV at 50 % duty, so they give the same shift there by "
      "construction. The duty figures give both, and every other figure is at 50 %.\n");

  const Figure* first_frequency = nullptr;
  for (auto& figure : settings.figures)
    if (figure.kind == FigureKind::frequency && !first_frequency) first_frequency = &figure;

  for (auto& figure : settings.figures) {
    text += fmt::format("\n## {}, Section {}\n\n", figure.name, figure.section);
    switch (figure.kind) {
      case FigureKind::shift: {
        text += "| device | reference | ours |\n|---|--:|--:|\n";
        for (auto& row : figure.rows) {
          double ours = row.channel == "pmos" ? reference.pmos_shift : reference.nmos_shift;
          text += fmt::format("| {} | {:.2f} mV | {:.2f} mV |\n", row.channel == "pmos" ? "PMOS" : "NMOS",
                              *row.millivolts, 1e3 * ours);
        }
        text += fmt::format(
            "\nThe PMOS shift is our calibration point at {:g} C, so it is the reference's by construction. The NMOS "
            "shift differs because the kit's NMOS oxide is thicker than its PMOS oxide ({:.4f} against {:.4f} nm), "
            "and equation 3 gives the shift in proportion to the thickness, at half the PMOS's coefficient.\n",
            settings.temperature, reference.nmos_thickness * 1e9, reference.pmos_thickness * 1e9);
        break;
      }
      case FigureKind::mechanism: {
        text += table_of_mechanisms(reference, figure);
        if (&figure.rows.front() != &inverter_row(settings))
          text += fmt::format(
              "\nSet against the inverter ({}), each gate's figure shows what its stacks add, apart from the "
              "technology.\n",
              inverter_row(settings).cell);
        auto& fit = reference.fit;
        if (figure.rows.front().gate == "inverter")
          text += fmt::format(
              "\nEquation 4 with our fit at this corner (PMOS n = {:.3f} and Vth = {:.3f} V, NMOS n = {:.3f} and Vth "
              "= {:.3f} V, VDD = {:g} V) gives {:.2f} % for the PMOS shift and {:.2f} % for the NMOS shift. The "
              "reference's text does not give its devices' n and Vth or its supply, so its larger figures cannot "
              "be traced further here.\n",
              fit.pmos.n, fit.pmos.vth, fit.nmos.n, fit.nmos.vth, fit.vdd,
              100 * fit.pmos.n * reference.pmos_shift / (fit.vdd - fit.pmos.vth),
              100 * fit.nmos.n * reference.nmos_shift / (fit.vdd - fit.nmos.vth));
        for (auto& row : figure.rows) {
          auto found = reference.index_from.find(row.cell);
          if (found != reference.index_from.end())
            text += fmt::format("\n{} is a gate of ours from the kit's LV devices (no kit cell has its function), "
                                "sized as {} and run at the centre of that cell's index.\n",
                                row.cell, found->second);
        }
        break;
      }
      case FigureKind::duty:
        text += table_of_duties(reference, figure);
        break;
      case FigureKind::frequency:
        if (&figure != first_frequency) {
          text += fmt::format("None run, for the reason given at {}.\n", first_frequency->name);
          break;
        }
        text += fmt::format(
            "None run. The single_pair reading has no frequency in it, and the per_cycle recursion's limit has none "
            "either. The recursion stands short of its limit by a shortfall that falls as the cycle count N grows, "
            "and {:g} years hold {:.2g} cycles at {:g} MHz, so the three frequencies give the same shift over a "
            "mission and the reference's frequency independence is reproduced by construction. Frequency can only "
            "show at short times. After {:g} us at the study's duty:\n\n",
            settings.years, reference.mission_cycles, settings.frequencies.front() / 1e6,
            settings.recursion_seconds * 1e6);
        text += table_of_frequencies(reference);
        break;
      case FigureKind::location:
        text += table_of_locations(reference, figure);
        break;
      case FigureKind::stack:
        text += table_of_stacks(reference, figure);
        text += "\nNo kit OAI has three PMOS in series, so o21ai_1 (two and two) stands beside a three-input OAI of "
                "ours built from the kit's devices.\n";
        break;
    }
    if (figure.kind != FigureKind::duty && figure.kind != FigureKind::frequency)
      text += fmt::format("\nAt {:g} % duty the single_pair and per_cycle readings give these figures alike, by "
                          "construction.\n",
                          100 * settings.duty);
  }

  text += "\n## Second pair of direct runs\n\nOne figure of each kind is run again from written fresh and aged "
          "netlists, with the characterisation's own step rule, and its increase must agree within 5 % or 2 ps.\n\n"
          "| figure | cell | ageing | arc | edge | study | second pair | result |\n|---|---|---|---|---|--:|--:|---|\n";
  for (auto& pair : reference.second_pairs)
    text += fmt::format("| {} | {} | {} | {} | {} | {:.3f} ps | {:.3f} ps | {} |\n", pair.figure, pair.cell,
                        pair.ageing, pair.state, edge_name(pair.edge), pair.study * 1e12, pair.second * 1e12,
                        pair.pass ? "pass" : "FAIL");
  return text;
}

}  // namespace snaq::studies
