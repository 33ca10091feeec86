#include "spice/session.h"

#include <cmath>
#include <cstdlib>
#include <cstring>
#include <unistd.h>

#include <fmt/format.h>
#include <ngspice/sharedspice.h>

#include "text.h"

namespace snaq::spice {

std::filesystem::path spiceinit() { return kit_path("libs.tech/ngspice/.spiceinit"); }

Session::Session(const std::filesystem::path& folder) : folder_(folder) {
  std::filesystem::create_directories(folder_);
  std::filesystem::copy_file(spiceinit(), folder_ / ".spiceinit",
                             std::filesystem::copy_options::overwrite_existing);
  log_.open(folder_ / "ngspice.log", std::ios::app);

  // The kit's .spiceinit is read from the working folder and names $PDK
  std::filesystem::current_path(folder_);
  setenv("PDK", "ihp-sg13g2", 1);
  setenv("OMP_NUM_THREADS", "1", 1);

  ngSpice_Init(reinterpret_cast<SendChar*>(&Session::on_output),
               reinterpret_cast<SendStat*>(&Session::on_status),
               reinterpret_cast<ControlledExit*>(&Session::on_exit),
               reinterpret_cast<SendData*>(&Session::on_data),
               reinterpret_cast<SendInitData*>(&Session::on_init_data),
               reinterpret_cast<BGThreadRunning*>(&Session::on_thread), this);
  check("start");

  // ngspice sets its own OpenMP thread count whatever OMP_NUM_THREADS says, and its
  // threads then spend most of their time waiting on each other.
  command("set num_threads=1");
}

Session& Session::start(const std::filesystem::path& folder) {
  static Session* session = nullptr;
  if (session) {
    if (session->folder_ != folder) throw Error("a process holds one ngspice session only");
    return *session;
  }
  session = new Session(folder);
  return *session;
}

void check_steps(double stop, double maximum_step, const std::string& where) {
  if (!(maximum_step > 0 && stop > 0))
    throw Error(fmt::format("{}: transient to {:.6e} s at a maximum step of {:.6e} s", where, stop, maximum_step));
  double steps = stop / maximum_step;
  if (!(steps <= most_transient_steps))
    throw Error(fmt::format("{}: transient asks for {:.0f} steps ({:.6e} s at most {:.6e} s each), over the limit of "
                            "{:.0f}",
                            where, steps, stop, maximum_step, most_transient_steps));
}

std::string transient_command(double step, double stop, double maximum_step, const std::string& where) {
  check_steps(stop, maximum_step, where);
  return fmt::format("tran {:.6e} {:.6e} 0 {:.6e}", step, stop, maximum_step);
}

bool is_abort_line(const std::string& line) { return lower(line).find("timestep too small") != std::string::npos; }

bool is_error_line(const std::string& line) {
  return lower(line).find("error") != std::string::npos || is_abort_line(line);
}

int Session::on_output(char* text, int, void* user) {
  auto* session = static_cast<Session*>(user);
  session->log_ << text << '\n';
  if (session->first_error_.empty() && is_error_line(text)) {
    session->first_error_ = text;
    session->aborted_ = is_abort_line(text);
  }
  return 0;
}

int Session::on_status(char*, int, void*) { return 0; }

int Session::on_exit(int status, bool, bool, int, void* user) {
  auto* session = static_cast<Session*>(user);
  session->log_ << "ngspice asked to exit with status " << status << std::endl;
  std::_Exit(status == 0 ? 3 : status);
}

int Session::on_data(void*, int, int, void*) { return 0; }
int Session::on_init_data(void*, int, void*) { return 0; }
int Session::on_thread(bool, int, void*) { return 0; }

void Session::check(const std::string& what) {
  log_.flush();
  if (first_error_.empty()) return;
  auto message = fmt::format("ngspice {}: {}", what, trim(first_error_));
  bool aborted = aborted_;
  first_error_.clear();
  aborted_ = false;
  if (aborted) throw Aborted(message);
  throw Error(message);
}

void Session::load(const std::string& deck) {
  std::vector<std::string> lines = split(deck, '\n');
  std::vector<char*> circuit;
  for (auto& line : lines) circuit.push_back(line.data());
  circuit.push_back(nullptr);
  log_ << "* load\n";
  ++loads_;
  if (ngSpice_Circ(circuit.data()) != 0) throw Error("ngspice refused the deck");
  check("load");
}

void Session::command(const std::string& line) {
  log_ << "* " << line << '\n';
  std::string text = line;
  int status = ngSpice_Command(text.data());
  check(line);
  if (status != 0) throw Error(fmt::format("ngspice command failed: {}", line));
}

bool Session::has_vector(const std::string& name) const {
  std::string text = name;
  return ngGet_Vec_Info(text.data()) != nullptr;
}

std::vector<double> Session::vector(const std::string& name) const {
  // ngGet_Vec_Info returns one shared record, so its data is copied at once
  std::string text = name;
  auto* info = ngGet_Vec_Info(text.data());
  if (!info || !info->v_realdata) throw Error(fmt::format("ngspice has no real vector {}", name));
  std::vector<double> values(info->v_realdata, info->v_realdata + info->v_length);
  for (double value : values)
    if (std::isnan(value)) throw Error(fmt::format("ngspice vector {} holds a NaN", name));
  return values;
}

void Session::clear() {
  command("destroy all");
  command("remcirc");
}

}  // namespace snaq::spice
