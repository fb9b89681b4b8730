// The second level of the placer for larger cells: blocks (each storage copy,
// each annotated group, the rest) are placed on their own by the row model
// and then set side by side here. A z3 model orders them with one empty
// column between neighbours (a diffusion break) and keeps storage-copy blocks
// the separation apart; it minimises the total width, then the distance
// between blocks that share nets.
#pragma once
#include <set>
#include <string>
#include <vector>

namespace birdiv {

struct Block {
  std::string name;
  int width = 0;        // slots
  std::string copy;     // the storage copy its devices belong to, "" for none
  std::set<std::string> nets;  // signal nets it touches: blocks that share nets are drawn together
};

struct Arrangement {
  std::vector<int> offsets;  // first slot of each block
  int width = 0;
  bool proven = false;
};

// Throws birdiv::Error (naming `what`) when the blocks cannot fit in maxSlots.
// With `gatherByNets` the blocks that share nets are also drawn together
// (second objective); without, only the width counts. Either can route where
// the other does not, so the flow tries both.
Arrangement arrangeBlocks(const std::vector<Block> &blocks, int separationSlots, int maxSlots, bool gatherByNets,
                          const std::string &what);

}  // namespace birdiv
