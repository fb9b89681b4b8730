#include "lef/LefWriter.h"

#include <algorithm>
#include <cstdio>
#include <set>
#include <sstream>

namespace birdiv {

namespace {

std::string um(int nm) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.3f", nm / 1000.0);
  return buf;
}

std::string rectLine(const Rect &r) {
  return "RECT " + um(r.x0) + " " + um(r.y0) + " " + um(r.x1) + " " + um(r.y1) + " ;";
}

const char *directionWord(PinDirection d) {
  switch (d) {
    case PinDirection::Input: return "INPUT";
    case PinDirection::Output: return "OUTPUT";
    default: return "INOUT";
  }
}

// Does a touch b grown by d on every side?
bool withinBox(const Rect &a, const Rect &b, int d) {
  return a.x0 <= b.x1 + d && b.x0 - d <= a.x1 && a.y0 <= b.y1 + d && b.y0 - d <= a.y1;
}

// A signal pin's own Metal2 wiring that joins its pin shapes (touching them,
// directly or through one another) within lef_port_window of them. As OBS it
// would lie on the pin as a blockage of a foreign net, and a block router
// finds no access point (TritonRoute DRT-0073); as PORT it is the pin's.
std::vector<const Shape *> joinedWiring(const std::string &pin, const std::vector<Shape> &shapes, int window) {
  std::vector<Rect> pinRects, found;
  for (const auto &s : shapes)
    if (s.net == pin && s.layer == "Metal2.pin") pinRects.push_back(s.r);
  std::vector<const Shape *> todo, joined;
  for (const auto &s : shapes)
    if (s.net == pin && s.layer == "Metal2" &&
        std::none_of(pinRects.begin(), pinRects.end(), [&](const Rect &p) { return p == s.r; }) &&
        std::any_of(pinRects.begin(), pinRects.end(), [&](const Rect &p) { return withinBox(s.r, p, window); }))
      todo.push_back(&s);
  found = pinRects;
  for (bool grown = true; grown;) {
    grown = false;
    for (auto it = todo.begin(); it != todo.end();) {
      if (std::any_of(found.begin(), found.end(), [&](const Rect &r) { return distance2(r, (*it)->r) == 0; })) {
        found.push_back((*it)->r);
        joined.push_back(*it);
        it = todo.erase(it);
        grown = true;
      } else {
        ++it;
      }
    }
  }
  return joined;
}

}  // namespace

std::string siteName(const Template &t) { return t.name() + "site"; }

std::string siteLef(const Template &t) {
  std::ostringstream o;
  o << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    << "# Birdiv " << t.name() << " site; layers come from the kit's sg13g2_tech.lef.\n"
    << "SITE " << siteName(t) << "\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE " << um(t.tpl("site_width")) << " BY "
    << um(t.tpl("row_height")) << " ;\nEND " << siteName(t) << "\n\nEND LIBRARY\n";
  return o.str();
}

std::string cellLef(const std::string &cell, const std::string &lefClass, int width, int height,
                    const std::vector<Shape> &shapes, const std::map<std::string, PinDirection> &pins,
                    const Template &t) {
  std::ostringstream o;
  o << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    << "MACRO " << cell << "\n  CLASS CORE" << (lefClass.empty() ? "" : " " + lefClass) << " ;\n  ORIGIN 0 0 ;\n  FOREIGN " << cell << " 0 0 ;\n"
    << "  SIZE " << um(width) << " BY " << um(height) << " ;\n  SYMMETRY X Y ;\n  SITE " << siteName(t) << " ;\n";
  std::set<const Shape *> inPort;
  for (const auto &[pin, dir] : pins) {
    std::vector<const Shape *> joined;
    if (dir == PinDirection::Input || dir == PinDirection::Output)
      joined = joinedWiring(pin, shapes, t.tpl("lef_port_window"));
    inPort.insert(joined.begin(), joined.end());
    o << "  PIN " << pin << "\n    DIRECTION " << directionWord(dir) << " ;\n";
    if (dir == PinDirection::Power) o << "    USE POWER ;\n    SHAPE ABUTMENT ;\n";
    if (dir == PinDirection::Ground) o << "    USE GROUND ;\n    SHAPE ABUTMENT ;\n";
    if (dir == PinDirection::Input || dir == PinDirection::Output) o << "    USE SIGNAL ;\n";
    o << "    PORT\n";
    for (const char *layer : {"Metal1", "Metal2"}) {
      std::vector<Rect> rects;  // the pin shapes first, then the wiring joined to them
      for (const auto &s : shapes)
        if (s.net == pin && s.layer == std::string(layer) + ".pin") rects.push_back(s.r);
      for (const Shape *s : joined)
        if (s->layer == layer && std::find(rects.begin(), rects.end(), s->r) == rects.end()) rects.push_back(s->r);
      if (!rects.empty()) o << "      LAYER " << layer << " ;\n";
      for (const Rect &r : rects) o << "        " << rectLine(r) << "\n";
    }
    o << "    END\n  END " << pin << "\n";
  }
  o << "  OBS\n";
  for (const char *layer : {"Metal1", "Via1", "Metal2", "Via2", "Metal3"}) {
    bool header = false;
    for (const auto &s : shapes) {
      if (s.layer != layer) continue;
      bool isPinShape = false;
      for (const auto &p : shapes)
        if (p.net == s.net && p.layer == s.layer + ".pin" && p.r == s.r) isPinShape = true;
      if (isPinShape || inPort.count(&s)) continue;
      if (!header) o << "    LAYER " << layer << " ;\n";
      header = true;
      o << "      " << rectLine(s.r) << "\n";
    }
  }
  o << "  END\nEND " << cell << "\n\nEND LIBRARY\n";
  return o.str();
}

}  // namespace birdiv
