import sys

from simulate import Corner
from model_runs import model_parameters, tester, trim_search
from measure.spectrum import read_record, spectrum
from measure.waveform import MeasureError

POINTS = 1024
CYCLES = 509  # prime, so every code of the record lands on a new phase
LEVEL_DB = -0.5

corner = Corner()
# An offset moves the DC bin alone, so the charge offset's block run is left out here.
params = model_parameters(corner, charge_offset=False)
trim_code, step_error = trim_search(corner, params)

# SINE RECORD
# The same seed as the trim search, plus one, so that the two draw different noise.
record = corner.folder / "sine.txt"
tester(corner, "sine", [f"+params={params}", "+noise", f"+seed={corner.seed + 1}", f"+trim={trim_code}",
                        f"+points={POINTS}", f"+cycles={CYCLES}", f"+level_db={LEVEL_DB}", f"+sine={record}"])
try:
    codes, cycles = read_record(record)
    result = spectrum(codes, cycles)
except MeasureError as problem:
    sys.exit(f"sndr: {problem}")

print(f"Model at corner {corner.name}, sample seed {corner.seed}, trim code {trim_code} from the trim procedure,"
      f" noise on, {POINTS} points, {CYCLES} cycles")
print(f"trim_code = {trim_code}")
print(f"trim_step_err_lsb = {step_error:.4f}")
print(f"signal_dbfs = {result.signal_dbfs:.3f}")
print(f"sndr_db = {result.sndr_db:.3f}")
print(f"sfdr_db = {result.sfdr_db:.3f}")
print(f"enob = {result.enob:.3f}")
