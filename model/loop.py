"""Linear phase model of the charge-pump loop with a series RC and a shunt ripple capacitor."""
import argparse
import math
from dataclasses import dataclass, replace

import numpy as np


@dataclass(frozen=True)
class Loop:
    icp: float
    kvco: float
    n: float
    r: float
    c1: float
    c2: float
    f_ref: float = 25e6
    comparisons: int = 2
    # unity gain of the tracking path in Hz, which adds a zero there and a pole at zero; 0 is off
    track_hz: float = 0.0

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "r", "c1", "f_ref"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)!r}")
        if self.c2 < 0:
            raise ValueError(f"c2 must not be negative, got {self.c2!r}")
        if not (self.track_hz >= 0 and math.isfinite(self.track_hz)):
            raise ValueError(f"track_hz must be zero or positive, got {self.track_hz!r}")
        if self.comparisons not in (1, 2):
            raise ValueError(f"comparisons must be 1 (one detector) or 2 (dual detector), got {self.comparisons!r}")

    @property
    def kd(self):
        """Detector and pump gain in A/rad: Icp/2pi a comparison, Icp/pi for the dual detector."""
        return self.comparisons * self.icp / (2 * math.pi)

    @property
    def ko(self):
        return 2 * math.pi * self.kvco

    @property
    def gain(self):
        return self.kd * self.ko / self.n

    @property
    def wn(self):
        return math.sqrt(self.gain / self.c1)

    @property
    def fn(self):
        return self.wn / (2 * math.pi)

    @property
    def zeta(self):
        return self.r * self.c1 * self.wn / 2

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r * self.c1)

    @property
    def pole_hz(self):
        if self.c2 == 0:
            return math.inf
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return 1 / (2 * math.pi * self.r * series)

    def impedance(self, s):
        s = np.asarray(s, dtype=complex)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2 + s * self.r * self.c1 * self.c2))

    @property
    def track_w(self):
        return 2 * math.pi * self.track_hz

    def open_loop(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return self.gain * self.impedance(s) * (1 + self.track_w / s) / s

    def closed_loop(self, f):
        """Output phase over input phase, normalised to 1 at DC (multiply by N for the output)."""
        g = self.open_loop(f)
        return g / (1 + g)

    def error_transfer(self, f):
        return 1 / (1 + self.open_loop(f))

    def characteristic(self):
        """Coefficients of (1 + G) s^2 (C1 + C2)(1 + s R Cs), times s with tracking, highest power first;
        its roots are the poles."""
        if self.track_hz == 0:
            return np.array([self.r * self.c1 * self.c2, self.c1 + self.c2, self.gain * self.r * self.c1, self.gain])
        return np.array([
            self.r * self.c1 * self.c2,
            self.c1 + self.c2,
            self.gain * self.r * self.c1,
            self.gain * (1 + self.r * self.c1 * self.track_w),
            self.gain * self.track_w,
        ])

    def poles(self):
        return np.roots(self.characteristic())

    def slow_pole_tau(self):
        return 1 / np.min(-self.poles().real)

    def crossover_hz(self):
        low, high = self.fn / 1e3, self.fn * 1e3
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin(self):
        return 180 + math.degrees(np.angle(self.open_loop(self.crossover_hz())))

    def _magnitude_db(self, f):
        return 20 * np.log10(np.abs(self.closed_loop(f)))

    def peaking_db(self):
        grid = self.fn * np.logspace(-3, 3, 6001)
        level = self._magnitude_db(grid)
        best = int(np.argmax(level))
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
        for _ in range(100):
            a, b = low + (high - low) / 3, high - (high - low) / 3
            if self._magnitude_db(a) < self._magnitude_db(b):
                low = a
            else:
                high = b
        return max(float(self._magnitude_db((low + high) / 2)), 0.0)

    def bandwidth_hz(self):
        """-3 dB frequency of the closed loop, above any peaking."""
        grid = self.fn * np.logspace(-3, 3, 6001)
        level = self._magnitude_db(grid)
        below = np.nonzero(level < -3.0103)[0]
        if len(below) == 0:
            raise ValueError("closed loop does not fall 3 dB within 1000 fn")
        index = below[0]
        low, high = grid[index - 1], grid[index]
        for _ in range(100):
            middle = math.sqrt(low * high)
            if self._magnitude_db(middle) > -3.0103:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def step_error(self, step, stop, points=20001):
        """Phase error after a phase step (in any unit, seconds at the detector for example)."""
        times = np.linspace(0, stop, points)

        # E(s)/s = N s (C1+C2)(1 + s R Cs) / characteristic (times s with tracking), realised in controllable form
        denominator = self.characteristic()
        numerator = np.array([self.r * self.c1 * self.c2, self.c1 + self.c2] + [0.0] * (len(denominator) - 3))
        if not self.c2:
            numerator, denominator = numerator[1:], denominator[1:]

        # in time units of 1/wn, since the tracking pole lies far below the others
        scale = self.wn
        numerator = numerator * scale ** np.arange(len(numerator) - 1, -1, -1)
        denominator = denominator * scale ** np.arange(len(denominator) - 1, -1, -1)
        numerator = numerator / denominator[0]
        denominator = denominator / denominator[0]
        order = len(denominator) - 1
        matrix = np.zeros((order, order))
        matrix[0, :] = -denominator[1:]
        matrix[1:, :-1] = np.eye(order - 1)
        output = numerator[-order:]
        state = np.zeros(order)
        state[0] = 1.0

        advance = _expm(matrix * (times[1] - times[0]) * scale)
        error = np.empty(points)
        for index in range(points):
            error[index] = output @ state
            state = advance @ state
        return times, step * scale * error

    def settling_time(self, step=2e-9, tolerance=20e-12):
        """Last time the phase error after a step is outside the tolerance."""
        if not 0 < tolerance < abs(step):
            raise ValueError("tolerance must be positive and smaller than the step")
        stop = self.slow_pole_tau() * (math.log(abs(step) / tolerance) + 6)
        while True:
            times, error = self.step_error(step, stop)
            outside = np.nonzero(np.abs(error) > tolerance)[0]
            if outside[-1] < 0.8 * len(times):
                break
            stop *= 2
        index = outside[-1]
        t0, t1 = times[index], times[index + 1]
        e0, e1 = abs(error[index]), abs(error[index + 1])
        return t0 + (e0 - tolerance) / (e0 - e1) * (t1 - t0)

    def at_corner(self, r_scale, c_scale):
        """The loop with the filter's R and C scaled; the pump reference holds R*Icp, so Icp follows 1/R."""
        return replace(self, r=self.r * r_scale, c1=self.c1 * c_scale, c2=self.c2 * c_scale,
                       icp=self.icp / r_scale)

    def summary(self, step=2e-9, tolerance=20e-12):
        return {
            "fn_khz": self.fn / 1e3,
            "zeta": self.zeta,
            "bw_mhz": self.bandwidth_hz() / 1e6,
            "peaking_db": self.peaking_db(),
            "crossover_khz": self.crossover_hz() / 1e3,
            "phase_margin_deg": self.phase_margin(),
            "slow_tau_us": self.slow_pole_tau() * 1e6,
            "settle_us": self.settling_time(step, tolerance) * 1e6,
        }


def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series (small matrices only)."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for power in range(1, 25):
        term = term @ scaled / power
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


NOMINAL = Loop(icp=9.5e-6, kvco=180e6, n=32, r=43e3, c1=40e-12, c2=1.3e-12)

# filter corners: res_high_po with its temperature coefficient, cap_mim_m3_1
CORNERS = {"tt": (1.0, 1.0), "ss": (1.21, 1.115), "ff": (0.83, 0.885)}


def budget(loop, error, corners=None):
    """Lowest and highest bandwidth in Hz and highest peaking in dB over the filter corners, with
    Icp Kvco anywhere within a fraction error of its design value."""
    if not 0 <= error < 1:
        raise ValueError(f"product error must be a fraction from 0 to below 1, got {error!r}")
    corners = CORNERS if corners is None else corners
    if not corners:
        raise ValueError("no corners to budget")
    bandwidths, peakings = [], []
    for r_scale, c_scale in corners.values():
        # bandwidth and peaking are monotonic in the product, so its ends and the design value suffice
        for scale in (1 - error, 1.0, 1 + error):
            moved = replace(loop, icp=loop.icp * scale).at_corner(r_scale, c_scale)
            bandwidths.append(moved.bandwidth_hz())
            peakings.append(moved.peaking_db())
    return min(bandwidths), max(bandwidths), max(peakings)


def main():
    parser = argparse.ArgumentParser(description="Print the loop's linear figures at each corner.")
    parser.add_argument("--icp", type=float, default=NOMINAL.icp)
    parser.add_argument("--kvco", type=float, default=NOMINAL.kvco)
    parser.add_argument("--n", type=float, default=NOMINAL.n)
    parser.add_argument("--r", type=float, default=NOMINAL.r)
    parser.add_argument("--c1", type=float, default=NOMINAL.c1)
    parser.add_argument("--c2", type=float, default=NOMINAL.c2)
    parser.add_argument("--track-hz", type=float, default=0.0, help="tracking path's unity gain in Hz, 0 for none")
    parser.add_argument("--step", type=float, default=2e-9)
    parser.add_argument("--tolerance", type=float, default=20e-12)
    parser.add_argument("--error", type=float, action="append", default=[],
                        help="product error of the trim, a fraction; prints the bandwidth budget")
    options = parser.parse_args()
    loop = Loop(icp=options.icp, kvco=options.kvco, n=options.n, r=options.r, c1=options.c1, c2=options.c2,
                track_hz=options.track_hz)

    print(f"Icp {loop.icp * 1e6:.3g} uA, Kvco {loop.kvco / 1e6:.3g} MHz/V, N {loop.n:g}, "
          f"R {loop.r / 1e3:.3g} kOhm, C1 {loop.c1 * 1e12:.3g} pF, C2 {loop.c2 * 1e12:.3g} pF, "
          f"Kd Icp/pi, tracking {loop.track_hz / 1e3:g} kHz, step {options.step * 1e9:g} ns to "
          f"{options.tolerance * 1e12:g} ps")
    columns = ["fn_khz", "zeta", "bw_mhz", "peaking_db", "crossover_khz", "phase_margin_deg", "slow_tau_us", "settle_us"]
    print("corner " + " ".join(f"{name:>16}" for name in columns))
    for corner, (r_scale, c_scale) in CORNERS.items():
        figures = loop.at_corner(r_scale, c_scale).summary(options.step, options.tolerance)
        print(f"{corner:6} " + " ".join(f"{figures[name]:16.4g}" for name in columns))
    for error in options.error:
        low, high, peaking = budget(loop, error)
        print(f"Icp Kvco within {100 * error:.1f}% over tt, ss and ff: bandwidth {low / 1e6:.3f} to "
              f"{high / 1e6:.3f} MHz, peaking at most {peaking:.2f} dB")


if __name__ == "__main__":
    main()
