"""Model bench: block runs at one corner, the model's fit, and the model in Verilator against the transistors."""

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fleqo import counter, sensitivity, stress, swing, tank
from fleqo.benches import command_environment, emit, ngspice
from fleqo.benches.vco_band import MIN_CYCLES, STOP, WINDOW, tap_current
from fleqo.tune import TUNE_TOLERANCE, tune_figures
from fleqo.waves import MeasureError, read_raw

ROOT = Path(__file__).resolve().parents[2]

FIT_POINTS = (0.0, 1.2)
CHECK_POINTS = (0.15, 0.3, 0.6)
# S(f) is searched at the band's edges and centre
THRESHOLD_FREQUENCIES = (23.8e9, 25e9, 26.2e9)

# The 25 GHz threshold lay between -38 and -21 dBm over the corners, so its search
# starts from a bracket of -46 to -14 dBm. Five halvings give the full search's
# 1 dB in six runs, against seven from 0 dBm, and a threshold outside the bracket
# moves it.
MIDDLE_PRIOR_DBM = -30.0
MIDDLE_HALF_DB = 16.0
MIDDLE_STEPS = 5

# C-V grid around the gate bias, wide enough for the largest gate swing
CV_TUNE = np.round(np.arange(-0.1, 1.301, 0.1), 3)
CV_GATE_SPAN = 0.5
CV_GATE_STEP = 0.05
CV_HZ = 1e9

NGSPICE_STEPS = 20000


def environment():
    return command_environment("SIGNOFF_VDD")[:3]


def vco_core_cards(netlist):
    """vco_core's element lines as the netlist under test has them, in lower case, '+' lines joined."""
    subckts = {}
    stress._read(Path(netlist), [], subckts, set(), False, stress._kit_root(), frozenset())
    if "vco_core" not in subckts:
        raise MeasureError(f"{netlist} defines no vco_core")
    return subckts["vco_core"].body


def varactor_slices(netlist):
    """Each varactor slice of vco_core: its number, its two varactor lines, its coupling capacitor and its gate nets.

    A slice k is XvarP<k> and XvarN<k>, each gated from its own net, with XCcouple_p<k>
    in front of XvarP<k>. Every slice must be whole, and the numbers run from 1.
    """
    cards = {words[0]: words for words in vco_core_cards(netlist)}
    numbers = sorted(int(match[1]) for name in cards if (match := re.fullmatch(r"xvarp(\d+)", name)))
    if not numbers:
        raise MeasureError(f"vco_core in {netlist} has no XvarP<k>")
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasureError(f"vco_core's varactor slices are numbered {numbers}, not 1 to {len(numbers)}")
    if len(numbers) > tank.MAX_SLICES:
        raise MeasureError(f"vco_core has {len(numbers)} varactor slices, and the model takes {tank.MAX_SLICES} at most")

    found = []
    for k in numbers:
        lines = {key: cards.get(name) for key, name in (("var_p", f"xvarp{k}"), ("var_n", f"xvarn{k}"), ("couple", f"xccouple_p{k}"))}
        missing = [f"{name}{k}" for name, key in (("XvarN", "var_n"), ("XCcouple_p", "couple")) if lines[key] is None]
        if missing:
            raise MeasureError(f"vco_core has XvarP{k} but no {', '.join(missing)}")
        if any(len(lines[key]) < 7 for key in ("var_p", "var_n")) or len(lines["couple"]) < 4:
            raise MeasureError(f"a line of slice {k} is too short")
        # The C-V deck drives drain and source from the tune node. A varactor turned
        # round (gate at the tune node) needs its own deck, so it must not pass here.
        if any(lines[key][1] != "tune" or lines[key][3] != "tune" for key in ("var_p", "var_n")):
            raise MeasureError(f"slice {k}'s varactors do not have drain and source on the tune node")
        if lines["couple"][2] != lines["var_p"][2]:
            raise MeasureError(f"XCcouple_p{k} ends on {lines['couple'][2]}, not on XvarP{k}'s gate {lines['var_p'][2]}")
        found.append({"number": k, "varactor": lines["var_p"][5:], "couple": lines["couple"][3:],
                      "gate_p": lines["var_p"][2], "gate_n": lines["var_n"][2]})
    return found


# varactor C-V and coupling capacitors

def gate_grid(levels):
    """Gate voltages of a C-V grid that covers every slice's gate level, CV_GATE_SPAN either side."""
    low, high = min(levels) - CV_GATE_SPAN, max(levels) + CV_GATE_SPAN
    return np.round(np.arange(low, high + 1e-9, CV_GATE_STEP), 4)


def cv_deck(header, device, gates):
    """C-V of one varactor device, drain, gate, source and bulk on this deck's own nets."""
    varactor = ["Xvar", "tune", "gate", "tune", "0"] + list(device)
    return f"""Varactor C-V
.include {header}
.param vg=0 vt=0
Vgate gate 0 dc {{vg}} ac 1
Vtune tune 0 dc {{vt}}
{' '.join(varactor)}
.control
echo "tune gate c" > cv.txt
foreach t {' '.join(f'{v:g}' for v in CV_TUNE)}
  foreach g {' '.join(f'{v:g}' for v in gates)}
    alterparam vt = $t
    alterparam vg = $g
    reset
    ac lin 1 {CV_HZ:g} {CV_HZ:g}
    let c = -imag(i(vgate)) / (2 * pi * {CV_HZ:g})
    echo "$t $g $&c" >> cv.txt
  end
end
.endc
.end
"""


def couple_deck(header, slices):
    """Every slice's coupling capacitor at CV_HZ, each from its own source."""
    lines = []
    for part in slices:
        k = part["number"]
        lines += [f"Vplate{k} plate{k} 0 dc 0 ac 1", " ".join([f"Xcouple{k}", f"plate{k}", "0"] + list(part["couple"]))]
    lets = [f"let cc = -imag(i(vplate{part['number']})) / (2 * pi * {CV_HZ:g})\necho \"{part['number']} $&cc\" >> couple.txt"
            for part in slices]
    return f"""Coupling capacitors of the varactor slices
.include {header}
{chr(10).join(lines)}
.control
echo "slice c" > couple.txt
ac lin 1 {CV_HZ:g} {CV_HZ:g}
{chr(10).join(lets)}
.endc
.end
"""


def read_cv(path, gates):
    if not path.is_file():
        raise MeasureError(f"C-V run wrote no table {path}")
    rows = [line.split() for line in path.read_text().splitlines()[1:]]
    expected = len(CV_TUNE) * len(gates)
    try:
        grid = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise MeasureError(f"C-V table {path} has a word that is no number") from None
    if grid.ndim != 2 or grid.shape != (expected, 3):
        raise MeasureError(f"C-V table {path} has {len(rows)} rows, not {expected} rows of three numbers")
    return grid


def read_couple(path, numbers):
    if not path.is_file():
        raise MeasureError(f"coupling run wrote no table {path}")
    found = {}
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        try:
            found[int(words[0])] = float(words[1])
        except (ValueError, IndexError):
            raise MeasureError(f"coupling table {path} has the line {line!r}") from None
    if sorted(found) != sorted(numbers) or not all(value > 0 for value in found.values()):
        raise MeasureError(f"coupling table {path} gives {found}, not a positive capacitance for each of slices {numbers}")
    return found


def measure_slices(folder, header, slices, levels):
    """C-V grid (one run per distinct device) and coupling capacitance of each slice."""
    ngspice(folder, "couple.sp", couple_deck(header, slices))
    couples = read_couple(folder / "couple.txt", [part["number"] for part in slices])

    devices = {}
    for part in slices:
        devices.setdefault(tuple(part["varactor"]), []).append(part["number"])
    grids = {}
    for index, (device, numbers) in enumerate(devices.items(), 1):
        run = folder / f"cv_{index}"
        run.mkdir(exist_ok=True)
        gates = gate_grid([levels[k] for k in numbers])
        ngspice(run, "cv.sp", cv_deck(header, device, gates))
        grid = read_cv(run / "cv.txt", gates)
        for k in numbers:
            grids[k] = grid
    return grids, couples


# transistor VCO at one tune point

def vco_deck(header, netlist, v_tune, slices):
    gates = " ".join(f"v(xcore.{part[side]})" for part in slices for side in ("gate_p", "gate_n"))
    return f"""VCO at one tune point
.include {header}
.include {netlist}
.param vtune={v_tune:g}
.include {ROOT}/benches/vco_loads.sp
Vcc vcc 0 dc {{vdd}}
.control
stop after {NGSPICE_STEPS}
tran 0.5p {STOP:g} 0 0.5p
write vco.raw v(tx_p) v(tx_n) v(tap_p) v(tap_n) i(vtap_p) i(vtap_n) v(xcore.base_p) v(xcore.base_n) v(xcore.tune) {gates}
.endc
.end
"""


def vco_point(folder, header, netlist, v_tune, slices):
    folder.mkdir(exist_ok=True)
    ngspice(folder, "vco.sp", vco_deck(header, netlist, v_tune, slices))
    waves = read_raw(folder / "vco.raw")
    t = waves.time
    if t[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"VCO run at vtune {v_tune} V ends at {t[-1] * 1e9:.3f} ns, cut short by the step cap")
    start = STOP - WINDOW

    level, _, on_setting = tune_figures(t, waves["xcore.tune"], v_tune, start, STOP)
    if not on_setting:
        raise MeasureError(f"varactors sit at {level:.4f} V, more than {TUNE_TOLERANCE * 1e3:g} mV off vtune {v_tune} V")

    tx = waves["tx_p"] - waves["tx_n"]
    freq = counter.frequency(t, tx, start, STOP, MIN_CYCLES)
    if freq is None:
        raise MeasureError(f"no oscillation at vtune {v_tune} V")

    def amplitude(a, b):
        return swing.fundamental_amplitude(t, waves[a] - waves[b], freq, start, STOP)

    def level_of(net):
        return swing.mean(t, waves[net], start, STOP)

    gate_amplitudes, gate_levels = {}, {}
    for part in slices:
        p, n = (f"xcore.{part[side]}" for side in ("gate_p", "gate_n"))
        gate_amplitudes[part["number"]] = amplitude(p, n) / 2
        gate_levels[part["number"]] = (level_of(p) + level_of(n)) / 2

    return {
        "freq": freq,
        "tx_amplitude": amplitude("tx_p", "tx_n"),
        "tap_dbm": swing.available_power_dbm(t, waves["tap_p"] - waves["tap_n"], tap_current(waves), freq, start, STOP),
        "base_amplitude": amplitude("xcore.base_p", "xcore.base_n") / 2,
        "gate_amplitude": gate_amplitudes,
        "gate_level": gate_levels,
    }


# fit

def line_through(points, key):
    (v0, a), (v1, b) = ((v, points[v][key]) for v in FIT_POINTS)
    slope = (b - a) / (v1 - v0)
    return a - slope * v0, slope


def slice_levels(points):
    """Each slice's gate level, averaged over the fit runs."""
    numbers = points[FIT_POINTS[0]]["gate_level"]
    return {k: sum(points[v]["gate_level"][k] for v in FIT_POINTS) / len(FIT_POINTS) for k in numbers}


def fit(grids, couples, points, thresholds):
    """The model's parameters, and each slice's C-V fit error.

    Each slice gets its own C-V fit over its own gate window, CV_GATE_SPAN about
    its gate level. thresholds maps each searched frequency to its threshold in dBm.
    """
    levels = slice_levels(points)
    params = {"slices": len(levels)}
    cv_rms = {}
    for k, v_gate in levels.items():
        grid = grids[k]
        near = np.abs(grid[:, 1] - v_gate) <= CV_GATE_SPAN + 1e-9
        cv = tank.fit_cv(grid[near, 1], grid[near, 0], grid[near, 2])
        params[f"c_couple_{k}"], params[f"v_gate_{k}"] = couples[k], v_gate
        params.update({f"cv_{name}_{k}": cv[name] for name in tank.CV_PARAMETERS})
        cv_rms[k] = cv["rms"]

    for key in ("base_amplitude", "tx_amplitude", "tap_dbm"):
        params[f"{key}_0"], params[f"{key}_slope"] = line_through(points, key)
    for name, freq in zip(tank.THRESHOLD_POINTS, THRESHOLD_FREQUENCIES):
        params[f"{name}_hz"], params[f"{name}_dbm"] = freq, thresholds[freq]

    # L and C0 from the two fit runs, with the model's own slices at each
    low, high = FIT_POINTS
    params["l_tank"], params["c_fixed"] = tank.fit_tank(points[low]["freq"], points[high]["freq"],
                                                        tank.tank_capacitance(params, low), tank.tank_capacitance(params, high))
    return params, cv_rms


def thresholds(folder, header, netlist, search=None):
    """Divider threshold at each of THRESHOLD_FREQUENCIES: the middle one from a wide bracket, then the
    searches from a bracket around it at the band's edges. A frequency at which it never divides fails."""
    if search is None:
        search = sensitivity
    middle = THRESHOLD_FREQUENCIES[1]
    found = {middle: search.threshold_near_dbm(middle, MIDDLE_PRIOR_DBM, folder / "threshold", header, netlist,
                                               MIDDLE_HALF_DB, MIDDLE_STEPS)}
    if found[middle] is None:
        raise MeasureError(f"the divider does not divide at {middle / 1e9:g} GHz at any level of the search")

    # The two edge searches need only the middle result, so they run side by side.
    edges = (THRESHOLD_FREQUENCIES[0], THRESHOLD_FREQUENCIES[2])
    with ThreadPoolExecutor(max_workers=len(edges)) as pool:
        pending = {freq: pool.submit(search.threshold_near_dbm, freq, found[middle],
                                     folder / f"threshold_{freq / 1e9:g}ghz", header, netlist) for freq in edges}
    for freq in edges:
        found[freq] = pending[freq].result()
        if found[freq] is None:
            raise MeasureError(f"the divider does not divide at {freq / 1e9:g} GHz at any level up to {sensitivity.HIGH_DBM:g} dBm")
    return found


# model in Verilator

def build_model(folder):
    """The model's simulator, built by Verilator in folder/obj."""
    if shutil.which("verilator") is None:
        raise MeasureError("verilator is not on PATH")
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "fleqo_model_tb", "-Mdir", "obj", "-o", "fleqo_model_sim",
         str(ROOT / "model/fleqo_model.sv"), str(ROOT / "model/fleqo_model_tb.sv")],
        cwd=folder, capture_output=True, text=True)
    (folder / "verilator.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise MeasureError(f"Verilator build failed (see {folder / 'verilator.log'})")


def run_model(folder, params, points, built=False):
    if not built:
        build_model(folder)
    (folder / "model_params.txt").write_text("".join(f"{name} {value:.12e}\n" for name, value in params.items()))
    (folder / "points.txt").write_text("".join(f"{v:g}\n" for v in points))
    done = subprocess.run(["obj/fleqo_model_sim", "+fleqo_params=model_params.txt", "+points=points.txt"],
                          cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"model run failed (see {folder / 'model.log'})")
    return read_model(done.stdout, points)


def read_model(text, points):
    """The model's frequency, amplitude and division at each point, from its 'point' lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "point":
            continue
        if len(words) % 2 != 1:
            raise MeasureError(f"model line is not name-value pairs: {line}")
        try:
            values = {words[k]: float(words[k + 1]) for k in range(1, len(words), 2)}
            found[round(values["vtune"], 6)] = values
        except (ValueError, KeyError):
            raise MeasureError(f"model line cannot be read: {line}") from None
    missing = [v for v in points if round(v, 6) not in found]
    if missing:
        raise MeasureError(f"model printed nothing at vtune {missing}")
    return {v: found[round(v, 6)] for v in points}


def main():
    folder, header, netlist = environment()
    slices = varactor_slices(netlist)
    print(f"{len(slices)} varactor slice(s) in vco_core", flush=True)

    # The divider's searches run beside the VCO runs, one ngspice run each at a time,
    # and the model is built meanwhile, off the searches' path.
    divider = ThreadPoolExecutor(max_workers=1)
    searched = divider.submit(thresholds, folder, header, netlist)
    builder = ThreadPoolExecutor(max_workers=1)
    built = builder.submit(build_model, folder)

    # transistor VCO at the fit and check points
    points = {}
    for v in FIT_POINTS + CHECK_POINTS:
        points[v] = vco_point(folder / f"vco_{v:g}", header, netlist, v, slices)
        gates = ", ".join(f"{1e3 * points[v]['gate_amplitude'][k]:.0f} mV on {points[v]['gate_level'][k]:.3f} V"
                          for k in points[v]["gate_level"])
        print(f"transistors at vtune {v:g} V: {points[v]['freq'] / 1e9:.4f} GHz, TX {points[v]['tx_amplitude']:.4f} V, "
              f"tap {points[v]['tap_dbm']:.2f} dBm available, gate swing {gates}", flush=True)

    # varactor C-V at this corner, around each slice's gate level in the VCO runs
    grids, couples = measure_slices(folder, header, slices, slice_levels(points))

    # divider threshold on the netlist under test
    found = searched.result()
    divider.shutdown()

    params, cv_rms = fit(grids, couples, points, found)
    built.result()
    builder.shutdown()
    model = run_model(folder, params, FIT_POINTS + CHECK_POINTS, built=True)

    errors = {}
    amplitude_errors = {}
    for v in CHECK_POINTS:
        errors[v] = 100 * (model[v]["edge_freq_hz"] / points[v]["freq"] - 1)
        amplitude_errors[v] = 100 * (model[v]["tx_amplitude_v"] / points[v]["tx_amplitude"] - 1)
        print(f"vtune {v:g} V: model {model[v]['edge_freq_hz'] / 1e9:.4f} GHz against {points[v]['freq'] / 1e9:.4f} GHz, "
              f"{errors[v]:+.3f} %, amplitude {amplitude_errors[v]:+.2f} %")
    for v in FIT_POINTS:
        error = model[v]["edge_freq_hz"] / points[v]["freq"] - 1
        if abs(error) > 1e-3:
            raise MeasureError(f"model misses its own fit point at vtune {v:g} V by {100 * error:.3f} %")
    for v, values in model.items():
        if values["divides"] and abs(values["div_freq_hz"] * 4 / values["edge_freq_hz"] - 1) > 1e-3:
            raise MeasureError(f"model divider does not divide by four at vtune {v:g} V")
        if bool(values["divides"]) != (values["tap_dbm"] >= tank.threshold_dbm(params, values["freq_hz"])):
            raise MeasureError(f"model divider at vtune {v:g} V does not follow S(f)")

    point, worst = swing.worst_max({v: abs(e) for v, e in errors.items()})
    emit("freq_err_pct", worst)
    print(f"freq_err_pct at vtune {point:g} V")
    point, worst = swing.worst_max({v: abs(e) for v, e in amplitude_errors.items()})
    emit("amp_err_pct", worst)
    print(f"amp_err_pct at vtune {point:g} V")

    # the model's band, S(f) and its fitted parameters
    emit("f_low_ghz", model[FIT_POINTS[0]]["edge_freq_hz"] / 1e9)
    emit("f_high_ghz", model[FIT_POINTS[1]]["edge_freq_hz"] / 1e9)
    for name, freq in zip(tank.THRESHOLD_POINTS, THRESHOLD_FREQUENCIES):
        emit(f"{name}_dbm", found[freq])
        print(f"{name}_dbm at {freq / 1e9:g} GHz")
    emit("l_tank_ph", params["l_tank"] * 1e12)
    emit("c_fixed_ff", params["c_fixed"] * 1e15)
    for k in range(1, params["slices"] + 1):
        emit(f"c_couple_{k}_ff", params[f"c_couple_{k}"] * 1e15)
        emit(f"v_gate_{k}_mv", params[f"v_gate_{k}"] * 1e3)
        emit(f"cv_low_{k}_ff", (params[f"cv_c_mid_{k}"] - params[f"cv_c_step_{k}"]) * 1e15)
        emit(f"cv_high_{k}_ff", (params[f"cv_c_mid_{k}"] + params[f"cv_c_step_{k}"]) * 1e15)
        emit(f"cv_width_low_{k}_mv", params[f"cv_width_low_{k}"] * 1e3)
        emit(f"cv_width_high_{k}_mv", params[f"cv_width_high_{k}"] * 1e3)
        emit(f"cv_fit_rms_{k}_ff", cv_rms[k] * 1e15)
        emit(f"gate_swing_{k}_mv", 1e3 * max(points[v]["gate_amplitude"][k] for v in FIT_POINTS))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
