#include "tech/Template.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <sys/stat.h>

#include "util/Error.h"

#ifndef BIRDIV_SOURCE_DIR
#define BIRDIV_SOURCE_DIR "."
#endif

namespace birdiv {

static int toNm(double um) { return int(std::lround(um * 1000.0)); }

static bool fileExists(const std::string &p) {
  struct stat st;
  return stat(p.c_str(), &st) == 0 && S_ISREG(st.st_mode);
}

std::string findTemplateFile(const std::string &name) {
  if (fileExists(name)) return name;  // a path was given
  std::string dir = std::getenv("BIRDIV_TECH") ? std::getenv("BIRDIV_TECH") : BIRDIV_SOURCE_DIR "/tech";
  std::string p = dir + "/" + name + ".tech";
  if (!fileExists(p)) throw Error("template '" + name + "' not found (looked for " + p + ")");
  return p;
}

Template Template::load(const std::string &path) {
  std::ifstream in(path);
  if (!in) throw Error(path + ": cannot open template");
  Template t;
  t.path_ = path;
  std::string line;
  for (int n = 1; std::getline(in, line); ++n) {
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream ss(line);
    std::string kind, key;
    if (!(ss >> kind)) continue;
    if (kind == "name") {
      if (!(ss >> t.name_)) throw fileError(path, n, "name needs a value");
    } else if (kind == "layer") {
      int gds, dt;
      if (!(ss >> key >> gds >> dt)) throw fileError(path, n, "expected: layer NAME GDS DATATYPE");
      t.layers_[key] = {gds, dt};
    } else if (kind == "rule" || kind == "tpl") {
      double v;
      if (!(ss >> key >> v)) throw fileError(path, n, "expected: " + kind + " NAME VALUE");
      (kind == "rule" ? t.rules_ : t.tpls_)[key] = v;
    } else {
      throw fileError(path, n, "unknown record '" + kind + "'");
    }
  }
  if (t.name_.empty()) throw Error(path + ": template has no name");
  return t;
}

int Template::rule(const std::string &key) const {
  auto it = rules_.find(key);
  if (it == rules_.end()) throw Error(path_ + ": rule '" + key + "' missing");
  return toNm(it->second);
}

long long Template::ruleArea(const std::string &key) const { return (long long)rule(key) * 1000; }

int Template::tpl(const std::string &key) const { return toNm(um(key)); }

double Template::um(const std::string &key) const {
  auto it = tpls_.find(key);
  if (it == tpls_.end()) throw Error(path_ + ": template value '" + key + "' missing");
  return it->second;
}

std::pair<int, int> Template::layer(const std::string &key) const {
  auto it = layers_.find(key);
  if (it == layers_.end()) throw Error(path_ + ": layer '" + key + "' missing");
  return it->second;
}

}  // namespace birdiv
