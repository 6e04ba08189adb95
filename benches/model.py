import sys

from simulate import Corner
from model_runs import level_codes, model_parameters, trim_search
from measure.codes import DC_LEVELS, errors, ideal_code, level_inputs
from measure.histogram import linearity, read_histogram
from measure.waveform import MeasureError

corner = Corner()
# A constant offset moves no code width, so the charge offset's block run is left out here.
params = model_parameters(corner, charge_offset=False)
trim_code, step_error = trim_search(corner, params)
inputs = level_inputs(corner.vdd)
codes = level_codes(corner, params, trim_code, inputs)

try:
    _, _, counts = read_histogram(corner.folder / "histograms" / f"trim{trim_code}.txt")
    dnl, inl = linearity(counts)
    error = errors(codes, [ideal_code(volts, corner.vdd) for volts in inputs])
except MeasureError as problem:
    sys.exit(f"model: {problem}")

print(f"Model at corner {corner.name}, trim code {trim_code} from the trim procedure (noise on for the histograms, "
      f"off for the levels)")
print(f"{'level':>6} {'code':>6} {'error':>6}")
for level, code, wrong in zip(DC_LEVELS, codes, error):
    print(f"{level:6d} {code:6d} {wrong:6d}")
print(f"trim_code = {trim_code}")
print(f"step_err_lsb = {step_error:.4f}")
print(f"dnl_lsb = {max(abs(value) for value in dnl):.4f}")
print(f"inl_lsb = {max(abs(value) for value in inl):.4f}")
print(f"max_err_lsb = {max(abs(value) for value in error)}")
