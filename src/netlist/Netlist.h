// A cell's schematic: one SPICE subcircuit of sg13_lv_nmos / sg13_lv_pmos
// devices, plus Birdiv annotations in comments:
//   * birdiv: clock NET                 the net whose wire length is minimised
//   * birdiv: copy NAME DEV DEV ...     devices that hold one storage copy (TMR)
//   * birdiv: group NAME DEV DEV ...    devices placed together as one block
//   * birdiv: sites N                   least width in sites (fill, tap, decap)
//   * birdiv: taps no                   no tap bands (fill cells, see tap policy)
//   * birdiv: blocks cross [SPREAD]     how `birdiv place` sets blocks side by side when
//                                       not told (gather, compact or cross), and its
//                                       default --spread; the flow tries this first
#pragma once
#include <map>
#include <string>
#include <vector>

namespace birdiv {

enum class MosType { N, P };

struct Device {
  std::string name;
  MosType type;
  std::string drain, gate, source, bulk;
  int w = 0, l = 0;  // nm
  int line = 0;      // where it was declared, for messages
};

struct Netlist {
  std::string file;
  std::string cell;
  std::vector<std::string> pins;  // in .subckt order
  std::vector<Device> devices;
  std::string clock;              // may be empty
  std::string blocks;             // preferred block arrangement, "" for the default
  int spread = 0;                 // with it, the default --spread
  int minSites = 0;
  bool taps = true;
  bool metal3 = false;            // the router may also use Metal3 (horizontal) and Via2
  std::string lefClass;           // LEF CORE subclass (WELLTAP, SPACER, TIEHIGH, TIELOW), "" for plain CORE
  std::map<std::string, std::vector<std::string>> copies;  // storage copies
  std::map<std::string, std::vector<std::string>> groups;  // placement blocks

  static Netlist parse(const std::string &path);
  bool isPin(const std::string &net) const;
  static bool isSupply(const std::string &net) { return net == "VDD" || net == "VSS"; }
  // The LEF CORE subclasses a `lef_class` annotation may name (the kit's physical cells').
  static bool isLefClass(const std::string &c) { return c == "WELLTAP" || c == "SPACER" || c == "TIEHIGH" || c == "TIELOW"; }
};

}  // namespace birdiv
