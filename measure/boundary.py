from .waveform import MeasureError

SEGMENT = 32
TOP = 1023


def boundary_codes():
    return [0, TOP] + [code for k in range(1, SEGMENT) for code in (SEGMENT * k - 1, SEGMENT * k)]


def steps(volts):
    """volts maps each code of boundary_codes() to the DAC output; returns the 31 steps in LSB."""
    missing = [code for code in boundary_codes() if code not in volts]
    if missing:
        raise MeasureError(f"no DAC output for code {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    lsb = (volts[TOP] - volts[0]) / TOP
    if lsb <= 0:
        raise MeasureError("the DAC output does not rise from code 0 to code 1023")
    return [(volts[SEGMENT * k] - volts[SEGMENT * k - 1]) / lsb for k in range(1, SEGMENT)]


def worst_step_error(step_list):
    if not step_list:
        raise MeasureError("no steps")
    return max(abs(step - 1) for step in step_list)
