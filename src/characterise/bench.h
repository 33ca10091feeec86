#pragma once

#include <filesystem>
#include <map>
#include <string>

#include "characterise/cells.h"
#include "netlist/netlist.h"

namespace snaq::characterise {

using Fields = std::vector<std::pair<std::string, std::string>>;

// Fills a deck template from decks/ for one cell at one corner. An input without an
// entry in `sources` gets a pulse source that starts flat at 0 V.
std::string cell_deck(const std::filesystem::path& deck_template, const Cell& cell, const Corner& corner,
                      const netlist::Subckt& subckt, const std::filesystem::path& netlist,
                      const Fields& fields = {}, const std::map<std::string, std::string>& sources = {});

std::string source_name(const std::string& pin);
std::string net_name(const std::string& pin);
std::string branch(const std::string& source);

// Pulse values of a held and of a switching input, as a PULSE source line and `alter` take them
std::string held_values(double volts);
std::string pulse_values(double low, double high, double delay, double rise, double fall, double width, double period);

std::string hold_command(const std::string& pin, double volts);
std::string pulse_command(const std::string& pin, double low, double high, double delay, double rise,
                          double fall, double width, double period);
std::string pulse_command(const std::string& pin, const std::string& values);

}  // namespace snaq::characterise
