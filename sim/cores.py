"""The cores this process may use, and the CPU time it has spent.

usable(): its CPU affinity (what `nproc` reports, and what `taskset -c 0,1`
restricts), not os.cpu_count(), which counts the whole machine. Every
stage's default worker count comes from here.

cpu_seconds(): user + system time of this process and of every child it
has waited for (ngspice, Magic, KLayout runs), for the cost figures of
reports/ci.md (char/char.py per job, tests/conftest.py per test).

Python standard library only."""
import os
import resource


def usable() -> int:
    return len(os.sched_getaffinity(0))


def cpu_seconds() -> float:
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime
