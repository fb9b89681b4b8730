#include "place/RowSolver.h"

#include <algorithm>
#include <chrono>
#include <map>
#include <memory>
#include <z3++.h>

#include "netlist/Netlist.h"
#include "util/Error.h"

namespace birdiv {

namespace {

struct FingerVars {
  z3::expr slot, flip;
};

}  // namespace

int separationSlots(const Template &t) {
  const int pitch = t.tpl("gate_pitch");
  return (t.tpl("tmr_separation") + 2 * t.tpl("diff_ext") + pitch - 1) / pitch;
}

RowSolution solveRows(const RowProblem &p, const Template &t, const std::string &what) {
  std::vector<PlacedFinger> &fs = *p.fingers;
  const int n = int(fs.size());
  std::map<std::string, int> netId;
  auto id = [&](const std::string &net) { return netId.emplace(net, int(netId.size())).first->second; };
  int nN = 0, nP = 0;
  for (const auto &f : fs) (f.type == MosType::N ? nN : nP)++;

  const int sepSlots = separationSlots(t);
  // Enough columns for any placement: every finger apart, plus the gaps between copies.
  int maxSlots = 2 * std::max(nN, nP) + std::min(nN, nP) + p.spread +
                 std::max(0, int(p.copies.size()) - 1) * sepSlots;
  if (p.maxSlots > 0) maxSlots = std::min(maxSlots, p.maxSlots);

  z3::context c;
  z3::optimize o(c);
  z3::params params(c);
  params.set("rlimit", p.effort);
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
        const bool canShare = a.drain == b.drain || a.drain == b.source || a.source == b.drain || a.source == b.source;
        if (canShare) {
          o.add(z3::implies(v[j].slot == v[i].slot + 1, rightNet(i) == leftNet(j)));
          o.add(z3::implies(v[i].slot == v[j].slot + 1, rightNet(j) == leftNet(i)));
        } else {
          o.add(v[j].slot != v[i].slot + 1 && v[i].slot != v[j].slot + 1);
        }
        if (a.device == b.device) o.add(v[i].slot < v[j].slot);  // fingers are interchangeable
      } else if (a.gate != b.gate) {
        o.add(v[i].slot != v[j].slot);
      }
    }

  std::map<std::string, std::string> copyOf;
  for (const auto &[copy, devs] : p.copies)
    for (const auto &d : devs) copyOf[d] = copy;
  for (int i = 0; i < n; ++i)
    for (int j = i + 1; j < n; ++j) {
      auto ci = copyOf.find(fs[i].device), cj = copyOf.find(fs[j].device);
      if (ci == copyOf.end() || cj == copyOf.end() || ci->second == cj->second) continue;
      o.add(v[i].slot - v[j].slot >= sepSlots || v[j].slot - v[i].slot >= sepSlots);
    }

  // Net spans in half-slot units.
  std::map<std::string, std::vector<z3::expr>> positions;
  for (int i = 0; i < n; ++i) {
    z3::expr left = 2 * v[i].slot, right = 2 * v[i].slot + 2;
    positions[fs[i].gate].push_back(2 * v[i].slot + 1);
    positions[fs[i].drain].push_back(z3::ite(v[i].flip, left, right));
    positions[fs[i].source].push_back(z3::ite(v[i].flip, right, left));
  }
  z3::expr clockSpan = c.int_val(0), wireSpan = c.int_val(0);
  z3::expr_vector spanLimits(c);
  for (const auto &[net, ps] : positions) {
    if (Netlist::isSupply(net) || ps.size() < 2) continue;
    z3::expr lo = c.int_const(("lo_" + net).c_str()), hi = c.int_const(("hi_" + net).c_str());
    for (const auto &p : ps) spanLimits.push_back(lo <= p && hi >= p);
    wireSpan = wireSpan + (hi - lo);
    if (net == p.clock) clockSpan = hi - lo;
  }

  // Phase 1: the narrowest width, proven by showing every narrower one
  // unsatisfiable. Plain satisfiability is far quicker than optimisation.
  z3::solver sat(c);
  sat.add(o.assertions());
  int width = 0;
  bool widthProven = true;
  std::unique_ptr<z3::model> model;
  // Each width gets a slice of the budget: an undecided width is skipped,
  // and the report then gives the gap to the last width shown impossible.
  const unsigned slice = std::max(1u, p.effort / 6);
  RowSolution sol;
  sol.widthBound = std::max(nN, nP);
  for (int w = std::max(nN, nP); w <= maxSlots && !model; ++w) {
    z3::params sliceParams(c);
    sliceParams.set("rlimit", slice);
    sat.set(sliceParams);
    sat.push();
    for (int i = 0; i < n; ++i) sat.add(v[i].slot < w);
    const z3::check_result r = sat.check();
    if (r == z3::sat) {
      width = w;
      model = std::make_unique<z3::model>(sat.get_model());
    } else if (r == z3::unknown) {
      widthProven = false;  // could not decide this width in time: try wider
    } else if (widthProven) {
      sol.widthBound = w + 1;  // every width up to w is impossible
    }
    sat.pop();
  }
  if (!model && !widthProven) throw Error(what + ": no placement found within an effort of " + std::to_string(p.effort));
  if (!model) {
    std::string why = p.copies.empty() ? "gate nets and diffusion sharing cannot be satisfied"
                                       : "storage copies cannot be kept " + std::to_string(t.tpl("tmr_separation")) +
                                             " nm apart within " + std::to_string(maxSlots) + " slots";
    throw Error(what + " is unsatisfiable: " + why);
  }
  width += p.spread;

  // Phase 2: at that width, the shortest clock net, then the shortest wiring,
  // as far as the time left allows. Mirror images are equivalent: keep one.
  for (int i = 0; i < n; ++i) o.add(v[i].slot < width);
  o.add(2 * v[0].slot <= width - 1);
  o.add(spanLimits);
  z3::params p2(c);
  p2.set("rlimit", p.effort);
  o.set(p2);
  z3::optimize::handle clockHandle = o.minimize(clockSpan);
  z3::optimize::handle wireHandle = o.minimize(wireSpan);
  const z3::check_result r2 = o.check();
  z3::model m = *model;
  // After running out of effort the optimiser's last model may be partial: take it only if it satisfies everything.
  if (r2 != z3::unsat) {
    z3::model best = o.get_model();
    const z3::expr_vector all = o.assertions();
    bool valid = true;
    for (unsigned k = 0; k < all.size() && valid; ++k) valid = best.eval(all[k], true).is_true();
    if (valid) m = best;
  }
  for (int i = 0; i < n; ++i) {
    fs[i].slot = m.eval(v[i].slot, true).get_numeral_int();
    fs[i].flip = m.eval(v[i].flip, true).is_true();
  }
  sol.width = width;
  sol.widthProven = widthProven;
  sol.spanProven = r2 == z3::sat;
  const z3::expr lower = o.lower(wireHandle);
  if (lower.is_numeral()) sol.wireSpanBound = lower.get_numeral_int();
  (void)clockHandle;
  return sol;
}

}  // namespace birdiv
