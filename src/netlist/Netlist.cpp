#include "netlist/Netlist.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

#include "util/Error.h"

namespace birdiv {

namespace {

std::string upper(std::string s) {
  for (auto &c : s) c = char(std::toupper(static_cast<unsigned char>(c)));
  return s;
}

// "0.74u", "740n", "7.4e-7" -> nanometres.
bool parseLength(const std::string &text, int &nm) {
  std::string s = upper(text);
  double scale = 1e9;  // bare number: metres
  if (!s.empty() && s.back() == 'U') { scale = 1e3; s.pop_back(); }
  else if (!s.empty() && s.back() == 'N') { scale = 1; s.pop_back(); }
  char *end = nullptr;
  double v = std::strtod(s.c_str(), &end);
  if (s.empty() || *end != '\0' || v <= 0) return false;
  nm = int(std::lround(v * scale));
  return true;
}

struct LogicalLine { std::string text; int line; };

// Joins '+' continuation lines and drops blank lines; keeps comment lines so
// that annotations can be read.
std::vector<LogicalLine> readLines(const std::string &path) {
  std::ifstream in(path);
  if (!in) throw Error(path + ": cannot open netlist");
  std::vector<LogicalLine> out;
  std::string raw;
  for (int n = 1; std::getline(in, raw); ++n) {
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    std::string t = raw;
    t.erase(0, t.find_first_not_of(" \t"));
    if (t.empty()) continue;
    if (t[0] == '+') {
      if (out.empty() || out.back().text[0] == '*') throw fileError(path, n, "continuation line with nothing to continue");
      out.back().text += " " + t.substr(1);
    } else {
      out.push_back({t, n});
    }
  }
  return out;
}

}  // namespace

Netlist Netlist::parse(const std::string &path) {
  Netlist nl;
  nl.file = path;
  bool inside = false, ended = false;
  std::map<std::string, int> copyLines;
  for (const auto &ll : readLines(path)) {
    std::istringstream ss(ll.text);
    std::vector<std::string> tok;
    for (std::string w; ss >> w;) tok.push_back(w);
    const std::string head = upper(tok[0]);
    if (head[0] == '*') {
      if (tok.size() >= 2 && tok[0] == "*" && tok[1] == "birdiv:") tok.erase(tok.begin(), tok.begin() + 2);
      else if (tok[0] == "*birdiv:") tok.erase(tok.begin());
      else continue;
      if (tok.empty()) throw fileError(path, ll.line, "empty birdiv annotation");
      if (tok[0] == "clock" && tok.size() == 2) nl.clock = tok[1];
      else if (tok[0] == "copy" && tok.size() >= 3) {
        nl.copies[tok[1]].assign(tok.begin() + 2, tok.end());
        copyLines[tok[1]] = ll.line;
      } else if (tok[0] == "group" && tok.size() >= 3) {
        nl.groups[tok[1]].assign(tok.begin() + 2, tok.end());
        copyLines[tok[1]] = ll.line;
      } else if (tok[0] == "sites" && tok.size() == 2) {
        nl.minSites = std::atoi(tok[1].c_str());
        if (nl.minSites <= 0) throw fileError(path, ll.line, "sites needs a positive count");
      } else if (tok[0] == "taps" && tok.size() == 2 && (tok[1] == "yes" || tok[1] == "no")) {
        nl.taps = tok[1] == "yes";
      } else if (tok[0] == "metal3" && tok.size() == 2 && (tok[1] == "yes" || tok[1] == "no")) {
        nl.metal3 = tok[1] == "yes";
      } else if (tok[0] == "lef_class" && tok.size() == 2 && isLefClass(tok[1])) {
        nl.lefClass = tok[1];
      } else if (tok[0] == "blocks" && (tok.size() == 2 || tok.size() == 3) &&
                 (tok[1] == "gather" || tok[1] == "compact" || tok[1] == "cross")) {
        nl.blocks = tok[1];
        nl.spread = tok.size() == 3 ? std::atoi(tok[2].c_str()) : 0;
        if (nl.spread < 0) throw fileError(path, ll.line, "blocks: the spread cannot be negative");
      } else throw fileError(path, ll.line, "unknown birdiv annotation (expected clock, copy, group, sites, taps, metal3, lef_class or blocks)");
      continue;
    }
    if (head == ".SUBCKT") {
      if (inside || ended) throw fileError(path, ll.line, "only one .subckt per cell netlist");
      if (tok.size() < 2) throw fileError(path, ll.line, ".subckt needs a name");
      nl.cell = tok[1];
      nl.pins.assign(tok.begin() + 2, tok.end());
      inside = true;
    } else if (head == ".ENDS") {
      if (!inside) throw fileError(path, ll.line, ".ends without .subckt");
      inside = false;
      ended = true;
    } else if (head[0] == 'M' || head[0] == 'X') {
      if (!inside) throw fileError(path, ll.line, "device outside .subckt");
      if (tok.size() < 6) throw fileError(path, ll.line, "device needs: NAME D G S B MODEL W=.. L=..");
      Device d;
      d.name = tok[0];
      d.line = ll.line;
      d.drain = tok[1]; d.gate = tok[2]; d.source = tok[3]; d.bulk = tok[4];
      const std::string model = tok[5];
      if (model == "sg13_lv_nmos") d.type = MosType::N;
      else if (model == "sg13_lv_pmos") d.type = MosType::P;
      else throw fileError(path, ll.line, "unknown device model '" + model + "' (tall12 takes sg13_lv_nmos, sg13_lv_pmos)");
      for (size_t i = 6; i < tok.size(); ++i) {
        auto eq = tok[i].find('=');
        if (eq == std::string::npos) throw fileError(path, ll.line, "expected PARAM=VALUE, got '" + tok[i] + "'");
        std::string key = upper(tok[i].substr(0, eq)), val = tok[i].substr(eq + 1);
        int *slot = key == "W" ? &d.w : key == "L" ? &d.l : nullptr;
        if (!slot) continue;  // other parameters (m, ng, ...) are for the simulator
        if (!parseLength(val, *slot)) throw fileError(path, ll.line, "bad length '" + tok[i] + "'");
      }
      if (d.w == 0 || d.l == 0) throw fileError(path, ll.line, "device " + d.name + " needs W and L");
      const char *wantBulk = d.type == MosType::N ? "VSS" : "VDD";
      if (d.bulk != wantBulk) throw fileError(path, ll.line, d.name + ": bulk must be " + wantBulk + " in tall12 (one well per row)");
      for (const auto &other : nl.devices)
        if (other.name == d.name) throw fileError(path, ll.line, "device " + d.name + " declared twice");
      nl.devices.push_back(d);
    } else if (head[0] == '.') {
      if (head == ".END") continue;
      throw fileError(path, ll.line, "unsupported control line '" + tok[0] + "'");
    } else {
      throw fileError(path, ll.line, "unknown element '" + tok[0] + "' (only MOS devices)");
    }
  }
  if (nl.cell.empty()) throw Error(path + ": no .subckt found");
  if (inside) throw Error(path + ": .subckt " + nl.cell + " has no .ends");
  for (const char *s : {"VDD", "VSS"})
    if (!nl.isPin(s)) throw Error(path + ": cell " + nl.cell + " must have a " + s + " pin");
  for (const auto *m : {&nl.copies, &nl.groups})
    for (const auto &[name, devs] : *m)
    for (const auto &dn : devs)
      if (std::none_of(nl.devices.begin(), nl.devices.end(), [&](const Device &d) { return d.name == dn; }))
        throw fileError(path, copyLines[name], name + " names unknown device " + dn);
  return nl;
}

bool Netlist::isPin(const std::string &net) const { return std::find(pins.begin(), pins.end(), net) != pins.end(); }

}  // namespace birdiv
