import importlib.util
from pathlib import Path

from julock.spice import SimulationError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "div.py"


def _bench():
    spec = importlib.util.spec_from_file_location("julock_div_bench", BENCH)
    if spec is None or not BENCH.is_file():
        raise SimulationError(f"missing divider bench {BENCH}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def clock_to_fb(frequency=800e6, modulus=16):
    """Delay in seconds from the divider's input clock edge to the fb edge it launches.

    The divider runs at this corner ($SIGNOFF_HEADER and $SIGNOFF_NETLIST) from the ring's
    output levels at its top frequency, as in the divider bench, with rst released between
    two clock edges; the delay is the mean over two fb periods.
    """
    bench = _bench()
    if modulus not in bench.SETTINGS:
        raise ValueError(f"modulus must be 12 to 16: {modulus!r}")
    _, high, low = bench.ring_top(bench.supply())
    levels = (high, low)
    waves = bench.run(frequency, levels, bench.clock_delay(frequency, levels), modulus, 0)
    report = bench.Report()
    found = bench.examine(waves, modulus, frequency, bench.supply(), report)
    if report.errors:
        raise SimulationError(f"the divider miscounts at {frequency / 1e6:.0f} MHz with M = {modulus}")
    if not 0 < found["delay"] < 1 / frequency * 2 * modulus:
        raise SimulationError(f"clock to fb delay of {found['delay'] * 1e12:.1f} ps is outside one fb period")
    return float(found["delay"])
