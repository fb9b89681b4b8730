// The .route file: the finished cell as plain text (every rectangle with its
// layer and net, every label). The GDS and LEF writers are fed from it, and
// the read-back test compares the GDS against it.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "geom/Rect.h"

namespace birdiv {

struct RoutedCell {
  std::string cell;
  int width = 0, height = 0;
  std::vector<Shape> shapes;
  std::vector<Label> labels;
  std::map<std::string, std::string> pinDirections;  // pin -> input|output|power|ground
  std::string lefClass;  // LEF CORE subclass, "" for plain CORE

  std::string text() const;
  static RoutedCell read(const std::string &path);
};

}  // namespace birdiv
