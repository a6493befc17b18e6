"""Line model of witness-edge, from block runs at one corner (doc/model.rst)."""

from dataclasses import dataclass, field

import numpy as np
from scipy import linalg, special

from measure.errors import MeasureError

PIXELS = 32
STEP_RATIO = 10.0


def _finite(name, values, ndim):
    values = np.asarray(values, dtype=float)
    if values.ndim != ndim:
        raise MeasureError(f"{name}: expected {ndim} dimensions, got shape {values.shape}")
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: empty or not finite")
    return values


def _increasing(name, values):
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name}: grid must increase strictly")
    return values


@dataclass
class Law:
    """A block's current or voltage against a small-signal variable, one row per light level.

    x is the swept variable, level the photocurrent of each row, y[row, x].
    """

    x: np.ndarray
    level: np.ndarray
    y: np.ndarray

    def __post_init__(self):
        self.x = _increasing("law grid", _finite("law grid", self.x, 1))
        self.level = _increasing("law levels", _finite("law levels", self.level, 1))
        self.y = _finite("law values", self.y, 2)
        if self.y.shape != (self.level.size, self.x.size):
            raise MeasureError(f"law values: shape {self.y.shape}, grid {self.level.size} x {self.x.size}")

    def _row(self, value, level):
        """Values and slopes at points (value, level), linear in x and in log10(level) between rows."""
        value = np.asarray(value, dtype=float)
        level = np.broadcast_to(np.asarray(level, dtype=float), value.shape)
        if np.any(value < self.x[0]) or np.any(value > self.x[-1]):
            worst = value.flat[np.argmax(np.abs(value))]
            raise MeasureError(f"law evaluated at {worst:.4g}, outside its sweep {self.x[0]:.4g}..{self.x[-1]:.4g}")
        position = np.interp(np.log10(level), np.log10(self.level), np.arange(self.level.size))
        low = np.minimum(np.floor(position).astype(int), self.level.size - 2)
        weight = position - low
        k = np.clip(np.searchsorted(self.x, value) - 1, 0, self.x.size - 2)
        y0 = (1 - weight) * self.y[low, k] + weight * self.y[low + 1, k]
        y1 = (1 - weight) * self.y[low, k + 1] + weight * self.y[low + 1, k + 1]
        slope = (y1 - y0) / (self.x[k + 1] - self.x[k])
        return y0 + slope * (value - self.x[k]), slope

    def __call__(self, value, level):
        return self._row(value, level)[0]

    def slope(self, value, level):
        return self._row(value, level)[1]


@dataclass
class Photoreceptor:
    """Node voltage of the diode stack against log10 of its photocurrent (DC sweep)."""

    log_current: np.ndarray
    voltage: np.ndarray

    def __post_init__(self):
        self.log_current = _increasing("photoreceptor grid", _finite("photoreceptor grid", self.log_current, 1))
        self.voltage = _finite("photoreceptor voltage", self.voltage, 1)
        if self.voltage.shape != self.log_current.shape:
            raise MeasureError("photoreceptor: voltage and current differ in length")
        if np.any(np.diff(self.voltage) >= 0):
            raise MeasureError("photoreceptor: voltage must fall as light rises")

    def __call__(self, current):
        current = np.asarray(current, dtype=float)
        if np.any(current <= 0):
            raise MeasureError("photoreceptor: photocurrent must be positive")
        log = np.log10(current)
        if np.any(log < self.log_current[0]) or np.any(log > self.log_current[-1]):
            raise MeasureError("photoreceptor: photocurrent outside its sweep")
        return np.interp(log, self.log_current, self.voltage)

    def level(self, voltage):
        """Photocurrent that puts the stack at this voltage."""
        return 10 ** np.interp(-voltage, -self.voltage, self.log_current)

    def slope_mv(self, current):
        """Log slope in mV a decade, the magnitude of a one-decade difference centred on current."""
        return 1000 * float(self(current / np.sqrt(10)) - self(current * np.sqrt(10)))


@dataclass
class Readout:
    """Readout line at the preamplifier's gates at the strobe, from the pixel's bp - bn.

    line = gain*(b_k + half*(b_held - b_k) + read*(b_before - b_k)) + offset, where b_held is the
    level left on pixel k's half-line by the pixel read there before it and b_before is the level
    on the preamplifier's gates from the pixel read just before. Both residuals come from a
    readout block run with the edge bench's timing.
    """

    gain: float
    half: float
    read: float
    offset: float

    def __post_init__(self):
        for name in ("gain", "half", "read", "offset"):
            if not np.isfinite(getattr(self, name)):
                raise MeasureError(f"readout {name} is not finite")
        if not 0.5 < self.gain < 1.5:
            raise MeasureError(f"readout gain {self.gain:.4g} is not near one")

    def scan(self, outputs, order, joined_from_start=2):
        """Line values of each pixel read in order; the first two are joined from the start."""
        outputs = np.asarray(outputs, dtype=float)
        values = {}
        for j, k in enumerate(order):
            b = outputs[k]
            held = outputs[order[j - 2]] if j >= joined_from_start else b
            before = outputs[order[j - 1]] if j >= 1 else b
            values[k] = self.gain * (b + self.half * (held - b) + self.read * (before - b)) + self.offset
        return values


@dataclass
class Window:
    """Input-referred trip points of the two latches (V), with the spreads of one chip's trip points
    and of each pixel's reading.

    The latches' own offsets move the two trip points together (width, from the ladder and the
    latches) or apart (shift, from the preamp's input offset, which raises one and lowers the
    other). offset_sigma is the fixed pattern of the pixels at the readout line and noise the
    read noise of one pixel.
    """

    trip_up: float
    trip_dn: float
    width_sigma: float = 0.0
    shift_sigma: float = 0.0
    offset_sigma: float = 0.0
    noise: float = 0.0

    def __post_init__(self):
        for name in ("trip_up", "trip_dn", "width_sigma", "shift_sigma", "offset_sigma", "noise"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise MeasureError(f"window {name} must be finite and not negative, got {value!r}")
        if self.trip_up == 0 or self.trip_dn == 0:
            raise MeasureError("window: a trip point of zero")


@dataclass
class Line:
    """The blocks of one corner."""

    photoreceptor: Photoreceptor
    follower: Law       # current into node against node - ph
    link: Law           # current from node_r to node against node_r - node, by common-mode level
    bipolar: Law        # bp - bn against node - ph
    readout: Readout
    window: Window
    pixels: int = PIXELS
    notes: dict = field(default_factory=dict)

    # network

    def network(self, currents, tolerance=1e-9, iterations=60):
        """Node voltages of the dummies and pixels (left dummy first) for the given photocurrents.

        Kirchhoff at node i: F(v_i - ph_i) + I_link(v_i+1 - v_i) - I_link(v_i - v_i-1) = 0. Each end
        dummy follows its end pixel's photoreceptor and has one link, to that end pixel.
        """
        currents = np.asarray(currents, dtype=float)
        if currents.shape != (self.pixels,):
            raise MeasureError(f"network: {self.pixels} photocurrents expected, got shape {currents.shape}")
        ph_pixels = self.photoreceptor(currents)
        ph = np.concatenate(([ph_pixels[0]], ph_pixels, [ph_pixels[-1]]))
        level = np.concatenate(([currents[0]], currents, [currents[-1]]))
        v = ph.copy()
        nodes = v.size

        for _ in range(iterations):
            follower, follower_slope = self.follower._row(v - ph, level)
            common = self.photoreceptor.level(0.5 * (v[1:] + v[:-1]))
            link, link_slope = self.link._row(v[1:] - v[:-1], common)
            residual = follower.copy()
            residual[:-1] += link
            residual[1:] -= link
            diagonal = follower_slope.copy()
            diagonal[:-1] -= link_slope
            diagonal[1:] -= link_slope
            banded = np.zeros((3, nodes))
            banded[0, 1:] = link_slope
            banded[1] = diagonal
            banded[2, :-1] = link_slope
            delta = linalg.solve_banded((1, 1), banded, -residual)
            v += np.clip(delta, -0.05, 0.05)
            if np.max(np.abs(delta)) < tolerance:
                return v, ph
        raise MeasureError("network: Newton iteration did not converge")

    def outputs(self, currents):
        """Differential bipolar outputs bp - bn of the pixels."""
        v, ph = self.network(currents)
        return self.bipolar(v[1:-1] - ph[1:-1], np.asarray(currents, dtype=float))

    # edge

    def step(self, i_dark, step_dir, step_at=16):
        """Photocurrents of a 10:1 step between pixels step_at - 1 and step_at (step_dir 0: flat)."""
        k = np.arange(self.pixels)
        if step_dir > 0:
            bright = k >= step_at
        elif step_dir < 0:
            bright = k < step_at
        else:
            bright = np.zeros(self.pixels, dtype=bool)
        return i_dark * np.where(bright, STEP_RATIO, 1.0)

    def edge(self, i_dark, step_dir, step_at=16):
        """Line values at the preamplifier input of the edge bench's four reads (pixels 14 to 17)."""
        order = [step_at - 2, step_at - 1, step_at, step_at + 1]
        outputs = self.outputs(self.step(i_dark, step_dir, step_at))
        return self.readout.scan(outputs, order)

    def scan(self, currents):
        """Line values of every pixel in a whole scan, pixel 0 first."""
        outputs = self.outputs(currents)
        values = self.readout.scan(outputs, list(range(self.pixels)))
        return np.array([values[k] for k in range(self.pixels)])


def edge_peak(values, step_dir, step_at=16):
    """Smaller of the bright edge pixel's value and the dark one's negated value (V)."""
    if step_dir not in (1, -1):
        raise MeasureError(f"step_dir must be +1 or -1, got {step_dir!r}")
    bright, dark = (step_at, step_at - 1) if step_dir == 1 else (step_at - 1, step_at)
    return min(values[bright], -values[dark])


def next_ratio(values, step_dir, step_at=16):
    """Larger share of the pixel beyond each edge pixel in that edge pixel's value."""
    if step_dir not in (1, -1):
        raise MeasureError(f"step_dir must be +1 or -1, got {step_dir!r}")
    bright, dark = (step_at, step_at - 1) if step_dir == 1 else (step_at - 1, step_at)
    outward = bright - dark
    return max(abs(values[bright + outward] / values[bright]), abs(values[dark - outward] / values[dark]))


# linear network


def linear_network(ph, space_constant):
    """(1 - L^2 d^2/dx^2) v = ph on the pixels with an end dummy at each side that follows its end
    pixel's photoreceptor, solved exactly. Returns the pixels' nodes."""
    ph = np.asarray(ph, dtype=float)
    if ph.ndim != 1 or ph.size < 2:
        raise MeasureError("linear_network: need a line of at least two pixels")
    if not space_constant > 0:
        raise MeasureError("linear_network: space constant must be positive")
    drive = np.concatenate(([ph[0]], ph, [ph[-1]]))
    nodes = drive.size
    a = space_constant**2
    banded = np.zeros((3, nodes))
    banded[0, 1:] = -a
    banded[2, :-1] = -a
    banded[1] = 1 + 2 * a
    banded[1, 0] = banded[1, -1] = 1 + a
    return linalg.solve_banded((1, 1), banded, drive)[1:-1]


def decay_ratio(space_constant):
    """Per-pixel decay r of the discrete network: r + 1/r - 2 = 1/L^2, r < 1."""
    if not space_constant > 0:
        raise MeasureError("decay_ratio: space constant must be positive")
    s = 1 / space_constant**2
    return 1 + s / 2 - np.sqrt(s + s * s / 4)


def space_constant(ratio):
    """Space constant from the decay ratio of neighbouring deviations."""
    if not 0 < ratio < 1:
        raise MeasureError(f"space_constant: decay ratio {ratio!r} must lie in (0, 1)")
    return 1 / np.sqrt(ratio + 1 / ratio - 2)


# flags and yield


def right_probability(means, kinds, window, trip_shift_up=0.0, trip_shift_dn=0.0):
    """Probability that every pixel of one scan is flagged right, for given trip shifts.

    kinds: +1 for a pixel that must set up, -1 for dn, 0 for neither. Each pixel's reading carries
    its own Gaussian offset (fixed pattern and read noise together).
    """
    means = np.asarray(means, dtype=float)
    kinds = np.asarray(kinds)
    sigma = np.hypot(window.offset_sigma, window.noise)
    up = window.trip_up + trip_shift_up
    dn = -(window.trip_dn + trip_shift_dn)
    if sigma == 0:
        above = (means > up).astype(float)
        below = (means < dn).astype(float)
    else:
        above = 0.5 * special.erfc((up - means) / (sigma * np.sqrt(2)))
        below = 0.5 * special.erfc((means - dn) / (sigma * np.sqrt(2)))
    right = np.where(kinds > 0, above, np.where(kinds < 0, below, 1 - above - below))
    right = np.clip(right, 0.0, 1.0)
    return float(np.prod(right))


def line_yield(means, kinds, window, points=9):
    """Probability that a scan is right, averaged over the chip's trip-point width and shift,
    which hold for the whole line (Gauss-Hermite over each)."""
    nodes, weights = np.polynomial.hermite_e.hermegauss(points)
    weights = weights / weights.sum()
    width = [(0.0, 1.0)] if window.width_sigma == 0 else list(zip(nodes * window.width_sigma, weights))
    shift = [(0.0, 1.0)] if window.shift_sigma == 0 else list(zip(nodes * window.shift_sigma, weights))
    total = 0.0
    for w, weight_w in width:
        for d, weight_d in shift:
            total += weight_w * weight_d * right_probability(means, kinds, window, w + d, w - d)
    return total


def step_kinds(pixels, step_dir, step_at):
    """Which pixels of a step must flag: +1 up on the bright edge pixel, -1 dn on the dark one."""
    kinds = np.zeros(pixels, dtype=int)
    if step_dir != 0:
        bright, dark = (step_at, step_at - 1) if step_dir > 0 else (step_at - 1, step_at)
        kinds[bright], kinds[dark] = 1, -1
    return kinds
