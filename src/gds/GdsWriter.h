// A minimal GDSII stream writer: one library, one structure of rectangles
// (BOUNDARY) and texts (TEXT). Database unit 1 nm, user unit 1 um. The
// timestamps are fixed so that the same layout always gives the same bytes.
#pragma once
#include <string>
#include <vector>

#include "geom/Rect.h"
#include "tech/Template.h"

namespace birdiv {

std::string gdsStream(const std::string &cellName, const std::vector<Shape> &shapes, const std::vector<Label> &labels,
                      const Template &t);

}  // namespace birdiv
