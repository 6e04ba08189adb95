import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.codes import DC_LEVELS, ideal_code, level_inputs  # noqa: E402

OUT = ROOT / "build" / "run" / "make"
FOLDER = OUT / "spec" / "convert" / "tt"
COMMAND = ["signoff", "sim", "signoff/stoat_sar.toml", "convert", "--corner", "tt", "--out", str(OUT), "-j", "1"]
RESULT = re.compile(r"^sar_cosim: result (\d+)$", re.MULTILINE)


def read(path):
    return path.read_text(errors="replace") if path.is_file() else ""


def main():
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    log = OUT.parent / "make.log"
    started = time.monotonic()
    print("convert at tt: block runs and the trim procedure on the model", flush=True)
    with open(log, "w") as output:
        signoff = subprocess.Popen(COMMAND, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

        # PROGRESS
        # The co-simulated controller writes each result to ngspice's log as it is decided.
        labels, inputs, shown = [], [], 0
        while True:
            finished = signoff.poll() is not None
            deck = read(FOLDER / "convert.sp")
            if deck and not labels:
                vdd = float(re.search(r"^vvdda vdda 0 (\S+)$", deck, re.MULTILINE).group(1))
                trim = sum(1 << bit for bit in range(4) if re.search(rf"^vtrim{bit} trim{bit} 0 [1-9]", deck, re.MULTILINE))
                labels = ["0 V", "VREF", *(f"level {index} of {len(DC_LEVELS)}" for index in range(1, len(DC_LEVELS) + 1))]
                inputs = [0.0, vdd, *level_inputs(vdd)]
                print(f"trim code {trim}; transistor run of {len(inputs)} conversions "
                      f"after {time.monotonic() - started:.0f} s", flush=True)
            results = RESULT.findall(read(FOLDER / "convert.log"))
            for label, volts, code in list(zip(labels, inputs, results))[shown:]:
                print(f"{label}: vin {volts:.5f} V, ideal {ideal_code(volts, inputs[1])}, code {code}", flush=True)
            shown = max(shown, min(len(results), len(labels)))
            if finished:
                break
            time.sleep(2)

    # RESULT
    text = read(FOLDER / "command.log")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    codes = [figures.get(f"code_{level}") for level in DC_LEVELS]
    minutes = (time.monotonic() - started) / 60
    if None in codes or "max_err_lsb" not in figures:
        print(read(log)[-3000:])
        print(text[-3000:])
        sys.exit(f"convert at tt gave no codes after {minutes:.1f} min: see {FOLDER.relative_to(ROOT)}")
    print(f"convert at tt, trim code {figures.get('trim_code')}: codes {' '.join(codes)} for levels "
          f"{' '.join(map(str, DC_LEVELS))}, worst error {figures['max_err_lsb']} LSB, model within {figures.get('model_diff_lsb', '?')} LSB "
          f"({minutes:.1f} min)")


if __name__ == "__main__":
    main()
