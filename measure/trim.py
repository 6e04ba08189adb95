from .waveform import MeasureError


def best_code(steps_by_code):
    """steps_by_code maps each trim code to its boundary steps in LSB; returns the code whose worst
    |step - 1| is least, with that error."""
    if not steps_by_code:
        raise MeasureError("no trim codes")
    errors = {}
    for code, steps in steps_by_code.items():
        if not steps:
            raise MeasureError(f"trim code {code} has no boundary steps")
        errors[code] = max(abs(step - 1) for step in steps)
    code = min(errors, key=lambda key: (errors[key], key))
    return code, errors[code]


def monotonic(steps_by_code):
    """True where every boundary step moves the same way from each trim code to the next."""
    codes = sorted(steps_by_code)
    if len(codes) < 2:
        raise MeasureError("a sweep needs two trim codes at least")
    counts = {len(steps) for steps in steps_by_code.values()}
    if len(counts) != 1:
        raise MeasureError("the trim codes have different numbers of boundary steps")
    for boundary in range(counts.pop()):
        moves = [steps_by_code[later][boundary] - steps_by_code[earlier][boundary]
                 for earlier, later in zip(codes, codes[1:])]
        if not (all(move > 0 for move in moves) or all(move < 0 for move in moves)):
            return False
    return True
