// birdiv: one command per stage. Each stage reads and writes a plain file.
//   birdiv place CELL.net --template tall12 -o DIR   -> DIR/CELL.place
//   birdiv route DIR/CELL.place                      -> DIR/CELL.route, .gds, .lef
//   birdiv write DIR/CELL.route                      -> DIR/CELL.gds, .lef (rerun alone)
//   birdiv techlef --template tall12 -o FILE         -> SITE definition LEF
//   birdiv spacing CELL                              storage-copy separation measured in the GDS
//   birdiv extract|char|ftoggle|inject ...           ngspice/Magic stages, run as Python scripts
#include <cstdio>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <sys/wait.h>
#include <unistd.h>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "gds/GdsWriter.h"
#include "layout/CellLayout.h"
#include "lef/LefWriter.h"
#include "netlist/Netlist.h"
#include "place/Placer.h"
#include "route/GridRouter.h"
#include "route/RouteFile.h"
#include "tech/Template.h"
#include "util/AtomicFile.h"
#include "util/Error.h"

using namespace birdiv;

namespace {

const char *kUsage =
    "usage: birdiv place NETLIST --template NAME [-o DIR] [--effort N] [--spread SLOTS] [--max-slots N] [--blocks gather|compact|cross]\n"
    "       birdiv route CELL.place [-o DIR]\n"
    "       birdiv write CELL.route [--template NAME] [-o DIR]\n"
    "       birdiv techlef --template NAME -o FILE\n"
    "       birdiv spacing CELL [--build DIR] [--netlist FILE]\n"
    "       birdiv extract [CELL...]            Magic extraction into build/ext/\n"
    "       birdiv char --corner typ,slow       Liberty files from the extracted cells\n"
    "       birdiv ftoggle CELL --corner C      highest input rate that still divides\n"
    "       birdiv inject CELL --node all       critical charge per node\n";

// Stages driven through ngspice and Magic are Python scripts (standard
// library only); birdiv hands them its arguments unchanged.
const std::map<std::string, std::string> kScriptStages = {
    {"extract", "extract/extract.py"},
    {"char", "char/char.py"},
    {"ftoggle", "char/ftoggle.py"},
    {"inject", "inject/inject.py"},
};

int runScriptStage(const std::string &script, int argc, char **argv) {
  const std::string path = std::string(BIRDIV_SOURCE_DIR) + "/" + script;
  if (!std::filesystem::exists(path)) throw Error(path + ": stage script missing");
  const char *py = std::getenv("BIRDIV_PYTHON");
  const std::string python = py && *py ? py : "python3";
  std::vector<char *> args{const_cast<char *>(python.c_str()), const_cast<char *>(path.c_str())};
  for (int i = 2; i < argc; ++i) args.push_back(argv[i]);
  args.push_back(nullptr);
  execvp(args[0], args.data());
  throw Error("cannot run " + python + ": " + std::strerror(errno));
}

struct Args {
  std::vector<std::string> positional;
  std::map<std::string, std::string> options;
  std::string get(const std::string &k, const std::string &def = "") const {
    auto it = options.find(k);
    return it == options.end() ? def : it->second;
  }
};

Args parseArgs(int argc, char **argv) {
  Args a;
  for (int i = 2; i < argc; ++i) {
    std::string s = argv[i];
    if (s == "-o" || s.rfind("--", 0) == 0) {
      if (i + 1 >= argc) throw Error("option " + s + " needs a value");
      a.options[s] = argv[++i];
    } else {
      a.positional.push_back(s);
    }
  }
  return a;
}

// The options each command reads; any other (a mistyped --sprad) is an
// error, never an option silently left at its default.
const std::map<std::string, std::set<std::string>> kOptions = {
    {"place", {"-o", "--template", "--effort", "--spread", "--max-slots", "--blocks"}},
    {"route", {"-o"}},
    {"write", {"-o", "--template"}},
    {"techlef", {"-o", "--template"}},
    {"spacing", {"--build", "--netlist"}},
};

void checkOptions(const std::string &cmd, const Args &a) {
  auto known = kOptions.find(cmd);
  if (known == kOptions.end()) return;  // not a command: main prints the usage
  for (const auto &[opt, value] : a.options) {
    if (known->second.count(opt)) continue;
    std::string list;
    for (const auto &k : known->second) list += (list.empty() ? "" : " ") + k;
    throw Error(cmd + ": unknown option " + opt + " (known: " + list + ")");
  }
}

std::string dirOf(const std::string &path) {
  auto slash = path.rfind('/');
  return slash == std::string::npos ? "." : path.substr(0, slash);
}

void writeViews(const RoutedCell &rc, const Template &t, const std::string &dir) {
  std::map<std::string, PinDirection> pins;
  for (const auto &[pin, d] : rc.pinDirections)
    pins[pin] = d == "input" ? PinDirection::Input : d == "output" ? PinDirection::Output
                : d == "power" ? PinDirection::Power : PinDirection::Ground;
  writeFileAtomically(dir + "/" + rc.cell + ".gds", gdsStream(rc.cell, rc.shapes, rc.labels, t));
  writeFileAtomically(dir + "/" + rc.cell + ".lef", cellLef(rc.cell, rc.lefClass, rc.width, rc.height, rc.shapes, pins, t));
}

int cmdPlace(const Args &a) {
  if (a.positional.size() != 1) throw Error("place needs one netlist");
  Template t = Template::load(findTemplateFile(a.get("--template", "tall12")));
  Netlist nl = Netlist::parse(a.positional[0]);
  PlaceOptions opt;
  opt.effort = unsigned(std::stoul(a.get("--effort", std::to_string(opt.effort))));
  opt.spread = std::stoi(a.get("--spread", std::to_string(nl.spread)));
  opt.maxSlots = std::stoi(a.get("--max-slots", "0"));
  const std::string blocks = a.get("--blocks", nl.blocks.empty() ? "gather" : nl.blocks);
  if (blocks != "gather" && blocks != "compact" && blocks != "cross")
    throw Error("--blocks takes gather, compact or cross, not '" + blocks + "'");
  opt.blocks = blocks;
  Placement pl = placeCell(nl, t, opt);
  pl.templatePath = t.path();
  pl.netlistPath = a.positional[0];
  const std::string dir = a.get("-o", ".");
  std::filesystem::create_directories(dir);
  const std::string out = dir + "/" + nl.cell + ".place";
  pl.write(out);
  std::printf("%s: %d slots (%s, bound %d), wire span %d (bound %d%s), %.2f s -> %s\n", nl.cell.c_str(), pl.slots,
              pl.proven ? "proven optimal" : "NOT proven", pl.widthBound, pl.wireSpan, pl.wireSpanBound, pl.spanProven ? ", proven" : "",
              pl.seconds, out.c_str());
  return 0;
}

std::string pinDirection(const Placement &pl, const std::string &pin) {
  if (pin == "VDD") return "power";
  if (pin == "VSS") return "ground";
  for (const auto &f : pl.fingers)
    if (f.drain == pin || f.source == pin) return "output";
  return "input";
}

int cmdRoute(const Args &a) {
  if (a.positional.size() != 1) throw Error("route needs one .place file");
  Placement pl = Placement::read(a.positional[0]);
  Template t = Template::load(pl.templatePath);
  CellLayout cell = drawCell(pl, t);
  RouteResult rr = routeCell(pl, cell, t);
  RoutedCell rc{pl.cell, cell.width, cell.height, cell.shapes, cell.labels, {}, pl.lefClass};
  rc.shapes.insert(rc.shapes.end(), rr.wires.begin(), rr.wires.end());
  rc.labels.insert(rc.labels.end(), rr.labels.begin(), rr.labels.end());
  for (const auto &p : pl.pins) rc.pinDirections[p] = pinDirection(pl, p);
  const std::string dir = a.get("-o", dirOf(a.positional[0]));
  std::filesystem::create_directories(dir);
  writeFileAtomically(dir + "/" + pl.cell + ".route", rc.text());
  writeViews(rc, t, dir);
  std::printf("%s: %.2f um wide, routed in %d round(s) -> %s/%s.{route,gds,lef}\n", pl.cell.c_str(), cell.width / 1000.0,
              rr.attempts, dir.c_str(), pl.cell.c_str());
  return 0;
}

int cmdWrite(const Args &a) {
  if (a.positional.size() != 1) throw Error("write needs one .route file");
  RoutedCell rc = RoutedCell::read(a.positional[0]);
  Template t = Template::load(findTemplateFile(a.get("--template", "tall12")));
  writeViews(rc, t, a.get("-o", dirOf(a.positional[0])));
  return 0;
}

// The measurement needs the kit's LVS (to find each device in the layout), so
// it runs as a KLayout script under the kit's Python, as run_drc.py does.
int cmdSpacing(const Args &a) {
  if (a.positional.size() != 1) throw Error("spacing needs one cell name");
  const std::string cell = a.positional[0], build = a.get("--build", "build");
  const char *py = std::getenv("PYTHON_EXE");
  const std::string python = py && *py ? py : "/opt/eda/bin/python";
  if (!std::filesystem::exists(python)) throw Error("spacing needs KLayout's Python: " + python + " not found (set PYTHON_EXE)");
  const std::string gds = build + "/" + cell + ".gds";
  if (!std::filesystem::exists(gds)) throw Error(gds + ": no layout (run birdiv route first)");
  const std::string netlist = a.get("--netlist", std::string(BIRDIV_SOURCE_DIR) + "/cells/" + cell + ".net");
  // Each call runs KLayout's LVS in a folder of its own, <build>/spacing/<cell>.XXXXXX
  // (mkdtemp): a folder shared by concurrent calls on one cell (pytest-xdist
  // workers, two shells) lets one call read another's half-written LVS database.
  const std::string parent = build + "/spacing";
  std::filesystem::create_directories(parent);
  std::string pattern = parent + "/" + cell + ".XXXXXX";
  std::vector<char> buf(pattern.begin(), pattern.end());
  buf.push_back('\0');
  if (!mkdtemp(buf.data())) throw Error(pattern + ": cannot create the run folder: " + std::strerror(errno));
  const std::string rundir = buf.data();
  const std::string cmd = "'" + python + "' '" BIRDIV_SOURCE_DIR "/verify/spacing.py' '" + gds + "' '" + netlist + "' '" + cell +
                          "' '" + rundir + "'";
  const int rc = std::system(cmd.c_str());
  const int status = WIFEXITED(rc) ? WEXITSTATUS(rc) : 2;
  // A met rule leaves nothing worth reading, and one folder per call would pile
  // up; a failed or undecided run keeps its LVS files and says where (stderr,
  // so the result lines on stdout stay as they are).
  if (status == 0) {
    std::error_code ec;
    std::filesystem::remove_all(rundir, ec);
  } else {
    std::fprintf(stderr, "birdiv spacing: run folder kept: %s\n", rundir.c_str());
  }
  return status;
}

int cmdTechLef(const Args &a) {
  Template t = Template::load(findTemplateFile(a.get("--template", "tall12")));
  const std::string out = a.get("-o");
  if (out.empty()) throw Error("techlef needs -o FILE");
  writeFileAtomically(out, siteLef(t));
  return 0;
}

}  // namespace

int main(int argc, char **argv) {
  if (argc < 2) {
    std::fputs(kUsage, stderr);
    return 2;
  }
  const std::string cmd = argv[1];
  try {
    if (auto it = kScriptStages.find(cmd); it != kScriptStages.end()) return runScriptStage(it->second, argc, argv);
    Args a = parseArgs(argc, argv);
    checkOptions(cmd, a);
    if (cmd == "place") return cmdPlace(a);
    if (cmd == "route") return cmdRoute(a);
    if (cmd == "write") return cmdWrite(a);
    if (cmd == "techlef") return cmdTechLef(a);
    if (cmd == "spacing") return cmdSpacing(a);
    std::fputs(kUsage, stderr);
    return 2;
  } catch (const std::exception &e) {
    std::fprintf(stderr, "birdiv: error: %s\n", e.what());
    return 1;
  }
}
