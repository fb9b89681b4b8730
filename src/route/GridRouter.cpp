#include "route/GridRouter.h"

#include <algorithm>
#include <climits>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <memory>
#include <queue>
#include <set>

#include "route/SpacingChecker.h"
#include "util/Error.h"

namespace birdiv {

namespace {

enum Layer { M1 = 0, M2 = 1, M3 = 2 };
const char *const kMetal[] = {"Metal1", "Metal2", "Metal3"};

struct Node {
  int layer, xi, yi;
  bool operator<(const Node &o) const { return std::tie(layer, xi, yi) < std::tie(o.layer, o.xi, o.yi); }
  bool operator==(const Node &o) const { return layer == o.layer && xi == o.xi && yi == o.yi; }
};

class Router {
 public:
  Router(const Placement &pl, const CellLayout &cell, const Template &t) : pl_(pl), cell_(cell), t_(t) {
    for (int x : cell.gateX) xs_.push_back(x);
    for (int x : cell.diffX) xs_.push_back(x);
    for (int x = t.tpl("m2_offset"); x < cell.width; x += t.tpl("m2_pitch")) {
      xs_.push_back(x);
      trackX_.insert(x);
    }
    for (int y = t.tpl("m1_offset"); y < cell.height; y += t.tpl("m1_pitch")) ys_.push_back(y);
    for (auto *v : {&xs_, &ys_}) {
      std::sort(v->begin(), v->end());
      v->erase(std::unique(v->begin(), v->end()), v->end());
    }
    m1w_ = t.rule("M1_a");
    m2w_ = t.rule("M2_a");
    via_ = t.rule("V1_a");
    top_ = pl.metal3 ? M3 : M2;
    if (pl.metal3) {
      m3w_ = t.rule("M3_a");
      via2_ = t.rule("V2_a");
      // Metal3 runs horizontally: the endcap along the track, the side enclosure across it.
      m3PadW_ = via2_ + 2 * t.rule("M3_c1");
      m3PadH_ = std::max(m3w_, via2_ + 2 * t.rule("M3_c"));
      v2m2PadW_ = std::max(m2w_, via2_ + 2 * t.rule("M2_c"));
      v2m2PadH_ = via2_ + 2 * t.rule("M2_c1");
    }
    // Via landings. Metal1 gets the endcap on all four sides: a landing that
    // only covers the wire's direction leaves notches beside diffusion straps.
    m1PadW_ = via_ + 2 * t.rule("V1_c1");
    m1PadH_ = via_ + 2 * t.rule("V1_c1");
    m2PadW_ = std::max(m2w_, via_ + 2 * t.rule("M2_c"));
    m2PadH_ = via_ + 2 * t.rule("M2_c1");
  }

  // Negotiated congestion (PathFinder): every net is routed ignoring the
  // others' wires except for a price on each conflict; nets that still
  // conflict are ripped up and rerouted with the price raised and a history
  // cost on the contested grid points, until no conflict is left.
  RouteResult run() {
    const std::vector<std::string> order = netsToRoute();
    check_ = std::make_unique<SpacingChecker>(t_, cell_.width, cell_.height);
    for (const auto &s : cell_.shapes)
      if (SpacingChecker::checks(s.layer)) check_->commit(s, false);
    std::set<std::string> dirty(order.begin(), order.end());
    // A cell placed for least column crossing (--blocks cross) is one too
    // dense for the other arrangements: its negotiation gets longer.
    const bool dense = pl_.blocks == "cross";
    const int maxRounds = dense ? 300 : 80;
    for (int round = 1; round <= maxRounds; ++round) {
      // A net with no legal way through (a filler or landing blocked by
      // another net's wire) stays open this round and is tried again next.
      std::set<std::string> open;
      for (const auto &net : order) {
        if (!dirty.count(net)) continue;
        check_->removeSoft(net);
        routes_.erase(net);
        if (!routeNet(net)) {
          check_->removeSoft(net);
          routes_.erase(net);
          open.insert(net);
        }
      }
      dirty = conflictedNets();
      dirty.insert(open.begin(), open.end());
      if (std::getenv("BIRDIV_TRACE")) std::fprintf(stderr, "round %d: %zu nets in conflict, %zu open\n", round, dirty.size(), open.size());
      if (dirty.empty()) {
        for (const auto &net : order)
          for (const auto &s : routes_[net].shapes) result_.wires.push_back(s);
        for (const auto &net : order)
          for (const auto &l : routes_[net].labels) result_.labels.push_back(l);
        // A gap filler as narrow as a diagonal overlap is a neck: widen it.
        widenNecks("Metal1", "M1_a");
        widenNecks("Metal2", "M2_a");
        if (top_ == M3) widenNecks("Metal3", "M3_a");
        meetArea("Metal1", "M1_d");
        meetArea("Metal2", "M2_d");
        if (top_ == M3) meetArea("Metal3", "M3_d");
        result_.attempts = round;
        return result_;
      }
      presentFactor_ = std::min(presentFactor_ * 1.6, 1000.0);  // history keeps growing past the cap
    }
    if (const char *dump = std::getenv("BIRDIV_DUMP")) {
      if (FILE *f = std::fopen(dump, "w")) {
        for (const auto &sh : cell_.shapes)
          std::fprintf(f, "rect %s %s %d %d %d %d\n", sh.layer.c_str(), sh.net.empty() ? "-" : sh.net.c_str(), sh.r.x0, sh.r.y0, sh.r.x1, sh.r.y1);
        for (const auto &[net, r] : routes_)
          for (const auto &[sh, node] : r.metal)
            std::fprintf(f, "rect %s %s %d %d %d %d %d\n", sh.layer.c_str(), net.c_str(), sh.r.x0, sh.r.y0, sh.r.x1, sh.r.y1, check_->conflicts(sh));
        std::fclose(f);
      }
    }
    std::string names;
    for (const auto &n : dirty) names += " " + n;
    throw Error(pl_.cell + ": unroutable: nets still in conflict after " + std::to_string(maxRounds) + " rounds:" + names);
  }

 private:
  const Placement &pl_;
  const CellLayout &cell_;
  const Template &t_;
  std::vector<int> xs_, ys_;
  std::set<int> trackX_;
  int m1w_, m2w_, via_, m1PadW_, m1PadH_, m2PadW_, m2PadH_;
  int top_ = M2;  // the highest layer this cell may use (Metal3 where its netlist says `metal3 yes`)
  int m3w_ = 0, via2_ = 0, m3PadW_ = 0, m3PadH_ = 0, v2m2PadW_ = 0, v2m2PadH_ = 0;
  std::unique_ptr<SpacingChecker> check_;
  RouteResult result_;
  struct NetRoute {
    std::vector<Shape> shapes;                   // everything drawn for the net
    std::vector<std::pair<Shape, Node>> metal;   // its soft metal, with the grid point it came from
    std::vector<Label> labels;
  };
  std::map<std::string, NetRoute> routes_;
  std::map<Node, double> history_;
  double presentFactor_ = 1.0;
  static constexpr double kConflictCost = 1500;  // nm of wire one conflict is worth at the start

  // Nets whose wires violate spacing with another net's; their grid points get history.
  std::set<std::string> conflictedNets() {
    std::set<std::string> out;
    for (const auto &[net, r] : routes_)
      for (const auto &[shape, node] : r.metal)
        if (check_->conflicts(shape) > 0) {
          out.insert(net);
          history_[node] += 1.0;
        }
    return out;
  }

  // Draws a shape of a net, with the fillers that close short gaps to the
  // net's shapes already drawn (no notch is left behind).
  void addSoft(const std::string &net, const Shape &s, const Node &at) {
    routes_[net].shapes.push_back(s);
    if (!SpacingChecker::checks(s.layer)) return;
    std::vector<Shape> fillers;
    check_->allowed(s, {}, &fillers);
    routes_[net].metal.push_back({s, at});
    check_->commit(s, true);
    for (const auto &f : fillers) addSoft(net, f, at);
  }

  double price(const std::vector<Shape> &shapes, const Node &at) const {
    int n = 0;
    for (const auto &s : shapes) n += check_->conflicts(s);
    if (n == 0) return 0;
    auto h = history_.find(at);
    return n * kConflictCost * presentFactor_ * (1.0 + (h == history_.end() ? 0.0 : h->second));
  }

  bool isPin(const std::string &net) const {
    return !Netlist::isSupply(net) && std::find(pl_.pins.begin(), pl_.pins.end(), net) != pl_.pins.end();
  }

  // Nets that own fixed Metal1 landings, in a deterministic first order:
  // internal nets, then pins, then supplies.
  std::vector<std::string> netsToRoute() const {
    std::map<std::string, int> count;
    for (const auto &s : cell_.shapes)
      if (s.layer == "Metal1" && !s.net.empty()) count[s.net]++;
    for (const auto &g : cell_.gates) count[g.net]++;
    std::vector<std::string> nets;
    for (const auto &[net, n] : count)
      if (n > 1 || isPin(net)) nets.push_back(net);
    auto rank = [&](const std::string &n) { return Netlist::isSupply(n) ? 2 : isPin(n) ? 1 : 0; };
    std::stable_sort(nets.begin(), nets.end(), [&](auto &a, auto &b) { return rank(a) < rank(b); });
    for (const auto &p : pl_.pins)
      if (isPin(p) && !count.count(p)) throw Error(pl_.cell + ": pin " + p + " connects to no device");
    return nets;
  }

  int x(const Node &n) const { return xs_[n.xi]; }
  int y(const Node &n) const { return ys_[n.yi]; }

  // The via at n from `lower` to the layer above, with its landings on both.
  std::vector<Shape> viaShapes(const Node &n, int lower, const std::string &net) const {
    if (lower == M1)
      return {{"Via1", net, centredRect(x(n), y(n), via_, via_)},
              {"Metal1", net, centredRect(x(n), y(n), m1PadW_, m1PadH_)},
              {"Metal2", net, centredRect(x(n), y(n), m2PadW_, m2PadH_)}};
    return {{"Via2", net, centredRect(x(n), y(n), via2_, via2_)},
            {"Metal2", net, centredRect(x(n), y(n), v2m2PadW_, v2m2PadH_)},
            {"Metal3", net, centredRect(x(n), y(n), m3PadW_, m3PadH_)}};
  }

  std::vector<Shape> stepShapes(const Node &a, const Node &b, const std::string &net) const {
    if (a.layer != b.layer) return viaShapes(a, std::min(a.layer, b.layer), net);
    const int hw = (a.layer == M1 ? m1w_ : a.layer == M2 ? m2w_ : m3w_) / 2;
    Rect r{std::min(x(a), x(b)) - hw, std::min(y(a), y(b)) - hw, std::max(x(a), x(b)) + hw, std::max(y(a), y(b)) + hw};
    return {{kMetal[a.layer], net, r}};
  }

  bool legal(const std::vector<Shape> &shapes, const std::vector<Shape> &pending) const {
    return std::all_of(shapes.begin(), shapes.end(), [&](const Shape &s) { return check_->allowed(s, pending); });
  }

  std::vector<Node> neighbours(const Node &n) const {
    std::vector<Node> out;
    auto push = [&](int layer, int xi, int yi) {
      if (xi >= 0 && yi >= 0 && xi < int(xs_.size()) && yi < int(ys_.size())) out.push_back({layer, xi, yi});
    };
    push(n.layer, n.xi - 1, n.yi);
    push(n.layer, n.xi + 1, n.yi);
    if (n.layer != M3) {  // Metal3 runs horizontally only: the verticals stay Metal2's
      push(n.layer, n.xi, n.yi - 1);
      push(n.layer, n.xi, n.yi + 1);
    }
    if (n.layer > M1) push(n.layer - 1, n.xi, n.yi);
    if (n.layer < top_) push(n.layer + 1, n.xi, n.yi);
    return out;
  }

  long stepCost(const Node &a, const Node &b) const {
    if (a.layer != b.layer) return 600;
    long len = std::abs(x(a) - x(b)) + std::abs(y(a) - y(b));
    if (a.layer == M1) return a.xi == b.xi ? 2 * len : len;  // Metal1 prefers horizontal
    if (a.layer == M3) return len;                            // Metal3: horizontal only
    return a.xi == b.xi ? len : 2 * len;                      // Metal2 prefers vertical
  }

  // What a net must connect: fixed landings (diffusion straps, rails: all
  // their grid points are one metal), gates (one contact on any allowed
  // track) and, for a signal pin, one Metal2 node on a pin track.
  struct Group {
    enum Kind { Fixed, Gate, Pin } kind;
    std::set<Node> nodes;
    int gate = -1;
  };

  std::vector<Group> terminals(const std::string &net) const {
    std::vector<Group> groups;
    for (const auto &s : cell_.shapes) {
      if (s.layer != "Metal1" || s.net != net) continue;
      Group g{Group::Fixed, {}, -1};
      for (int xi = 0; xi < int(xs_.size()); ++xi)
        for (int yi = 0; yi < int(ys_.size()); ++yi)
          if (s.r.contains(xs_[xi], ys_[yi])) g.nodes.insert({M1, xi, yi});
      if (g.nodes.empty()) throw Error(pl_.cell + ": a landing of net " + net + " holds no grid point");
      groups.push_back(g);
    }
    for (int k = 0; k < int(cell_.gates.size()); ++k) {
      const GateColumn &gc = cell_.gates[k];
      if (gc.net != net) continue;
      Group g{Group::Gate, {}, k};
      const int xi = int(std::lower_bound(xs_.begin(), xs_.end(), gc.x) - xs_.begin());
      for (int y : gc.landingYs) g.nodes.insert({M1, xi, int(std::lower_bound(ys_.begin(), ys_.end(), y) - ys_.begin())});
      groups.push_back(g);
    }
    if (isPin(net)) {
      Group g{Group::Pin, {}, -1};
      for (int xi = 0; xi < int(xs_.size()); ++xi)
        if (trackX_.count(xs_[xi]))
          for (int yi = 0; yi < int(ys_.size()); ++yi) g.nodes.insert({M2, xi, yi});
      groups.push_back(g);
    }
    return groups;
  }

  // A signal pin: Metal2 on the track through n, the pin length long, placed
  // centred on n or ending at it, whichever fits first.
  bool pinShape(const Node &n, const std::string &net, Shape &out) const {
    const int len = t_.tpl("pin_min_len"), hw = m2w_ / 2, pad = m2PadH_ / 2;
    int best = -1;
    for (int y0 : {y(n) - len / 2, y(n) - pad, y(n) + pad - len}) {
      const Shape s{"Metal2", net, {x(n) - hw, y0, x(n) + hw, y0 + len}};
      if (!check_->allowed(s)) continue;
      const int c = check_->conflicts(s);  // prefer the placement no other net contests
      if (best < 0 || c < best) {
        best = c;
        out = s;
      }
    }
    return best >= 0;
  }

  // The price of what reaching a goal draws there: a gate's Metal1 landing or a pin.
  double landingPrice(const Group &g, const Node &n, const std::string &net) const {
    Shape s;
    if (g.kind == Group::Pin && pinShape(n, net, s)) return price({s}, n);
    if (g.kind == Group::Gate) return price({cell_.gates[g.gate].metal1Landing(y(n), t_)}, n);
    return 0;
  }

  // A gate may take its contact at n only if the Metal1 landing fits there;
  // a pin track node only if the pin fits.
  bool landingFits(const Group &g, const Node &n, const std::string &net) const {
    Shape pin;
    if (g.kind == Group::Pin) return pinShape(n, net, pin);
    return g.kind != Group::Gate || check_->allowed(cell_.gates[g.gate].metal1Landing(y(n), t_));
  }

  void land(const Group &g, const Node &n, const std::string &net) {
    Shape pin;
    if (g.kind == Group::Pin && pinShape(n, net, pin)) {
      addSoft(net, pin, n);
      routes_[net].shapes.push_back({"Metal2.pin", net, pin.r});
      routes_[net].labels.push_back({"Metal2.txt", net, x(n), (pin.r.y0 + pin.r.y1) / 2});
    }
    if (g.kind != Group::Gate) return;
    for (const auto &s : cell_.gates[g.gate].landing(y(n), t_)) addSoft(net, s, n);
  }

  bool routeNet(const std::string &net) {
    const std::vector<Group> groups = terminals(net);
    std::vector<bool> joined(groups.size(), false);
    std::set<Node> tree;
    auto join = [&](size_t g, const Node &at) {
      joined[g] = true;
      if (groups[g].kind == Group::Fixed) tree.insert(groups[g].nodes.begin(), groups[g].nodes.end());
      else tree.insert(at);
      land(groups[g], at, net);
    };
    auto fixedIt = std::find_if(groups.begin(), groups.end(), [](const Group &g) { return g.kind == Group::Fixed; });
    size_t startGroup = fixedIt != groups.end() ? size_t(fixedIt - groups.begin()) : 0;
    if (groups[startGroup].kind == Group::Fixed) join(startGroup, *groups[startGroup].nodes.begin());
    for (;;) {
      // A path that ran over another landing of this net has joined it too.
      for (size_t g = 0; g < groups.size(); ++g)
        if (!joined[g] && groups[g].kind == Group::Fixed &&
            std::any_of(groups[g].nodes.begin(), groups[g].nodes.end(), [&](const Node &n) { return tree.count(n); }))
          join(g, {});
      // A net of gates only starts on any landing of its first gate.
      const bool startsAtGate = tree.empty();
      std::set<Node> from = tree;
      if (startsAtGate)
        for (const Node &n : groups[startGroup].nodes)
          if (landingFits(groups[startGroup], n, net)) from.insert(n);
      // Landings and gates first; the pin track last, from wherever the net ended up.
      std::map<Node, size_t> goal;
      for (int pass = 0; pass < 2 && goal.empty(); ++pass)
        for (size_t g = 0; g < groups.size(); ++g)
          if (!joined[g] && !(startsAtGate && g == startGroup) && (pass == 1 || groups[g].kind != Group::Pin))
            for (const Node &n : groups[g].nodes) goal.emplace(n, g);
      if (goal.empty()) break;
      // The search checks each step against what is committed; a whole path
      // can still make a notch or neck with itself or its landings. Such a
      // path is refused and its offending step barred, and the search reruns.
      std::set<std::pair<Node, Node>> barred;
      std::vector<Node> path;
      for (int tries = 0;; ++tries) {
        path = shortestPath(from, goal, groups, net, barred);
        if (path.empty() || tries > 80) {
          if (std::getenv("BIRDIV_DEBUG")) {
            std::fprintf(stderr, "net %s: %s after %d tries\n from:", net.c_str(), path.empty() ? "no path" : "unclean", tries);
            for (const Node &f : from) std::fprintf(stderr, " %d:%d,%d", f.layer, x(f), y(f));
            std::fprintf(stderr, "\n goal:");
            for (const auto &[g, k] : goal) std::fprintf(stderr, " %d:%d,%d", g.layer, x(g), y(g));
            std::fprintf(stderr, "\n barred:");
            for (const auto &b : barred) std::fprintf(stderr, " %d:%d,%d->%d:%d,%d", b.first.layer, x(b.first), y(b.first), b.second.layer, x(b.second), y(b.second));
            std::fprintf(stderr, "\n");
          }
          return false;
        }
        std::pair<Node, Node> bad;
        if (pathIsClean(path, net, startsAtGate ? &groups[startGroup] : nullptr, groups[goal.at(path.back())], bad)) break;
        barred.insert(bad);
      }
      if (startsAtGate) join(startGroup, path.front());
      for (size_t i = 1; i < path.size(); ++i)
        for (const auto &sh : stepShapes(path[i - 1], path[i], net)) addSoft(net, sh, path[i]);
      tree.insert(path.begin(), path.end());
      join(goal.at(path.back()), path.back());
    }
    return true;
  }

  // All shapes a path adds (its steps and the gate landings at its ends),
  // checked as one: each against the others of the path and the layout.
  bool pathIsClean(const std::vector<Node> &path, const std::string &net, const Group *startGate, const Group &endGroup,
                   std::pair<Node, Node> &bad) const {
    // Each shape with the step that draws it; a start landing is the step (start, start).
    std::vector<std::pair<Shape, std::pair<Node, Node>>> added;
    const size_t last = path.size() - 1;
    const auto lastStep = path.size() > 1 ? std::make_pair(path[last - 1], path[last]) : std::make_pair(path[0], path[0]);
    if (startGate && startGate->kind == Group::Gate)
      added.push_back({cell_.gates[startGate->gate].metal1Landing(y(path.front()), t_), {path.front(), path.front()}});
    for (size_t i = 1; i < path.size(); ++i)
      for (const Shape &s : stepShapes(path[i - 1], path[i], net)) added.push_back({s, {path[i - 1], path[i]}});
    if (endGroup.kind == Group::Gate) added.push_back({cell_.gates[endGroup.gate].metal1Landing(y(path.back()), t_), lastStep});
    Shape pin;
    if (endGroup.kind == Group::Pin && pinShape(path.back(), net, pin)) added.push_back({pin, lastStep});
    std::vector<Shape> all;
    for (const auto &a : added) all.push_back(a.first);
    for (size_t i = 0; i < added.size(); ++i) {
      const Shape &s = added[i].first;
      if (!check_->allowed(s, all)) {
        bad = added[i].second;
        return false;
      }
      for (size_t j = i + 1; j < added.size(); ++j)
        if (added[j].first.layer == s.layer && check_->sameNetClash(s, added[j].first, all) &&
            !check_->fillable(s, added[j].first)) {
          bad = added[j].second;  // the later step made the clash: keep the way out open
          return false;
        }
    }
    return true;
  }

  std::vector<Node> shortestPath(const std::set<Node> &from, const std::map<Node, size_t> &to, const std::vector<Group> &groups,
                                 const std::string &net, const std::set<std::pair<Node, Node>> &barred) {
    std::map<Node, long> dist;
    std::map<Node, Node> prev;
    using Item = std::pair<long, Node>;
    std::priority_queue<Item, std::vector<Item>, std::greater<Item>> pq;
    for (const auto &n : from) {
      if (barred.count({n, n})) continue;
      dist[n] = 0;
      pq.push({0, n});
    }
    while (!pq.empty()) {
      auto [d, n] = pq.top();
      pq.pop();
      if (d > dist[n]) continue;
      auto goalIt = to.find(n);
      if (goalIt != to.end() && !from.count(n) && landingFits(groups[goalIt->second], n, net)) {
        std::vector<Node> path{n};
        while (prev.count(path.back())) path.push_back(prev[path.back()]);
        std::reverse(path.begin(), path.end());
        return path;
      }
      for (const Node &m : neighbours(n)) {
        if (barred.count({n, m})) continue;
        const std::vector<Shape> step = stepShapes(n, m, net);
        long nd = d + stepCost(n, m) + long(price(step, m));
        auto goalOfM = to.find(m);
        if (goalOfM != to.end()) nd += long(landingPrice(groups[goalOfM->second], m, net));
        auto it = dist.find(m);
        if (it != dist.end() && it->second <= nd) continue;
        // The step before this one is not committed yet but may fill a notch.
        std::vector<Shape> pending = prev.count(n) ? stepShapes(prev.at(n), n, net) : std::vector<Shape>{};
        if (!legal(step, pending)) continue;
        dist[m] = nd;
        prev[m] = n;
        pq.push({nd, m});
      }
    }
    return {};
  }

  // Metal pieces below the area rule (M1_d, M2_d), such as a gate landing
  // with only a via on it, grow step by step wherever spacing allows.
  void meetArea(const std::string &layer, const std::string &areaRule) {
    const int64_t need = t_.ruleArea(areaRule);
    const int grid = t_.rule("grid");
    std::vector<Shape> all = check_->on(layer);
    for (const auto &piece : connectedPieces(all)) {
      std::vector<Rect> rects;
      for (int i : piece) rects.push_back(all[i].r);
      const std::string &net = all[piece[0]].net;
      if (net.empty() || unionArea(rects) >= need) continue;
      Rect grow = all[piece[0]].r;
      for (int i : piece)
        if (all[i].r.area() > grow.area()) grow = all[i].r;
      const bool tall = grow.height() >= grow.width();  // grow along the shape first
      for (int step = 0; unionArea(rects) < need; ++step) {
        bool moved = false;
        for (int k = 0; k < 4 && !moved; ++k) {
          const int d = (tall ? 0 : 2) ^ ((step + k) % 4);
          Rect g = grow;
          if (d == 0) g.y1 += grid; else if (d == 1) g.y0 -= grid; else if (d == 2) g.x1 += grid; else g.x0 -= grid;
          if (check_->allowed({layer, net, g}) && check_->conflicts({layer, net, g}) == 0) {
            grow = g;
            moved = true;
          }
        }
        if (!moved) throw Error(pl_.cell + ": no room to give " + layer + " of net " + net + " the area " + areaRule);
        rects.push_back(grow);
      }
      check_->commit({layer, net, grow}, false);
      result_.wires.push_back({layer, net, grow});
    }
  }

  // A filler closes the gap between two shapes of a net only as wide as they
  // face each other; where they are offset (diagonal neighbours on the grid)
  // that is less than the width rule: a neck. Such a filler is replaced by a
  // full-width strip that runs the whole length of both shapes, at the first
  // offset across them that the spacing checker allows against everything
  // drawn (other nets' wires and landings, same-net notches, the outline).
  // Fillers wide enough across (a short gap between aligned wires) are left alone.
  void widenNecks(const std::string &layer, const std::string &widthRule) {
    const int need = t_.rule(widthRule), grid = t_.rule("grid");
    const std::vector<Shape> all = check_->on(layer);
    for (const Shape &s : all) {
      if (s.net.empty()) continue;
      for (const Shape &a : all) {
        if (a.net != s.net) continue;
        for (const Shape &b : all) {
          if (b.net != s.net) continue;
          // s sits in the gap from a (below or left) to b (above or right).
          const bool vertical = a.r.y1 == s.r.y0 && b.r.y0 == s.r.y1 && std::max(a.r.x0, b.r.x0) == s.r.x0 &&
                                std::min(a.r.x1, b.r.x1) == s.r.x1;
          const bool horizontal = a.r.x1 == s.r.x0 && b.r.x0 == s.r.x1 && std::max(a.r.y0, b.r.y0) == s.r.y0 &&
                                  std::min(a.r.y1, b.r.y1) == s.r.y1;
          if (!vertical && !horizontal) continue;
          const int across = vertical ? s.r.width() : s.r.height();
          if (across >= need) continue;
          const int lo = vertical ? std::min(a.r.x0, b.r.x0) : std::min(a.r.y0, b.r.y0);
          const int hi = vertical ? std::max(a.r.x1, b.r.x1) : std::max(a.r.y1, b.r.y1);
          const int from = vertical ? s.r.x0 : s.r.y0, to = vertical ? s.r.x1 : s.r.y1;
          // Sound already where other shapes of the net cover a full-width strip over the gap.
          auto covered = [&](const Rect &r) {
            std::vector<Rect> open{r};
            for (const Shape &o : all) {
              if (o.net != s.net) continue;
              std::vector<Rect> next;
              for (const Rect &q : open)
                for (const Rect &piece : subtract(q, o.r)) next.push_back(piece);
              open.swap(next);
            }
            return open.empty();
          };
          bool done = false;
          for (int c = lo; c + need <= hi && !done; c += grid)
            done = covered(vertical ? Rect{c, s.r.y0, c + need, s.r.y1} : Rect{s.r.x0, c, s.r.x1, c + need});
          // The strip holds the filler across; nearest the filler's middle first.
          std::vector<int> starts;
          for (int c = to - need; c <= from; c += grid)
            if (c >= lo && c + need <= hi) starts.push_back(c);
          std::stable_sort(starts.begin(), starts.end(), [&](int p, int q) {
            return std::abs(2 * p + need - from - to) < std::abs(2 * q + need - from - to);
          });
          for (size_t i = 0; i < starts.size() && !done; ++i) {
            const int c = starts[i];
            Rect g = vertical ? Rect{c, std::min(a.r.y0, b.r.y0), c + need, std::max(a.r.y1, b.r.y1)}
                              : Rect{std::min(a.r.x0, b.r.x0), c, std::max(a.r.x1, b.r.x1), c + need};
            const Shape grown{layer, s.net, g};
            if (!check_->allowed(grown) || check_->conflicts(grown) > 0) continue;
            check_->commit(grown, false);
            result_.wires.push_back(grown);
            done = true;
          }
          if (!done)  // the kit's DRC would fail the cell: no layout rather than a wrong one
            throw Error(pl_.cell + ": unroutable: no room to widen a " + layer + " neck of net " + s.net + " to " + widthRule);
        }
      }
    }
  }

  // Groups of same-net shapes that touch, by index.
  static std::vector<std::vector<int>> connectedPieces(const std::vector<Shape> &shapes) {
    std::vector<int> parent(shapes.size());
    for (size_t i = 0; i < shapes.size(); ++i) parent[i] = int(i);
    std::function<int(int)> root = [&](int i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
    for (size_t i = 0; i < shapes.size(); ++i)
      for (size_t j = i + 1; j < shapes.size(); ++j)
        if (shapes[i].net == shapes[j].net && distance2(shapes[i].r, shapes[j].r) == 0) parent[root(int(i))] = root(int(j));
    std::map<int, std::vector<int>> groups;
    for (size_t i = 0; i < shapes.size(); ++i) groups[root(int(i))].push_back(int(i));
    std::vector<std::vector<int>> out;
    for (auto &[r, g] : groups) out.push_back(g);
    return out;
  }

  static int64_t unionArea(const std::vector<Rect> &rects) {
    std::vector<int> xs;
    for (const auto &r : rects) { xs.push_back(r.x0); xs.push_back(r.x1); }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    int64_t area = 0;
    for (size_t i = 0; i + 1 < xs.size(); ++i) {
      std::vector<std::pair<int, int>> spans;
      for (const auto &r : rects)
        if (r.x0 <= xs[i] && r.x1 >= xs[i + 1]) spans.push_back({r.y0, r.y1});
      std::sort(spans.begin(), spans.end());
      int64_t covered = 0;
      int top = INT32_MIN;
      for (auto [a, b] : spans) {
        a = std::max(a, top);
        if (b > a) { covered += b - a; top = b; }
      }
      area += covered * (xs[i + 1] - xs[i]);
    }
    return area;
  }

};

}  // namespace

RouteResult routeCell(const Placement &pl, const CellLayout &cell, const Template &t) { return Router(pl, cell, t).run(); }

}  // namespace birdiv
