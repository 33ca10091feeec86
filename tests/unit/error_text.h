#pragma once

#include <functional>
#include <string>

#include "text.h"

// The message of the snaq::Error that `work` throws, or nothing where it throws none
inline std::string error_of(const std::function<void()>& work) {
  try {
    work();
  } catch (const snaq::Error& error) {
    return error.what();
  }
  return "";
}
