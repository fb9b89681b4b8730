// Axis-aligned rectangles in integer nanometres, and shapes that carry a
// layer and a net. Every stage after placement speaks in these.
#pragma once
#include <algorithm>
#include <cstdint>
#include <string>
#include <vector>

namespace birdiv {

struct Rect {
  int x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  int width() const { return x1 - x0; }
  int height() const { return y1 - y0; }
  int64_t area() const { return int64_t(width()) * height(); }
  bool contains(int x, int y) const { return x >= x0 && x <= x1 && y >= y0 && y <= y1; }
  bool operator==(const Rect &o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
};

inline Rect centredRect(int cx, int cy, int w, int h) { return {cx - w / 2, cy - h / 2, cx + w - w / 2, cy + h - h / 2}; }

// Squared Euclidean distance between two rectangles; 0 when they touch or overlap.
inline int64_t distance2(const Rect &a, const Rect &b) {
  int64_t dx = std::max({0, a.x0 - b.x1, b.x0 - a.x1});
  int64_t dy = std::max({0, a.y0 - b.y1, b.y0 - a.y1});
  return dx * dx + dy * dy;
}

// a minus b, as up to four rectangles of positive area.
inline std::vector<Rect> subtract(const Rect &a, const Rect &b) {
  if (b.x0 >= a.x1 || b.x1 <= a.x0 || b.y0 >= a.y1 || b.y1 <= a.y0) return {a};
  std::vector<Rect> out;
  if (b.y0 > a.y0) out.push_back({a.x0, a.y0, a.x1, b.y0});
  if (b.y1 < a.y1) out.push_back({a.x0, b.y1, a.x1, a.y1});
  const int y0 = std::max(a.y0, b.y0), y1 = std::min(a.y1, b.y1);
  if (b.x0 > a.x0) out.push_back({a.x0, y0, b.x0, y1});
  if (b.x1 < a.x1) out.push_back({b.x1, y0, a.x1, y1});
  return out;
}

struct Shape {
  std::string layer;  // kit layer name as in the template file, e.g. "Metal1"
  std::string net;    // "" for shapes with no electrical meaning (wells, outline)
  Rect r;
};

struct Label {
  std::string layer;  // e.g. "Metal2.txt"
  std::string text;
  int x = 0, y = 0;
};

}  // namespace birdiv
