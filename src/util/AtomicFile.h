// Writes go to FILE.tmp and are renamed over FILE only when complete, so a
// failed stage never overwrites an earlier good output.
#pragma once
#include <fstream>
#include <sstream>
#include <string>

namespace birdiv {

void writeFileAtomically(const std::string &path, const std::string &content);

}  // namespace birdiv
