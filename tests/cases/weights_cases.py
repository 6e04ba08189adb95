#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import weights  # the bench, for its schedule

VDD = 1.8
VMID = 0.9
UNIT = 30e-15
TRIM_UNIT = 0.25 * UNIT
PARASITIC = 2 * UNIT  # on dac_lsb
TOP_PARASITIC = 3 * UNIT


class Array:
    """Charge-conserving model of dac_top and dac_lsb with the bridge sized for trim code 8."""

    def __init__(self, units=None):
        self.units = units or [UNIT] * 31
        self.sample = UNIT
        self.bits = [UNIT * 2 ** bit for bit in range(5)]
        self.trims = [TRIM_UNIT * 2 ** bit for bit in range(4)]
        self.bridge = (32 * UNIT + PARASITIC + 8 * TRIM_UNIT) / 31

    def sampled(self, vin):
        top = sum(self.units) + self.sample
        self.top_charge = top * (VMID - vin) + self.bridge * VMID + TOP_PARASITIC * VMID
        self.lsb_charge = -self.bridge * VMID

    def solve(self, state):
        """dac_top and dac_lsb for a state of plate levels (0 or 1) and trim bits."""
        units = [state[f"bm{i}"] * VDD for i in range(31)]
        bits = [state[f"bl{bit}"] * VDD for bit in range(5)]
        trim_in = [state[f"trim{bit}"] for bit in range(4)]
        top_total = sum(self.units) + self.sample + self.bridge + TOP_PARASITIC
        lsb_total = sum(self.bits) + UNIT + self.bridge + PARASITIC + sum(c for c, t in zip(self.trims, trim_in) if t)
        top_drive = self.top_charge + sum(c * v for c, v in zip(self.units, units))
        lsb_drive = self.lsb_charge + sum(c * v for c, v in zip(self.bits, bits))
        determinant = top_total * lsb_total - self.bridge ** 2
        top = (top_drive * lsb_total + self.bridge * lsb_drive) / determinant
        lsb = (lsb_drive * top_total + self.bridge * top_drive) / determinant
        return top, lsb


def table(array):
    schedule = weights.plan(VDD)
    points = weights.waveforms(schedule)
    names = [name for name in points if name not in ("rst", "smp")]

    def state(when):
        return {name: [level for time, level in points[name] if time <= when][-1] for name in names}

    changes = sorted({time for name in names for time, _ in points[name][1:]})
    rows = [(0.0, VMID, VMID, 0.0)]
    array.sampled(schedule.vin[0])
    second = False
    for time in changes + [schedule.stop]:
        if not second and time > schedule.track_start:
            # tracking again, then the second input is held
            rows.append((schedule.track_start + weights.EDGE, VMID, VMID, 0.0))
            rows.append((schedule.release_two - weights.READ_AHEAD, VMID, VMID, 0.0))
            array.sampled(schedule.vin[1])
            top, lsb = array.solve(state(schedule.stop))
            rows.append((schedule.release_two + weights.EDGE, top, VMID, lsb))
            second = True
        before = state(time - weights.READ_AHEAD)
        top, lsb = array.solve(before)
        rows.append((time - weights.READ_AHEAD, top, VMID, lsb))
        if time < schedule.stop:
            top, lsb = array.solve(state(time))
            rows.append((time + weights.EDGE, top, VMID, lsb))
    lines = ["time v(xdut.dac_top) v(xdut.cmp_ref) v(xdut.dac_lsb)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    here = Path(__file__).parent
    skewed = [UNIT] * 31
    skewed[7] *= 1.01
    for name, array in (("ideal", Array()), ("skewed", Array(skewed))):
        (here / f"weights_{name}.txt").write_text(f"# Written by {Path(__file__).name}\n" + table(array))
