import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from simulate import ROOT, Corner, run, trimmed_macro_deck
from model_runs import model_parameters, trim_search
from measure.codes import ideal_code, read_codes
from measure.waveform import MeasureError, column, crossings, read_table, value_at

CONFIG = "benches/slow_input.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]

PERIOD = 1 / 1.2e6
CONVERSION = 12 * PERIOD
EDGE = 20e-9
STEP_DELAY = 5e-9  # a jump starts this long after the sampling instant before it

# INPUT SCHEDULE
# Inputs are in LSB of VREF. A walk starts with a jump and then ramps linearly from one sampling instant to
# the next, so the input is moving slowly at every instant. Over-range inputs and the levels after them are
# jumps, held through tracking.
WALK_STEPS = [0.3, 0.5, 0.7, 1.0, 0.8, 0.4, -0.6, -1.0, -0.3, -0.9, -0.5]
WALK_START = -1.35  # from the walk's centre, so that no sample lands on a code boundary
WALK_CENTRES = [259.5, 511.5]
OVER_RANGE = 0.1  # V beyond each rail
RECOVERY_CODE = 223
RECOVERY_SAMPLES = 4


def schedule(vref):
    """(phase, volts, ramped) for every conversion; ramped inputs move linearly from the previous instant."""
    lsb = vref / 1024
    plan = []
    for centre in WALK_CENTRES:
        position = centre + WALK_START
        plan.append((f"walk {centre}", position * lsb, False))
        for step in WALK_STEPS:
            position += step
            plan.append((f"walk {centre}", position * lsb, True))
    plan.append(("below VSS", -OVER_RANGE, False))
    plan.append(("above VREF", vref + OVER_RANGE, False))
    plan += [("recovery", (RECOVERY_CODE + 0.5) * lsb, False)] * RECOVERY_SAMPLES
    return plan


def bench():
    corner = Corner()
    vdd = corner.vdd

    # TRIM
    params = model_parameters(corner)
    trim_code, _ = trim_search(corner, params)

    # STIMULUS
    plan = schedule(vdd)
    release = 0.5 * PERIOD
    first_sample = 2 * PERIOD
    points = [(0.0, plan[0][1])]
    for index in range(1, len(plan)):
        previous = first_sample + (index - 1) * CONVERSION
        if plan[index][2]:
            if points[-1][0] < previous - EDGE:
                points.append((previous, plan[index - 1][1]))
            points.append((previous + CONVERSION, plan[index][1]))
        else:
            points += [(previous + STEP_DELAY, plan[index - 1][1]), (previous + STEP_DELAY + EDGE, plan[index][1])]
    stop = first_sample + (len(plan) - 1) * CONVERSION + 12 * PERIOD
    points.append((stop, plan[-1][1]))
    pwl = " ".join(f"{time:.9e} {volts:.9f}" for time, volts in points)

    saved = ["v(valid)", *[f"v(code{bit})" for bit in range(10)], "v(vin)", "v(xdut.rst)", "v(xdut.xana.vg)"]

    deck = trimmed_macro_deck("stoat_sar conversion of a slow input and of over-range inputs", corner, PERIOD, release,
                              pwl, trim_code, "slow_input", saved, stop)
    run(corner, "slow_input", deck)

    # CODES AND SWITCH DRIVE
    # The sampling switch passes vin to vin_s with vg on its gate, so its Vgs is vg - vin at the instant rst falls.
    try:
        table = read_table(corner.folder / "slow_input.txt")
        codes = read_codes(table, vdd)
        time = column(table, "time")
        instants = crossings(time, column(table, "v(xdut.rst)"), vdd / 2, rising=False)
        if len(codes) != len(plan) or len(instants) < len(plan):
            raise MeasureError(f"{len(codes)} codes and {len(instants)} sampling instants for {len(plan)} inputs")
        instants = instants[:len(plan)]
        for index, when in enumerate(instants):
            if not 0 <= when - (first_sample + index * CONVERSION) < STEP_DELAY:
                raise MeasureError(f"rst falls at {when:g} s, not within {STEP_DELAY:g} s of sampling instant {index}")
        source = ([when for when, _ in points], [volts for _, volts in points])
        inputs = [value_at(*source, when) for when in instants]
        vgs = [value_at(time, column(table, "v(xdut.xana.vg)"), when) - value_at(time, column(table, "v(vin)"), when)
               for when in instants]
    except MeasureError as problem:
        sys.exit(f"slow_input: {problem}")

    print(f"Trim code {trim_code} from the trim procedure on the model, corner {corner.name}")
    print(f"{'sample':>6} {'phase':>12} {'vin (V)':>9} {'vin (LSB)':>9} {'ideal':>6} {'code':>6} {'error':>6} {'vgs (V)':>8}")
    walk_error, recovery_error = 0, 0
    for index, ((phase, _, _), volts, code, drive) in enumerate(zip(plan, inputs, codes, vgs)):
        ideal = ideal_code(volts, vdd)
        error = code - ideal
        if phase.startswith("walk"):
            walk_error = max(walk_error, abs(error))
        elif phase == "recovery":
            recovery_error = max(recovery_error, abs(error))
        print(f"{index:6d} {phase:>12} {volts:9.5f} {volts / vdd * 1024:9.2f} {ideal:6d} {code:6d} {error:6d} {drive:8.4f}")
    below, above = (codes[index] for index, (phase, _, _) in enumerate(plan) if phase in ("below VSS", "above VREF"))
    print(f"trim_code = {trim_code}")
    print(f"walk_err_lsb = {walk_error}")
    print(f"below_vss_code = {below}")
    print(f"above_vref_code = {above}")
    print(f"recovery_err_lsb = {recovery_error}")
    print(f"vgs_min_v = {min(vgs):.4f}")


# RUNNER
SAMPLE = re.compile(r"^\s*(\d+)\s+(walk [\d.]+|below VSS|above VREF|recovery)\s+(\S+)\s+(\S+)\s+(\d+)\s+(\d+)\s+(-?\d+)\s+(\S+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
VERDICT = re.compile(r"^row (slow_input_\w+), (.+?): (.+?) at (\w+)(?:[,;] .*)?$")


def simulate(corner):
    out = ROOT / "build" / "slow_input" / corner
    command = ["signoff", "sim", CONFIG, "slow_input", "--corner", corner, "--out", str(out), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build" / "slow_input" / f"{corner}.log").write_text(done.stdout + done.stderr)
    return corner, done.stdout


def runner():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3, help="corners run at once, one thread each")
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--table-only", action="store_true", help="read the logs of the last run again")
    arguments = parser.parse_args()
    folder = ROOT / "build" / "slow_input"
    folder.mkdir(parents=True, exist_ok=True)

    if arguments.table_only:
        logs = [folder / f"{corner}.log" for corner in arguments.corners]
        results = [(corner, log.read_text() if log.is_file() else "") for corner, log in zip(arguments.corners, logs)]
    else:
        with ThreadPoolExecutor(max(1, min(3, arguments.jobs))) as pool:
            results = list(pool.map(simulate, arguments.corners))

    lines = [f"Slow-input run on {date.today().isoformat()} by `make slow-input` "
             f"(signoff sim {CONFIG} slow_input, one thread a run, corners {', '.join(arguments.corners)}).", ""]
    failed = False
    for corner, text in results:
        command_log = folder / corner / "spec" / "slow_input" / corner / "command.log"
        printed = command_log.read_text(errors="replace").splitlines() if command_log.is_file() else []
        samples = [found.groups() for found in map(SAMPLE.match, printed) if found]
        figures = dict(found.groups() for found in map(FIGURE.match, printed) if found)
        verdicts = [found.groups() for found in map(VERDICT.match, (line.strip() for line in text.splitlines()))
                    if found]
        lines += [f"## {corner}", ""]
        if not samples or "vgs_min_v" not in figures:
            failed = True
            lines += [f"No result: see build/slow_input/{corner}.log", ""]
            continue
        lines += ["| Sample | Phase | Vin (V) | Vin (LSB) | Ideal | Code | Error | Vgs (V) |", "|---" * 8 + "|"]
        lines += ["| " + " | ".join(sample) + " |" for sample in samples]
        lines += ["", f"Trim code {figures.get('trim_code', '?')}, smallest Vgs of the sampling switch "
                      f"{figures['vgs_min_v']} V.", ""]
        lines += ["| Row | Figure | Verdict |", "|---|---|---|"]
        lines += [f"| `{name}` | {value} | {status} |" for name, status, value, _ in verdicts]
        lines.append("")
        if not verdicts or any(not status.startswith("met") for _, status, _, _ in verdicts):
            failed = True
    table = "\n".join(lines)
    (folder / "table.md").write_text(table)
    print(table)
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--bench":
        bench()
    else:
        sys.exit(runner())
