#pragma once

#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "text.h"

namespace snaq::spice {

// A transient that ngspice gave up on ("Timestep too small"). The characterisation
// runs such a point again on a fixed schedule before the cell fails.
struct Aborted : Error {
  using Error::Error;
};

// Whether an output line of ngspice fails the command it came from, and whether it
// tells of an aborted transient
bool is_error_line(const std::string& line);
bool is_abort_line(const std::string& line);

// Most time steps, stop time over maximum step, that one transient may ask for. It is
// ten times the largest count of any run of make check, 12772.4 for a time-step check
// reference at slow (4.399 ns at 0.3444 ps). A unit error in a window or a step then
// fails before the run, not after hours of it.
constexpr double most_transient_steps = 127724;

// Fails, naming `where`, both counts and the limit, where a transient to `stop` at
// `maximum_step` would ask for more than most_transient_steps
void check_steps(double stop, double maximum_step, const std::string& where);

// The tran command of one transient, checked by check_steps
std::string transient_command(double step, double stop, double maximum_step, const std::string& where);

// libngspice holds global state, so there is one session per process and the pool
// gives every worker a process of its own.
class Session {
 public:
  static Session& start(const std::filesystem::path& folder);

  void load(const std::string& deck);
  void command(const std::string& line);
  std::vector<double> vector(const std::string& name) const;
  bool has_vector(const std::string& name) const;
  void clear();

  const std::filesystem::path& folder() const { return folder_; }
  int loads() const { return loads_; }

 private:
  explicit Session(const std::filesystem::path& folder);
  void check(const std::string& what);

  static int on_output(char* text, int id, void* user);
  static int on_status(char* text, int id, void* user);
  static int on_exit(int status, bool immediate, bool quit, int id, void* user);
  static int on_data(void* values, int count, int id, void* user);
  static int on_init_data(void* values, int id, void* user);
  static int on_thread(bool running, int id, void* user);

  std::filesystem::path folder_;
  std::ofstream log_;
  std::string first_error_;
  bool aborted_ = false;
  int loads_ = 0;
};

std::filesystem::path spiceinit();

}  // namespace snaq::spice
