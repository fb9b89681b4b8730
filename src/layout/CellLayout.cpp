#include "layout/CellLayout.h"

#include <algorithm>
#include <climits>
#include <map>
#include <set>

#include "util/Error.h"

namespace birdiv {

namespace {

int snapDown(int v, int grid) { return v >= 0 ? v / grid * grid : -((-v + grid - 1) / grid) * grid; }

// Centres of `count` contacts of size `size` at `pitch`, centred in [lo, hi].
std::vector<int> contactRow(int lo, int hi, int size, int pitch, int grid) {
  if (hi - lo < size) return {};
  int count = (hi - lo - size) / pitch + 1;
  int span = (count - 1) * pitch + size;
  int first = snapDown(lo + (hi - lo - span) / 2, grid) + size / 2;
  std::vector<int> out;
  for (int k = 0; k < count; ++k) out.push_back(first + k * pitch);
  return out;
}

class Drawer {
 public:
  Drawer(const Placement &pl, const Template &t) : pl_(pl), t_(t) {}

  CellLayout draw() {
    L_.cell = pl_.cell;
    L_.height = t_.tpl("row_height");
    sizeCell();
    drawFrame();
    if (pl_.taps) drawTaps();
    drawDevices();
    return L_;
  }

 private:
  const Placement &pl_;
  const Template &t_;
  CellLayout L_;
  std::map<std::pair<int, int>, const PlacedFinger *> at_;  // (row 0=N 1=P, slot) -> finger

  void sizeCell() {
    const int site = t_.tpl("site_width"), pitch = t_.tpl("gate_pitch");
    int sites = pl_.minSites;
    if (pl_.slots > 0) {
      int need = 2 * (t_.tpl("cell_inset_x") + t_.tpl("diff_ext")) + (pl_.slots - 1) * pitch;
      sites = std::max(sites, (need + site - 1) / site);
    }
    if (sites == 0) throw Error(pl_.cell + ": a cell with no devices needs a 'sites' annotation");
    L_.width = sites * site;
    const int x0 = snapDown((L_.width - (pl_.slots - 1) * pitch) / 2, t_.rule("grid"));
    for (int k = 0; k < pl_.slots; ++k) L_.gateX.push_back(x0 + k * pitch);
    for (int k = 0; k <= pl_.slots && pl_.slots > 0; ++k) L_.diffX.push_back(x0 + k * pitch - pitch / 2);
  }

  void drawFrame() {
    const int W = L_.width, H = L_.height, rail = t_.tpl("rail_width");
    const int wov = t_.tpl("well_overhang"), pov = t_.tpl("psd_overhang");
    L_.add("prBoundary", "", {0, 0, W, H});
    L_.add("NWell", "", {-wov, t_.tpl("nwell_y0"), W + wov, H});
    L_.add("pSD", "", {-pov, 0, W + pov, t_.tpl("psd_low_y1")});
    L_.add("pSD", "", {-pov, t_.tpl("nwell_y0"), W + pov, t_.tpl("psd_high_y1")});
    for (auto [net, r] : {std::pair<std::string, Rect>{"VSS", {0, 0, W, rail}}, {"VDD", {0, H - rail, W, H}}}) {
      L_.add("Metal1", net, r);
      L_.add("Metal1.pin", net, r);
      L_.labels.push_back({"Metal1.txt", net, W / 2, (r.y0 + r.y1) / 2});
    }
  }

  void drawTaps() {
    const int inset = t_.tpl("tap_inset_x");
    const Rect bands[2] = {{inset, t_.tpl("ptap_y0"), L_.width - inset, t_.tpl("ptap_y1")},
                           {inset, t_.tpl("ntap_y0"), L_.width - inset, t_.tpl("ntap_y1")}};
    for (int b = 0; b < 2; ++b) {
      const Rect &r = bands[b];
      const std::string net = b == 0 ? "VSS" : "VDD";
      auto xs = contactRow(r.x0 + t_.rule("Cnt_c"), r.x1 - t_.rule("Cnt_c"), t_.rule("Cnt_a"),
                           t_.rule("Cnt_a") + t_.rule("Cnt_b"), t_.rule("grid"));
      if (xs.empty() || r.area() < t_.ruleArea("Act_d"))
        throw Error(pl_.cell + ": too narrow for tap bands; mark it 'taps no' or widen it");
      L_.add("Activ", net, r);
      for (int x : xs) L_.add("Cont", net, centredRect(x, (r.y0 + r.y1) / 2, t_.rule("Cnt_a"), t_.rule("Cnt_a")));
    }
  }

  // Towards a neighbour that shares the diffusion, Activ stops Gat_d short of
  // the neighbour's poly: where the two widths differ, the wider one would
  // otherwise run beside the other's gate.
  Rect activOf(const PlacedFinger &f) const {
    const int gx = L_.gateX[f.slot], row = f.type == MosType::N ? 0 : 1;
    const int free = t_.tpl("diff_ext"), shared = std::min(free, t_.tpl("gate_pitch") - t_.rule("Gat_a") / 2 - t_.rule("Gat_d"));
    const int left = gx - (finger(row, f.slot - 1) ? shared : free), right = gx + (finger(row, f.slot + 1) ? shared : free);
    if (f.type == MosType::N) return {left, t_.tpl("nmos_y0"), right, t_.tpl("nmos_y0") + f.w};
    return {left, t_.tpl("pmos_y1") - f.w, right, t_.tpl("pmos_y1")};
  }

  const PlacedFinger *finger(int row, int slot) const {
    auto it = at_.find({row, slot});
    return it == at_.end() ? nullptr : it->second;
  }

  void drawDevices() {
    std::map<std::string, int> uses;  // net -> gate and diffusion-column uses
    std::set<std::tuple<int, int, std::string>> diffUses;
    for (const auto &f : pl_.fingers)
      if (!at_.emplace(std::make_pair(f.type == MosType::N ? 0 : 1, f.slot), &f).second)
        throw Error(pl_.cell + ": two fingers in slot " + std::to_string(f.slot) + " of one row (" + f.device + ")");
    for (const auto &f : pl_.fingers) {
      const int row = f.type == MosType::N ? 0 : 1;
      L_.add("Activ", "", activOf(f));
      uses[f.gate]++;
      diffUses.insert({row, f.slot, f.leftNet()});
      diffUses.insert({row, f.slot + 1, f.rightNet()});
    }
    for (const auto &[row, col, net] : diffUses) uses[net]++;
    for (int s = 0; s < pl_.slots; ++s) describeGate(s);
    for (int row = 0; row < 2; ++row)
      for (int col = 0; col <= pl_.slots; ++col) drawDiffusionColumn(row, col, uses);
  }

  // The gate column and the tracks where its contact may land: Cnt_e from
  // every Activ it could face (its own and the neighbours'), Gat_d for the pad.
  void describeGate(int s) {
    const PlacedFinger *n = finger(0, s), *p = finger(1, s);
    if (!n && !p) return;
    GateColumn g;
    g.net = n ? n->gate : p->gate;
    g.x = L_.gateX[s];
    g.hasN = n != nullptr;
    g.hasP = p != nullptr;
    g.activBottom = n ? activOf(*n).y0 : activOf(*p).y0;
    g.activTop = p ? activOf(*p).y1 : activOf(*n).y1;
    int nTop = INT_MIN, pBottom = INT_MAX;
    for (int k = s - 1; k <= s + 1; ++k) {
      if (const PlacedFinger *f = finger(0, k)) nTop = std::max(nTop, activOf(*f).y1);
      if (const PlacedFinger *f = finger(1, k)) pBottom = std::min(pBottom, activOf(*f).y0);
    }
    if (nTop == INT_MIN) nTop = t_.tpl("nmos_y0");
    if (pBottom == INT_MAX) pBottom = t_.tpl("pmos_y1");
    const int half = std::max(t_.rule("Cnt_a") / 2 + t_.rule("Cnt_e"), t_.tpl("poly_pad") / 2 + t_.rule("Gat_d"));
    for (int y = t_.tpl("m1_offset"); y < L_.height; y += t_.tpl("m1_pitch"))
      if (y - half >= nTop && y + half <= pBottom) g.landingYs.push_back(y);
    if (g.landingYs.empty()) throw Error(pl_.cell + ": no room for the gate contact of column " + std::to_string(s));
    L_.gates.push_back(g);
  }

  // Contacts and a Metal1 strap wherever the net leaves the column. They are
  // stacked from the rail side so that the middle of the row stays free for
  // horizontal Metal1.
  void drawDiffusionColumn(int row, int col, std::map<std::string, int> &uses) {
    const PlacedFinger *l = finger(row, col - 1), *r = finger(row, col);
    if (!l && !r) return;
    const std::string net = l ? l->rightNet() : r->leftNet();
    const bool isPin = std::find(pl_.pins.begin(), pl_.pins.end(), net) != pl_.pins.end();
    if (uses[net] <= 1 && !isPin) return;  // an internal series node: the shared diffusion is the wire
    const int cnt = t_.rule("Cnt_a"), grid = t_.rule("grid"), strapW = t_.tpl("strap_width");
    int lo = INT_MIN, hi = INT_MAX;
    for (const PlacedFinger *f : {l, r})
      if (f) {
        lo = std::max(lo, activOf(*f).y0);
        hi = std::min(hi, activOf(*f).y1);
      }
    auto ys = contactRow(lo + t_.rule("Cnt_c"), hi - t_.rule("Cnt_c"), cnt, cnt + t_.rule("Cnt_b"), grid);
    if (ys.empty()) throw Error(pl_.cell + ": diffusion of net " + net + " too narrow for a contact");
    const size_t most = size_t(t_.um("diff_contacts"));
    if (ys.size() > most) {
      const int shift = row == 0 ? ys.front() - (lo + t_.rule("Cnt_c") + cnt / 2) : ys.back() - (hi - t_.rule("Cnt_c") - cnt / 2);
      for (int &y : ys) y -= shift;  // pack against the rail-side Activ edge
      if (row == 0) ys.resize(most);
      else ys.erase(ys.begin(), ys.end() - long(most));
    }
    const int x = L_.diffX[col];
    for (int y : ys) L_.add("Cont", net, centredRect(x, y, cnt, cnt));
    // The strap's endcap is sideways (strap_width), so it ends flush with the
    // contacts; it grows towards mid-row to meet M1_d and to reach a track.
    int y0 = ys.front() - cnt / 2, y1 = ys.back() + cnt / 2;
    const int minLen = int((t_.ruleArea("M1_d") + strapW - 1) / strapW + grid - 1) / grid * grid;
    auto onTrack = [&](int a, int b) {
      for (int y = t_.tpl("m1_offset"); y < L_.height; y += t_.tpl("m1_pitch"))
        if (y >= a && y <= b) return true;
      return false;
    };
    while (y1 - y0 < minLen || !onTrack(y0, y1)) (row == 0 ? y1 : y0) += row == 0 ? grid : -grid;
    L_.add("Metal1", net, {x - strapW / 2, y0, x + strapW - strapW / 2, y1});
  }
};

}  // namespace

std::vector<Shape> GateColumn::landing(int y, const Template &t) const {
  const int gl = t.rule("Gat_a"), pad = t.tpl("poly_pad"), gatc = t.rule("Gat_c"), cnt = t.rule("Cnt_a");
  const int yb = std::min(hasN ? activBottom - gatc : INT_MAX, y - pad / 2);
  const int yt = std::max(hasP ? activTop + gatc : INT_MIN, y + pad / 2);
  return {{"GatPoly", net, {x - gl / 2, yb, x + gl - gl / 2, yt}},
          {"GatPoly", net, centredRect(x, y, pad, pad)},
          {"Cont", net, centredRect(x, y, cnt, cnt)},
          metal1Landing(y, t)};
}

Shape GateColumn::metal1Landing(int y, const Template &t) const {
  // Endcap sideways, so the landing lies along a horizontal track.
  return {"Metal1", net, centredRect(x, y, t.rule("Cnt_a") + 2 * t.rule("M1_c1"), t.rule("Cnt_a"))};
}

CellLayout drawCell(const Placement &pl, const Template &t) { return Drawer(pl, t).draw(); }

}  // namespace birdiv
