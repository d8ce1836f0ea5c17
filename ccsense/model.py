"""Small-signal and dc macromodel of the ccsense conveyor, with its output noise.

The port relations follow the CCII+ macromodel of the textbook chapter *CMOS Current
Conveyor* (Chapter 5, in Turkish), section 5.5: a Y port of ry and cy, an X port whose
impedance rises like an inductor, a voltage gain from Y to X and a Z current that
copies iX into the core's own output admittance. The parameters come from block
benches of the transistors (ccsense.fit), so every figure of this module is a model
figure. Its noise is an estimate from .noise of the transistors, each group referred
to where it enters. ``s`` is the complex frequency in rad/s throughout.
"""

import math
from dataclasses import asdict, dataclass, fields, replace

import numpy as np

from ccsense.measure import f3db

BOLTZMANN = 1.380649e-23
TWO_PI = 2 * math.pi


class ModelError(Exception):
    pass


# port relations

def pole(s, frequency):
    return 1 + s / (TWO_PI * frequency)


def pole_pair(s, frequency, q):
    normalised = s / (TWO_PI * frequency)
    return 1 + normalised / q + normalised * normalised


def voltage_gain(s, beta, f_beta, f_beta_zero, f_beta2):
    """vx/vy with the x port open: a pole-zero doublet and a far pole."""
    return beta * pole(s, f_beta_zero) / (pole(s, f_beta) * pole(s, f_beta2))


def y_admittance(s, gy, cy, cy1, f_y1, gy2, f_y2, q_y2):
    """gy and cy, a capacitance cy1 that fades above f_y1, and a band-pass conductance gy2."""
    band = s / (TWO_PI * f_y2)
    return gy + s * cy + s * cy1 / pole(s, f_y1) + gy2 * band / pole_pair(s, f_y2, q_y2)


def x_impedance(s, rx, lx, rp, l2, r2, cx):
    """rx in series with two inductive sections (lx with rp, l2 with r2), all across cx."""
    branch = rx + s * lx * rp / (rp + s * lx) + s * l2 * r2 / (r2 + s * l2)
    return 1 / (1 / branch + s * cx)


def z_admittance(s, ro, co, mo, f_o):
    """Output admittance of the core at Z, whose s^2 term gives the cascode's negative conductance."""
    return 1 / ro + s * co + s * s * mo / pole(s, f_o)


def current_gain(s, alpha, f_d2, q_d2, f_zero):
    """iZ/iX through the pole pair of D2 with the mirror loop and a right-half-plane zero."""
    return alpha * (1 - s / (TWO_PI * f_zero)) / pole_pair(s, f_d2, q_d2)


def buffer_response(s, buffer_gain, f_buffer, f_buffer2, f_buffer_zero):
    """out/in of the buffer into 1 pF."""
    return buffer_gain * pole(s, f_buffer_zero) / (pole(s, f_buffer) * pole(s, f_buffer2))


def buffer_admittance(s, response, cgd_buffer, cgs_buffer):
    """Input of the source follower, whose cgs sees only what the output does not follow."""
    return s * (cgd_buffer + cgs_buffer * (1 - response))


# noise

@dataclass(frozen=True)
class Noise:
    """Spectral density white * (1 + corner / f) / (1 + (f / roll_off)^2), in V^2/Hz or A^2/Hz."""

    white: float
    corner: float
    roll_off: float = math.inf

    def density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.white * (1 + self.corner / frequency) / (1 + (frequency / self.roll_off) ** 2)


def integrated_noise(frequency, density):
    """rms of a density in V/sqrt(Hz) over the frequencies given, trapezoidal in power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(density) != len(frequency) or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise: frequencies must ascend, one density each")
    return float(math.sqrt(np.trapezoid(density ** 2, frequency)))


# the conveyor

@dataclass(frozen=True)
class Conveyor:
    # dc port relations: vx = beta vy + offset - rx ix, iz = alpha ix + z_offset
    alpha: float
    z_offset: float
    beta: float
    offset: float

    f_beta: float
    f_beta_zero: float
    f_beta2: float

    gy: float
    cy: float
    cy1: float
    f_y1: float
    gy2: float
    f_y2: float
    q_y2: float

    rx: float
    lx: float
    rp: float
    l2: float
    r2: float
    cx: float

    ro: float
    co: float
    mo: float
    f_o: float

    f_d2: float
    q_d2: float
    f_zero: float

    buffer_gain: float
    f_buffer: float
    f_buffer2: float
    f_buffer_zero: float
    cgd_buffer: float
    cgs_buffer: float

    rx_load: float
    rz_load: float
    source: float = 1e3

    # noise groups, each referred to where it enters; the bias lines' noise straight at out
    temperature: float = 300.15
    follower_noise: Noise = Noise(0.0, 0.0)
    mirror_noise: Noise = Noise(0.0, 0.0)
    buffer_noise: Noise = Noise(0.0, 0.0)
    bias_noise: Noise = Noise(0.0, 0.0)
    rx_noise: Noise | None = None
    rz_noise: Noise | None = None

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, float) and not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is not finite")
        positive = ("rx_load", "rz_load", "source", "ro", "f_beta", "f_beta_zero", "f_beta2", "f_y1",
                    "f_y2", "q_y2", "f_o", "f_d2", "q_d2", "f_zero", "f_buffer", "f_buffer2",
                    "f_buffer_zero", "temperature")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ModelError(f"parameter {name} must be positive")

    # ports

    def voltage_gain(self, s):
        return voltage_gain(s, self.beta, self.f_beta, self.f_beta_zero, self.f_beta2)

    def y_admittance(self, s):
        return y_admittance(s, self.gy, self.cy, self.cy1, self.f_y1, self.gy2, self.f_y2, self.q_y2)

    def x_impedance(self, s):
        return x_impedance(s, self.rx, self.lx, self.rp, self.l2, self.r2, self.cx)

    def z_admittance(self, s):
        return z_admittance(s, self.ro, self.co, self.mo, self.f_o)

    def current_gain(self, s):
        return current_gain(s, self.alpha, self.f_d2, self.q_d2, self.f_zero)

    def buffer_response(self, s):
        return buffer_response(s, self.buffer_gain, self.f_buffer, self.f_buffer2, self.f_buffer_zero)

    def buffer_admittance(self, s):
        return buffer_admittance(s, self.buffer_response(s), self.cgd_buffer, self.cgs_buffer)

    # paths to out

    def y_share(self, s):
        """vy per volt of the y source, through the source resistance."""
        return 1 / (1 + self.source * self.y_admittance(s))

    def z_impedance(self, s):
        return 1 / (1 / self.rz_load + self.z_admittance(s) + self.buffer_admittance(s))

    def x_path(self, s):
        """out per volt in series with the x port (follower noise, rx noise)."""
        return self.current_gain(s) * self.z_impedance(s) * self.buffer_response(s) / (
            self.x_impedance(s) + self.rx_load)

    def z_path(self, s):
        """out per ampere into z."""
        return self.z_impedance(s) * self.buffer_response(s)

    def transfer(self, frequency):
        """out per volt of the y source."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return self.y_share(s) * self.voltage_gain(s) * self.x_path(s)

    def bandwidth(self, start=1e4, stop=2e9, points_per_decade=200):
        """-3 dB frequency from the y source to out, against the response at start."""
        frequency = np.logspace(math.log10(start), math.log10(stop),
                                int(points_per_decade * math.log10(stop / start)) + 1)
        return f3db(frequency, np.abs(self.transfer(frequency)))

    # dc

    def x_current(self, vy):
        """iX for vy at the y pin."""
        return (self.beta * np.asarray(vy, dtype=float) + self.offset) / (self.rx_load + self.rx)

    def z_current(self, ix):
        return self.alpha * np.asarray(ix, dtype=float) + self.z_offset

    def transfer_error(self, ix):
        """iZ/iX - 1 in %."""
        ix = np.asarray(ix, dtype=float)
        return 100 * (self.z_current(ix) / ix - 1)

    def worst_transfer_error(self, low=5e-6, high=50e-6, points=91):
        """Worst |iZ/iX - 1| in % over iX from low to high."""
        return float(np.max(np.abs(self.transfer_error(np.linspace(low, high, points)))))

    # noise

    def thermal_noise(self):
        """Thermal noise of Rx and the source as series voltages, of Rz as a current."""
        kt4 = 4 * BOLTZMANN * self.temperature
        return {"rx": Noise(kt4 * self.rx_load, 0.0), "rz": Noise(kt4 / self.rz_load, 0.0),
                "source": Noise(kt4 * self.source, 0.0)}

    def noise_terms(self, frequency):
        """Output noise density of each group, in V^2/Hz."""
        frequency = np.asarray(frequency, dtype=float)
        s = 2j * math.pi * frequency
        thermal = self.thermal_noise()
        rx_noise = self.rx_noise or thermal["rx"]
        rz_noise = self.rz_noise or thermal["rz"]
        x_gain = np.abs(self.x_path(s)) ** 2
        z_gain = np.abs(self.z_path(s)) ** 2
        return {
            "source": thermal["source"].white * np.abs(self.transfer(frequency)) ** 2,
            "followers": self.follower_noise.density(frequency) * x_gain,
            "rx": rx_noise.density(frequency) * x_gain,
            "mirror": self.mirror_noise.density(frequency) * z_gain,
            "rz": rz_noise.density(frequency) * z_gain,
            "buffer": self.buffer_noise.density(frequency) * np.abs(self.buffer_response(s)) ** 2,
            "bias": self.bias_noise.density(frequency),
        }

    def output_noise(self, frequency):
        """Output noise density at out, in V/sqrt(Hz)."""
        return np.sqrt(sum(self.noise_terms(frequency).values()))

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, values):
        known = {field.name for field in fields(cls)}
        unknown = set(values) - known
        if unknown:
            raise ModelError(f"unknown parameters {sorted(unknown)}")
        noise = {name: Noise(**value) for name, value in values.items()
                 if name.endswith("_noise") and value is not None}
        try:
            return cls(**{**values, **noise})
        except TypeError as error:
            raise ModelError(f"incomplete parameters ({error})") from None
