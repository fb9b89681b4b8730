// The flat z3 model for one set of fingers (a whole small cell, or one
// block of a larger one): each finger gets a slot (gate column) and a flip.
// Two fingers in adjacent slots of a row must share the diffusion net
// between them; an N and a P finger in one column must share the gate net
// (one poly, one contact); fingers of different storage copies stay the
// template's separation apart. Phase 1 finds the narrowest width by plain
// satisfiability, width by width; phase 2 shortens the clock net and then
// all nets at that width for as long as the budget allows.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "place/Placement.h"
#include "tech/Template.h"

namespace birdiv {

struct RowProblem {
  std::vector<PlacedFinger> *fingers = nullptr;               // slots and flips are written back
  std::map<std::string, std::vector<std::string>> copies;    // copy name -> devices
  std::string clock;
  unsigned effort = 150000000;  // z3 resource units (rlimit): deterministic, unlike a timeout
  int spread = 0, maxSlots = 0;
};

struct RowSolution {
  int width = 0;             // slots
  bool widthProven = false;  // no narrower width exists
  int widthBound = 0;        // every narrower width was shown impossible
  bool spanProven = false;
  int wireSpanBound = 0;
};

// Slots needed between two fingers of different copies (Activ edge to edge).
int separationSlots(const Template &t);

// Throws birdiv::Error (naming `what`) when no placement exists or none is found in time.
RowSolution solveRows(const RowProblem &p, const Template &t, const std::string &what);

}  // namespace birdiv
