#include "spice/pool.h"

#include <sys/mman.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <cstdio>
#include <new>
#include <exception>
#include <thread>

#include <fmt/format.h>

#include "text.h"

namespace snaq::spice {

namespace {

std::filesystem::path status_file(const std::filesystem::path& root, size_t job) {
  return root / fmt::format("job{}.status", job);
}

// Workers take the next job from a counter in memory shared across fork, so a worker
// that finishes early goes on with the next job in the list.
[[noreturn]] void run_worker(size_t worker, std::atomic<size_t>& next, const std::vector<std::string>& jobs,
                             const std::filesystem::path& root, const std::filesystem::path& folder,
                             const std::function<void(size_t, Session&)>& work) {
  int status = 0;
  try {
    auto& session = Session::start(folder);
    for (size_t job = next.fetch_add(1); job < jobs.size(); job = next.fetch_add(1)) {
      write_file_atomic(status_file(root, job), fmt::format("started {}", worker));
      std::string result = "ok";
      try {
        work(job, session);
      } catch (const std::exception& error) {
        result = fmt::format("failed {}", error.what());
      }
      write_file_atomic(status_file(root, job), result);
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "worker %zu: %s\n", worker, error.what());
    status = 1;
  }
  std::fflush(nullptr);
  std::_Exit(status);
}

}  // namespace

int default_workers() {
  auto cores = std::thread::hardware_concurrency();
  return cores > 0 ? static_cast<int>(cores) : 1;
}

std::vector<Outcome> run_pool(const std::vector<std::string>& jobs, int workers,
                              const std::filesystem::path& runs,
                              const std::function<void(size_t, Session&)>& work) {
  if (workers < 1) throw Error("the pool needs at least one worker");
  size_t count = std::min<size_t>(workers, jobs.size());
  auto root = std::filesystem::absolute(runs);

  std::vector<std::filesystem::path> folders;
  for (size_t worker = 0; worker < count; ++worker) {
    auto folder = root / fmt::format("worker{}", worker);
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    folders.push_back(folder);
  }

  for (size_t job = 0; job < jobs.size(); ++job) std::filesystem::remove(status_file(root, job));

  // A lock-free atomic in shared memory works across processes
  void* shared = mmap(nullptr, sizeof(std::atomic<size_t>), PROT_READ | PROT_WRITE, MAP_SHARED | MAP_ANONYMOUS, -1, 0);
  if (shared == MAP_FAILED) throw Error("cannot map the shared job counter");
  static_assert(std::atomic<size_t>::is_always_lock_free);
  auto* next = new (shared) std::atomic<size_t>(0);

  std::fflush(nullptr);
  std::vector<pid_t> children;
  for (size_t worker = 0; worker < count; ++worker) {
    pid_t pid = fork();
    if (pid < 0) throw Error("fork failed");
    if (pid == 0) run_worker(worker, *next, jobs, root, folders[worker], work);
    children.push_back(pid);
  }

  std::vector<int> exits(count, 0);
  for (size_t worker = 0; worker < count; ++worker) {
    int status = 0;
    waitpid(children[worker], &status, 0);
    exits[worker] = status;
  }
  munmap(shared, sizeof(std::atomic<size_t>));

  std::vector<Outcome> outcomes(jobs.size());
  for (size_t job = 0; job < jobs.size(); ++job) {
    auto file = status_file(root, job);
    if (!std::filesystem::exists(file)) {
      outcomes[job].message = "not run: every worker stopped before it";
      continue;
    }
    auto text = read_file(file);
    if (starts_with(text, "started ")) {
      size_t worker = std::stoul(text.substr(8));
      int status = exits.at(worker);
      outcomes[job].message =
          WIFSIGNALED(status) ? fmt::format("worker {} died by signal {}", worker, WTERMSIG(status))
                              : fmt::format("worker {} exited with status {} before this job ended",
                                            worker, WEXITSTATUS(status));
      continue;
    }
    outcomes[job].ok = text == "ok";
    if (!outcomes[job].ok) outcomes[job].message = text.substr(text.find(' ') + 1);
  }
  return outcomes;
}

}  // namespace snaq::spice
