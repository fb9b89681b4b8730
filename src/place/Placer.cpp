#include "place/Placer.h"

#include <algorithm>
#include <chrono>
#include <map>
#include <set>

#include "place/BlockArranger.h"
#include "place/Fingering.h"
#include "place/RowSolver.h"
#include "util/Error.h"

namespace birdiv {

void measureSpans(Placement &pl) {
  std::map<std::string, std::pair<int, int>> span;  // net -> (lo, hi) in half-slot units
  auto see = [&](const std::string &net, int pos) {
    auto it = span.emplace(net, std::make_pair(pos, pos)).first;
    it->second.first = std::min(it->second.first, pos);
    it->second.second = std::max(it->second.second, pos);
  };
  for (const auto &f : pl.fingers) {
    see(f.gate, 2 * f.slot + 1);
    see(f.leftNet(), 2 * f.slot);
    see(f.rightNet(), 2 * f.slot + 2);
  }
  pl.wireSpan = pl.clockSpan = 0;
  for (const auto &[net, lh] : span) {
    if (Netlist::isSupply(net)) continue;
    pl.wireSpan += lh.second - lh.first;
    if (net == pl.clock) pl.clockSpan = lh.second - lh.first;
  }
}

namespace {

// Annotated groups become blocks, then what is left of each storage copy,
// then the remaining devices. Each block carries the copy its devices belong to.
struct BlockDevices {
  std::string name, copy;
  std::vector<std::string> devices;
};

std::vector<BlockDevices> blocksOf(const Netlist &nl) {
  std::map<std::string, std::string> copyOf;
  for (const auto &[copy, devs] : nl.copies)
    for (const auto &d : devs)
      if (!copyOf.emplace(d, copy).second) throw Error(nl.file + ": device " + d + " is in two copies");
  std::vector<BlockDevices> blocks;
  std::set<std::string> taken;
  for (const auto &[name, devs] : nl.groups) {
    BlockDevices b{name, copyOf.count(devs[0]) ? copyOf[devs[0]] : "", {}};
    for (const auto &d : devs) {
      if (!taken.insert(d).second) throw Error(nl.file + ": device " + d + " is in two groups");
      if ((copyOf.count(d) ? copyOf[d] : "") != b.copy) throw Error(nl.file + ": group " + name + " mixes storage copies");
      b.devices.push_back(d);
    }
    blocks.push_back(b);
  }
  for (const auto &[copy, devs] : nl.copies) {
    BlockDevices b{copy, copy, {}};
    for (const auto &d : devs)
      if (!taken.count(d)) b.devices.push_back(d);
    if (!b.devices.empty()) blocks.push_back(b);
  }
  BlockDevices rest{"rest", "", {}};
  for (const auto &d : nl.devices)
    if (!taken.count(d.name) && !copyOf.count(d.name)) rest.devices.push_back(d.name);
  if (!rest.devices.empty()) blocks.push_back(rest);
  return blocks;
}

}  // namespace

Placement placeCell(const Netlist &nl, const Template &t, const PlaceOptions &opt) {
  const auto start = std::chrono::steady_clock::now();
  Placement pl;
  pl.cell = nl.cell;
  pl.pins = nl.pins;
  pl.clock = nl.clock;
  pl.copies = nl.copies;
  pl.minSites = nl.minSites;
  pl.taps = nl.taps;
  pl.metal3 = nl.metal3;
  pl.lefClass = nl.lefClass;
  pl.spread = opt.spread;
  pl.blocks = opt.blocks;
  pl.fingers = splitIntoFingers(nl, t);
  const std::string what = nl.file + ": placement of " + nl.cell;
  if (pl.fingers.empty()) {
    pl.proven = pl.spanProven = true;  // nothing to place: the width is the annotation
  } else if (nl.copies.empty() && nl.groups.empty()) {
    RowProblem rp{&pl.fingers, {}, nl.clock, opt.effort, opt.spread, opt.maxSlots};
    RowSolution s = solveRows(rp, t, what);
    pl.slots = s.width;
    pl.proven = s.widthProven;
    pl.widthBound = s.widthBound;
    pl.spanProven = s.spanProven;
    pl.wireSpanBound = s.wireSpanBound;
  } else {
    // Hierarchical: each block alone, then the blocks side by side.
    const auto blocks = blocksOf(nl);
    std::vector<Block> shapes;
    std::vector<std::vector<PlacedFinger>> placed;
    int copyBound = 0, nN = 0, nP = 0;
    for (const auto &b : blocks) {
      std::vector<PlacedFinger> fs;
      for (const auto &f : pl.fingers)
        if (std::count(b.devices.begin(), b.devices.end(), f.device)) fs.push_back(f);
      RowProblem rp{&fs, {}, nl.clock, opt.effort, 0, 0};
      RowSolution s = solveRows(rp, t, what + " (block " + b.name + ")");
      std::set<std::string> nets;
      std::vector<std::pair<std::string, int>> terminals;
      for (const auto &f : fs) {
        for (const auto *n : {&f.gate, &f.drain, &f.source})
          if (!Netlist::isSupply(*n)) nets.insert(*n);
        for (const auto &[n, pos] : {std::make_pair(f.gate, 2 * f.slot + 1), std::make_pair(f.leftNet(), 2 * f.slot),
                                     std::make_pair(f.rightNet(), 2 * f.slot + 2)})
          if (!Netlist::isSupply(n)) terminals.push_back({n, pos});
      }
      shapes.push_back({b.name, s.width, b.copy, nets, terminals});
      placed.push_back(fs);
    }
    for (const auto &[copy, devs] : nl.copies) {  // a copy needs a column per finger of its fuller row
      int cn = 0, cp = 0;
      for (const auto &f : pl.fingers)
        if (std::count(devs.begin(), devs.end(), f.device)) (f.type == MosType::N ? cn : cp)++;
      copyBound += std::max(cn, cp);
    }
    for (const auto &f : pl.fingers) (f.type == MosType::N ? nN : nP)++;
    const int sep = separationSlots(t);
    const bool cross = opt.blocks == "cross";  // spread goes between the blocks there, not at the end
    Arrangement a = cross ? arrangeByCrossing(shapes, sep, opt.maxSlots, opt.spread, what)
                                          : arrangeBlocks(shapes, sep, opt.maxSlots, opt.blocks == "gather", what);
    pl.fingers.clear();
    for (size_t b = 0; b < placed.size(); ++b)
      for (auto f : placed[b]) {
        if (!a.mirrored.empty() && a.mirrored[b]) {  // drawn right to left: the diffusions swap sides
          f.slot = shapes[b].width - 1 - f.slot;
          f.flip = !f.flip;
        }
        f.slot += a.offsets[b];
        pl.fingers.push_back(f);
      }
    pl.slots = a.width + (cross ? 0 : opt.spread);
    // A flat lower bound: every finger needs a column, and copies sit apart.
    const int nCopies = int(nl.copies.size());
    pl.widthBound = std::max({nN, nP, copyBound + std::max(0, nCopies - 1) * (sep - 1)});
    pl.proven = !cross && pl.slots - opt.spread == pl.widthBound;  // the block split cost nothing
  }
  measureSpans(pl);
  if (pl.spanProven) pl.wireSpanBound = pl.wireSpan;
  pl.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  return pl;
}

}  // namespace birdiv
