import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from julock import multiplier, trk
from julock.spice import corner, figure, run_bench, supply


def main():
    corner()
    block = trk.measure()
    figure("gm_t_us", block["gm_t"] * 1e6)
    figure("gm_t_cold_us", block["gm_t_cold"] * 1e6)
    figure("gm_t_hot_us", block["gm_t_hot"] * 1e6)
    figure("ct_pf", block["ct"] * 1e12)
    figure("i_clamp_na", block["i_clamp"] * 1e9)
    figure("vtrk_slew_v_per_ms", block["slew"] * 1e-3)
    figure("offset_mv", block["offset"] * 1e3)
    figure("offset_cold_mv", block["offset_cold"] * 1e3)
    figure("offset_hot_mv", block["offset_hot"] * 1e3)
    figure("v_pre_v", block["v_pre"])
    figure("preset_us", block["preset_time"] * 1e6)
    figure("droop_mv", block["droop"] * 1e3)
    figure("supply_ua", block["supply"] * 1e6)
    figure("supply_preset_ua", block["supply_preset"] * 1e6)

    # the converter: the vco cell's DC grid of its tail reference current
    vtrk, vctrl, tail = multiplier.grid()
    law = multiplier.grid_figures(vtrk, vctrl, tail, supply())
    converter = trk.converter_figures(block, law, vtrk, vctrl, tail, supply())
    for name in ("m_low", "m_high", "epsilon_low", "epsilon_high", "unity_khz_low", "unity_khz_high"):
        figure(name, converter[name])
    # vtrk's slew referred to vctrl, K_t/Kvco at M's preset times vtrk_slew_v_per_ms
    figure("slew_v_per_ms", converter["slew_v_per_ms"])
    print(f"trk: gm_t at vtrk low and high {block['gm_t_low'] * 1e9:.1f} and {block['gm_t_high'] * 1e9:.1f} nS",
          file=sys.stderr)


if __name__ == "__main__":
    run_bench("trk", main)
