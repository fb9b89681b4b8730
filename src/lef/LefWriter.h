// LEF views: the cell MACRO (pins with their real shapes and the signal
// pins' own Metal2 wiring on them, OBS for every other metal) and the
// technology LEF for our SITE.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "geom/Rect.h"
#include "tech/Template.h"

namespace birdiv {

enum class PinDirection { Input, Output, Power, Ground };

// lefClass: the CORE subclass (WELLTAP, SPACER, TIEHIGH, TIELOW), "" for plain CORE.
std::string cellLef(const std::string &cell, const std::string &lefClass, int width, int height,
                    const std::vector<Shape> &shapes, const std::map<std::string, PinDirection> &pins,
                    const Template &t);

std::string siteLef(const Template &t);

std::string siteName(const Template &t);

}  // namespace birdiv
