// Answers the router's one question: may this rectangle of this net go on
// this layer? Enforces width-independent spacing (M1_b, M1_e beside wide
// lines, M2_b, V1_b), same-net notches (touch or keep the full spacing) and
// the keep-out at the cell's left and right edges that makes abutment safe.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "geom/Rect.h"
#include "tech/Template.h"

namespace birdiv {

class SpacingChecker {
 public:
  SpacingChecker(const Template &t, int cellWidth, int cellHeight);

  // `pending` holds same-path shapes not yet committed (they may fill a notch).
  bool allowed(const Shape &s, const std::vector<Shape> &pending = {}) const;
  // Two shapes of one net: they must overlap by a full width (no neck), or
  // keep the spacing, or have the gap between them filled (no notch).
  bool sameNetClash(const Shape &a, const Shape &b, const std::vector<Shape> &pending) const;
  void commit(const Shape &s) { shapes_[s.layer].push_back(s); }
  const std::vector<Shape> &on(const std::string &layer) const;

 private:
  bool gapFilled(const Shape &a, const Shape &b, const std::vector<Shape> &pending) const;
  struct LayerRules { int space, wideSpace, wideWidth, edgeKeepout, width; };
  std::map<std::string, LayerRules> rules_;
  std::map<std::string, std::vector<Shape>> shapes_;
  int width_, height_;
};

}  // namespace birdiv
