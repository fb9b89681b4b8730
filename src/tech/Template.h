// The process and template numbers of tech/<name>.tech, read once and handed
// to every stage. Values are returned in integer nanometres.
#pragma once
#include <map>
#include <string>
#include <utility>

namespace birdiv {

class Template {
 public:
  static Template load(const std::string &path);

  const std::string &name() const { return name_; }
  const std::string &path() const { return path_; }
  int rule(const std::string &key) const;  // kit rule, nm
  long long ruleArea(const std::string &key) const;  // kit area rule (um^2 in the file), nm^2
  int tpl(const std::string &key) const;   // template choice, nm
  std::pair<int, int> layer(const std::string &key) const;  // (gds layer, datatype)
  const std::map<std::string, std::pair<int, int>> &layers() const { return layers_; }
  double um(const std::string &key) const;  // a tpl value in micrometres, unrounded

 private:
  std::string name_, path_;
  std::map<std::string, double> rules_, tpls_;
  std::map<std::string, std::pair<int, int>> layers_;
};

// Locates tech/<name>.tech next to the executable's source tree or under $BIRDIV_TECH.
std::string findTemplateFile(const std::string &name);

}  // namespace birdiv
