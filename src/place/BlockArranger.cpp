#include "place/BlockArranger.h"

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

}  // namespace birdiv
