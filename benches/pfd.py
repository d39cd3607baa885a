import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from julock import measure
from julock.spice import SimulationError, corner, figure, run_bench, simulate, supply

PERIOD = 40e-9
OFFSET = 0.5e-9
CYCLES = 6
AVERAGED = 4
CLEAR = 2e-9


def deck(offset):
    """Both inputs through a reference buffer from 50 ohm sources with 200 ps edges."""
    start = PERIOD / 2 - 100e-12
    return "\n".join([
        "vsupply vdd 0 {vdd}",
        f"vref ref_src 0 pulse(0 {{vdd}} {start:g} 200p 200p {PERIOD / 2 - 200e-12:g} {PERIOD:g})",
        f"vfb fb_src 0 pulse(0 {{vdd}} {start + offset:g} 200p 200p {PERIOD / 2 - 200e-12:g} {PERIOD:g})",
        "rref ref_src ref_pad 50",
        "rfb fb_src fb_pad 50",
        "xrefbuf ref_pad ref vdd 0 refbuf",
        "xfbbuf fb_pad fb vdd 0 refbuf",
        f"vclr clr 0 pwl(0 {{vdd}} {CLEAR:g} {{vdd}} {CLEAR + 100e-12:g} 0)",
        "xdut ref fb clr up upb dn dnb vdd 0 dpfd",
        # steering gates of the pump
        "cw_up up 0 5f",
        "cw_upb upb 0 5f",
        "cw_dn dn 0 5f",
        "cw_dnb dnb 0 5f",
    ])


def net_on_time(offset, name):
    """UP less DN time above half supply per reference period, over the last periods."""
    stop = CYCLES * PERIOD
    waves = simulate(name, deck(offset), ["v(up)", "v(dn)"], f"{stop:.6g}", "10p")
    level, start = supply() / 2, stop - AVERAGED * PERIOD
    up = measure.high_time(waves["time"], waves["v(up)"], level, start, stop)
    down = measure.high_time(waves["time"], waves["v(dn)"], level, start, stop)
    return (up - down) / AVERAGED


def main():
    corner()
    lagging = net_on_time(OFFSET, "pfd_lag")
    leading = net_on_time(-OFFSET, "pfd_lead")
    if lagging <= 0 or leading >= 0:
        raise SimulationError(f"the detector's correction has the wrong sign: {lagging * 1e12:.0f} ps for a lagging "
                              f"and {leading * 1e12:.0f} ps for a leading feedback clock")

    # two comparisons a reference period give twice the offset in net on-time
    figure("detector_gain", (lagging - leading) / (2 * OFFSET))
    figure("net_lag_ps", lagging * 1e12)
    figure("net_lead_ps", leading * 1e12)


if __name__ == "__main__":
    run_bench("pfd", main)
