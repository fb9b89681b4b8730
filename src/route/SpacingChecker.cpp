#include "route/SpacingChecker.h"

#include <algorithm>

namespace birdiv {

namespace {

// The region between two disjoint rectangles.
Rect gapBetween(const Rect &a, const Rect &b) {
  auto span = [](int a0, int a1, int b0, int b1) {
    return std::max(a0, b0) <= std::min(a1, b1) ? std::make_pair(std::max(a0, b0), std::min(a1, b1))
                                                : std::make_pair(std::min(a1, b1), std::max(a0, b0));
  };
  auto [x0, x1] = span(a.x0, a.x1, b.x0, b.x1);
  auto [y0, y1] = span(a.y0, a.y1, b.y0, b.y1);
  return {x0, y0, x1, y1};
}

}  // namespace

bool SpacingChecker::sameNetClash(const Shape &a, const Shape &b, const std::vector<Shape> &pending) const {
  const int l = layerIndex(a.layer);
  if (l < 0 || isVia(l)) return false;
  const LayerRules &r = rules_[l];
  const int64_t d2 = distance2(a.r, b.r);
  if (d2 == 0) {
    const int ox = std::min(a.r.x1, b.r.x1) - std::max(a.r.x0, b.r.x0);
    const int oy = std::min(a.r.y1, b.r.y1) - std::max(a.r.y0, b.r.y0);
    return ox < r.width && oy < r.width;  // a corner overlap leaves a neck
  }
  const bool wide = std::min(b.r.width(), b.r.height()) > r.wideWidth;
  const int64_t need = wide ? r.wideSpace : r.space;
  return d2 < need * need && !gapFilled(a, b, pending);
}

bool SpacingChecker::gapFilled(const Shape &a, const Shape &b, const std::vector<Shape> &pending) const {
  std::vector<Rect> open{gapBetween(a.r, b.r)};
  auto fillWith = [&](const Shape &f) {
    if (f.net != a.net || f.layer != a.layer) return;
    std::vector<Rect> next;
    for (const Rect &r : open)
      for (const Rect &piece : subtract(r, f.r)) next.push_back(piece);
    open.swap(next);
  };
  const Rect gap = open.front();
  std::vector<const Entry *> close;
  near(layerIndex(a.layer), gap, close);
  for (const Entry *e : close) fillWith(e->shape);
  for (const Shape &f : pending) fillWith(f);
  return std::all_of(open.begin(), open.end(), [](const Rect &r) { return r.width() <= 0 || r.height() <= 0; });
}

SpacingChecker::SpacingChecker(const Template &t, int cellWidth, int cellHeight) : width_(cellWidth), height_(cellHeight) {
  // Half the spacing at the outline: two abutting cells then keep the full rule.
  rules_[0] = {t.rule("M1_b"), t.rule("M1_e"), t.rule("M1_e_w"), t.rule("M1_b") / 2, t.rule("M1_a")};
  rules_[1] = {t.rule("M2_b"), t.rule("M2_b"), 1 << 30, t.rule("M2_b") / 2, t.rule("M2_a")};
  rules_[2] = {t.rule("V1_b"), t.rule("V1_b"), 1 << 30, t.rule("V1_b") / 2, t.rule("V1_a")};
  // Metal3's wide-wire spacing applies above 0.39 um: the router draws none that wide.
  rules_[3] = {t.rule("M3_b"), t.rule("M3_b"), 1 << 30, t.rule("M3_b") / 2, t.rule("M3_a")};
  rules_[4] = {t.rule("V2_b"), t.rule("V2_b"), 1 << 30, t.rule("V2_b") / 2, t.rule("V2_a")};
}

namespace {
constexpr int kBucket = 1000;  // nm of x per index bucket
constexpr int kReach = 400;    // beyond any spacing rule the router checks
constexpr int kBands = 6;      // bands of the cell height per index bucket
}  // namespace

int SpacingChecker::layerIndex(const std::string &layer) {
  if (layer == "Metal1") return 0;
  if (layer == "Metal2") return 1;
  if (layer == "Via1") return 2;
  if (layer == "Metal3") return 3;
  if (layer == "Via2") return 4;
  return -1;
}

int SpacingChecker::netId(const std::string &net) const {
  if (net.empty()) return -1;
  return netIds_.emplace(net, int(netIds_.size())).first->second;
}

void SpacingChecker::near(int layer, const Rect &r, std::vector<const Entry *> &out) const {
  out.clear();
  if (layer < 0) return;
  const LayerStore &st = shapes_[layer];
  auto bucketOf = [](int x) { return x >= 0 ? x / kBucket : -((-x + kBucket - 1) / kBucket); };
  auto bandOf = [&](int y) { return std::clamp(y * kBands / std::max(1, height_), 0, kBands - 1); };
  if (st.dirty) {
    int lo = 0, hi = -1;
    for (const Entry &e : st.entries) {
      if (hi < lo) lo = bucketOf(e.shape.r.x0), hi = bucketOf(e.shape.r.x1);
      lo = std::min(lo, bucketOf(e.shape.r.x0));
      hi = std::max(hi, bucketOf(e.shape.r.x1));
    }
    st.first = lo;
    st.buckets.assign(size_t(std::max(0, hi - lo + 1) * kBands), {});
    for (int i = 0; i < int(st.entries.size()); ++i) {
      const Rect &e = st.entries[i].shape.r;
      for (int b = bucketOf(e.x0); b <= bucketOf(e.x1); ++b)
        for (int y = bandOf(e.y0); y <= bandOf(e.y1); ++y) st.buckets[size_t((b - lo) * kBands + y)].push_back(i);
    }
    st.dirty = false;
  }
  // Only shapes within kReach of r matter to any rule checked here.
  const Rect reach{r.x0 - kReach, r.y0 - kReach, r.x1 + kReach, r.y1 + kReach};
  auto within = [&](const Rect &o) { return o.x1 >= reach.x0 && o.x0 <= reach.x1 && o.y1 >= reach.y0 && o.y0 <= reach.y1; };
  const int b0 = std::max(bucketOf(reach.x0), st.first);
  const int b1 = std::min(bucketOf(reach.x1), st.first + int(st.buckets.size()) / kBands - 1);
  const int y0 = bandOf(reach.y0), y1 = bandOf(reach.y1);
  if (b0 > b1) return;
  thread_local std::vector<int> idx;
  idx.clear();
  for (int b = b0; b <= b1; ++b)
    for (int y = y0; y <= y1; ++y)
      for (int i : st.buckets[size_t((b - st.first) * kBands + y)])
        if (within(st.entries[i].shape.r)) idx.push_back(i);
  if (b0 != b1 || y0 != y1) {
    std::sort(idx.begin(), idx.end());
    idx.erase(std::unique(idx.begin(), idx.end()), idx.end());
  }
  for (int i : idx) out.push_back(&st.entries[i]);
}

std::vector<Shape> SpacingChecker::on(const std::string &layer) const {
  std::vector<Shape> out;
  const int l = layerIndex(layer);
  if (l >= 0)
    for (const Entry &e : shapes_[l].entries) out.push_back(e.shape);
  return out;
}

void SpacingChecker::removeSoft(const std::string &net) {
  const int id = netId(net);
  for (auto &st : shapes_) {
    auto &v = st.entries;
    const size_t before = v.size();
    v.erase(std::remove_if(v.begin(), v.end(), [&](const Entry &e) { return e.soft && e.net == id; }), v.end());
    if (v.size() != before) st.dirty = true;
  }
}

bool SpacingChecker::tooClose(int layer, const Rect &a, const Rect &b) const {
  const LayerRules &r = rules_[layer];
  const bool wide = std::min(b.width(), b.height()) > r.wideWidth || std::min(a.width(), a.height()) > r.wideWidth;
  const int64_t need = wide ? r.wideSpace : r.space;
  if (isVia(layer) && a == b) return false;  // the same via twice
  return distance2(a, b) < need * need;
}

bool SpacingChecker::allowed(const Shape &s, const std::vector<Shape> &pending, std::vector<Shape> *fillers) const {
  const int l = layerIndex(s.layer);
  if (l < 0) return true;
  const LayerRules &r = rules_[l];
  const Rect &a = s.r;
  if (a.x0 < r.edgeKeepout || a.x1 > width_ - r.edgeKeepout) return false;
  // Metal2 and the layers above keep out at the top and bottom edges as at
  // the sides, for the cells of the next row (Metal1 holds the rails there).
  if ((l == 1 || l >= 3) && (a.y0 < r.edgeKeepout || a.y1 > height_ - r.edgeKeepout)) return false;
  const int id = netId(s.net);
  std::vector<const Entry *> close;
  near(l, a, close);
  for (const Entry *ep : close) {
    const Entry &e = *ep;
    const Shape &o = e.shape;
    if (e.net == id && id >= 0 && !isVia(l)) {
      if (sameNetClash(s, o, pending)) {
        if (!fillable(s, o)) return false;
        if (fillers) fillers->push_back({s.layer, s.net, gapBetween(s.r, o.r)});
      }
    } else if ((!e.soft || (isVia(l) && e.net == id)) && tooClose(l, a, o.r)) {
      return false;
    }
  }
  return true;
}

bool SpacingChecker::fillable(const Shape &a, const Shape &b) const {
  const bool diagonal = std::max(a.r.x0, b.r.x0) >= std::min(a.r.x1, b.r.x1) && std::max(a.r.y0, b.r.y0) >= std::min(a.r.y1, b.r.y1);
  return distance2(a.r, b.r) > 0 && !diagonal && fits({a.layer, a.net, gapBetween(a.r, b.r)});
}

bool SpacingChecker::fits(const Shape &fill) const {
  const int l = layerIndex(fill.layer), id = netId(fill.net);
  std::vector<const Entry *> close;
  near(l, fill.r, close);
  for (const Entry *e : close)
    if (e->net != id && tooClose(l, fill.r, e->shape.r)) return false;  // fillers are not negotiated
  return true;
}

int SpacingChecker::conflicts(const Shape &s) const {
  int n = 0;
  const int l = layerIndex(s.layer), id = netId(s.net);
  std::vector<const Entry *> close;
  near(l, s.r, close);
  for (const Entry *e : close)
    if (e->soft && e->net != id && tooClose(l, s.r, e->shape.r)) ++n;
  return n;
}

}  // namespace birdiv
