#!/usr/bin/env python3
"""Simulation netlist of the extracted log core"""
import sys
from pathlib import Path


def convert(text):
    """Turn self-heating off in every npn13G2 and drop the shorted npn dummies."""
    lines, npn, dummies = [], 0, 0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5].lower() == "npn13g2":
            if len(set(fields[1:5])) == 1:
                dummies += 1
                continue
            npn += 1
            line += " selft=0"
        lines.append(line)
    return "\n".join(lines) + "\n", npn, dummies


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: extracted_core.py EXTRACTED.spice OUTPUT.spice")
    text, npn, dummies = convert(Path(sys.argv[1]).read_text())
    if npn != 18:
        sys.exit(f"extracted_core: expected the sixteen transdiodes and the two clamp replicas, found {npn} npn13G2")
    header = "* Written by tools/extracted_core.py from signoff's extraction (make layout): selft=0 on each npn13G2, shorted npn dummies dropped\n"
    Path(sys.argv[2]).write_text(header + text)
    print(f"extracted_core: {npn} npn13G2 with self-heating off, {dummies} shorted dummies dropped, {sys.argv[2]}")


if __name__ == "__main__":
    main()
