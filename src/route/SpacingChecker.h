// The router's view of the design rules. Shapes are hard (the fixed
// landings and rails of the cell) or soft (a routed net's wires, which
// negotiation may rip up). `allowed` answers whether a shape may go down at
// all: spacing to hard shapes of other nets, same-net notches and necks, and
// the keep-out at the outline that makes abutment safe. `conflicts` counts
// the soft shapes of other nets it would violate spacing with: the price the
// negotiating router pays, and what must reach zero.
#pragma once
#include <array>
#include <string>
#include <unordered_map>
#include <vector>

#include "geom/Rect.h"
#include "tech/Template.h"

namespace birdiv {

class SpacingChecker {
 public:
  SpacingChecker(const Template &t, int cellWidth, int cellHeight);

  // `pending` holds same-path shapes not yet committed (they may fill a notch).
  // A short gap to a shape of the same net is allowed when a filler can close
  // it; the fillers needed are appended to `fillers` when it is given.
  bool allowed(const Shape &s, const std::vector<Shape> &pending = {}, std::vector<Shape> *fillers = nullptr) const;
  int conflicts(const Shape &s) const;
  // Two shapes of one net: they must overlap by a full width (no neck), or
  // keep the spacing, or have the gap between them filled (no notch).
  bool sameNetClash(const Shape &a, const Shape &b, const std::vector<Shape> &pending) const;

  // A short straight gap between two shapes of one net that a filler can close.
  bool fillable(const Shape &a, const Shape &b) const;
  void commit(const Shape &s, bool soft) {
    const int l = layerIndex(s.layer);
    if (l < 0) return;
    LayerStore &st = shapes_[l];
    st.entries.push_back({s, soft, netId(s.net)});
    st.dirty = true;
  }
  void removeSoft(const std::string &net);
  std::vector<Shape> on(const std::string &layer) const;
  // Whether the checker holds a layer's rules (the layers the router draws).
  static bool checks(const std::string &layer) { return layerIndex(layer) >= 0; }

 private:
  struct Entry {
    Shape shape;
    bool soft;
    int net;  // interned shape.net, -1 for none
  };
  struct LayerRules { int space, wideSpace, wideWidth, edgeKeepout, width; };
  // The router checks Metal1, Metal2, Via1, Metal3 and Via2 (in that index
  // order); other layers are always allowed.
  static constexpr int kLayers = 5;
  static int layerIndex(const std::string &layer);
  static bool isVia(int l) { return l == 2 || l == 4; }
  int netId(const std::string &net) const;
  bool tooClose(int layer, const Rect &a, const Rect &b) const;
  bool fits(const Shape &fill) const;  // spacing to other nets' hard shapes
  bool gapFilled(const Shape &a, const Shape &b, const std::vector<Shape> &pending) const;
  std::array<LayerRules, kLayers> rules_;
  // Shapes of one layer with a coarse index by x and by band of the height,
  // rebuilt after changes, so a query looks only at shapes near the one asked about.
  struct LayerStore {
    std::vector<Entry> entries;
    mutable std::vector<std::vector<int>> buckets;  // from bucket `first`
    mutable int first = 0;
    mutable bool dirty = true;
  };
  // Entries of a layer within reach of r, in the order they were committed.
  void near(int layer, const Rect &r, std::vector<const Entry *> &out) const;
  std::array<LayerStore, kLayers> shapes_;
  mutable std::unordered_map<std::string, int> netIds_;
  int width_, height_;
};

}  // namespace birdiv
