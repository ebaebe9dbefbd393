#!/usr/bin/env python3
"""Generator of the datasheet's modes table: the supply currents in test, mission and off, the
test path's current asleep, the wake time, and the band rows' shift between test_en high and
low, at every corner, from one sign-off run's post logs.

    python3 docs/make_modes_table.py [SPEC_FOLDER] [RUN_NAME]

SPEC_FOLDER defaults to build/signoff/libnac/spec (left by `signoff run
signoff/libnac.toml`); it holds modes/CORNER/post.log (measure.modes) and
ac_modes/CORNER/post.log (measure.ac_modes), whose 'name = number' lines are read. RUN_NAME
names the run in the table's heading line. The table replaces the lines between the markers
'<!-- modes begin -->' and '<!-- modes end -->' of docs/datasheet.md. A corner whose log is
missing or lacks a figure stops the script: nothing is left out or guessed.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from make_rows import CORNERS, ROOT, commit  # noqa: E402

BEGIN, END = "<!-- modes begin -->", "<!-- modes end -->"
COLUMNS = [  # (bench, figure, heading, format)
    ("modes", "idd_test_ma", "Supply, test (mA)", "{:.3f}"),
    ("modes", "idd_mission_ma", "Supply, mission (mA)", "{:.3f}"),
    ("modes", "test_off_ua", "Test path asleep (uA)", "{:.3f}"),
    ("modes", "idd_off_ua", "Supply, off (uA)", "{:.3f}"),
    ("modes", "wake_us", "Wake (us)", "{:.3f}"),
    ("ac_modes", "band_shift_db", "Band rows' shift (dB)", "{:.3f}"),
]
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(path):
    """{name: value} of a post log's 'name = number' lines."""
    if not os.path.isfile(path):
        raise SystemExit(f"{path} is missing: that bench did not run at this corner")
    out = {}
    with open(path) as fh:
        for line in fh:
            m = LINE.match(line)
            if m:
                try:
                    out[m.group(1)] = float(m.group(2))
                except ValueError:
                    continue
    return out


def table(spec, run_words):
    lines = [f"From {run_words}: every current from the supply, the bench's 100 uA reference "
             "included (switched off with en); the test path's current through libnac's Vtp.", "",
             "| Corner | " + " | ".join(c[2] for c in COLUMNS) + " |",
             "|---|" + "---|" * len(COLUMNS)]
    for corner in CORNERS:
        cells = []
        for bench, name, _, fmt in COLUMNS:
            f = figures(os.path.join(spec, bench, corner, "post.log"))
            if name not in f:
                raise SystemExit(f"{spec}/{bench}/{corner}/post.log has no '{name} = ...'")
            cells.append(fmt.format(f[name]))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    spec = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "signoff", "libnac", "spec")
    run_words = argv[2] if len(argv) > 2 else f"`signoff run signoff/libnac.toml` on {commit()}"
    path = os.path.join(ROOT, "docs", "datasheet.md")
    with open(path) as fh:
        text = fh.read()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise SystemExit(f"{path}: needs one '{BEGIN}' and one '{END}'")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    with open(path, "w") as fh:
        fh.write(head + BEGIN + "\n" + table(spec, run_words) + END + tail)


if __name__ == "__main__":
    main(sys.argv)
