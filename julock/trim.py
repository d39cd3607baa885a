import math

# Icp Kvco / f held by the trim, in A/V
DESIGN_PRODUCT = 2.1375e-6
NOMINAL_VDD = 1.8
CODES = 16
FIXED_UNITS = 6
# cp's reference units, which share the bias cell's icp current
REFERENCE_UNITS = 10

# The unit at tt centres the measured spread of Kvco/f in the code range on a log scale. When it
# moves, the constant follows here, and the logic's GAIN_RANGE must be set to floor(1024 times
# the constant), which a test compares at every stored gain.
UNIT_CURRENT = 0.48e-6
GAIN_CONSTANT = DESIGN_PRODUCT * NOMINAL_VDD / (3 * UNIT_CURRENT)


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and above zero: {value!r}")
    return value


def exact_code(gain):
    """Code as a real number before rounding, from the normalised gain g."""
    return GAIN_CONSTANT / _positive(gain, "normalised gain") - FIXED_UNITS


def code(gain):
    """Unclipped and clipped trim code from the normalised gain g.

    g is (count at 2VDD/3 - count at VDD/3) / count at VDD/2. Halves round up, as in the logic.
    """
    unclipped = math.floor(exact_code(gain) + 0.5)
    return unclipped, min(max(unclipped, 0), CODES - 1)


def normalised_gain(kvco, frequency, vdd):
    """g from a local gain Kvco in Hz/V at a frequency in Hz and the supply in V."""
    return _positive(kvco, "kvco") / _positive(frequency, "frequency") * _positive(vdd, "vdd") / 3


def code_from_kvco(kvco, frequency, vdd):
    """Unclipped and clipped trim code from a local Kvco in Hz/V at a frequency."""
    return code(normalised_gain(kvco, frequency, vdd))


def pump_current(trim, unit=UNIT_CURRENT):
    """Icp in A at a clipped code."""
    if int(trim) != trim or not 0 <= trim < CODES:
        raise ValueError(f"trim code must be 0 to {CODES - 1}: {trim!r}")
    return unit * (FIXED_UNITS + int(trim))


def dac_error(currents, fixed=FIXED_UNITS):
    """Largest deviation of Icp from code 0's current scaled by (fixed + code) / fixed, as a fraction.

    currents maps every code to its current in A; the result keeps the sign of the worst code.
    """
    missing = [code for code in range(CODES) if code not in currents]
    if missing:
        raise ValueError(f"no current at codes {missing}")
    values = {code: _positive(currents[code], f"current at code {code}") for code in range(CODES)}
    errors = [values[code] / (values[0] * (fixed + code) / fixed) - 1 for code in range(CODES)]
    return max(errors, key=abs)
