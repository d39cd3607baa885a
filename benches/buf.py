import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from julock import measure, ring
from julock.spice import SimulationError, child_cpu, corner, figure, run_bench, simulate, supply

TARGET = 800e6
PERIOD = 1 / TARGET

# the ring starts from its initial condition and its swing settles within a few cycles
SETTLE_CYCLES = 10
CYCLES = 16
STEPS_PER_CYCLE = 100

# duty hardly depends on the exact frequency, so a 3% window is enough
TOLERANCE = 0.03

BUFFER = re.compile(r"^(x\S+ \S+ \S+ \S+ \S+) vdd (\S+ obuf)$", re.M)


def body(band, vctrl):
    """The shared ring setup, with both output buffers moved onto their own supply."""
    text, count = BUFFER.subn(r"\1 vbuf \2", ring.ring_body(band, vctrl))
    if count != 2:
        raise SimulationError(f"expected two obuf copies in the ring setup, found {count}")
    return text + "\nvbuf vbuf 0 {vdd}"



def main():
    corner()
    vdd = supply()

    before = child_cpu()
    band, vctrl, _ = ring.lock(TARGET)
    figure("lock_cpu_s", child_cpu() - before)

    # one cycle for the phase of the first edge and one for a ring slower than the target
    stop = (SETTLE_CYCLES + CYCLES + 2) * PERIOD
    before = child_cpu()
    waves = simulate("buf", body(band, vctrl), ["v(clk_out)", "i(vbuf)"], f"{stop:.6g}", f"{PERIOD / STEPS_PER_CYCLE:.6g}")
    cpu = child_cpu() - before

    # a fixed count of whole cycles from the first rising edge after start-up
    time, clock = waves["time"], waves["v(clk_out)"]
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    rises = rises[rises >= SETTLE_CYCLES * PERIOD]
    if rises.size < CYCLES + 1:
        raise SimulationError(f"clk_out has {max(rises.size - 1, 0)} whole cycles after start-up, {CYCLES} needed")
    first, last = rises[0], rises[CYCLES]

    # a quarter period past the last edge keeps the samples around it and no further edge
    keep = time <= last + 0.25 * PERIOD

    hertz = measure.frequency(time[keep], clock[keep], vdd / 2, first, cycles=CYCLES)
    if abs(hertz / TARGET - 1) > TOLERANCE:
        raise SimulationError(f"clk_out runs at {hertz / 1e6:.1f} MHz, not {TARGET / 1e6:.0f} MHz (band {band}, vctrl {vctrl:.3f} V)")

    figure("band", band)
    figure("vctrl_v", vctrl)
    figure("freq_mhz", hertz / 1e6)
    figure("duty_pct", measure.duty(time[keep], clock[keep], vdd / 2, first))
    figure("power_mw", measure.mean_power(time, waves["i(vbuf)"], vdd, first, last) * 1e3)
    figure("buf_cpu_s", cpu)


if __name__ == "__main__":
    run_bench("buf", main)
