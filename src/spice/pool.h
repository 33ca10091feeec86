#pragma once

#include <filesystem>
#include <functional>
#include <string>
#include <vector>

#include "spice/session.h"

namespace snaq::spice {

struct Outcome {
  bool ok = false;
  std::string message;
};

// Forks `workers` processes, each with its own ngspice session in the folder
// runs/worker<k>. Jobs are handed out in list order, each to the next worker that is
// free, so the longest should come first. A job reports failure by throwing; a worker
// that dies fails the job it was running.
std::vector<Outcome> run_pool(const std::vector<std::string>& jobs, int workers,
                              const std::filesystem::path& runs,
                              const std::function<void(size_t, Session&)>& work);

int default_workers();

}  // namespace snaq::spice
