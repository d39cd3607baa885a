import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from julock import blocks, measure, model, trim  # noqa: E402
from julock.spice import SimulationError, child_cpu, corner, environment_file, figure, run_bench, supply  # noqa: E402

TARGET = 800e6
COUNT_LIMIT = 0.2
LOGIC = Path(__file__).resolve().parent.parent / "build" / "model_cosim" / "ctrl_cosim.so"

# the cold start calibrates every band in about 150 us, so the write of M = 16 comes near 161 us,
# and the run ends 27 us later, where a lock time at the row's 20 us limit still has its held tail
LOCK_CYCLES = 4700


def counted_gain(found, band):
    """Normalised gain as the logic counts it: the taps' frequency difference over the middle one."""
    return measure.counted_gain(*(found.frequency(band, found.vdd * share) for share in model.TAPS))


def main():
    corner()
    folder = environment_file("SIGNOFF_DIR")
    vdd = supply()

    found = blocks.measure_blocks(TARGET)
    blocks_cpu = child_cpu()
    figure("band", found.lock_band)
    figure("vctrl_lock_v", found.lock_v)
    figure("kvco_mhz_per_v", found.lock_k / 1e6)
    figure("icp_code0_ua", found.icp[0] * 1e6)
    figure("icp_code15_ua", found.icp[15] * 1e6)
    figure("r_kohm", found.r / 1e3)
    figure("c1_pf", found.c1 * 1e12)
    figure("c2_pf", found.c2 * 1e12)
    figure("ring_load_ff", found.cvco * 1e15)
    figure("reset_pulse_ps", found.treset * 1e12)
    figure("divider_delay_ps", found.tdiv * 1e12)
    figure("blocks_cpu_s", blocks_cpu)

    counts = model.count_check(found, folder)
    reset_error = max(abs(reset - expected) for reset, expected, _, _ in counts.values())
    running_error = max(abs(running - expected) for _, _, running, expected in counts.values())
    figure("count_reset_error", reset_error)
    figure("count_running_error", running_error)
    if max(reset_error, running_error) > COUNT_LIMIT:
        raise SimulationError(f"free-running counts are off by {max(reset_error, running_error):.3g}, "
                              f"over {COUNT_LIMIT}: {counts}")

    gain = counted_gain(found, found.lock_band)
    figure("counted_gain", gain)
    figure("rule_trim_code", trim.code(gain)[1])

    # the bandwidth rows take the code that the logic chose, or the rule's when the lock run fails
    failure, band, code = None, found.lock_band, trim.code(gain)[1]
    try:
        if not LOGIC.is_file():
            raise SimulationError(f"missing logic library {LOGIC}: run make model-cosim")
        write, comparisons, lock, band, code, _ = model.lock_run(found, LOGIC, folder, LOCK_CYCLES)
        figure("write_us", write * 1e6)
        figure("logic_band", band)
        figure("trim_code", code)
        locked = model.lock_time(write, comparisons, lock)
        if locked is None:
            raise SimulationError(f"lock does not hold by the end of the run, "
                                  f"{(LOCK_CYCLES * model.PERIOD - write) * 1e6:.1f} us after the write of M = 16")
        figure("lock_us", locked * 1e6)
    except SimulationError as error:
        failure = error
        print(f"lock run: {error}; bandwidth and peaking at the rule's code {code}", file=sys.stderr)

    # another band than the lock point's takes its slope from the swept curve
    kvco = found.lock_k
    if band != found.lock_band:
        vctrl = model.tune(found, band, TARGET)
        kvco = (found.frequency(band, vctrl + 0.05) - found.frequency(band, vctrl - 0.05)) / 0.1
        print(f"the logic chose band {band}, not the lock point's band {found.lock_band}; "
              f"Kvco {kvco / 1e6:.1f} MHz/V from its swept curve", file=sys.stderr)
    figure("loop_kvco_mhz_per_v", kvco / 1e6)
    bandwidth, peaking, _ = model.phase_view(found.icp[code], kvco, TARGET / model.REFERENCE,
                                             found.r, found.c1, found.c2, found.cvco, folder)
    figure("bw_mhz", bandwidth / 1e6)
    figure("peaking_db", peaking)
    figure("model_cpu_s", child_cpu() - blocks_cpu)
    print(f"ngspice cpu time {child_cpu():.1f} s at {os.environ.get('SIGNOFF_CORNER')}, vdd {vdd:g} V", file=sys.stderr)
    if failure:
        raise failure


if __name__ == "__main__":
    run_bench("model", main)
