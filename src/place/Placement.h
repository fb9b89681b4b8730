// The placer's result: every device finger in a slot of its diffusion row,
// with its orientation. Read and written as the plain-text .place file, so
// routing can be rerun alone.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "netlist/Netlist.h"

namespace birdiv {

struct PlacedFinger {
  std::string device;  // netlist device name
  int finger = 0, fingers = 1;
  MosType type = MosType::N;
  std::string drain, gate, source;
  int w = 0, l = 0;    // this finger's width, nm
  int slot = 0;        // gate column, 0 = leftmost
  bool flip = false;   // false: source left, drain right
  const std::string &leftNet() const { return flip ? drain : source; }
  const std::string &rightNet() const { return flip ? source : drain; }
};

struct Placement {
  std::string cell, templatePath, netlistPath, clock;
  std::vector<std::string> pins;
  std::map<std::string, std::vector<std::string>> copies;
  std::vector<PlacedFinger> fingers;
  int slots = 0;
  int minSites = 0;
  bool taps = true;
  bool metal3 = false;      // routing may use Metal3 (the netlist's `metal3 yes`)
  std::string lefClass;     // the netlist's `lef_class`, "" for plain CORE
  bool proven = false;      // the width is the narrowest possible
  bool spanProven = false;  // and the spans the shortest at that width
  int spread = 0;    // slots added beyond the optimum so that the cell routes
  std::string blocks = "gather";  // how blocks were arranged (PlaceOptions::blocks)
  double seconds = 0;
  int clockSpan = 0, wireSpan = 0;  // half-slot units, as minimised
  int wireSpanBound = 0;            // the solver's lower bound on wireSpan
  int widthBound = 0;               // slots: every narrower width was shown impossible

  void write(const std::string &path) const;
  static Placement read(const std::string &path);
};

}  // namespace birdiv
