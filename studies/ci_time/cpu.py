#!/usr/bin/env python3
"""CPU seconds (user plus sys) of each stage of a command's process tree, read from /proc while it runs.

    taskset -c 7 python3 studies/ci_time/cpu.py OUT.txt -- taskset -c 0,1 .ci/run

A stage is the subtree of a process that names one: a cargo build or test, a test binary, furl build or rules,
a sign-off run, and within a run each tool by the check folder it runs in, and each planted fault. A stage's
figure is its top process's own and reaped children's time when last seen, less the stages below it. Processes
that live less than one poll are counted in the stage of their parent. The whole tree's time comes from the
kernel's count of reaped children, and the difference from the sum of the stages is printed as a line of its own.
"""

import os
import re
import resource
import subprocess
import sys
import time

POLL = 0.1
TICK = os.sysconf("SC_CLK_TCK")


def read_stat(pid):
    with open(f"/proc/{pid}/stat") as stream:
        text = stream.read()
    comm = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    # fields[0] is field 3 of proc(5)
    return int(fields[1]), int(fields[19]), sum(int(value) for value in fields[11:15]) / TICK, comm


def describe(pid):
    """argv, the working folder, and where standard output goes (a tool's log names its fault)."""
    with open(f"/proc/{pid}/cmdline", "rb") as stream:
        argv = [word.decode(errors="replace") for word in stream.read().split(b"\0") if word]
    try:
        output = os.readlink(f"/proc/{pid}/fd/1")
    except OSError:
        output = ""
    return argv, os.readlink(f"/proc/{pid}/cwd") + "\0" + output


def label(argv, cwd, outer):
    """The stage that a process starts, or None when it stays in its parent's. outer is the stage it is in, and cwd
    carries the process's standard output after a NUL."""
    cwd, _, output = cwd.partition("\0")
    if not argv or (outer or "").startswith(("test ", "fault ")) or "clean check" in (outer or ""):
        return None
    # the sign-off's launcher runs python -c CODE HOME ARGS, and other scripts run as python SCRIPT ARGS
    if os.path.basename(argv[0]).startswith("python"):
        if "-c" in argv[:-1]:
            code = argv.index("-c") + 1
            argv = (["signoff"] + argv[code + 2:]) if "signoff.cli" in argv[code] else argv[code:]
        else:
            script = next((k for k, word in enumerate(argv) if k > 0 and not word.startswith("-")), None)
            argv = argv[script:] if script is not None else argv
    tool = os.path.basename(argv[0])
    words = argv[1:]
    if tool == "signoff" and words[:1] == ["run"] and "--out" in words:
        inner = re.search(r"/build/signoff/([^/]+)/faults/([^/]+)/run$", words[words.index("--out") + 1])
        if inner:
            config, fault = inner.groups()
            return f"signoff {config} faults, clean check" if fault.startswith("clean") else "fault " + fault
    if cwd.startswith("/var/tmp/signoff-"):
        # a patch, a build or a command in a fault's copy writes to that fault's log
        found = re.search(r"/build/signoff/[^/]+/faults/([^/]+)/[^/]+$", output)
        return "fault " + found.group(1) if found and not (outer or "").startswith("fault ") else None
    if (outer or "").startswith("signoff "):
        found = re.search(r"/build/signoff/[^/]+/([^/]+)", cwd)
        return f"{outer.split()[0]} {outer.split()[1]} {found.group(1)}" if found else None
    if tool == "cargo" and words[:1] == ["build"]:
        return "cargo build"
    if tool == "cargo" and words[:1] == ["test"]:
        return "cargo test, compile" if "--no-run" in words else None
    if "target/release/deps/" in argv[0]:
        return "test " + re.sub(r"-[0-9a-f]{16}$", "", tool)
    if tool == "furl" and words[:1] in (["build"], ["rules"]):
        return "furl " + words[0]
    if tool == "signoff" and words[:1] == ["run"] and len(words) > 1:
        return "signoff " + os.path.splitext(os.path.basename(words[1]))[0]
    return None


def stages(seen, whole):
    """seen: {key: [parent key, argv, cwd, cpu]}, parents before children -> [(stage, seconds)], and the whole
    less their sum."""
    names, inside = {}, {}
    for key, (parent, argv, cwd, _) in seen.items():
        outer = inside.get(parent)
        names[key] = label(argv, cwd, outer)
        inside[key] = names[key] or outer

    # a fault's patch and build run in the copy that its check runs in
    copies = {seen[key][2].partition("\0")[0]: names[key] for key in seen if (names[key] or "").startswith("fault ")}
    for key, (parent, argv, cwd, _) in seen.items():
        cwd = cwd.partition("\0")[0]
        if names[key] is None and (inside.get(parent) or "").startswith("signoff ") and cwd in copies:
            names[key] = copies[cwd]

    nearest, below = {}, {}
    for key, (parent, *_) in seen.items():
        if parent in seen:
            nearest[key] = parent if names[parent] else nearest.get(parent)
        if names[key] and nearest.get(key) is not None:
            below[nearest[key]] = below.get(nearest[key], 0.0) + seen[key][3]
    figures = {}
    for key in seen:
        if names[key]:
            figures[names[key]] = figures.get(names[key], 0.0) + seen[key][3] - below.get(key, 0.0)
    rows = sorted(figures.items())
    return rows, whole - sum(seconds for _, seconds in rows)


def main(argv):
    if len(argv) < 4 or argv[2] != "--":
        print("usage: cpu.py OUT.txt -- COMMAND ...", file=sys.stderr)
        return 2
    out, command = argv[1], argv[3:]
    start = time.monotonic()
    child = subprocess.Popen(command)
    seen, latest, comms = {}, {}, {}
    while child.poll() is None:
        for name in os.listdir("/proc"):
            if not name.isdigit():
                continue
            pid = int(name)
            try:
                ppid, started, cpu, comm = read_stat(pid)
                key = (pid, started)
                if key not in seen:
                    if pid != child.pid and ppid not in latest:
                        continue
                    words, cwd = describe(pid)
                    seen[key] = [latest.get(ppid), words, cwd, cpu]
                    latest[pid], comms[key] = key, comm
                else:
                    seen[key][3] = cpu
                    # a shell script that execs its tool keeps its pid and start
                    if comms[key] != comm:
                        seen[key][1], seen[key][2] = describe(pid)
                        comms[key] = comm
            except (FileNotFoundError, ProcessLookupError, PermissionError):
                continue
        time.sleep(POLL)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    whole = usage.ru_utime + usage.ru_stime
    rows, rest = stages(seen, whole)
    with open(out, "w") as stream:
        for name, seconds in rows:
            stream.write(f"{name}\t{seconds:.1f}\n")
        stream.write(f"short processes and the tree's top\t{rest:.1f}\n")
        stream.write(f"whole\t{whole:.1f}\n")
        stream.write(f"wall\t{wall:.1f}\n")
        stream.write(f"exit\t{child.returncode}\n")
    return child.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
