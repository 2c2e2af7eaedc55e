#!/usr/bin/env python3
"""Behavioural loop deck with blocks swapped for transistors."""
import re
import sys
from pathlib import Path

BLOCKS = ("div16", "pfd", "cp", "lockdet")


def swapped(text, blocks, stop_ns=None):
    out, skip = [], None
    for line in text.splitlines():
        m = re.match(r"^\*>B (\w+)", line)
        if m:
            skip = m.group(1) if m.group(1) in blocks else None
            continue
        if re.match(r"^\*<B (\w+)", line):
            skip = None
            continue
        if skip:
            continue
        m = re.match(r"^\*T (\w+) (.*)$", line)
        if m:
            if m.group(1) in blocks:
                out.append(m.group(2))
            continue
        out.append(line)
    text = "\n".join(out) + "\n"
    if stop_ns:
        n = max(4, int(stop_ns // 4) - 6)
        text = (text.replace("tran 2p 400.0013n uic", f"tran 2p {stop_ns}.0013n uic")
                .replace("at=400n", f"at={stop_ns}n").replace("let tr = 400n", f"let tr = {stop_ns}n")
                .replace("let nref = 64", f"let nref = {n}"))
    return text


def main(argv):
    out = Path(argv[0])
    stop = None
    rest = argv[1:]
    if rest[:1] == ["--stop"]:
        stop, rest = int(rest[1]), rest[2:]
    bad = [b for b in rest if b not in BLOCKS]
    if bad:
        sys.exit(f"unknown block(s): {bad}; choose from {BLOCKS}")
    src = (Path(__file__).resolve().parent / "loop_behav.sp").read_text()
    out.write_text(swapped(src, set(rest), stop))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
