import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
CROSSINGS = ["ss_cold", "ff_lowv_hot", "ss_hot", "ss_rc_low", "ff_rc_high"]
BLOCK_BENCHES = ["track", "hold", "stress", "topsw_leak", "boundary", "cmp_noise", "cmp_offset", "vmid"]
MACRO_CROSSING = "ff_lowv_hot"
VERDICT = re.compile(r"^row (\w+), (.+?): (.+?) at (\w+)(?: sample \d+)?(?:[,;] .*)?$")


def simulate(corner, benches, cores):
    out = ROOT / "build" / "crossings" / corner
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--out", str(out), "-j", str(cores)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build" / "crossings" / f"{corner}.log").write_text(done.stdout + done.stderr)
    return corner, done.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, default=8)
    parser.add_argument("--table-only", action="store_true", help="read the logs of the last run again")
    arguments = parser.parse_args()
    (ROOT / "build" / "crossings").mkdir(parents=True, exist_ok=True)

    plan = [(corner, BLOCK_BENCHES + (["convert"] if corner == MACRO_CROSSING else [])) for corner in CROSSINGS]
    if arguments.table_only:
        results = [(corner, (ROOT / "build" / "crossings" / f"{corner}.log").read_text()) for corner, _ in plan]
    else:
        share = max(1, arguments.cores // len(plan))
        with ThreadPoolExecutor(len(plan)) as pool:
            results = list(pool.map(lambda item: simulate(*item, share), plan))

    # TABLE OF VERDICTS
    # Each cell quotes signoff's own verdict line for the row at that crossing.
    cells, names = {}, []
    for corner, text in results:
        for line in text.splitlines():
            found = VERDICT.match(line.strip())
            if found:
                name, status, value = found.group(1), found.group(2), found.group(3)
                if name not in names:
                    names.append(name)
                cells[name, corner] = f"{value} ({status})"
        if not any(key[1] == corner for key in cells):
            cells["(no verdict)", corner] = "no row was judged: see build/crossings/" + corner + ".log"
            if "(no verdict)" not in names:
                names.append("(no verdict)")

    lines = [f"Crossings run on {date.today().isoformat()} by `make crossings` "
             f"(signoff sim {CONFIG}, one thread a run).", "",
             "| Row | " + " | ".join(CROSSINGS) + " |", "|---" * (len(CROSSINGS) + 1) + "|"]
    for name in names:
        lines.append(f"| `{name}` | " + " | ".join(cells.get((name, corner), "not run") for corner in CROSSINGS) + " |")
    table = "\n".join(lines) + "\n"
    (ROOT / "build" / "crossings" / "table.md").write_text(table)
    print(table)
    return 0 if all("missed" not in cell and "not measured" not in cell for cell in cells.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
