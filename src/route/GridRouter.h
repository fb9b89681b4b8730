// Grid router on Metal1 (both directions, horizontal preferred) and Metal2
// (vertical preferred, on its own tracks and over diffusion columns), and on
// Metal3 (horizontal only, through Via2) for a cell whose netlist says
// `metal3 yes` (Placement::metal3; docs/template.md). Each net
// is a Steiner tree grown by Dijkstra from the part already connected; gates
// take their contact on whichever free track suits the route. Every wire, via
// and landing is checked by SpacingChecker: against the cell's fixed shapes
// it must be legal, against other nets' wires it only pays a price, and nets
// are rerouted with rising prices until none conflict (negotiated congestion).
// Signal pins end on a Metal2 track, at least the pin length long.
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
