// The z3 placer: orders fingers into the N and P diffusion rows.
//
// Model: each finger gets a slot (gate column) and a flip. Two fingers in
// adjacent slots of one row must share the diffusion net between them; an
// N and a P finger in one column must have the same gate net (one poly, one
// contact). Fingers of different storage copies stay the template's
// separation apart. Objectives, in order: slots (cell width), clock-net span,
// total net span.
#pragma once
#include <string>

#include "netlist/Netlist.h"
#include "place/Placement.h"
#include "tech/Template.h"

namespace birdiv {

struct PlaceOptions {
  // Solver effort in z3 resource units (rlimit), not seconds, so that a
  // placement is the same on every machine and every run.
  unsigned effort = 150000000;
  int spread = 0;    // slots beyond the narrowest placement, for a cell too dense to route
  int maxSlots = 0;  // a cap on the width in slots (0: none beyond what any placement needs)
  bool gatherBlocks = true;  // blocks that share nets side by side (BlockArranger)
};

Placement placeCell(const Netlist &nl, const Template &t, const PlaceOptions &opt);

// Clock-net and total net span of a placement, in half-slot units.
void measureSpans(Placement &pl);

}  // namespace birdiv
