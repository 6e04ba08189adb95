import os
import re
import subprocess
import sys
from pathlib import Path

from simulate import ROOT

CONTROLLER = [ROOT / "rtl" / "sar_therm.sv", ROOT / "rtl" / "sar_ctrl.sv"]
BENCH = [*CONTROLLER, ROOT / "model" / "stoat_sar_model.sv", ROOT / "model" / "sar_logic_tb.sv"]
RESET = [*CONTROLLER, ROOT / "model" / "sar_reset_tb.sv"]


class LogicError(Exception):
    pass


# One build job and no object cache. A make above signoff would otherwise lend its job server to
# Verilator's make through MAKEFLAGS.
ENVIRONMENT = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
ENVIRONMENT["OBJCACHE"] = ""


def run(command, log, minutes):
    try:
        with open(folder / log, "w") as output:
            done = subprocess.run([str(part) for part in command], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, env=ENVIRONMENT, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} ran past {minutes} minutes, see {log}") from None
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0 or re.search(r"%(Error|Fatal)", text):
        print(text[-3000:], file=sys.stderr)
        raise LogicError(f"{Path(command[0]).name} failed with exit {done.returncode}, see {log}")
    return text


def printed(text, name, log):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"{log} prints {name} {len(found)} times")
    return int(found[0])


def counts(text, result, log):
    """The bench's result count and its number of checks, which must not be zero."""
    checks = printed(text, "checks", log)
    if checks == 0:
        raise LogicError(f"{log}: no check was made")
    return printed(text, result, log), checks


try:
    folder = Path(os.environ["SIGNOFF_DIR"])
except KeyError:
    sys.exit("SIGNOFF_DIR is not set: run this bench through signoff")

try:
    # CONTROLLER IN THE MODEL
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-j", "1", "--top-module", "sar_logic_tb",
         "--Mdir", folder / "logic_obj", "-o", "sar_logic_tb", *BENCH], "logic_build.log", 5)
    bench = run([folder / "logic_obj" / "sar_logic_tb"], "logic_bench.log", 2)
    failures, bench_checks = counts(bench, "failures", "logic_bench.log")

    # RESET IN ICARUS
    run(["iverilog", "-g2012", "-s", "sar_reset_tb", "-o", folder / "sar_reset_tb.vvp", *RESET], "reset_build.log", 2)
    reset = run(["vvp", "-n", folder / "sar_reset_tb.vvp"], "logic_reset.log", 2)
    unknown, reset_checks = counts(reset, "unknown_outputs", "logic_reset.log")
    wrong_levels = printed(reset, "level_failures", "logic_reset.log")
except LogicError as problem:
    sys.exit(f"logic: {problem}")

print("".join(re.findall(r"^(?:FAIL|UNKNOWN|LEVEL|\w+: \d+ of \d+ failed).*\n", bench + reset, re.MULTILINE)), end="")
print(f"bench_checks = {bench_checks}")
print(f"failures = {failures}")
print(f"reset_checks = {reset_checks}")
print(f"unknown_outputs = {unknown}")
print(f"reset_level_failures = {wrong_levels}")
