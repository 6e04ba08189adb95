#!/usr/bin/env python3
import math
from pathlib import Path

POINTS = 1024
CYCLES = 509
AMPLITUDE = 512 * 10 ** (-0.5 / 20)  # -0.5 dBFS in LSB


def code(index):
    volts = 512 + AMPLITUDE * math.sin(2 * math.pi * CYCLES * index / POINTS + 0.3)
    return min(max(math.floor(volts), 0), 1023)


lines = [f"record points {POINTS} cycles {CYCLES} bits 10"] + [f"code {code(index)}" for index in range(POINTS)]
(Path(__file__).parent / "spectrum_tone.txt").write_text("\n".join(lines) + "\n")
