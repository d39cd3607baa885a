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


def delays(frequency=800e6, modulus=16, levels=None):
    """Delays in seconds of the divider at this corner: (ring edge to clk, clk to fb).

    The divider runs from the ring's output levels at its top frequency, as in the divider
    bench, through its obuf copy, with rst released between two clock edges. The first delay
    runs from the ring's edge to the divider's input clock, the second from that clock edge
    to the fb edge it launches, the mean of the first two fb edges. levels, the ring's highest
    and lowest output level in V, replaces the divider bench's run of the ring at the top.
    """
    bench = _bench()
    if modulus not in bench.SETTINGS:
        raise ValueError(f"modulus must be 12 to 16: {modulus!r}")
    vdd = bench.supply()
    if levels is None:
        levels = bench.ring_top(vdd)[1:]
    high, low = (float(level) for level in levels)
    if not 0 <= low < high <= vdd:
        raise SimulationError(f"the ring's levels {high:.3g} and {low:.3g} V do not lie within the supply")
    levels = (high, low)
    clock = bench.clock_delay(frequency, levels)
    # every fb edge shows the same delay to 0.01 ps, so one fb period after the first edge serves
    waves = bench.run(frequency, levels, clock, modulus, 0, periods=1)
    report = bench.Report()
    found = bench.examine(waves, modulus, frequency, vdd, report, periods=1)
    if report.errors:
        raise SimulationError(f"the divider miscounts at {frequency / 1e6:.0f} MHz with M = {modulus}")
    if not 0 < found["delay"] < 2 * modulus / frequency:
        raise SimulationError(f"clock to fb delay of {found['delay'] * 1e12:.1f} ps is outside one fb period")
    return float(clock), float(found["delay"])


def clock_to_fb(frequency=800e6, modulus=16, levels=None):
    """Delay in seconds from the divider's input clock edge to the fb edge it launches."""
    return delays(frequency, modulus, levels)[1]


def ring_to_fb(frequency=800e6, modulus=16):
    """Delay in seconds from the ring's edge to fb, through the obuf copy and the divider."""
    return sum(delays(frequency, modulus))
