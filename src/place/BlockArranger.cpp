#include "place/BlockArranger.h"

#include <algorithm>
#include <climits>
#include <map>
#include <random>
#include <tuple>
#include <z3++.h>

#include "util/Error.h"

namespace birdiv {

Arrangement arrangeBlocks(const std::vector<Block> &blocks, int separationSlots, int maxSlots, bool gatherByNets,
                          const std::string &what) {
  z3::context c;
  z3::optimize o(c);
  const int nb = int(blocks.size());
  std::vector<z3::expr> off;
  z3::expr width = c.int_const("width");
  for (int b = 0; b < nb; ++b) {
    off.push_back(c.int_const(("o_" + blocks[b].name).c_str()));
    o.add(off[b] >= 0 && width >= off[b] + blocks[b].width);
  }
  for (int a = 0; a < nb; ++a)
    for (int b = a + 1; b < nb; ++b) {
      // Copies: last device of one to first of the next at least the separation.
      const bool apart = !blocks[a].copy.empty() && !blocks[b].copy.empty() && blocks[a].copy != blocks[b].copy;
      const int gap = apart ? separationSlots : 2;
      o.add(off[a] + blocks[a].width - 1 + gap <= off[b] || off[b] + blocks[b].width - 1 + gap <= off[a]);
    }
  if (maxSlots > 0) o.add(width <= maxSlots);
  z3::expr apartness = c.int_val(0);
  for (int a = 0; a < nb; ++a)
    for (int b = a + 1; b < nb; ++b) {
      int shared = 0;
      for (const auto &n : blocks[a].nets) shared += int(blocks[b].nets.count(n));
      if (shared) apartness = apartness + shared * z3::ite(off[a] > off[b], off[a] - off[b], off[b] - off[a]);
    }
  o.minimize(width);
  if (gatherByNets) o.minimize(apartness);
  const z3::check_result r = o.check();
  if (r != z3::sat)
    throw Error(what + " is unsatisfiable: storage copies cannot be kept apart" +
                (maxSlots > 0 ? " within " + std::to_string(maxSlots) + " slots" : std::string()));
  z3::model m = o.get_model();
  Arrangement out;
  for (int b = 0; b < nb; ++b) out.offsets.push_back(m.eval(off[b], true).get_numeral_int());
  out.width = m.eval(width, true).get_numeral_int();
  out.proven = true;
  return out;
}

namespace {

using Score = std::tuple<int, int, int, int>;  // max crossing, columns at max, width, total crossing

struct Layout {
  std::vector<int> order;
  std::vector<bool> mirror;
};

// Offsets from left to right with the least gaps (one empty column, or the
// separation between copies); the score of the result.
Score score(const std::vector<Block> &blocks, const Layout &l, int sep, int spread = 0, std::vector<int> *offsets = nullptr) {
  std::map<std::string, std::pair<int, int>> span;
  int off = 0, end = 0;
  std::vector<std::pair<const Block *, int>> before;  // blocks already set, with their offsets
  if (offsets) offsets->assign(blocks.size(), 0);
  for (size_t k = 0; k < l.order.size(); ++k) {
    const Block &b = blocks[l.order[k]];
    off = 0;
    for (const auto &[a, o] : before) {  // the same gaps as arrangeBlocks, to every block already set
      const bool apart = !a->copy.empty() && !b.copy.empty() && a->copy != b.copy;
      off = std::max(off, o + a->width - 1 + (apart ? sep : 2 + spread));
    }
    before.push_back({&b, off});
    if (offsets) (*offsets)[l.order[k]] = off;
    for (const auto &[net, p] : b.terminals) {
      const int pos = 2 * off + (l.mirror[k] ? 2 * b.width - p : p);
      auto it = span.emplace(net, std::make_pair(pos, pos)).first;
      it->second.first = std::min(it->second.first, pos);
      it->second.second = std::max(it->second.second, pos);
    }
    end = std::max(end, off + b.width);
  }
  off = end;
  std::vector<int> cross(off, 0);
  for (const auto &[net, lh] : span)
    for (int c = 0; c < off; ++c)
      if (lh.first < 2 * c + 1 && 2 * c + 1 < lh.second) ++cross[c];
  const int most = off ? *std::max_element(cross.begin(), cross.end()) : 0;
  int atMost = 0, total = 0;
  for (int c : cross) {
    atMost += c == most;
    total += c;
  }
  return {most, atMost, off, total};
}

}  // namespace

Arrangement arrangeByCrossing(const std::vector<Block> &blocks, int separationSlots, int maxSlots, int spread,
                              const std::string &what) {
  const int nb = int(blocks.size());
  std::mt19937 rng(23);  // fixed seed: the same arrangement on every run
  Layout best;
  Score bestScore{INT_MAX, 0, 0, 0};
  const int starts = 64;
  for (int s = 0; s < starts; ++s) {
    Layout l;
    for (int b = 0; b < nb; ++b) l.order.push_back(b);
    l.mirror.assign(nb, false);
    if (s > 0)
      for (int b = nb - 1; b > 0; --b) {
        std::swap(l.order[b], l.order[rng() % (b + 1)]);
        l.mirror[b] = rng() % 2;
      }
    Score cur = score(blocks, l, separationSlots);
    // Steepest descent over swaps of two blocks and single mirrors.
    for (bool improved = true; improved;) {
      improved = false;
      Layout next = l;
      Score nextScore = cur;
      for (int i = 0; i < nb; ++i)
        for (int j = i; j < nb; ++j) {
          Layout t = l;
          if (i == j) t.mirror[i] = !t.mirror[i];
          else {
            std::swap(t.order[i], t.order[j]);
            const bool mi = t.mirror[i];
            t.mirror[i] = t.mirror[j];
            t.mirror[j] = mi;
          }
          const Score sc = score(blocks, t, separationSlots);
          if (sc < nextScore) {
            nextScore = sc;
            next = t;
          }
        }
      if (nextScore < cur) {
        cur = nextScore;
        l = next;
        improved = true;
      }
    }
    if (maxSlots > 0 && std::get<2>(cur) > maxSlots) continue;
    if (cur < bestScore) {
      bestScore = cur;
      best = l;
    }
  }
  if (best.order.empty())
    throw Error(what + ": no block arrangement found within " + std::to_string(maxSlots) + " slots");
  Arrangement out;
  bestScore = score(blocks, best, separationSlots, spread, &out.offsets);
  out.mirrored.assign(nb, false);
  for (int k = 0; k < nb; ++k) out.mirrored[best.order[k]] = best.mirror[k];
  out.width = std::get<2>(bestScore);
  out.maxCrossing = std::get<0>(bestScore);
  out.proven = false;
  return out;
}

}  // namespace birdiv
