// A cell's geometry: the template's fixed frame (outline, rails, wells,
// implant bands, tap bands) plus the devices of a placement drawn into it
// (Activ, diffusion contacts and their Metal1 straps). Gate contacts are
// not drawn here: each gate column lists the tracks where a contact may
// land, and the router picks one (GateColumn::landing draws it).
#pragma once
#include <string>
#include <vector>

#include "geom/Rect.h"
#include "place/Placement.h"
#include "tech/Template.h"

namespace birdiv {

struct GateColumn {
  std::string net;
  int x = 0;
  int activBottom = 0, activTop = 0;  // extent of the Activ this gate crosses
  bool hasN = false, hasP = false;
  std::vector<int> landingYs;         // Metal1 tracks where a contact may go (Cnt_e, Gat_d clear)

  // Poly from the devices to a contact at y, the poly landing, the contact and its Metal1.
  std::vector<Shape> landing(int y, const Template &t) const;
  Shape metal1Landing(int y, const Template &t) const;
};

struct CellLayout {
  std::string cell;
  int width = 0, height = 0;
  std::vector<Shape> shapes;
  std::vector<Label> labels;
  std::vector<int> gateX;      // x of every gate column (slot)
  std::vector<int> diffX;      // x of every diffusion column (slot boundary)
  std::vector<GateColumn> gates;

  void add(const std::string &layer, const std::string &net, const Rect &r) { shapes.push_back({layer, net, r}); }
};

CellLayout drawCell(const Placement &pl, const Template &t);

}  // namespace birdiv
