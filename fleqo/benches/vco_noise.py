"""Figures of the vco_noise bench: the phase-noise estimate at 1 MHz from 25 GHz."""

import math
import os
import sys

from fleqo import counter, noise, swing
from fleqo.benches import emit, load, run_folder
from fleqo.waves import MeasureError

# Must match the deck's tran and noise lines
STOP = 3.5e-9
FM_POINT = 1e6

WINDOW = 0.8e-9
MIN_CYCLES = 16
OFFSET = 1e6
TARGET = 25e9
NEAR = 1e9

CORE = ("xcore.xq_p", "xcore.xq_n")
TAILS = ("xcore.xrtail_p", "xcore.xrtail_n")
INDUCED = ("onoise_n.xcore.xvarp.nsg13_lv_nmos_igig", "onoise_n.xcore.xvarn.nsg13_lv_nmos_igig")
FLICKER = "onoise_q.xcore.xq_p.qnpn13g2_1overfbe"
SHOT = "onoise_q.xcore.xq_p.qnpn13g2_ib"

# resistors feeding the varactors' control voltage, by share
TUNE_PATH = {
    "tune": ("xcore.xrtune",),
    "gate": ("xcore.xrgate_p", "xcore.xrgate_n"),
    "vvar": ("xcore.xrvar_top", "xcore.xrvar_bot"),
}

ESTIMATE = "is an estimate from .noise (Leeson and tune-path FM), not a periodic noise analysis"


def corner_temperature():
    told = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(told)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_TEMP is {told!r}, not a temperature") from None


def tune_point(name):
    """(tune volts at the varactors, frequency, tank swing in volts peak, mean emitter volts) of one transient."""
    waves = load(name, STOP)
    t = waves.time
    start = STOP - WINDOW
    freq = counter.frequency(t, waves["tx_p"] - waves["tx_n"], start, STOP, MIN_CYCLES)
    if freq is None:
        raise MeasureError(f"{name}: no oscillation")
    tune = swing.mean(t, waves["xcore.tune"], start, STOP)
    tank = swing.fundamental_amplitude(t, waves["xcore.base_p"] - waves["xcore.base_n"], freq, start, STOP)
    emitter = (swing.mean(t, waves["xcore.emit_p"], start, STOP) + swing.mean(t, waves["xcore.emit_n"], start, STOP)) / 2
    return tune, freq, tank, emitter


def group(densities, members):
    missing = [name for name in members if name not in densities]
    if missing:
        raise MeasureError(f"no noise from {', '.join(missing)}")
    return sum(densities[name] for name in members)


def main():
    folder = run_folder()
    temp_c = corner_temperature()

    # pair around 25 GHz
    below = tune_point("vco_noise_below.raw")
    above = tune_point("vco_noise_above.raw")
    f0 = (below[1] + above[1]) / 2
    if abs(f0 - TARGET) > NEAR:
        raise MeasureError(f"the tune pair sits at {f0 / 1e9:.3f} GHz, over {NEAR / 1e9:g} GHz from 25 GHz")
    kvco = noise.kvco(below[:2], above[:2])
    tank_swing = (below[2] + above[2]) / 2

    # tank at the DC operating point
    ac = noise.read_spectra(folder / "vco_noise_ac.raw")
    impedance = ac["v(xcore.base_p)"] - ac["v(xcore.base_n)"]
    slope = noise.susceptance_slope(ac.frequency, impedance, f0)
    tank = noise.read_spectra(folder / "vco_noise_tank.raw")
    injected, total = noise.densities_at(tank, f0, input_referred=True)
    core = group(injected, CORE)
    tails = group(injected, TAILS)

    # The varactors' induced gate noise comes with no loss in their quasi-static
    # admittance, so the transient's swing never paid for it. It is counted with
    # the excess noise, and as tank loss it would put Q near 3.
    induced = sum(noise.input_referred(tank, name, f0) for name in INDUCED)
    loss = total - core - tails - induced
    conductance, q_loaded, power, factor = noise.leeson_inputs(total, loss, slope, tank_swing, f0, temp_c)
    leeson = noise.leeson_dbc(OFFSET, f0, q_loaded, power, factor, temp_c)

    # tune path at 1 MHz
    # Top-level elements are the bench's loop-filter stand-in, which belongs to the PLL.
    fm_spectra = noise.read_spectra(folder / "vco_noise_fm.raw")
    control, _ = noise.densities_at(fm_spectra, FM_POINT)
    chip = {name: value for name, value in control.items() if "." in name}
    bench = sum(value for name, value in control.items() if "." not in name)
    density = sum(chip.values())
    fm = noise.fm_dbc(OFFSET, kvco, density)
    shares = {key: group(chip, members) / density for key, members in TUNE_PATH.items()}
    shares["other"] = 1 - sum(shares.values())

    # base-current 1/f corner of the core pair
    corner = FM_POINT * (fm_spectra.at(FLICKER, FM_POINT) / fm_spectra.at(SHOT, FM_POINT)) ** 2

    # DC and oscillating tail current
    operating = noise.read_operating_point(folder / "vco_noise_op.raw")
    tail_dc = operating["v(n.xcore.xrtail_p.nr1#flow(b_re1))"]
    emitter_dc = operating["v(xcore.emit_p)"]
    if not (tail_dc > 0 and emitter_dc > 0):
        raise MeasureError(f"no tail current at the DC point ({tail_dc} A at {emitter_dc} V)")
    tail_oscillating = tail_dc * (below[3] + above[3]) / 2 / emitter_dc

    total_dbc = noise.power_sum_dbc(leeson, fm)
    emit("pn_1mhz_dbc", total_dbc)
    print(f"pn_1mhz_dbc at 1 MHz from {f0 / 1e9:.3f} GHz {ESTIMATE}")
    emit("pn_leeson_dbc", leeson)
    emit("pn_fm_dbc", fm)
    dominant, _ = swing.worst_max({"Leeson": leeson, "FM": fm})
    print(f"pn_leeson_dbc and pn_fm_dbc are its terms, the {dominant} term the larger; each {ESTIMATE}")
    emit("f0_ghz", f0 / 1e9)
    emit("vtune_v", (below[0] + above[0]) / 2)
    emit("kvco_ghz_per_v", kvco / 1e9)
    emit("q_loaded", q_loaded)
    emit("p_carrier_dbm", 10 * math.log10(power / 1e-3))
    emit("noise_factor", factor)
    emit("tank_swing_v", tank_swing)
    emit("tank_cap_ff", slope / 2 * 1e15)
    emit("g_loss_ms", conductance * 1e3)
    emit("in_total_pa", math.sqrt(total) * 1e12)
    emit("in_core_pa", math.sqrt(core) * 1e12)
    emit("in_tail_pa", math.sqrt(tails) * 1e12)
    emit("in_varactor_pa", math.sqrt(induced) * 1e12)
    emit("fm_r_ohm", density / (4 * noise.BOLTZMANN * (temp_c + noise.KELVIN)))
    for key, share in shares.items():
        emit(f"fm_share_{key}_pct", 100 * share)
    print(f"fm shares leave out the loop-filter stand-in, {100 * bench / density:.1f}% more on top of the chip's own")
    emit("flicker_corner_mhz", corner / 1e6)
    print(f"flicker_corner_mhz is not in the estimate; fully upconverted it would add {10 * math.log10(1 + corner / OFFSET):.1f} dB")
    emit("i_tail_dc_ma", tail_dc * 1e3)
    emit("i_tail_ma", tail_oscillating * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
