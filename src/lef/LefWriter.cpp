#include "lef/LefWriter.h"

#include <cstdio>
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

std::string cellLef(const std::string &cell, int width, int height, const std::vector<Shape> &shapes,
                    const std::map<std::string, PinDirection> &pins, const Template &t) {
  std::ostringstream o;
  o << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    << "MACRO " << cell << "\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN " << cell << " 0 0 ;\n"
    << "  SIZE " << um(width) << " BY " << um(height) << " ;\n  SYMMETRY X Y ;\n  SITE " << siteName(t) << " ;\n";
  for (const auto &[pin, dir] : pins) {
    o << "  PIN " << pin << "\n    DIRECTION " << directionWord(dir) << " ;\n";
    if (dir == PinDirection::Power) o << "    USE POWER ;\n    SHAPE ABUTMENT ;\n";
    if (dir == PinDirection::Ground) o << "    USE GROUND ;\n    SHAPE ABUTMENT ;\n";
    if (dir == PinDirection::Input || dir == PinDirection::Output) o << "    USE SIGNAL ;\n";
    o << "    PORT\n";
    for (const char *layer : {"Metal1", "Metal2"}) {
      bool header = false;
      for (const auto &s : shapes)
        if (s.net == pin && s.layer == std::string(layer) + ".pin") {
          if (!header) o << "      LAYER " << layer << " ;\n";
          header = true;
          o << "        " << rectLine(s.r) << "\n";
        }
    }
    o << "    END\n  END " << pin << "\n";
  }
  o << "  OBS\n";
  for (const char *layer : {"Metal1", "Via1", "Metal2"}) {
    bool header = false;
    for (const auto &s : shapes) {
      if (s.layer != layer) continue;
      bool isPinShape = false;
      for (const auto &p : shapes)
        if (p.net == s.net && p.layer == s.layer + ".pin" && p.r == s.r) isPinShape = true;
      if (isPinShape) continue;
      if (!header) o << "    LAYER " << layer << " ;\n";
      header = true;
      o << "      " << rectLine(s.r) << "\n";
    }
  }
  o << "  END\nEND " << cell << "\n\nEND LIBRARY\n";
  return o.str();
}

}  // namespace birdiv
