#!/usr/bin/env python3
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.8


def clock(when):
    """10 ns period, 1 ns edges starting at 2 and 7 ns into each period."""
    phase = when % 10
    if phase < 2 or phase >= 8:
        return 0.0
    if phase < 3:
        return VDD * (phase - 2)
    if phase < 7:
        return VDD
    return VDD * (8 - phase)


# one rise that rings about the middle at 30 to 33 ns, one fall at 70 to 71 ns
DATA = [(0, 0), (30, 0), (31, 1.0), (32, 0.8), (33, VDD), (70, VDD), (71, 0), (100, 0)]
# held at half the supply from 41 to 60 ns
STUCK = [(0, 0), (40, 0), (41, VDD / 2), (60, VDD / 2), (61, VDD), (100, VDD)]


def linear(points, when):
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= when <= right:
            return low + (high - low) * (when - left) / (right - left)
    raise ValueError(when)


times = sorted({step / 2 for step in range(201)} | {when for when, _ in DATA + STUCK})
rows = [f"{when * 1e-9:.6e} {clock(when):.6f} {linear(DATA, when):.6f} {linear(STUCK, when):.6f}" for when in times]
(HERE / "activity_nodes.txt").write_text("# written by activity_cases.py\ntime clk data stuck\n" + "\n".join(rows) + "\n")

# cut off in the middle of a row, as a run stopped while writing
(HERE / "activity_garbled.txt").write_text("time clk data\n" + "\n".join(row.rsplit(" ", 1)[0] for row in rows[:40])
                                            + "\n" + rows[40].split(" ", 2)[0] + " 1.8\n")
