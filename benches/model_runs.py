import re
import subprocess
import sys

import sample_offset
import weights as weights_bench
from simulate import ROOT, run
from measure.model_params import BlockResults, parameters, write
from measure.waveform import MeasureError, read_table

TESTER = ROOT / "build" / "model" / "sar_tester"
HITS_PER_LSB = 64


def deck_file(corner, name):
    """A deck of benches/ with the corner's models and cells after its title line."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    return "\n".join([lines[0], f'.include "{corner.header}"', f'.include "{corner.netlist}"', *lines[1:]]) + "\n"


def printed(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"{name} is not printed")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None


def block_results(corner, charge_offset=True):
    """The array's weights, the comparator's offset and noise, the kT/C noise and, with charge_offset,
    the charge offset of the sampling, each from its own run."""
    text, schedule = weights_bench.deck(corner)
    run(corner, "weights", text)
    try:
        weights = weights_bench.extract(read_table(corner.folder / "weights.txt"), schedule)
    except MeasureError as problem:
        sys.exit(f"weights: {problem}")
    offset = run(corner, "cmp_offset", deck_file(corner, "cmp_offset"))
    noise = run(corner, "cmp_noise", deck_file(corner, "cmp_noise"))
    ktc = run(corner, "ktc", deck_file(corner, "ktc"))
    if charge_offset:
        run(corner, "sample_offset", sample_offset.deck(corner))
    try:
        offset_mv, noise_mv = printed(offset, "offset_mv"), printed(noise, "vn_mv")
        top_uv, hold_uv = printed(ktc, "top_uv"), printed(ktc, "hold_uv")
        held = sample_offset.held(corner.folder / "sample_offset.txt", corner.vdd) * 1e3 if charge_offset else None
    except MeasureError as problem:
        sys.exit(f"block runs: {problem}")
    return BlockResults(units=weights.units, bits=weights.bits, segments=weights.segments,
                        bridge_ratio=weights.bridge_ratio, gain=weights.gain, offset_mv=offset_mv, noise_mv=noise_mv,
                        top_uv=top_uv, hold_uv=hold_uv, temp_c=corner.temp, held_mv=held, vref=corner.vdd)


def model_parameters(corner, charge_offset=True):
    """Runs the blocks and writes the model's parameter file, whose path it returns. Without charge_offset
    the charge offset is left out of the model and its block run is not made."""
    try:
        values = parameters(block_results(corner, charge_offset))
    except MeasureError as problem:
        sys.exit(f"model parameters: {problem}")
    path = corner.folder / "model.params"
    write(values, path)
    return path


def tester(corner, name, arguments):
    """One run of the model's tester, its output kept in NAME.log."""
    if not TESTER.is_file():
        sys.exit(f"{TESTER} is missing: run make build")
    done = subprocess.run([str(TESTER), f"+vref={corner.vdd}", *arguments], cwd=corner.folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True)
    (corner.folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0 or re.search(r"%(Error|Fatal)", done.stdout):
        print(done.stdout[-3000:])
        sys.exit(f"model tester failed in {name}: exit {done.returncode}")
    return done.stdout


def trim_search(corner, params):
    """The production trim procedure on the model with its noise on; returns the code and its worst step."""
    folder = corner.folder / "histograms"
    folder.mkdir(exist_ok=True)
    text = tester(corner, "trim", [f"+params={params}", "+noise", f"+seed={corner.seed}", f"+hits={HITS_PER_LSB}",
                                   f"+histograms={folder}", f"+pick={folder}"])
    try:
        return int(printed(text, "trim_code")), printed(text, "trim_step_err_lsb")
    except MeasureError as problem:
        sys.exit(f"trim search: {problem}")


def level_codes(corner, params, trim_code, inputs):
    """Model codes of DC inputs with the noise off."""
    path = corner.folder / "levels.txt"
    path.write_text("".join(f"{volts:.9f}\n" for volts in inputs))
    text = tester(corner, "levels", [f"+params={params}", f"+trim={trim_code}", f"+levels={path}"])
    codes = [int(code) for code in re.findall(r"^level \S+ code (\d+)$", text, re.MULTILINE)]
    if len(codes) != len(inputs):
        sys.exit(f"model levels: {len(codes)} codes for {len(inputs)} inputs")
    return codes
