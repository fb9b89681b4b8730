// The z3 placer: orders fingers into the N and P diffusion rows. A small
// cell is one row problem (RowSolver); a cell with storage copies or
// annotated groups is placed block by block and the blocks are then set side
// by side (BlockArranger), copies the template's separation apart.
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
  // How blocks are set side by side (BlockArranger): "gather" (blocks that
  // share nets together), "compact" (width only) or "cross" (fewest nets over
  // any column, for cells too dense to route otherwise).
  std::string blocks = "gather";
};

Placement placeCell(const Netlist &nl, const Template &t, const PlaceOptions &opt);

// Clock-net and total net span of a placement, in half-slot units.
void measureSpans(Placement &pl);

}  // namespace birdiv
