"""The CI cost report (issue 26): verify/ci_stage.py times a stage and keeps
its exit code; verify/ci_report.py gathers a run's stages, test costs and
characterisation job costs, keeps one run per core count in
reports/ci.json, and refuses input it cannot read with one line."""
import json
import os
import subprocess
import sys

from conftest import REPO

STAGE = os.path.join(REPO, "verify", "ci_stage.py")
REPORT = os.path.join(REPO, "verify", "ci_report.py")


def _run(*args):
    p = subprocess.run([sys.executable, *map(str, args)], capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr.strip().splitlines()


def _fake_build(tmp_path):
    """A build folder as a CI run leaves it: two stages, two test workers, one corner."""
    b = tmp_path / "build"
    log = b / "ci" / "stages.jsonl"
    for name, code in (("one", "0"), ("two", "0")):
        assert _run(STAGE, name, "--log", log, "--", sys.executable, "-c", f"import sys; sys.exit({code})")[0] == 0
    (b / "ci" / "tests").mkdir()
    (b / "ci" / "tests" / "gw0.json").write_text(json.dumps({"tests/test_a.py::t1": [2.0, 1.5],
                                                             "tests/test_b.py::t1": [1.0, 6.0]}))
    (b / "ci" / "tests" / "gw1.json").write_text(json.dumps({"tests/test_a.py::t2": [3.0, 2.5]}))
    (b / "char").mkdir()
    (b / "char" / "typ.cost.json").write_text(json.dumps({"wall_s": 10.0, "jobs": {"seq_point": {"count": 4, "cpu_s": 8.0}}}))
    return b


def test_stage_keeps_the_exit_code_and_records_it(tmp_path):
    log = tmp_path / "s.jsonl"
    rc, _, _ = _run(STAGE, "bad", "--log", log, "--", sys.executable, "-c", "import sys; sys.exit(3)")
    assert rc == 3
    rec = json.loads(log.read_text())
    assert rec["stage"] == "bad" and rec["rc"] == 3 and rec["cpu_s"] >= 0 and rec["wall_s"] >= 0
    rc, _, err = _run(STAGE, "none", "--log", log, "--", str(tmp_path / "no-such-program"))
    assert rc == 127 and "cannot run" in err[-1]


def test_stage_counts_the_cpu_of_grandchildren(tmp_path):
    """A stage's CPU time includes processes its command starts (make -> ngspice)."""
    log = tmp_path / "s.jsonl"
    burn = "import subprocess, sys; subprocess.run([sys.executable, '-c', 'sum(range(30_000_000))'])"
    assert _run(STAGE, "burn", "--log", log, "--", sys.executable, "-c", burn)[0] == 0
    assert json.loads(log.read_text())["cpu_s"] >= 0.3


def test_record_sums_tests_per_file_and_commit_keeps_one_run_per_core_count(tmp_path):
    b = _fake_build(tmp_path)
    rc, _, err = _run(REPORT, "record", "--build", b, "--wall", 100, "--cpu", 300)
    assert rc == 0, err
    run = json.loads((b / "ci" / "run.json").read_text())
    assert [s["stage"] for s in run["stages"]] == ["one", "two"]
    assert run["tests"]["tests/test_a.py"] == {"count": 2, "wall_s": 5.0, "cpu_s": 4.0}
    assert run["tests"]["tests/test_b.py"] == {"count": 1, "wall_s": 1.0, "cpu_s": 6.0}
    assert run["cores"] == len(os.sched_getaffinity(0)) and run["wall_s"] == 100 and run["cpu_s"] == 300
    reports = tmp_path / "reports"
    reports.mkdir()
    for cores, wall in ((2, 100), (8, 50), (2, 90)):
        run["cores"], run["wall_s"] = cores, wall
        (b / "ci" / "run.json").write_text(json.dumps(run))
        assert _run(REPORT, "commit", b / "ci" / "run.json", "--reports", reports)[0] == 0
    data = json.loads((reports / "ci.json").read_text())
    assert [(r["cores"], r["wall_s"]) for r in data["runs"]] == [(2, 90), (8, 50)]
    md = (reports / "ci.md").read_text()
    assert "## 2 cores" in md and "## 8 cores" in md and "| tests/test_b.py | 1 |" in md
    # the test files are listed by CPU, most first (test_b's 6 s before test_a's 4 s)
    assert md.index("| tests/test_b.py") < md.index("| tests/test_a.py")
    # a note on what else the machine ran stays with its run
    assert _run(REPORT, "commit", b / "ci" / "run.json", "--reports", reports, "--note", "Alone.")[0] == 0
    data = json.loads((reports / "ci.json").read_text())
    assert [(r["cores"], r.get("note")) for r in data["runs"]] == [(2, "Alone."), (8, None)]
    md = (reports / "ci.md").read_text()
    assert "**1.5 min wall, 5.0 CPU-min** (user + system of every process). Alone." in md
    assert md.count("Alone.") == 1


def test_record_refuses_missing_or_garbled_input(tmp_path):
    b = _fake_build(tmp_path)
    with open(b / "ci" / "stages.jsonl", "a") as f:
        f.write("{not json\n")
    rc, _, err = _run(REPORT, "record", "--build", b, "--wall", 1, "--cpu", 1)
    assert rc == 2 and len(err) == 1 and "stages.jsonl:3: not a stage record" in err[0], err
    b = _fake_build(tmp_path / "again")
    for f in (b / "ci" / "tests").iterdir():
        f.unlink()
    rc, _, err = _run(REPORT, "record", "--build", b, "--wall", 1, "--cpu", 1)
    assert rc == 2 and len(err) == 1 and "no test costs" in err[0], err
    assert not (b / "ci" / "run.json").exists()


def test_committed_report_is_made_from_the_committed_figures():
    """reports/ci.md is what verify/ci_report.py makes of reports/ci.json."""
    sys.path.insert(0, os.path.dirname(REPORT))
    import ci_report
    data = json.load(open(os.path.join(REPO, "reports", "ci.json")))
    assert open(os.path.join(REPO, "reports", "ci.md")).read() == ci_report.markdown(data) + "\n"
