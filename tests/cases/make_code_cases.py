#!/usr/bin/env python3
from pathlib import Path

VDD = 1.8
NAMES = "time v(valid) " + " ".join(f"v(code{bit})" for bit in range(10))


def row(time, valid, code, garbled_bit=None):
    bits = [VDD if code >> bit & 1 else 0.0 for bit in range(10)]
    if garbled_bit is not None:
        bits[garbled_bit] = VDD / 2
    return f"{time:.6e} {valid:.3f} " + " ".join(f"{volts:.3f}" for volts in bits)


def table(codes, garbled_bit=None, valid_high=VDD):
    lines = [f"# Written by {Path(__file__).name}", NAMES, row(0.0, 0.0, 0)]
    for index, code in enumerate(codes):
        start = (index + 1) * 10e-6
        lines.append(row(start - 1e-9, 0.0, codes[index - 1] if index else 0))
        lines.append(row(start, valid_high, code, garbled_bit))
        lines.append(row(start + 0.8e-6, valid_high, code, garbled_bit))
        lines.append(row(start + 0.801e-6, 0.0, code))
    lines.append(row(len(codes) * 10e-6 + 5e-6, 0.0, codes[-1]))
    return "\n".join(lines) + "\n"


here = Path(__file__).parent
(here / "codes_two.txt").write_text(table([5, 1018]))
(here / "codes_garbled.txt").write_text(table([5, 1018], garbled_bit=3))
(here / "codes_no_valid.txt").write_text(table([5, 1018], valid_high=0.0))
