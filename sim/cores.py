"""How many cores this process may use: its CPU affinity (what `nproc`
reports, and what `taskset -c 0,1` restricts), not os.cpu_count(), which
counts the whole machine. Every stage's default worker count comes from here.

Python standard library only."""
import os


def usable() -> int:
    return len(os.sched_getaffinity(0))
