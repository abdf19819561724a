"""Command bench vco_noise: the phase-noise estimate at 1 MHz from 25 GHz."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from fleqo import counter, noise, stress, swing
from fleqo.benches import command_environment, emit, ngspice
from fleqo.tune import local_kvco
from fleqo.waves import MeasureError, read_raw

BENCH = Path(__file__).resolve().parents[2] / "benches" / "vco_noise.sp"
LOADS_INCLUDE = ".include vco_loads.sp"

STOP = 3.5e-9
STEPS = 20000
WINDOW = 0.8e-9
MIN_CYCLES = 16
FM_POINT = 1e6
OFFSET = 1e6
TARGET = 25e9
NEAR = 1e9

# The 25 GHz point is searched from these two points, and the pair around it
# lies HALF_SPAN either side.
SEARCH = (0.3, 0.5)
HALF_SPAN = 0.05
SETTING_RANGE = (0.05, 1.15)

INJECT = 20e-6
# into each bias node of the core, a few tens of mV behind its source impedance
INJECT_BIAS = 0.3e-3
SUPPLY_SCALES = (0.98, 1.02)
# vcc noise at 1 MHz behind a plain LDO
SUPPLY_NOISE = 20e-9

# the core's bias nodes, each on its instance's port of the same name
BIAS = {"core": ("vco_core", "vbias_core"), "cb": ("vco_buffer", "vbias_cb")}

CORE = ("xcore.xq_p", "xcore.xq_n")
TAILS = ("xcore.xrtail_p", "xcore.xrtail_n")
FLICKER = "onoise_q.xcore.xq_p.qnpn13g2_1overfbe"
SHOT = "onoise_q.xcore.xq_p.qnpn13g2_ib"
CHIP = ("xcore", "xbias")
BIAS_CHIP = ("xcore", "xbias", "xbuffer")

ESTIMATE = "is an estimate from .noise and transients, not a periodic noise analysis"


def environment():
    folder, header, netlist, told = command_environment("SIGNOFF_TEMP")
    try:
        temp_c = float(told)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is {told!r}, not a temperature") from None
    return folder, header, netlist, temp_c


# decks

def circuit_lines():
    """The circuit of benches/vco_noise.sp, without its title and .end, vco_loads.sp by its full path."""
    kept, found = [], 0
    for line in BENCH.read_text().splitlines()[1:]:
        word = line.strip().lower()
        if word == ".end":
            continue
        if line.strip() == LOADS_INCLUDE:
            kept.append(f".include {BENCH.parent / 'vco_loads.sp'}")
            found += 1
        elif word.startswith((".include", ".lib", ".control")):
            raise MeasureError(f"{BENCH} holds '{line.strip()}', which the bench does not carry over")
        else:
            kept.append(line)
    if found != 1:
        raise MeasureError(f"{BENCH} holds '{LOADS_INCLUDE}' {found} times, not once")
    return kept


def slices(run_netlist):
    """{k: (gate_p net, gate_n net)} of every varactor slice XvarP<k>, XvarN<k> in vco_core."""
    core = [name for name, (model, _) in run_netlist.instances.items() if model == "vco_core"]
    if len(core) != 1:
        raise MeasureError(f"the bench holds {len(core)} instances of vco_core, not one")
    prefix = core[0] + "."
    gates = {}
    for element in run_netlist.elements:
        match = re.fullmatch(r"xvar([pn])(\d+)", element.own_name)
        if match and element.name == prefix + element.own_name:
            gates.setdefault(int(match[2]), {})[match[1]] = element.nets["g"]
    if not gates:
        raise MeasureError("vco_core holds no varactor XvarP<k>")
    broken = [k for k, pair in gates.items() if set(pair) != {"p", "n"}]
    if broken:
        raise MeasureError(f"varactor slices {broken} lack their P or N half")
    return {k: (gates[k]["p"], gates[k]["n"]) for k in sorted(gates)}


def bias_nets(run_netlist):
    """{"core": net, "cb": net}, each bias node as the bench names it, checked against its instance's nets."""
    found = {}
    for key, (model, net) in BIAS.items():
        nodes = [nodes for name, (kind, nodes) in run_netlist.instances.items() if kind == model]
        if len(nodes) != 1:
            raise MeasureError(f"the bench holds {len(nodes)} instances of {model}, not one")
        if net not in nodes[0]:
            raise MeasureError(f"{model} is not wired to {net}")
        found[key] = net
    return found


def deck(header, netlist, body, control):
    return "\n".join([
        "VCO phase-noise bench",
        f".include {header}",
        f".include {netlist}",
        *circuit_lines(),
        *body,
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def injection_lines(gates, bias):
    """A DC current source into both gates of each slice and into each bias node, off unless its parameter is set."""
    lines = [".param " + " ".join([f"inject_{k}=0" for k in gates] + [f"inject_{key}=0" for key in bias])]
    for k, pair in gates.items():
        lines += [f"Iinject_p{k} 0 {pair[0]} dc {{inject_{k}}}", f"Iinject_n{k} 0 {pair[1]} dc {{inject_{k}}}"]
    lines += [f"Iinject_{key} 0 {net} dc {{inject_{key}}}" for key, net in bias.items()]
    return lines


def weighted_lines(gates, weights):
    """E sources whose last node is the weighted sum of the slices' gate means."""
    lines, below = [], "0"
    for k, pair in gates.items():
        lines += [f"Eweight_p{k} weight_{k}_half {below} {pair[0]} 0 {weights[k] / 2!r}",
                  f"Eweight_n{k} weight_{k} weight_{k}_half {pair[1]} 0 {weights[k] / 2!r}"]
        below = f"weight_{k}"
    return lines, below


# the readings that each kind of run feeds, and the nets that they read
READINGS = {
    "search": ("freq",),
    "pair": ("freq", "tune", "tank", "emitter"),
    "centre": ("freq", "gates", "bias"),
    "slice": ("freq", "gates"),
    "bias": ("freq", "bias"),
    "supply": ("freq", "supply"),
}
NETS = {"freq": ("tx_p", "tx_n"), "supply": ("vcc",), "tune": ("xcore.tune",), "tank": ("xcore.base_p", "xcore.base_n"),
        "emitter": ("xcore.emit_p", "xcore.emit_n")}


def saved_nets(kind, gates, bias):
    nets = []
    for reading in READINGS[kind]:
        if reading == "gates":
            nets += [net for pair in gates.values() for net in pair]
        elif reading == "bias":
            nets += list(bias.values())
        else:
            nets += NETS[reading]
    return nets


def transient(name, setting, scale, kind, gates, bias, injected=None):
    """One run's control lines, saving only the nets that its kind of reading takes."""
    lines = [f"alterparam vtune = {setting:.6f}", f"alterparam supply_scale = {scale}"]
    lines += [f"alterparam inject_{k} = {INJECT if k == injected else 0}" for k in gates]
    lines += [f"alterparam inject_{key} = {INJECT_BIAS if key == injected else 0}" for key in bias]
    lines += ["reset", "delete all", f"save {' '.join(saved_nets(kind, gates, bias))}",
              f"stop after {STEPS}", f"tran 0.5p {STOP!r} 0 0.5p", f"write {name}.raw"]
    return lines


# readings

def tune_point(waves, kind, gates=None, bias=None):
    """The readings of one kind of run over the window: frequency, and as the kind needs them the supply,
    tune, tank swing, mean emitter, mean gate of each slice and mean of each bias node."""
    t = waves.time
    start = STOP - WINDOW
    if t[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"a run ends at {t[-1] * 1e9:.3f} ns of {STOP * 1e9:g} ns, cut short by the step cap")
    freq = counter.frequency(t, waves["tx_p"] - waves["tx_n"], start, STOP, MIN_CYCLES)
    if freq is None:
        raise MeasureError("no oscillation")

    def mean(*nets):
        return sum(swing.mean(t, waves[net], start, STOP) for net in nets) / len(nets)

    readings = {
        "supply": lambda: mean("vcc"),
        "tune": lambda: mean("xcore.tune"),
        "tank": lambda: swing.fundamental_amplitude(t, waves["xcore.base_p"] - waves["xcore.base_n"], freq, start, STOP),
        "emitter": lambda: mean("xcore.emit_p", "xcore.emit_n"),
        "gates": lambda: {k: mean(*pair) for k, pair in (gates or {}).items()},
        "bias": lambda: {key: mean(net) for key, net in (bias or {}).items()},
    }
    found = {"freq": freq}
    for reading in READINGS[kind]:
        if reading != "freq":
            found[reading] = readings[reading]()
    return found


def next_setting(curve):
    """Tune volts for TARGET on the chord of the two points nearest to it, a bracketing pair first, within SETTING_RANGE."""
    points = sorted(curve.items(), key=lambda item: abs(item[1] - TARGET))
    below = [item for item in points if item[1] <= TARGET]
    above = [item for item in points if item[1] > TARGET]
    (low, f_low), (high, f_high) = (below[0], above[0]) if below and above else points[:2]
    if f_high == f_low:
        raise MeasureError(f"vtune {low:g} and {high:g} V give one frequency")
    setting = low + (high - low) * (TARGET - f_low) / (f_high - f_low)
    return min(max(setting, SETTING_RANGE[0]), SETTING_RANGE[1])


def solve_slopes(centre, injected, key, what, sign):
    """Frequency slopes in Hz/V of the nodes under centre[key], from one injection run a node.

    A run moves every node a little through the shared bias, so the slopes solve
    df = sign * sum_k K_k dv_k over all the runs together.
    """
    order = sorted(centre[key])
    if sorted(injected) != order:
        raise MeasureError(f"injection runs for {what}s {sorted(injected)}, but the {what}s are {order}")
    moves = np.array([[injected[j][key][k] - centre[key][k] for k in order] for j in order])
    shifts = np.array([injected[j]["freq"] - centre["freq"] for j in order])
    for index, k in enumerate(order):
        if not moves[index, index] > 1e-3:
            raise MeasureError(f"the injected current moved {what} {k} by {1e3 * moves[index, index]:.3g} mV")
    try:
        slopes = np.linalg.solve(moves, sign * shifts)
    except np.linalg.LinAlgError:
        raise MeasureError(f"the injection runs do not separate the {what}s") from None
    return dict(zip(order, map(float, slopes)))


def slice_kvco(centre, injected):
    """Each slice's KVCO against its own control voltage (tune minus its gate mean), so df = -sum K dg."""
    return solve_slopes(centre, injected, "gates", "slice", -1)


def bias_kvco(centre, injected):
    """Each bias node's frequency slope against its own voltage, so df = sum K dv."""
    return solve_slopes(centre, injected, "bias", "bias node", 1)


def bias_dbc(slope_hz_per_v, density_v2_per_hz, offset_hz=OFFSET):
    """Phase noise of a bias node's noise through its frequency slope, K^2 S_v / (2 fm^2), for either sign of K."""
    if not math.isfinite(slope_hz_per_v) or slope_hz_per_v == 0:
        raise MeasureError(f"the bias node's slope is {slope_hz_per_v}")
    return noise.fm_dbc(offset_hz, abs(slope_hz_per_v), density_v2_per_hz)


def weights(kvco_by_slice):
    total = sum(kvco_by_slice.values())
    if not total > 0:
        raise MeasureError(f"the slices' KVCO adds up to {total / 1e9:.3g} GHz/V")
    return {k: value / total for k, value in kvco_by_slice.items()}


def pushing(low, high):
    """df/dvcc in Hz/V from the runs at the low and the high supply."""
    if not high["supply"] - low["supply"] > 1e-3:
        raise MeasureError(f"the supplies {low['supply']:.4f} and {high['supply']:.4f} V are not apart")
    return (high["freq"] - low["freq"]) / (high["supply"] - low["supply"])


def supply_dbc(push_hz_per_v, offset_hz=OFFSET, density=SUPPLY_NOISE):
    """Phase noise of white supply noise through the pushing: (K_push v_n)^2 / (2 fm^2)."""
    if not math.isfinite(push_hz_per_v) or push_hz_per_v == 0:
        raise MeasureError(f"the pushing is {push_hz_per_v}")
    return 10 * math.log10((push_hz_per_v * density) ** 2 / (2 * offset_hz**2))


def group(densities, members):
    missing = [name for name in members if name not in densities]
    if missing:
        raise MeasureError(f"no noise from {', '.join(missing)}")
    return sum(densities[name] for name in members)


def leeson(folder, f0, tank_swing, varactors, temp_c):
    """(Leeson term, its inputs) from the .ac and tank .noise runs at the operating point."""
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
    induced = sum(noise.input_referred(tank, f"onoise_n.{name}.nsg13_lv_nmos_igig", f0) for name in varactors)
    loss = total - core - tails - induced
    conductance, q_loaded, power, factor = noise.leeson_inputs(total, loss, slope, tank_swing, f0, temp_c)
    term = noise.leeson_dbc(OFFSET, f0, q_loaded, power, factor, temp_c)
    return term, {"q_loaded": q_loaded, "power": power, "factor": factor, "slope": slope, "conductance": conductance,
                  "total": total, "core": core, "tails": tails, "induced": induced}


def chip_density(folder, name, sources, what):
    """The chip's noise density at FM_POINT in one .noise file, each of sources making some."""
    spectra = noise.read_spectra(folder / name)
    found, _ = noise.densities_at(spectra, FM_POINT)
    chip = {device: value for device, value in found.items() if "." in device}
    density = sum(chip.values())
    if not density > 0:
        raise MeasureError(f"{what} shows no noise from the chip")
    silent = [device for device in sources if not chip.get(device, 0) > 0]
    if silent:
        raise MeasureError(f"{what}: {', '.join(silent)} make no noise in .noise")
    return density


def control_noise(folder, sources):
    """(chip density at FM_POINT, share of each control-path source, bench density, flicker corner)."""
    spectra = noise.read_spectra(folder / "vco_noise_fm.raw")
    control, _ = noise.densities_at(spectra, FM_POINT)

    # Top-level elements are the bench's loop-filter stand-in, which belongs to the PLL
    chip = {name: value for name, value in control.items() if "." in name}
    bench = sum(value for name, value in control.items() if "." not in name)
    density = sum(chip.values())
    if not density > 0:
        raise MeasureError("the control voltage shows no noise from the chip")
    silent = [name for name in sources if not chip.get(name, 0) > 0]
    if silent:
        raise MeasureError(f"the control path's {', '.join(silent)} make no noise in .noise")
    shares = {name: chip[name] / density for name in sources}
    corner = FM_POINT * (spectra.at(FLICKER, FM_POINT) / spectra.at(SHOT, FM_POINT)) ** 2
    return density, shares, bench, corner


def figures(folder, temp_c, gates, sources, runs, bias_sources):
    """Print every figure from the runs' readings and the small-signal files in folder.

    bias_sources maps each bias node to the noise sources that it reaches.
    """
    below, above = runs["below"], runs["above"]
    f0 = (below["freq"] + above["freq"]) / 2
    if abs(f0 - TARGET) > NEAR:
        raise MeasureError(f"the tune pair sits at {f0 / 1e9:.3f} GHz, over {NEAR / 1e9:g} GHz from 25 GHz")
    kvco = local_kvco({below["tune"]: below["freq"], above["tune"]: above["freq"]}, f0)
    tank_swing = (below["tank"] + above["tank"]) / 2
    varactors = [name for k in gates for name in (f"xcore.xvarp{k}", f"xcore.xvarn{k}")]

    leeson_term, tank = leeson(folder, f0, tank_swing, varactors, temp_c)
    density, shares, bench, corner = control_noise(folder, sources)
    fm = noise.fm_dbc(OFFSET, kvco, density)
    push = pushing(runs["supply_low"], runs["supply_high"])
    supply = supply_dbc(push)

    # bias nodes of the core
    slopes = bias_kvco(runs["centre"], {key: runs[f"inject_{key}"] for key in bias_sources})
    densities = {key: chip_density(folder, f"vco_noise_bias_{key}.raw", sources, f"bias node {key}")
                 for key, sources in bias_sources.items()}
    bias = {key: bias_dbc(slopes[key], densities[key]) for key in bias_sources}

    # DC and oscillating tail current
    operating = noise.read_operating_point(folder / "vco_noise_op.raw")
    tail_dc = operating["v(n.xcore.xrtail_p.nr1#flow(b_re1))"]
    emitter_dc = operating["v(xcore.emit_p)"]
    if not (tail_dc > 0 and emitter_dc > 0):
        raise MeasureError(f"no tail current at the DC point ({tail_dc} A at {emitter_dc} V)")
    tail_oscillating = tail_dc * (below["emitter"] + above["emitter"]) / 2 / emitter_dc

    emit("pn_1mhz_dbc", noise.power_sum_dbc(leeson_term, fm, supply, *bias.values()))
    print(f"pn_1mhz_dbc at 1 MHz from {f0 / 1e9:.3f} GHz {ESTIMATE}")
    emit("pn_leeson_dbc", leeson_term)
    emit("pn_fm_dbc", fm)
    emit("pn_supply_dbc", supply)
    for key, term in bias.items():
        emit(f"pn_bias_{key}_dbc", term)
    terms = {"Leeson": leeson_term, "FM": fm, "supply": supply, **{f"bias {key}": term for key, term in bias.items()}}
    largest, _ = swing.worst_max(terms)
    names = ["pn_leeson_dbc", "pn_fm_dbc", "pn_supply_dbc", *(f"pn_bias_{key}_dbc" for key in bias)]
    print(f"{', '.join(names[:-1])} and {names[-1]} are its terms, the {largest} term the largest; each {ESTIMATE}")
    print(f"pn_supply_dbc takes {SUPPLY_NOISE * 1e9:g} nV/rtHz on vcc at 1 MHz (a plain LDO) through the pushing")
    print("each pn_bias term takes its node's noise at 1 MHz from .noise through the frequency slope that a current "
          "injected into the node gives")
    for key in bias:
        emit(f"k_bias_{key}_ghz_per_v", slopes[key] / 1e9)
        emit(f"vn_bias_{key}_nv_rthz", math.sqrt(densities[key]) * 1e9)
    emit("push_ghz_per_v", push / 1e9)
    emit("f0_ghz", f0 / 1e9)
    emit("vtune_v", (below["tune"] + above["tune"]) / 2)
    emit("kvco_ghz_per_v", kvco / 1e9)
    emit("q_loaded", tank["q_loaded"])
    emit("p_carrier_dbm", 10 * math.log10(tank["power"] / 1e-3))
    emit("noise_factor", tank["factor"])
    emit("tank_swing_v", tank_swing)
    emit("tank_cap_ff", tank["slope"] / 2 * 1e15)
    emit("g_loss_ms", tank["conductance"] * 1e3)
    emit("in_total_pa", math.sqrt(tank["total"]) * 1e12)
    emit("in_core_pa", math.sqrt(tank["core"]) * 1e12)
    emit("in_tail_pa", math.sqrt(tank["tails"]) * 1e12)
    emit("in_varactor_pa", math.sqrt(tank["induced"]) * 1e12)
    emit("fm_r_ohm", density / (4 * noise.BOLTZMANN * (temp_c + noise.KELVIN)))
    for name, share in shares.items():
        emit(f"fm_share_{name.replace('.', '_')}_pct", 100 * share)
    emit("fm_share_other_pct", 100 * (1 - sum(shares.values())))
    print(f"fm shares leave out the loop-filter stand-in, {100 * bench / density:.1f}% more on top of the chip's own")
    emit("flicker_corner_mhz", corner / 1e6)
    print(f"flicker_corner_mhz is not in the estimate; fully upconverted it would add {10 * math.log10(1 + corner / OFFSET):.1f} dB")
    emit("i_tail_dc_ma", tail_dc * 1e3)
    emit("i_tail_ma", tail_oscillating * 1e3)


def main():
    folder, header, netlist, temp_c = environment()

    # slices of the netlist under test
    (folder / "vco_noise_circuit.sp").write_text(deck(header, netlist, [], []))
    circuit = stress.netlist(folder, "vco_noise_circuit.sp")
    gates = slices(circuit)
    bias = bias_nets(circuit)
    body = injection_lines(gates, bias)

    # search pair, then one more point on its chord, then the point for 25 GHz
    def search(step, settings):
        control = [line for index, setting in enumerate(settings)
                   for line in transient(f"vco_noise_search_{step}_{index}", setting, 1, "search", gates, bias)]
        ngspice(folder, f"vco_noise_search_{step}.sp", deck(header, netlist, body, control))
        return {setting: tune_point(read_raw(folder / f"vco_noise_search_{step}_{index}.raw"), "search")["freq"]
                for index, setting in enumerate(settings)}

    curve = search(0, SEARCH)
    curve.update(search(1, (next_setting(curve),)))
    setting = next_setting(curve)

    # pair, centre, one injection per slice and per bias node, and the two supplies, all about the point
    plan = {"below": (setting - HALF_SPAN, 1, "pair", None), "above": (setting + HALF_SPAN, 1, "pair", None),
            "centre": (setting, 1, "centre", None)}
    plan.update({f"inject_{k}": (setting, 1, "slice", k) for k in gates})
    plan.update({f"inject_{key}": (setting, 1, "bias", key) for key in bias})
    plan.update({"supply_low": (setting, SUPPLY_SCALES[0], "supply", None), "supply_high": (setting, SUPPLY_SCALES[1], "supply", None)})
    control = [line for name, (point, scale, kind, injected) in plan.items()
               for line in transient(f"vco_noise_{name}", point, scale, kind, gates, bias, injected)]
    ngspice(folder, "vco_noise_runs.sp", deck(header, netlist, body, control))
    runs = {}
    for name, (_, _, kind, _) in plan.items():
        try:
            runs[name] = tune_point(read_raw(folder / f"vco_noise_{name}.raw"), kind, gates, bias)
        except MeasureError as error:
            raise MeasureError(f"vco_noise_{name}: {error}") from None
    by_slice = slice_kvco(runs["centre"], {k: runs[f"inject_{k}"] for k in gates})
    share = weights(by_slice)
    for k, value in by_slice.items():
        emit(f"kvco_slice_{k}_ghz_per_v", value / 1e9)
        emit(f"weight_slice_{k}", share[k])

    # small-signal runs at the point, with the weighted control voltage
    # The noise plots are written as ascii, because their per-device vectors carry spaces in their names.
    lines, weighted = weighted_lines(gates, share)
    control = [
        f"alterparam vtune = {setting:.6f}", "reset", "set filetype=ascii",
        "op", "write vco_noise_op.raw",
        "ac lin 101 20g 30g", "write vco_noise_ac.raw v(xcore.base_p) v(xcore.base_n)",
        "noise v(xcore.base_p, xcore.base_n) Itank lin 41 20g 30g 1", "setplot previous", "write vco_noise_tank.raw",
        f"noise v(xcore.tune, {weighted}) Itank lin 2 1meg 1.01meg 1", "setplot previous", "write vco_noise_fm.raw",
    ]
    for key, net in bias.items():
        control += [f"noise v({net}) Itank lin 2 1meg 1.01meg 1", "setplot previous", f"write vco_noise_bias_{key}.raw"]
    ngspice(folder, "vco_noise_small_signal.sp", deck(header, netlist, body + lines, control))

    # every resistor and device that the control voltage sees must make noise
    control_nets = ["xcore.tune"] + [net for pair in gates.values() for net in pair]
    small_signal = stress.netlist(folder, "vco_noise_small_signal.sp")
    sources = stress.control_path(small_signal, control_nets, CHIP)
    bias_sources = {key: stress.control_path(small_signal, [net], BIAS_CHIP) for key, net in bias.items()}
    figures(folder, temp_c, gates, sources, runs, bias_sources)
    return 0


if __name__ == "__main__":
    sys.exit(main())
