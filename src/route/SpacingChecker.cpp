#include "route/SpacingChecker.h"

#include <algorithm>

namespace birdiv {

namespace {

// a minus b, as up to four rectangles of positive area.
std::vector<Rect> subtract(const Rect &a, const Rect &b) {
  if (b.x0 >= a.x1 || b.x1 <= a.x0 || b.y0 >= a.y1 || b.y1 <= a.y0) return {a};
  std::vector<Rect> out;
  if (b.y0 > a.y0) out.push_back({a.x0, a.y0, a.x1, b.y0});
  if (b.y1 < a.y1) out.push_back({a.x0, b.y1, a.x1, a.y1});
  const int y0 = std::max(a.y0, b.y0), y1 = std::min(a.y1, b.y1);
  if (b.x0 > a.x0) out.push_back({a.x0, y0, b.x0, y1});
  if (b.x1 < a.x1) out.push_back({b.x1, y0, a.x1, y1});
  return out;
}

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
  auto ru = rules_.find(a.layer);
  if (ru == rules_.end() || a.layer == "Via1") return false;
  const LayerRules &r = ru->second;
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
  for (const Entry *e : near(a.layer, gap)) fillWith(e->shape);
  for (const Shape &f : pending) fillWith(f);
  return std::all_of(open.begin(), open.end(), [](const Rect &r) { return r.width() <= 0 || r.height() <= 0; });
}

SpacingChecker::SpacingChecker(const Template &t, int cellWidth, int cellHeight) : width_(cellWidth), height_(cellHeight) {
  // Half the spacing at the outline: two abutting cells then keep the full rule.
  rules_["Metal1"] = {t.rule("M1_b"), t.rule("M1_e"), t.rule("M1_e_w"), t.rule("M1_b") / 2, t.rule("M1_a")};
  rules_["Metal2"] = {t.rule("M2_b"), t.rule("M2_b"), 1 << 30, t.rule("M2_b") / 2, t.rule("M2_a")};
  rules_["Via1"] = {t.rule("V1_b"), t.rule("V1_b"), 1 << 30, t.rule("V1_b") / 2, t.rule("V1_a")};
}

namespace {
constexpr int kBucket = 1000;  // nm of x per index bucket
constexpr int kReach = 400;    // beyond any spacing rule the router checks
}  // namespace

std::vector<const SpacingChecker::Entry *> SpacingChecker::near(const std::string &layer, const Rect &r) const {
  std::vector<const Entry *> out;
  auto it = shapes_.find(layer);
  if (it == shapes_.end()) return out;
  const LayerStore &st = it->second;
  auto bucketOf = [](int x) { return x >= 0 ? x / kBucket : -((-x + kBucket - 1) / kBucket); };
  if (st.dirty) {
    st.buckets.clear();
    for (int i = 0; i < int(st.entries.size()); ++i)
      for (int b = bucketOf(st.entries[i].shape.r.x0); b <= bucketOf(st.entries[i].shape.r.x1); ++b) st.buckets[b].push_back(i);
    st.dirty = false;
  }
  std::vector<int> idx;
  for (int b = bucketOf(r.x0 - kReach); b <= bucketOf(r.x1 + kReach); ++b) {
    auto bt = st.buckets.find(b);
    if (bt != st.buckets.end()) idx.insert(idx.end(), bt->second.begin(), bt->second.end());
  }
  std::sort(idx.begin(), idx.end());
  idx.erase(std::unique(idx.begin(), idx.end()), idx.end());
  for (int i : idx) out.push_back(&st.entries[i]);
  return out;
}

std::vector<Shape> SpacingChecker::on(const std::string &layer) const {
  std::vector<Shape> out;
  auto it = shapes_.find(layer);
  if (it != shapes_.end())
    for (const Entry &e : it->second.entries) out.push_back(e.shape);
  return out;
}

void SpacingChecker::removeSoft(const std::string &net) {
  for (auto &[layer, st] : shapes_) {
    auto &v = st.entries;
    v.erase(std::remove_if(v.begin(), v.end(), [&](const Entry &e) { return e.soft && e.shape.net == net; }), v.end());
    st.dirty = true;
  }
}

bool SpacingChecker::tooClose(const Shape &a, const Shape &b) const {
  const LayerRules &r = rules_.at(a.layer);
  const bool wide = std::min(b.r.width(), b.r.height()) > r.wideWidth || std::min(a.r.width(), a.r.height()) > r.wideWidth;
  const int64_t need = wide ? r.wideSpace : r.space;
  if (a.layer == "Via1" && a.r == b.r) return false;  // the same via twice
  return distance2(a.r, b.r) < need * need;
}

bool SpacingChecker::allowed(const Shape &s, const std::vector<Shape> &pending, std::vector<Shape> *fillers) const {
  auto ru = rules_.find(s.layer);
  if (ru == rules_.end()) return true;
  const LayerRules &r = ru->second;
  const Rect &a = s.r;
  if (a.x0 < r.edgeKeepout || a.x1 > width_ - r.edgeKeepout) return false;
  if (s.layer == "Metal2" && (a.y0 < r.edgeKeepout || a.y1 > height_ - r.edgeKeepout)) return false;
  for (const Entry *ep : near(s.layer, a)) {
    const Entry &e = *ep;
    const Shape &o = e.shape;
    if (o.net == s.net && !o.net.empty() && s.layer != "Via1") {
      if (sameNetClash(s, o, pending)) {
        if (!fillable(s, o)) return false;
        if (fillers) fillers->push_back({s.layer, s.net, gapBetween(s.r, o.r)});
      }
    } else if ((!e.soft || (s.layer == "Via1" && o.net == s.net)) && tooClose(s, o)) {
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
  for (const Entry *e : near(fill.layer, fill.r))
    if (e->shape.net != fill.net && tooClose(fill, e->shape)) return false;  // fillers are not negotiated
  return true;
}

int SpacingChecker::conflicts(const Shape &s) const {
  int n = 0;
  for (const Entry *e : near(s.layer, s.r))
    if (e->soft && e->shape.net != s.net && tooClose(s, e->shape)) ++n;
  return n;
}

}  // namespace birdiv
