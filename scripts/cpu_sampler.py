#!/usr/bin/env python3
"""CPU time (user plus system) of every process of a signoff run, by the run folder it works for."""
import argparse
import os
import signal
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


class SamplerError(RuntimeError):
    pass


def parse_stat(text):
    """Start time and own CPU time of a /proc/PID/stat line, both in clock ticks.

    The command name sits in parentheses and may hold spaces, so the fields are counted from its
    closing parenthesis. Time of waited-for children is left out, since they are sampled themselves.
    """
    close = text.rfind(")")
    if close < 0:
        raise SamplerError(f"not a stat line: {text[:60]!r}")
    fields = text[close + 2:].split()
    if len(fields) < 20:
        raise SamplerError(f"stat line too short: {text[:60]!r}")
    utime, stime, start = int(fields[11]), int(fields[12]), int(fields[19])
    return start, utime + stime


def run_key(folder, root):
    """The run a process works for: CONFIG/BENCH/RUN under build/signoff/CONFIG/spec, CONFIG/CHECK for
    the other checks, and 'setup' for the rest of the clone."""
    try:
        parts = Path(folder).resolve().relative_to(Path(root).resolve()).parts
    except ValueError:
        return None
    if parts[:2] != ("build", "signoff") or len(parts) < 4:
        return "setup"
    config, check = parts[2], parts[3]
    if check == "spec" and len(parts) >= 6:
        return f"{config}/{parts[4]}/{parts[5]}"
    return f"{config}/{check}"


def signoff_dir(environ):
    for entry in environ.split(b"\0"):
        if entry.startswith(b"SIGNOFF_DIR="):
            return entry.partition(b"=")[2].decode(errors="replace")
    return None


def sample(proc, root, seen):
    """Update seen[(pid, start)] = [key, command, ticks] from every process of proc that works for root."""
    for entry in Path(proc).iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            folder = signoff_dir((entry / "environ").read_bytes()) or os.readlink(entry / "cwd")
        except (OSError, UnicodeDecodeError):
            continue
        key = run_key(folder, root)
        if key is None:
            continue
        start, ticks = parse_stat(stat)
        command = stat[stat.find("(") + 1:stat.rfind(")")]
        record = seen.setdefault((int(entry.name), start), [key, command, 0])
        record[2] = max(record[2], ticks)


def write(seen, out):
    lines = ["key\tpid\tcommand\tcpu_s"]
    for (pid, _), (key, command, ticks) in sorted(seen.items(), key=lambda item: (item[1][0], item[0])):
        lines.append(f"{key}\t{pid}\t{command}\t{ticks / TICKS:.2f}")
    Path(out).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", required=True, help="the clone whose runs are counted")
    parser.add_argument("--out", required=True, help="table of processes and their CPU seconds")
    parser.add_argument("--pid", type=int, required=True, help="stop when this process ends")
    parser.add_argument("--interval", type=float, default=0.2, help="seconds between samples")
    args = parser.parse_args()
    if not Path(args.root).is_dir():
        raise SamplerError(f"{args.root}: no such folder")

    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    seen = {}
    while not stop and Path(f"/proc/{args.pid}").exists():
        sample("/proc", args.root, seen)
        time.sleep(args.interval)
    write(seen, args.out)


if __name__ == "__main__":
    try:
        main()
    except SamplerError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
