// One error type for every stage: the message is the one line the user sees.
#pragma once
#include <stdexcept>
#include <string>

namespace birdiv {

struct Error : std::runtime_error {
  explicit Error(const std::string &msg) : std::runtime_error(msg) {}
};

// "file:line: what" — the form every parser error takes.
inline Error fileError(const std::string &file, int line, const std::string &what) {
  return Error(file + ":" + std::to_string(line) + ": " + what);
}

}  // namespace birdiv
