"""Phase-noise arithmetic: Leeson's expression, FM from a noisy control voltage, and ngspice noise spectra."""

import math
import re
from collections import defaultdict

import numpy as np

from fleqo.waves import MeasureError, read_plots

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def _positive(**values):
    for name, value in values.items():
        if value is None or not math.isfinite(value) or not value > 0:
            raise MeasureError(f"{name} must be a positive number, not {value}")


def thermal_density(resistance_ohm, temp_c):
    """4kTR in V^2/Hz."""
    _positive(resistance_ohm=resistance_ohm, temp_k=temp_c + KELVIN)
    return 4 * BOLTZMANN * (temp_c + KELVIN) * resistance_ohm


def leeson_dbc(offset_hz, f0_hz, q_loaded, power_w, noise_factor, temp_c):
    """L(fm) = 10 log10[(2 F k T / Ps) (1 + (f0 / (2 Q fm))^2)], no flicker corner."""
    _positive(offset_hz=offset_hz, f0_hz=f0_hz, q_loaded=q_loaded, power_w=power_w, temp_k=temp_c + KELVIN)
    if not math.isfinite(noise_factor) or noise_factor < 1:
        raise MeasureError(f"a noise factor below 1 ({noise_factor}) means the tank's own noise was missed")
    floor = 2 * noise_factor * BOLTZMANN * (temp_c + KELVIN) / power_w
    return 10 * math.log10(floor * (1 + (f0_hz / (2 * q_loaded * offset_hz)) ** 2))


def fm_dbc(offset_hz, kvco_hz_per_v, density_v2_per_hz):
    """Narrowband FM from white noise on the control voltage: KVCO^2 S_v / (2 fm^2)."""
    _positive(offset_hz=offset_hz, kvco_hz_per_v=kvco_hz_per_v, density_v2_per_hz=density_v2_per_hz)
    return 10 * math.log10(kvco_hz_per_v**2 * density_v2_per_hz / (2 * offset_hz**2))


def power_sum_dbc(*terms_dbc):
    """Sum of uncorrelated terms given in dB."""
    if not terms_dbc:
        raise MeasureError("no terms to add")
    for term in terms_dbc:
        if term is None or not math.isfinite(term):
            raise MeasureError(f"a term is {term}")
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms_dbc))


def susceptance_slope(freq_hz, impedance, at_hz):
    """dB/domega of the admittance 1/Z at at_hz, in farads (2C for an LC tank)."""
    freq = np.asarray(freq_hz, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.ndim != 1 or freq.shape != impedance.shape or len(freq) < 3:
        raise MeasureError("the impedance sweep is too short or misshapen")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise MeasureError("the impedance sweep is not a clean rising sweep")
    if not freq[0] < at_hz < freq[-1]:
        raise MeasureError(f"{at_hz / 1e9:.4g} GHz lies outside the sweep ({freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz)")
    susceptance = (1 / impedance).imag
    slope = np.gradient(susceptance, 2 * np.pi * freq)
    value = float(np.interp(at_hz, freq, slope))
    if not value > 0:
        raise MeasureError(f"the susceptance falls with frequency at {at_hz / 1e9:.4g} GHz, so this is no parallel resonance")
    return value


def leeson_inputs(total_density, loss_density, slope_f, swing_v, f0_hz, temp_c):
    """(loss conductance, loaded Q, carrier power, noise factor) from the tank's noise.

    The tank's loss conductance is the one whose thermal noise matches the noise
    current of the lossy parts (Nyquist), the carrier power is that loss at the
    tank's swing, and F is the total noise current over that of the losses.
    """
    _positive(total_density=total_density, loss_density=loss_density, slope_f=slope_f, swing_v=swing_v, f0_hz=f0_hz)
    if loss_density > total_density * (1 + 1e-9):
        raise MeasureError("the loss noise exceeds the total")
    conductance = loss_density / (4 * BOLTZMANN * (temp_c + KELVIN))
    q_loaded = 2 * math.pi * f0_hz * slope_f / (2 * conductance)
    power = conductance * swing_v**2 / 2
    return conductance, q_loaded, power, total_density / loss_density


class Spectra:
    """The vectors of one frequency-domain plot, by ngspice's lower-case names."""

    def __init__(self, names, columns):
        if not names or names[0] != "frequency":
            raise MeasureError(f"the first vector is {names[0] if names else 'missing'}, not frequency")
        self.names = list(names)
        self._vectors = dict(zip(self.names, columns))
        self.frequency = self._vectors["frequency"].real

    def __contains__(self, name):
        return name in self._vectors

    def __getitem__(self, name):
        if name not in self._vectors:
            raise MeasureError(f"no vector {name} among {len(self.names)}")
        vector = self._vectors[name]
        if not np.all(np.isfinite(vector)):
            raise MeasureError(f"{name} holds nan or inf")
        return vector

    def at(self, name, freq_hz):
        """A real vector interpolated to freq_hz, which must lie in the sweep."""
        low, high = self.frequency[0], self.frequency[-1]
        if not low <= freq_hz <= high:
            raise MeasureError(f"{freq_hz / 1e9:.4g} GHz lies outside the sweep ({low / 1e9:g} to {high / 1e9:g} GHz)")
        return float(np.interp(freq_hz, self.frequency, self[name].real))

    def devices(self):
        """Names of the per-device output-noise vectors, without their generators."""
        found = [name for name in self.names if name.startswith("onoise_") and name != "onoise_spectrum"]
        listed = set(found)

        # A generator extends its device's name with _ and a label
        generators = set()
        for name in found:
            for cut in (match.start() for match in re.finditer("_", name)):
                if name[:cut] in listed:
                    generators.add(name)
                    break
        devices = [name for name in found if name not in generators]
        if not devices:
            raise MeasureError("the noise plot holds no per-device vectors (pts_per_summary missing)")
        return devices


def instance(device):
    """The circuit instance that a per-device noise vector belongs to.

    onoise_n.xcore.xrtail_p.nr1 is the rppd xcore.xrtail_p, and onoise_rloop is
    the top-level rloop.
    """
    name = device.removeprefix("onoise_")
    parts = name.split(".")
    if len(parts) < 3:
        return name
    return ".".join(parts[1:-1])


def input_referred(spectra, name, freq_hz):
    """One vector's noise power density at freq_hz, referred to the input source."""
    gain = spectra.at("onoise_spectrum", freq_hz) / spectra.at("inoise_spectrum", freq_hz)
    if not gain > 0:
        raise MeasureError(f"no gain from the input at {freq_hz / 1e9:.4g} GHz")
    return (spectra.at(name, freq_hz) / gain) ** 2


def densities_at(spectra, freq_hz, input_referred=False):
    """Noise power density of each instance at freq_hz, in V^2/Hz or, input-referred, A^2/Hz or V^2/Hz.

    The instances' powers must add up to the total, so a device that ngspice
    left out can't go unnoticed.
    """
    total = spectra.at("onoise_spectrum", freq_hz) ** 2
    if not total > 0:
        raise MeasureError(f"no output noise at {freq_hz / 1e9:.4g} GHz")
    by_instance = defaultdict(float)
    for device in spectra.devices():
        by_instance[instance(device)] += spectra.at(device, freq_hz) ** 2
    added = sum(by_instance.values())
    if abs(added / total - 1) > 1e-3:
        raise MeasureError(f"the devices add up to {added / total:.4f} of the total output noise")
    scale = 1.0
    if input_referred:
        scale = (spectra.at("inoise_spectrum", freq_hz) / spectra.at("onoise_spectrum", freq_hz)) ** 2
    return {name: value * scale for name, value in by_instance.items()}, total * scale


def _read_ascii(path):
    """Names and columns of the one plot of a raw file, real or complex."""
    plots = read_plots(path)
    if len(plots) != 1:
        raise MeasureError(f"{path} holds {len(plots)} plots, not one")
    _, names, values = plots[0]
    return names, list(values.T)


def read_spectra(path):
    """A noise or .ac plot written as ascii."""
    spectra = Spectra(*_read_ascii(path))
    if len(spectra.frequency) > 1 and np.any(np.diff(spectra.frequency) <= 0):
        raise MeasureError(f"{path}: the frequency does not rise")
    return spectra


def read_operating_point(path):
    """The vectors of an operating point written as ascii, as numbers."""
    names, columns = _read_ascii(path)
    if len(columns[0]) != 1:
        raise MeasureError(f"{path} holds {len(columns[0])} points, not one operating point")
    return {name: float(column[0].real) for name, column in zip(names, columns)}
