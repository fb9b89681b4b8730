#include "route/RouteFile.h"

#include <fstream>
#include <sstream>

#include "netlist/Netlist.h"
#include "util/Error.h"

namespace birdiv {

std::string RoutedCell::text() const {
  std::ostringstream o;
  o << "# birdiv routed cell; coordinates in nm. pin NAME DIRECTION; rect LAYER NET x0 y0 x1 y1 ('-' = no net); label LAYER TEXT x y\n"
    << "cell " << cell << " width " << width << " height " << height << "\n";
  if (!lefClass.empty()) o << "class " << lefClass << "\n";
  for (const auto &[pin, dir] : pinDirections) o << "pin " << pin << " " << dir << "\n";
  for (const auto &s : shapes)
    o << "rect " << s.layer << " " << (s.net.empty() ? "-" : s.net) << " " << s.r.x0 << " " << s.r.y0 << " " << s.r.x1
      << " " << s.r.y1 << "\n";
  for (const auto &l : labels) o << "label " << l.layer << " " << l.text << " " << l.x << " " << l.y << "\n";
  return o.str();
}

RoutedCell RoutedCell::read(const std::string &path) {
  std::ifstream in(path);
  if (!in) throw Error(path + ": cannot open");
  RoutedCell c;
  std::string line;
  for (int n = 1; std::getline(in, line); ++n) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream ss(line);
    std::string key, w, h;
    ss >> key;
    bool ok = true;
    if (key == "cell") ok = bool(ss >> c.cell >> w >> c.width >> h >> c.height);
    else if (key == "class") ok = bool(ss >> c.lefClass) && Netlist::isLefClass(c.lefClass);
    else if (key == "rect") {
      Shape s;
      ok = bool(ss >> s.layer >> s.net >> s.r.x0 >> s.r.y0 >> s.r.x1 >> s.r.y1);
      if (s.net == "-") s.net.clear();
      c.shapes.push_back(s);
    } else if (key == "pin") {
      std::string pin, dir;
      ok = bool(ss >> pin >> dir) && (dir == "input" || dir == "output" || dir == "power" || dir == "ground");
      c.pinDirections[pin] = dir;
    } else if (key == "label") {
      Label l;
      ok = bool(ss >> l.layer >> l.text >> l.x >> l.y);
      c.labels.push_back(l);
    } else ok = false;
    if (!ok) throw fileError(path, n, "malformed record");
  }
  return c;
}

}  // namespace birdiv
