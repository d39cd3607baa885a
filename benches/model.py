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

    measured = blocks.measure_blocks(TARGET, tracking=True)
    blocks_cpu = child_cpu()
    tracking = measured.tracking
    figure("band", measured.lock_band)
    figure("vctrl_lock_v", measured.lock_v)
    figure("kvco_mhz_per_v", measured.lock_k / 1e6)
    figure("icp_code0_ua", measured.icp[0] * 1e6)
    figure("icp_code15_ua", measured.icp[15] * 1e6)
    figure("r_kohm", measured.r / 1e3)
    figure("c1_pf", measured.c1 * 1e12)
    figure("c2_pf", measured.c2 * 1e12)
    figure("ring_load_ff", measured.cvco * 1e15)
    figure("reset_pulse_ps", measured.treset * 1e12)
    figure("divider_delay_ps", measured.tdiv * 1e12)
    figure("gm_t_us", tracking.gm_t * 1e6)
    figure("ct_pf", tracking.ct * 1e12)
    figure("trk_offset_mv", tracking.offset * 1e3)
    figure("i_clamp_na", tracking.i_clamp * 1e9)
    figure("m_low", tracking.m_low)
    figure("m_high", tracking.m_high)
    figure("m_slope_per_v", tracking.k)
    figure("m_exponent", tracking.exponent)
    figure("blocks_cpu_s", blocks_cpu)

    counts = model.count_check(measured, folder)
    reset_error = max(abs(reset - expected) for reset, expected, _, _ in counts.values())
    running_error = max(abs(running - expected) for _, _, running, expected in counts.values())
    figure("count_reset_error", reset_error)
    figure("count_running_error", running_error)
    if max(reset_error, running_error) > COUNT_LIMIT:
        raise SimulationError(f"free-running counts are off by {max(reset_error, running_error):.3g}, "
                              f"over {COUNT_LIMIT}: {counts}")

    # the ratio change runs on the measured bands scaled so that the target lies half a band step
    # from the nearest centres, where the search leaves vctrl farthest from V_mid
    found, scale = model.half_step(measured, TARGET)
    figure("half_step_scale", scale)
    gain = counted_gain(found, found.lock_band)
    figure("counted_gain", gain)
    figure("rule_trim_code", trim.code(gain)[1])

    # the bandwidth rows take the code that the logic chose, or the rule's when the lock run fails
    failure, band, code = None, found.lock_band, trim.code(gain)[1]
    try:
        if not LOGIC.is_file():
            raise SimulationError(f"missing logic library {LOGIC}: run make model-cosim")
        write, comparisons, lock, band, code, waves = model.lock_run(found, LOGIC, folder, LOCK_CYCLES)
        figure("write_us", write * 1e6)
        figure("logic_band", band)
        figure("trim_code", code)
        vctrl, vtrk = model.lock_state(write, lock, waves)
        figure("search_offset_mv", (vctrl - vdd / 2) * 1e3)
        figure("vtrk_end_v", waves["v(vtrk)"][-1])
        locked = model.lock_time(write, comparisons, lock)
        if locked is None:
            raise SimulationError(f"lock does not hold by the end of the run, "
                                  f"{(LOCK_CYCLES * model.PERIOD - write) * 1e6:.1f} us after the write of M = 16")
        figure("lock_us", locked * 1e6)
        # the standing error while the tracking path slews vctrl back to V_mid
        after = [abs(error) for _, at, error in comparisons if at >= write + locked]
        figure("tracking_phase_ps", max(after) * 1e12)
    except SimulationError as error:
        failure = error
        print(f"lock run: {error}; bandwidth and peaking at the rule's code {code}", file=sys.stderr)

    # with tracking on the loop settles at V_mid, where M keeps Kvco/f of the band at M's preset
    kvco = TARGET * model.relative_gain(found, band, vdd / 2)
    figure("loop_kvco_mhz_per_v", kvco / 1e6)
    figure("trk_unity_khz", tracking.unity_hz(TARGET, kvco) / 1e3)
    bandwidth, peaking, _ = model.phase_view(found.icp[code], kvco, TARGET / model.REFERENCE, found.r, found.c1,
                                             found.c2, found.cvco, folder, tracking=tracking)
    figure("bw_mhz", bandwidth / 1e6)
    figure("peaking_db", peaking)
    figure("model_cpu_s", child_cpu() - blocks_cpu)
    print(f"ngspice cpu time {child_cpu():.1f} s at {os.environ.get('SIGNOFF_CORNER')}, vdd {vdd:g} V", file=sys.stderr)
    if failure:
        raise failure


if __name__ == "__main__":
    run_bench("model", main)
