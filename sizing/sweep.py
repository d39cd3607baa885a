"""gm/ID and FO4 delay tables of the kit's 1.8 V devices at tt, ss and ff, written to build/sizing."""
import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from julock.measure import crossings  # noqa: E402
from julock.wave import WaveformError, read_wrdata  # noqa: E402

CORNERS = {
    "tt": {"section": "tt", "vdd": 1.80, "temp": 27},
    "ss": {"section": "ss", "vdd": 1.71, "temp": 125},
    "ff": {"section": "ff", "vdd": 1.89, "temp": -40},
}
LENGTHS = [0.15, 0.3, 0.5, 1.0]
WIDTH = 5.0
GM_ID = [4, 6, 8, 10, 12, 14, 16, 18, 20, 22, 24]
INVERTERS = [(0.42, 0.84), (1.0, 2.0), (2.0, 4.0), (4.0, 8.0)]
RAMP = 1e-6
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|unable to open|no such", re.I | re.M)


class SweepError(RuntimeError):
    pass


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def mos_name(kind, index):
    return f"x{kind}{index}"


def parameter(kind, index, name):
    return f"@m.{mos_name(kind, index)}.msky130_fd_pr__{kind}fet_01v8[{name}]"


def inverter(name, width_n, width_p, node_in, node_out):
    return "\n".join([
        f"x{name}n {node_out} {node_in} 0 0 sky130_fd_pr__nfet_01v8 w={width_n} l=0.15 {junctions(width_n)}",
        f"x{name}p {node_out} {node_in} vdd vdd sky130_fd_pr__pfet_01v8 w={width_p} l=0.15 {junctions(width_p)}",
    ])


def fo4_stage(size, width_n, width_p):
    """Shaper, device under test and two fan-out levels, each stage loaded by four copies."""
    lines = [inverter(f"s{size}", width_n, width_p, "in", f"a{size}")]
    for dummy in range(3):
        lines.append(inverter(f"d{size}_{dummy}", width_n, width_p, f"a{size}", f"dummy{size}_{dummy}"))
    lines.append(inverter(f"u{size}", width_n, width_p, f"a{size}", f"y{size}"))
    for load in range(4):
        lines.append(inverter(f"l{size}_{load}", width_n, width_p, f"y{size}", f"z{size}_{load}"))
        for far in range(4):
            lines.append(inverter(f"f{size}_{load}_{far}", width_n, width_p, f"z{size}_{load}",
                                  f"open{size}_{load}_{far}"))
    return "\n".join(lines)


def deck(corner, library):
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    lines = [
        f"* sizing sweep {corner}",
        f'.lib "{library}" {setting["section"]}',
        f".temp {setting['temp']}",
        "",
        "* gm/id devices at vds = vdd/2, gates ramped slowly so the gate current gives cgg with overlaps",
        f"vdn dn 0 {vdd / 2}",
        f"vdp dp 0 {-vdd / 2}",
    ]
    for index, length in enumerate(LENGTHS):
        lines.append(f"vgn{index} gn{index} 0 pwl(0 0 {RAMP} {vdd})")
        lines.append(f"vgp{index} gp{index} 0 pwl(0 0 {RAMP} {-vdd})")
        lines.append(f"{mos_name('n', index)} dn gn{index} 0 0 sky130_fd_pr__nfet_01v8 w={WIDTH} l={length} {junctions(WIDTH)}")
        lines.append(f"{mos_name('p', index)} dp gp{index} 0 0 sky130_fd_pr__pfet_01v8 w={WIDTH} l={length} {junctions(WIDTH)}")

    lines += ["", "* fo4 inverters", f"vsupply vdd 0 {vdd}",
              f"vin in 0 pwl(0 0 0.5n 0 0.55n {vdd} 2n {vdd} 2.05n 0)"]
    for size, (width_n, width_p) in enumerate(INVERTERS):
        lines.append(fo4_stage(size, width_n, width_p))

    names = ["gm", "id", "gds", "vdsat"]
    vectors = [parameter(kind, index, name) for kind in "np" for index in range(len(LENGTHS)) for name in names]
    vectors += [f"i(vg{kind}{index})" for kind in "np" for index in range(len(LENGTHS))]
    control = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
               f"save {' '.join(vectors)}", f"tran {RAMP / 2000} {RAMP} 0 {RAMP / 2000}", f"wrdata ramp.dat {' '.join(vectors)}",
               "destroy all"]
    outputs = " ".join(f"v(a{size}) v(y{size})" for size in range(len(INVERTERS)))
    control += [f"save {outputs}", "tran 1p 4n", f"wrdata fo4.dat {outputs}", ".endc", ".end", ""]
    return "\n".join(lines + control)


def run(corner, folder, library):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sweep.sp"
    path.write_text(deck(corner, library))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    log = done.stdout + done.stderr
    (folder / "sweep.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit {done.returncode}"
        raise SweepError(f"{corner}: ngspice failed ({reason}); see {folder / 'sweep.log'}")
    try:
        return {name: read_wrdata(folder / f"{name}.dat") for name in ("ramp", "fo4")}
    except WaveformError as error:
        raise SweepError(f"{corner}: {error}") from None


def gmid_rows(corner, waves):
    rows = []
    vdd = CORNERS[corner]["vdd"]
    table = waves["ramp"]
    keep = table["time"] > 0.02 * RAMP
    vgs = table["time"][keep] / RAMP * vdd
    slope = vdd / RAMP
    for kind in ("n", "p"):
        for index, length in enumerate(LENGTHS):
            def column(name):
                return np.abs(table[parameter(kind, index, name)][keep])

            gate = np.abs(table[f"i(vg{kind}{index})"][keep]) / slope
            current = column("id")
            gm = column("gm")
            valid = current > 1e-12
            ratio = np.where(valid, gm / np.where(valid, current, 1.0), 0.0)

            # short pfets have a leakage hump below threshold, so the table stops where
            # gm/id last rises with falling vgs
            start = len(ratio) - 1
            while start > 0 and ratio[start - 1] >= 0.99 * ratio[start:].max():
                start -= 1
            branch = slice(start, len(vgs))
            falling = np.maximum.accumulate(ratio[branch][::-1])
            for target in GM_ID:
                if target > falling[-1] or target < falling[0]:
                    continue

                def at(values):
                    return float(np.interp(target, falling, values[branch][::-1]))

                density = at(current) / WIDTH
                conductance = at(column("gds"))
                rows.append({
                    "device": f"{kind}fet_01v8",
                    "l_um": length,
                    "vds_v": round(vdd / 2, 3),
                    "gm_id": target,
                    "id_w_ua_um": density * 1e6,
                    "vgs_v": at(vgs),
                    "vdsat_v": at(column("vdsat")),
                    "ft_ghz": at(gm) / (2 * np.pi * at(gate)) / 1e9,
                    "gds_w_us_um": conductance / WIDTH * 1e6,
                    "gm_gds": target * at(current) / conductance,
                })
    return rows


def crossing(time, value, level, rising, after):
    edges = crossings(time, value, level, "rise" if rising else "fall")
    edges = edges[edges > after]
    if edges.size == 0:
        raise SweepError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after:.3g} s")
    return edges[0]


def delay_rows(corner, waves):
    vdd = CORNERS[corner]["vdd"]
    table = waves["fo4"]
    time = table["time"]
    rows = []
    for size, (width_n, width_p) in enumerate(INVERTERS):
        node_in = table[f"v(a{size})"]
        node_out = table[f"v(y{size})"]

        # the shaper inverts, so a rising source gives a falling a and a rising y
        in_fall = crossing(time, node_in, vdd / 2, False, 0.4e-9)
        out_rise = crossing(time, node_out, vdd / 2, True, 0.4e-9)
        in_rise = crossing(time, node_in, vdd / 2, True, 2.0e-9)
        out_fall = crossing(time, node_out, vdd / 2, False, 2.0e-9)
        rise = crossing(time, node_out, 0.9 * vdd, True, 0.4e-9) - crossing(time, node_out, 0.1 * vdd, True, 0.4e-9)
        fall = crossing(time, node_out, 0.1 * vdd, False, 2.0e-9) - crossing(time, node_out, 0.9 * vdd, False, 2.0e-9)
        low_high = out_rise - in_fall
        high_low = out_fall - in_rise
        rows.append({
            "corner": corner,
            "vdd_v": vdd,
            "temp_c": CORNERS[corner]["temp"],
            "wn_um": width_n,
            "wp_um": width_p,
            "l_um": 0.15,
            "tplh_ps": low_high * 1e12,
            "tphl_ps": high_low * 1e12,
            "fo4_ps": (low_high + high_low) / 2 * 1e12,
            "rise_10_90_ps": rise * 1e12,
            "fall_90_10_ps": fall * 1e12,
        })
    return rows


def write_csv(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    options = parser.parse_args()

    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("sweep: PDK_ROOT is not set")
    library = Path(kit) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        sys.exit(f"sweep: missing model library {library}")

    options.out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        jobs = {corner: pool.submit(run, corner, options.out / "run" / corner, library) for corner in options.corners}
        try:
            waves = {corner: job.result() for corner, job in jobs.items()}
        except SweepError as error:
            sys.exit(f"sweep: {error}")

    delays = []
    for corner in options.corners:
        rows = gmid_rows(corner, waves[corner])
        write_csv(options.out / f"gmid_{corner}.csv", rows)
        delays += delay_rows(corner, waves[corner])

        pick = {(row["device"], row["l_um"]): row for row in rows if row["gm_id"] == 10}
        print(f"{corner}: gm/id 10 at l 0.15 um, nfet {pick[('nfet_01v8', 0.15)]['id_w_ua_um']:.1f} uA/um "
              f"ft {pick[('nfet_01v8', 0.15)]['ft_ghz']:.1f} GHz, pfet {pick[('pfet_01v8', 0.15)]['id_w_ua_um']:.1f} uA/um "
              f"ft {pick[('pfet_01v8', 0.15)]['ft_ghz']:.1f} GHz")
    write_csv(options.out / "delay.csv", delays)

    for row in delays:
        print(f"{row['corner']}: inverter {row['wn_um']}/{row['wp_um']} um fo4 {row['fo4_ps']:.1f} ps "
              f"(lh {row['tplh_ps']:.1f}, hl {row['tphl_ps']:.1f}), rise {row['rise_10_90_ps']:.1f} ps, "
              f"fall {row['fall_90_10_ps']:.1f} ps")
    print(f"tables in {options.out}")


if __name__ == "__main__":
    main()
