#include "gds/GdsWriter.h"

#include <cmath>
#include <cstdint>

namespace birdiv {

namespace {

// Record types (GDSII stream format, record type << 8 | data type).
enum : uint16_t {
  HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305, ENDLIB = 0x0400,
  BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700, BOUNDARY = 0x0800, TEXT = 0x0C00,
  LAYER = 0x0D02, DATATYPE = 0x0E02, XY = 0x1003, ENDEL = 0x1100, TEXTTYPE = 0x1602, STRING = 0x1906,
};

class Stream {
 public:
  std::string bytes;
  void record(uint16_t type, const std::string &payload = {}) {
    const size_t len = 4 + payload.size();
    put16(uint16_t(len));
    put16(type);
    bytes += payload;
  }
  static std::string i16(std::initializer_list<int> v) {
    std::string s;
    for (int x : v) { s += char((x >> 8) & 0xff); s += char(x & 0xff); }
    return s;
  }
  static std::string i32(const std::vector<int> &v) {
    std::string s;
    for (int x : v)
      for (int sh = 24; sh >= 0; sh -= 8) s += char((uint32_t(x) >> sh) & 0xff);
    return s;
  }
  static std::string str(std::string s) {
    if (s.size() % 2) s += '\0';
    return s;
  }
  // GDSII 8-byte real: sign, 7-bit excess-64 base-16 exponent, 56-bit mantissa.
  static std::string real8(double v) {
    std::string s(8, '\0');
    if (v == 0) return s;
    int sign = v < 0;
    v = std::fabs(v);
    int exp = 64;
    while (v >= 1) { v /= 16; ++exp; }
    while (v < 1.0 / 16) { v *= 16; --exp; }
    uint64_t mant = uint64_t(std::llround(v * std::pow(2.0, 56)));
    s[0] = char((sign << 7) | exp);
    for (int i = 1; i < 8; ++i) s[i] = char((mant >> (8 * (7 - i))) & 0xff);
    return s;
  }

 private:
  void put16(uint16_t v) { bytes += char(v >> 8); bytes += char(v & 0xff); }
};

}  // namespace

std::string gdsStream(const std::string &cellName, const std::vector<Shape> &shapes, const std::vector<Label> &labels,
                      const Template &t) {
  Stream s;
  const auto stamp = Stream::i16({2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0});
  s.record(HEADER, Stream::i16({600}));
  s.record(BGNLIB, stamp);
  s.record(LIBNAME, Stream::str("birdiv"));
  s.record(UNITS, Stream::real8(1e-3) + Stream::real8(1e-9));
  s.record(BGNSTR, stamp);
  s.record(STRNAME, Stream::str(cellName));
  for (const auto &sh : shapes) {
    auto [layer, dt] = t.layer(sh.layer);
    const Rect &r = sh.r;
    s.record(BOUNDARY);
    s.record(LAYER, Stream::i16({layer}));
    s.record(DATATYPE, Stream::i16({dt}));
    s.record(XY, Stream::i32({r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0}));
    s.record(ENDEL);
  }
  for (const auto &lb : labels) {
    auto [layer, dt] = t.layer(lb.layer);
    s.record(TEXT);
    s.record(LAYER, Stream::i16({layer}));
    s.record(TEXTTYPE, Stream::i16({dt}));
    s.record(XY, Stream::i32({lb.x, lb.y}));
    s.record(STRING, Stream::str(lb.text));
    s.record(ENDEL);
  }
  s.record(ENDSTR);
  s.record(ENDLIB);
  return s.bytes;
}

}  // namespace birdiv
