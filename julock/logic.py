import re
from dataclasses import dataclass, field

REFERENCE_PERIOD = 40e-9

# stored gain is round(512 g), so half a unit of quantisation rides on the counted error
GAIN_SCALE = 512
GAIN_TOLERANCE = 0.02

# the simulator prints its progress on the same lines, so the patterns are not anchored
STARTED = re.compile(r"case (\w+) started at cycle (\d+)")
VERDICT = re.compile(r"case (\w+) (passed|failed) at cycle (\d+)(?:: (.*))?")
GAIN = re.compile(r"gain band (\d+) = (\d+)")
LOCK_CYCLES = re.compile(r"lock_cycles = (\d+)")
FINISHED = re.compile(r"run (\d+) finished at cycle (\d+)")
TRACE = re.compile(r"case \w+|gain band|lock_cycles|run \d+ finished")
UNKNOWNS = re.compile(r"^unknowns = (\d+)$", re.M)


class LogError(ValueError):
    pass


@dataclass
class RunLog:
    verdicts: dict = field(default_factory=dict)
    gains: dict = field(default_factory=dict)
    gain_case: str = ""
    lock_cycles: list = field(default_factory=list)
    finished: bool = False


def parse(text, run, cases):
    """Verdicts, gain table and lock times that the harness printed for one run.

    cases lists the case names of the run in order; a verdict for any other name, a verdict
    given twice or a line that starts like a harness line but does not parse is an error.
    """
    log = RunLog()
    current = None
    for line in text.splitlines():
        if not TRACE.search(line):
            continue
        if match := STARTED.search(line):
            current = match[1]
            if current not in cases:
                raise LogError(f"run {run}: unknown case {current!r}")
        elif match := VERDICT.search(line):
            name, outcome, reason = match[1], match[2], match[4]
            if name not in cases:
                raise LogError(f"run {run}: verdict for unknown case {name!r}")
            if name in log.verdicts:
                raise LogError(f"run {run}: case {name} has two verdicts")
            if outcome == "failed" and not reason:
                raise LogError(f"run {run}: case {name} failed without a reason")
            log.verdicts[name] = (outcome == "passed", int(match[3]), reason or "")
        elif match := GAIN.search(line):
            if current is None:
                raise LogError(f"run {run}: gain printed outside a case")
            band = int(match[1])
            if not 0 <= band <= 7:
                raise LogError(f"run {run}: gain of band {band}")
            log.gains[band] = int(match[2])
            log.gain_case = current
        elif match := LOCK_CYCLES.search(line):
            log.lock_cycles.append(int(match[1]))
        elif match := FINISHED.search(line):
            if int(match[1]) != run:
                raise LogError(f"run {run}: the harness ran script {match[1]}")
            log.finished = True
        else:
            raise LogError(f"run {run}: garbled harness line {line.strip()!r}")
    return log


def expected_gain(frequency, vdd):
    """Normalised gain g from a frequency function of vctrl at the three preset taps."""
    low, middle, high = (frequency(vdd * fraction) for fraction in (1 / 3, 1 / 2, 2 / 3))
    if middle <= 0:
        raise ValueError(f"frequency at VDD/2 must be positive: {middle!r}")
    return (high - low) / middle


def gain_misses(gains, expected):
    """Bands whose stored gain G / 512 is further than the tolerance from the expected g.

    expected maps each band to g; a band with g below the gain that one count can show is
    expected to store 0.
    """
    misses = []
    for band, g in sorted(expected.items()):
        if band not in gains:
            misses.append(f"band {band} has no printed gain")
            continue
        stored = gains[band] / GAIN_SCALE
        if g * GAIN_SCALE < 0.5:
            if gains[band] != 0:
                misses.append(f"band {band} stores {gains[band]} for a flat curve")
        elif abs(stored - g) > GAIN_TOLERANCE * g + 0.5 / GAIN_SCALE:
            misses.append(f"band {band} stores g = {stored:.4f}, the model gives {g:.4f}")
    return misses


def failures(logs, scripts):
    """Failed cases as (name, reason), with a case that has no verdict counted as failed.

    logs maps each run to its RunLog, and scripts each run to its case names in order.
    """
    failed = []
    for run, cases in scripts.items():
        log = logs.get(run)
        for name in cases:
            if log is None:
                failed.append((name, f"run {run} gave no log"))
            elif name not in log.verdicts:
                failed.append((name, f"no verdict (run {run} {'finished' if log.finished else 'stopped first'})"))
            elif not log.verdicts[name][0]:
                failed.append((name, log.verdicts[name][2]))
    return failed


def unknowns(text):
    """Count of logic outputs that the reset test found unknown."""
    found = UNKNOWNS.findall(text)
    if len(found) != 1:
        raise LogError(f"the reset test printed {len(found)} unknowns lines, expected one")
    return int(found[0])
