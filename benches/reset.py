import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from julock import logic
from julock.spice import SimulationError, environment_file, figure, run_bench

SOURCES = [ROOT / "rtl" / "julock_ctrl.sv", ROOT / "tb" / "julock_reset_tb.sv"]
MINUTES = 5


def run(command, folder, name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran past {MINUTES} minutes") from None
    except FileNotFoundError:
        raise SimulationError(f"{command[0]} is not installed") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"{name} failed (exit {done.returncode}); see {folder / name}.log")
    return done.stdout


def main():
    folder = environment_file("SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(path.relative_to(ROOT)) for path in SOURCES if not path.is_file()]
    if missing:
        raise SimulationError(f"missing {', '.join(missing)}")
    run(["iverilog", "-g2012", "-o", "reset.vvp"] + [str(path) for path in SOURCES], folder, "iverilog")
    text = run(["vvp", "-n", "reset.vvp"], folder, "vvp")
    count = logic.unknowns(text)
    for line in text.splitlines():
        if line.startswith("unknown output"):
            print(line, flush=True)
    figure("unknowns", count)


if __name__ == "__main__":
    run_bench("reset", main)
