#include "place/Placement.h"

#include <fstream>
#include <sstream>

#include "util/AtomicFile.h"
#include "util/Error.h"

namespace birdiv {

void Placement::write(const std::string &path) const {
  std::ostringstream o;
  o << "# birdiv placement: one 'finger' line per transistor finger.\n"
    << "# finger DEVICE INDEX COUNT TYPE DRAIN GATE SOURCE W_NM L_NM SLOT FLIP\n"
    << "cell " << cell << "\n"
    << "template " << templatePath << "\n"
    << "netlist " << netlistPath << "\n"
    << "pins";
  for (const auto &p : pins) o << " " << p;
  o << "\n";
  if (!clock.empty()) o << "clock " << clock << "\n";
  for (const auto &[name, devs] : copies) {
    o << "copy " << name;
    for (const auto &d : devs) o << " " << d;
    o << "\n";
  }
  o << "sites " << minSites << "\n"
    << "taps " << (taps ? "yes" : "no") << "\n"
    << "metal3 " << (metal3 ? "yes" : "no") << "\n"
    << (lefClass.empty() ? "" : "lef_class " + lefClass + "\n")
    << "slots " << slots << "\n"
    << "proven " << (proven ? "yes" : "no") << "\n"
    << "span_proven " << (spanProven ? "yes" : "no") << "\n"
    << "wire_span_bound " << wireSpanBound << "\n"
    << "width_bound " << widthBound << "\n"
    << "spread " << spread << "\n"
    << "blocks " << blocks << "\n"
    << "solve_seconds " << seconds << "\n"
    << "clock_span " << clockSpan << "\n"
    << "wire_span " << wireSpan << "\n";
  for (const auto &f : fingers)
    o << "finger " << f.device << " " << f.finger << " " << f.fingers << " " << (f.type == MosType::N ? "N" : "P") << " "
      << f.drain << " " << f.gate << " " << f.source << " " << f.w << " " << f.l << " " << f.slot << " " << (f.flip ? 1 : 0)
      << "\n";
  writeFileAtomically(path, o.str());
}

Placement Placement::read(const std::string &path) {
  std::ifstream in(path);
  if (!in) throw Error(path + ": cannot open placement");
  Placement p;
  std::string line;
  for (int n = 1; std::getline(in, line); ++n) {
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream ss(line);
    std::string key;
    if (!(ss >> key)) continue;
    bool ok = true;
    if (key == "cell") ok = bool(ss >> p.cell);
    else if (key == "template") ok = bool(ss >> p.templatePath);
    else if (key == "netlist") ok = bool(ss >> p.netlistPath);
    else if (key == "clock") ok = bool(ss >> p.clock);
    else if (key == "pins") for (std::string w; ss >> w;) p.pins.push_back(w);
    else if (key == "copy") {
      std::string name;
      ok = bool(ss >> name);
      for (std::string w; ss >> w;) p.copies[name].push_back(w);
    } else if (key == "slots") ok = bool(ss >> p.slots);
    else if (key == "sites") ok = bool(ss >> p.minSites);
    else if (key == "taps") { std::string v; ok = bool(ss >> v); p.taps = v == "yes"; }
    else if (key == "lef_class") ok = bool(ss >> p.lefClass) && Netlist::isLefClass(p.lefClass);
    else if (key == "metal3") { std::string v; ok = bool(ss >> v) && (v == "yes" || v == "no"); p.metal3 = v == "yes"; }
    else if (key == "proven") { std::string v; ok = bool(ss >> v); p.proven = v == "yes"; }
    else if (key == "spread") ok = bool(ss >> p.spread);
    else if (key == "blocks") ok = bool(ss >> p.blocks);
    else if (key == "span_proven") { std::string v; ok = bool(ss >> v); p.spanProven = v == "yes"; }
    else if (key == "wire_span_bound") ok = bool(ss >> p.wireSpanBound);
    else if (key == "width_bound") ok = bool(ss >> p.widthBound);
    else if (key == "solve_seconds") ok = bool(ss >> p.seconds);
    else if (key == "clock_span") ok = bool(ss >> p.clockSpan);
    else if (key == "wire_span") ok = bool(ss >> p.wireSpan);
    else if (key == "finger") {
      PlacedFinger f;
      std::string type;
      int flip = 0;
      ok = bool(ss >> f.device >> f.finger >> f.fingers >> type >> f.drain >> f.gate >> f.source >> f.w >> f.l >> f.slot >> flip) &&
           (type == "N" || type == "P");
      f.type = type == "N" ? MosType::N : MosType::P;
      f.flip = flip != 0;
      p.fingers.push_back(f);
    } else throw fileError(path, n, "unknown record '" + key + "'");
    if (!ok) throw fileError(path, n, "malformed '" + key + "' record");
  }
  if (p.cell.empty() || p.templatePath.empty()) throw Error(path + ": not a birdiv placement (no cell/template)");
  for (const auto &f : p.fingers)
    if (f.slot < 0 || f.slot >= p.slots) throw Error(path + ": finger " + f.device + " outside the " + std::to_string(p.slots) + " slots");
  return p;
}

}  // namespace birdiv
