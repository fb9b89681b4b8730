// Splits each netlist device into fingers that fit its diffusion row.
#pragma once
#include <vector>

#include "netlist/Netlist.h"
#include "place/Placement.h"
#include "tech/Template.h"

namespace birdiv {

// The largest finger width each row can hold, from the template bands.
int maxFingerWidth(const Template &t, MosType type);

// Fewest fingers whose width fits the row and lies on the manufacturing grid.
std::vector<PlacedFinger> splitIntoFingers(const Netlist &nl, const Template &t);

}  // namespace birdiv
