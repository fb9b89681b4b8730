#include "place/Fingering.h"

#include "util/Error.h"

namespace birdiv {

int maxFingerWidth(const Template &t, MosType type) {
  return type == MosType::N ? t.tpl("nmos_ymax") - t.tpl("nmos_y0") : t.tpl("pmos_y1") - t.tpl("pmos_ymin");
}

std::vector<PlacedFinger> splitIntoFingers(const Netlist &nl, const Template &t) {
  const int grid = t.rule("grid");
  std::vector<PlacedFinger> out;
  for (const auto &d : nl.devices) {
    const int maxW = maxFingerWidth(t, d.type);
    if (d.l != t.rule("Gat_a"))
      throw fileError(nl.file, d.line, d.name + ": L must be " + std::to_string(t.rule("Gat_a")) + " nm in tall12");
    if (d.w < t.rule("Act_a")) throw fileError(nl.file, d.line, d.name + ": W below Act_a");
    int nf = (d.w + maxW - 1) / maxW;
    while (d.w % nf != 0 || (d.w / nf) % grid != 0) {
      if (++nf > d.w / t.rule("Act_a")) throw fileError(nl.file, d.line, d.name + ": W cannot be split into on-grid fingers");
    }
    for (int k = 0; k < nf; ++k) {
      PlacedFinger f;
      f.device = d.name;
      f.finger = k;
      f.fingers = nf;
      f.type = d.type;
      f.drain = d.drain;
      f.gate = d.gate;
      f.source = d.source;
      f.w = d.w / nf;
      f.l = d.l;
      out.push_back(f);
    }
  }
  return out;
}

}  // namespace birdiv
