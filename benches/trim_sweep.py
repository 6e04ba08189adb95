import argparse
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.trim import best_code, monotonic  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CODES = range(16)
STEP = re.compile(r"^\s*(\d+)\s+(-?\d+\.\d+)$")


def read_steps(log):
    steps = [float(found.group(2)) for found in map(STEP.match, log.read_text().splitlines()) if found]
    if len(steps) != 31:
        sys.exit(f"trim sweep: {log} holds {len(steps)} boundary steps, not 31")
    return steps


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, default=8)
    cores = parser.parse_args().cores
    out = ROOT / "build" / "trim_sweep"
    command = ["signoff", "sim", "signoff/stoat_sar.toml", "boundary", "--corner", ",".join(CORNERS),
               "--at", "trim=" + ",".join(map(str, CODES)), "--out", str(out), "-j", str(cores)]
    # signoff exits 1 here because a sweep run prints no untrimmed figure, so every run is checked below
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-3000:])

    # STEPS OF EVERY RUN
    sweep = {}
    for corner in CORNERS:
        for code in CODES:
            log = out / "spec" / "boundary" / f"{corner}_trim_{float(code)}" / "command.log"
            if not log.is_file():
                sys.exit(f"trim sweep: no run at {corner}, trim code {code} ({log})")
            sweep[corner, code] = read_steps(log)

    # TABLE
    lines = [f"Trim sweep run on {date.today().isoformat()} by `make trim-sweep` ({' '.join(command[:6])} ...), "
             "worst |step - 1 LSB| over the 31 boundaries, in LSB.", "",
             "| Trim code | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for code in CODES:
        lines.append(f"| {code} | " + " | ".join(f"{max(abs(step - 1) for step in sweep[corner, code]):.3f}"
                                                   for corner in CORNERS) + " |")
    lines.append("")
    for corner in CORNERS:
        by_code = {code: sweep[corner, code] for code in CODES}
        code, error = best_code(by_code)
        lines.append(f"- {corner}: best code {code} ({error:.3f} LSB)"
                     + ("" if monotonic(by_code) else ", and the steps do not move monotonically with the code")
                     + (", at an end of the range" if code in (CODES[0], CODES[-1]) else "") + ".")
    table = "\n".join(lines) + "\n"
    (out / "table.md").write_text(table)
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
