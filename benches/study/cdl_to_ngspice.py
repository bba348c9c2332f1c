#!/usr/bin/env python3
# Rewrite CDL MOSFET lines as X instances for the IHP SG13G2 ngspice models.
import re
import sys

MOSFET = re.compile(r"^(M\S+)(\s.*\bsg13_(?:lv|hv)_[np]mos\b.*)$", re.IGNORECASE)


def convert(text):
    lines = []
    for line in text.splitlines():
        match = MOSFET.match(line)
        if match:
            line = "X" + match.group(1) + match.group(2)
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(paths):
    for path in paths:
        with open(path) as source:
            sys.stdout.write(convert(source.read()))


if __name__ == "__main__":
    main(sys.argv[1:])
