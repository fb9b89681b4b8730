#include "place/Placer.h"

#include <algorithm>
#include <chrono>
#include <map>
#include <z3++.h>

#include "place/Fingering.h"
#include "util/Error.h"

namespace birdiv {

namespace {

// Positions in half-slot units: left diffusion 2s, gate 2s+1, right diffusion 2s+2.
struct FingerVars {
  z3::expr slot, flip;
};

}  // namespace

Placement placeCell(const Netlist &nl, const Template &t, const PlaceOptions &opt) {
  auto start = std::chrono::steady_clock::now();
  Placement pl;
  pl.cell = nl.cell;
  pl.pins = nl.pins;
  pl.clock = nl.clock;
  pl.copies = nl.copies;
  pl.minSites = nl.minSites;
  pl.taps = nl.taps;
  pl.fingers = splitIntoFingers(nl, t);
  auto &fs = pl.fingers;
  const int n = int(fs.size());
  if (n == 0) {
    pl.proven = true;  // nothing to place: the width is the annotation
    return pl;
  }

  std::map<std::string, int> netId;
  auto id = [&](const std::string &net) { return netId.emplace(net, int(netId.size())).first->second; };
  int nN = 0, nP = 0;
  for (const auto &f : fs) (f.type == MosType::N ? nN : nP)++;

  // Storage copies: Activ edge to Activ edge at least the separation.
  const int pitch = t.tpl("gate_pitch");
  const int sepSlots = (t.tpl("tmr_separation") + 2 * t.tpl("diff_ext") + pitch - 1) / pitch;
  // Enough columns for any placement: every finger apart, plus the gaps between copies.
  int maxSlots = 2 * std::max(nN, nP) + std::min(nN, nP) + opt.spread +
                 std::max(0, int(nl.copies.size()) - 1) * sepSlots;
  if (opt.maxSlots > 0) maxSlots = std::min(maxSlots, opt.maxSlots);

  z3::context c;
  z3::optimize o(c);
  z3::params params(c);
  params.set("timeout", opt.timeoutMs);
  o.set(params);

  std::vector<FingerVars> v;
  for (int i = 0; i < n; ++i) {
    const std::string tag = fs[i].device + "_" + std::to_string(fs[i].finger);
    v.push_back({c.int_const(("s_" + tag).c_str()), c.bool_const(("f_" + tag).c_str())});
    o.add(v[i].slot >= 0 && v[i].slot < maxSlots);
  }
  auto netExpr = [&](const z3::expr &cond, const std::string &a, const std::string &b) {
    return z3::ite(cond, c.int_val(id(a)), c.int_val(id(b)));
  };
  auto leftNet = [&](int i) { return netExpr(v[i].flip, fs[i].drain, fs[i].source); };
  auto rightNet = [&](int i) { return netExpr(v[i].flip, fs[i].source, fs[i].drain); };

  for (int i = 0; i < n; ++i)
    for (int j = i + 1; j < n; ++j) {
      const auto &a = fs[i], &b = fs[j];
      if (a.type == b.type) {
        o.add(v[i].slot != v[j].slot);
        o.add(z3::implies(v[j].slot == v[i].slot + 1, rightNet(i) == leftNet(j)));
        o.add(z3::implies(v[i].slot == v[j].slot + 1, rightNet(j) == leftNet(i)));
        if (a.device == b.device) o.add(v[i].slot < v[j].slot);  // fingers are interchangeable
      } else if (a.gate != b.gate) {
        o.add(v[i].slot != v[j].slot);
      }
    }

  std::map<std::string, std::string> copyOf;
  for (const auto &[copy, devs] : nl.copies)
    for (const auto &d : devs) copyOf[d] = copy;
  for (int i = 0; i < n; ++i)
    for (int j = i + 1; j < n; ++j) {
      auto ci = copyOf.find(fs[i].device), cj = copyOf.find(fs[j].device);
      if (ci == copyOf.end() || cj == copyOf.end() || ci->second == cj->second) continue;
      o.add(v[i].slot - v[j].slot >= sepSlots || v[j].slot - v[i].slot >= sepSlots);
    }

  z3::expr width = c.int_const("width");
  for (int i = 0; i < n; ++i) o.add(width >= v[i].slot + 1);

  // Net spans in half-slot units.
  std::map<std::string, std::vector<z3::expr>> positions;
  for (int i = 0; i < n; ++i) {
    z3::expr left = 2 * v[i].slot, right = 2 * v[i].slot + 2;
    positions[fs[i].gate].push_back(2 * v[i].slot + 1);
    positions[fs[i].drain].push_back(z3::ite(v[i].flip, left, right));
    positions[fs[i].source].push_back(z3::ite(v[i].flip, right, left));
  }
  z3::expr clockSpan = c.int_val(0), wireSpan = c.int_val(0);
  for (const auto &[net, ps] : positions) {
    if (Netlist::isSupply(net) || ps.size() < 2) continue;
    z3::expr lo = c.int_const(("lo_" + net).c_str()), hi = c.int_const(("hi_" + net).c_str());
    for (const auto &p : ps) o.add(lo <= p && hi >= p);
    wireSpan = wireSpan + (hi - lo);
    if (net == nl.clock) clockSpan = hi - lo;
  }
  o.minimize(width);
  o.minimize(clockSpan);
  o.minimize(wireSpan);

  z3::check_result r = o.check();
  if (r == z3::sat && opt.spread > 0) {
    o.add(width >= o.get_model().eval(width, true).get_numeral_int() + opt.spread);
    r = o.check();
  }
  if (r == z3::unsat) {
    std::string why = nl.copies.empty() ? "gate nets and diffusion sharing cannot be satisfied"
                                        : "storage copies cannot be kept " + std::to_string(t.tpl("tmr_separation")) +
                                              " nm apart within " + std::to_string(maxSlots) + " slots";
    throw Error(nl.file + ": placement of " + nl.cell + " is unsatisfiable: " + why);
  }
  z3::model m = o.get_model();
  auto value = [&](const z3::expr &e) { return m.eval(e, true).get_numeral_int(); };
  if (r == z3::unknown && !m.eval(width, true).is_numeral())
    throw Error(nl.file + ": placement of " + nl.cell + " found no solution within " + std::to_string(opt.timeoutMs) + " ms");
  for (int i = 0; i < n; ++i) {
    fs[i].slot = value(v[i].slot);
    fs[i].flip = m.eval(v[i].flip, true).is_true();
  }
  // Unused columns between the leftmost and rightmost finger are kept: they are diffusion breaks.
  pl.slots = value(width);
  pl.clockSpan = value(clockSpan);
  pl.wireSpan = value(wireSpan);
  pl.proven = r == z3::sat;
  pl.spread = opt.spread;
  pl.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  return pl;
}

}  // namespace birdiv
