#!/usr/bin/env python3
"""Simulation netlist of an extracted block with npn13G2 devices"""
import sys
from pathlib import Path

# npn13G2 devices that each block's extraction must hold, shorted dummies not counted
EXPECTED = {"logcore": 20, "bias": 20}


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
    if len(sys.argv) != 4 or sys.argv[1] not in EXPECTED:
        sys.exit(f"usage: extracted_npn.py {{{','.join(EXPECTED)}}} EXTRACTED.spice OUTPUT.spice")
    cell, source, output = sys.argv[1:]
    text, npn, dummies = convert(Path(source).read_text())
    if npn != EXPECTED[cell]:
        sys.exit(f"extracted_npn: expected {EXPECTED[cell]} npn13G2 in {cell}, found {npn}")
    header = "* Written by tools/extracted_npn.py from signoff's extraction (make extracted): selft=0 on each npn13G2, shorted npn dummies dropped\n"
    Path(output).write_text(header + text)
    print(f"extracted_npn: {cell}, {npn} npn13G2 with self-heating off, {dummies} shorted dummies dropped, {output}")


if __name__ == "__main__":
    main()
