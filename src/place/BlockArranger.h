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
  // Where each signal net meets the block, in half-slot units from its left
  // edge (gate 2s+1, diffusions 2s and 2s+2); read by arrangeByCrossing.
  std::vector<std::pair<std::string, int>> terminals;
};

struct Arrangement {
  std::vector<int> offsets;  // first slot of each block
  int width = 0;
  bool proven = false;
  std::vector<bool> mirrored;  // block drawn right to left (arrangeByCrossing only)
  int maxCrossing = 0;         // most nets passing over one column (arrangeByCrossing only)
};

// Throws birdiv::Error (naming `what`) when the blocks cannot fit in maxSlots.
// With `gatherByNets` the blocks that share nets are also drawn together
// (second objective); without, only the width counts. Either can route where
// the other does not, so the flow tries both.
Arrangement arrangeBlocks(const std::vector<Block> &blocks, int separationSlots, int maxSlots, bool gatherByNets,
                          const std::string &what);

// For cells too dense to route: orders and mirrors the blocks so that the
// fewest nets pass over any one column (then fewest columns at that count,
// then the narrowest width, then the least total crossing). Blocks of one
// copy need not be contiguous: a copy change costs the separation, which the
// width term weighs. A deterministic local search from fixed starts. Then
// `spread` empty columns more go between neighbouring blocks of one copy
// (routing room beside the densest columns; copies are apart already).
Arrangement arrangeByCrossing(const std::vector<Block> &blocks, int separationSlots, int maxSlots, int spread,
                              const std::string &what);

}  // namespace birdiv
