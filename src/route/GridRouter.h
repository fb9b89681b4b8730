// Grid router on Metal1 (both directions, horizontal preferred) and Metal2
// (vertical preferred, on its own tracks and over diffusion columns). Nets are
// routed one at a time as Steiner trees grown by Dijkstra from the part
// already connected; every wire, via and landing is checked against the
// layout so far by SpacingChecker. A net that fails is moved to the front
// and the cell is routed again (rip-up and reroute), a bounded number of times.
// Signal pins end on a Metal2 track, stretched to the pin length.
#pragma once
#include <string>
#include <vector>

#include "layout/CellLayout.h"
#include "place/Placement.h"
#include "tech/Template.h"

namespace birdiv {

struct RouteResult {
  std::vector<Shape> wires;  // Metal1/Via1/Metal2 shapes added by routing, incl. pins
  std::vector<Label> labels;
  int attempts = 0;
};

RouteResult routeCell(const Placement &pl, const CellLayout &cell, const Template &t);

}  // namespace birdiv
