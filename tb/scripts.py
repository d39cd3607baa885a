from pathlib import Path

OUTPUT = Path(__file__).resolve().parent / "julock_scripts.svh"
STATUS = {"lock": 0, "lol": 1, "cal_done": 2, "cal_fail": 3}
STIMULI = {"stop_ref": 0, "late_release": 1, "kill_ring": 2, "disturb": 3, "heat": 4, "coarse": 5}
SIGNS = {"m_preset": 1, "m_away": 2, "m_moved": 4, "trk_en": 8, "trk_pre": 16}
OPERATIONS = {"end": "OP_END", "case": "OP_CASE", "wait": "OP_WAIT", "write": "OP_WRITE", "read": "OP_READ",
              "lock": "OP_LOCK", "hold": "OP_HOLD", "no_lock": "OP_NO_LOCK", "flag": "OP_FLAG", "band": "OP_BAND",
              "ratio": "OP_RATIO", "trim": "OP_TRIM", "set": "OP_SET", "mark": "OP_MARK", "timed": "OP_TIMED",
              "gains": "OP_GAINS", "restarts": "OP_RESTARTS", "see": "OP_SEE", "keep": "OP_KEEP",
              "returns": "OP_RETURNS", "window": "OP_WINDOW"}


def new_ratio(m, then):
    """A ratio write, a short wait for lock to drop, and the step that follows."""
    return [("write", 1, m), ("wait", 4), then]


REGISTERS = [
    ("case", "registers"), ("wait", 4),
    ("read", 0, 0x11), ("read", 1, 16), ("read", 2, 0x00), ("read", 5, 0x00), ("read", 6, 0x00), ("read", 7, 0x00),
    ("write", 1, 11), ("read", 1, 16), ("write", 1, 17), ("read", 1, 16),
    ("write", 1, 13), ("read", 1, 13), ("write", 1, 16), ("read", 1, 16),
    ("write", 3, 5), ("write", 0, 0x15), ("read", 0, 0x15), ("read", 3, 5),
    ("write", 4, 9), ("write", 0, 0x1d), ("read", 0, 0x1d), ("read", 4, 9),
    ("write", 3, 0xfe), ("read", 3, 6), ("write", 4, 0xf3), ("read", 4, 3),
    ("write", 0, 0x01), ("read", 0, 0x01), ("write", 0, 0x11), ("read", 0, 0x11),
    ("write", 5, 0xff), ("read", 5, 0x00), ("write", 8, 0xaa), ("read", 8, 0x00), ("write", 15, 0x55), ("read", 15, 0x00),
    ("write", 11, 0xff), *[("read", address, 0x00) for address in range(9, 15)],
    ("write", 2, 0xff), ("read", 2, 0x00), ("write", 6, 0xff), ("read", 6, 0x00), ("write", 7, 0xff), ("read", 7, 0x00),
]

# A ratio write 22 cycles after a lock window ends lands 13 cycles before the next one ends, so
# vctrl's preset alone would let the search count 13 cycles after the write.
LATE_WRITE = [("window", 40), ("wait", 21)]

# the reference stays stopped for 1 ms: this hold at the coarse step, about 25 cycles before it and 10 after
STOP_KEEP = 24970

# steps of each run, executed in turn by the harness; counts are reference periods
RUNS = [
    ("nominal ring, 800 MHz from reset", REGISTERS + [
        ("case", "cold_start_800"), ("lock", 6000), ("band", 4), ("ratio", 16), ("trim",), ("read", 2, 0x15),
        ("gains", 1), ("read", 5, 0x00), ("hold", 300),
        ("case", "tracking_only_in_locked"), ("see", ("trk_en", "m_away"), 300), ("write", 0, 0x01),
        ("see", ("trk_pre",), 3), ("read", 0, 0x01), ("see", ("trk_pre", "m_preset"), 30), ("lock", 1500), ("hold", 200),
        ("write", 2, 0x02), ("read", 2, 0x05), ("write", 0, 0x11), ("see", ("trk_en",), 3), ("read", 2, 0x15),
        ("hold", 100),
        ("case", "target_above_band_centre"), ("see", ("m_away",), 300), *new_ratio(15, ("lock", 1500)), ("band", 4),
        ("ratio", 15), ("trim",), ("returns",), ("hold", 300),
        ("case", "lock_m13_m14_m15"),
        *new_ratio(13, ("lock", 1500)), ("band", 2), ("ratio", 13), ("trim",), ("hold", 200),
        *new_ratio(14, ("lock", 1500)), ("band", 3), ("ratio", 14), ("trim",), ("hold", 200),
        *new_ratio(15, ("lock", 1500)), ("band", 4), ("ratio", 15), ("trim",), ("hold", 200),
        ("case", "ratio_change_600_800"), *new_ratio(12, ("lock", 1500)), ("band", 2), ("hold", 100),
        ("mark", 16), ("wait", 4), ("timed", 500), ("band", 4), ("ratio", 16), ("trim",), ("hold", 200),
        ("case", "loss_of_lock_relock"), ("see", ("m_away",), 300), ("set", "disturb", 1), ("flag", "lol", 200),
        ("set", "disturb", 0), ("no_lock", 2), ("lock", 1500), ("read", 2, 0x17), ("write", 2, 0x02),
        ("read", 2, 0x15), ("returns",), ("hold", 200),
        ("case", "reference_stops"), ("set", "stop_ref", 1), ("wait", 40), ("no_lock", 8), ("flag", "lol", 1),
        ("set", "stop_ref", 0), ("lock", 1500), ("read", 2, 0x17), ("write", 2, 0x02), ("hold", 200),
        ("case", "half_period_false_lock"), ("set", "late_release", 1), *new_ratio(16, ("no_lock", 1000)),
        ("restarts",), ("set", "late_release", 0), ("lock", 1500), ("write", 2, 0x02), ("read", 2, 0x15),
        ("hold", 200),
    ]),
    ("nominal ring, a ratio write inside the calibration after reset", [
        ("case", "ratio_write_in_calibration"), ("wait", 1400), ("read", 2, 0x00), ("write", 1, 12), ("ratio", 16),
        ("no_lock", 100), ("read", 2, 0x00), ("flag", "cal_done", 2500), ("gains", 1), ("read", 5, 0x00),
        ("case", "cold_start_600"), ("lock", 1500), ("band", 2), ("ratio", 12), ("trim",), ("read", 2, 0x15),
        ("hold", 300),
        ("case", "ratio_change_after_tracking"), *new_ratio(16, ("lock", 1500)), ("band", 4), ("set", "heat", 1),
        ("hold", 600), ("see", ("m_moved",), 1500), *LATE_WRITE, ("mark", 12), ("wait", 4), ("timed", 500), ("band", 2),
        ("ratio", 12), ("trim",), ("returns",), ("hold", 200),
        ("case", "reference_stopped_1ms"), *new_ratio(14, ("lock", 1500)), ("band", 4), ("see", ("trk_en", "m_away"), 300),
        ("set", "stop_ref", 1), ("see", ("trk_pre",), 16), ("see", ("trk_pre", "m_preset"), 30), ("set", "coarse", 1),
        ("keep", ("trk_pre", "m_preset"), STOP_KEEP), ("set", "coarse", 0), ("keep", ("trk_pre", "m_preset"), 10),
        ("set", "stop_ref", 0), ("lock", 1500), ("read", 2, 0x17), ("write", 2, 0x02), ("returns",), ("hold", 200),
    ]),
    ("fast ring: 600 MHz on band 0, band 2 without gain, band 7 below the trim range", [
        ("case", "band0_fourth_step"), ("wait", 4), *new_ratio(12, ("lock", 6000)), ("band", 0), ("ratio", 12),
        ("trim",), ("hold", 200),
        ("case", "preset_at_every_search"), ("see", ("m_away",), 300), ("set", "disturb", 1), ("flag", "lol", 200),
        ("set", "disturb", 0), ("lock", 1500), ("band", 0), ("returns",), ("write", 2, 0x02),
        ("see", ("m_away",), 300), *new_ratio(12, ("lock", 1500)), ("band", 0), ("returns",), ("hold", 100),
        ("case", "band_out_of_range_600_800"), ("read", 5, 0x84), ("read", 2, 0x15), ("gains", 0),
        *new_ratio(16, ("lock", 1500)), ("band", 3), ("ratio", 16), ("trim",), ("hold", 200),
        ("case", "calibration_fails"), *new_ratio(14, ("flag", "cal_fail", 600)), ("no_lock", 600),
        ("read", 2, 0x0c), ("read", 3, 2), *new_ratio(12, ("lock", 1500)), ("band", 0), ("read", 2, 0x15),
        ("hold", 200),
    ]),
    ("ring held off", [
        ("case", "dead_ring"), ("set", "kill_ring", 1), ("flag", "cal_done", 4000), ("flag", "cal_fail", 400),
        ("read", 5, 0xff), ("read", 2, 0x0c), ("no_lock", 300),
    ]),
    ("the model bench's sequence: cold start at 600 MHz, then a ratio write to 800 MHz", [
        ("case", "model_ratio_change"), ("wait", 4), *new_ratio(12, ("lock", 6000)), ("hold", 100),
        ("mark", 16), ("wait", 4), ("timed", 1000), ("hold", 300),
    ]),
]

CASES = [step[1] for _, steps in RUNS for step in steps if step[0] == "case"]


def cases_of(run):
    return [step[1] for step in RUNS[run][1] if step[0] == "case"]


def command(step):
    name, *arguments = step
    if name not in OPERATIONS:
        raise ValueError(f"unknown step {step!r}")
    if name == "case":
        a, b = CASES.index(arguments[0]), 0
    elif name == "flag":
        a, b = STATUS[arguments[0]], arguments[1]
    elif name == "set":
        a, b = STIMULI[arguments[0]], arguments[1]
    elif name in ("see", "keep"):
        a, b = sum(SIGNS[sign] for sign in set(arguments[0])), arguments[1]
    elif name in ("wait", "lock", "hold", "no_lock", "timed", "mark", "gains", "window"):
        a, b = 0, arguments[0]
    elif name in ("band", "ratio"):
        a, b = arguments[0], 0
    elif name in ("write", "read"):
        a, b = arguments
    else:
        a, b = 0, 0
    if not (0 <= a < 256 and 0 <= b < 65536):
        raise ValueError(f"step {step!r} is out of range")
    return f"c({OPERATIONS[name]}, {a}, {b})"


def text():
    lines = ["// written by tb/scripts.py from its run table; edit that file and run it again", ""]
    lines.append("function automatic string case_name(input logic [7:0] index);")
    lines.append("    case (index)")
    lines += [f"        8'd{index}: return \"{name}\";" for index, name in enumerate(CASES)]
    lines += ["        default: return \"unknown\";", "    endcase", "endfunction", ""]
    lines.append("function automatic command_t script(input logic [2:0] run_index, input logic [7:0] index);")
    lines.append("    case (run_index)")
    for run, (title, steps) in enumerate(RUNS):
        if len(steps) >= 255:
            raise ValueError(f"run {run} has {len(steps)} steps, more than the index holds")
        lines.append(f"        // {title}")
        lines.append(f"        3'd{run}: case (index)")
        lines += [f"            8'd{index}: return {command(step)};" for index, step in enumerate(steps)]
        lines += ["            default: return c(OP_END, 0, 0);", "        endcase", ""]
    lines += ["        default: return c(OP_END, 0, 0);", "    endcase", "endfunction", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    OUTPUT.write_text(text())
