"""Model bench: block runs at one corner, the model's fit, and the model in Verilator against the transistors."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from fleqo import counter, swing, tank
from fleqo.benches import emit
from fleqo.benches.vco_band import LOAD_OHM, MIN_CYCLES, STOP, WINDOW
from fleqo.tune import TUNE_TOLERANCE, tune_figures
from fleqo.waves import MeasureError, read_raw

ROOT = Path(__file__).resolve().parents[2]

FIT_POINTS = (0.0, 1.2)
CHECK_POINTS = (0.15, 0.3, 0.6)
THRESHOLD_HZ = 25e9

# C-V grid around the gate bias, wide enough for the largest gate swing
CV_TUNE = np.round(np.arange(-0.1, 1.301, 0.1), 3)
CV_GATE_SPAN = 0.5
CV_GATE_STEP = 0.05
CV_HZ = 1e9

NGSPICE_STEPS = 20000


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])


def ngspice(folder, name, text):
    """Run one deck in folder; a non-zero exit or an error line fails the bench."""
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.I | re.M):
        raise MeasureError(f"ngspice failed on {folder / name} (see its .log)")


def vco_core_line(netlist, instance):
    """An instance line of vco_core as the netlist under test has it."""
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "vco_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == instance.lower():
            return words
    raise MeasureError(f"{netlist} has no {instance} in vco_core")


# varactor C-V and coupling capacitor

def cv_deck(header, netlist, v_gate):
    varactor = vco_core_line(netlist, "XvarP")
    couple = vco_core_line(netlist, "XCcouple_p")
    if len(varactor) < 6 or len(couple) < 4:
        raise MeasureError("varactor or coupling capacitor line is too short")
    # drain, gate, source, bulk as in the core, on this deck's own nets
    varactor = ["Xvar", "tune", "gate", "tune", "0"] + varactor[5:]
    couple = ["Xcouple", "plate", "0"] + couple[3:]
    gates = np.round(np.arange(v_gate - CV_GATE_SPAN, v_gate + CV_GATE_SPAN + 1e-9, CV_GATE_STEP), 4)
    return f"""Varactor C-V and coupling capacitor
.include {header}
.param vg=0 vt=0
Vgate gate 0 dc {{vg}} ac 1
Vtune tune 0 dc {{vt}}
{' '.join(varactor)}
Vplate plate 0 dc 0 ac 1
{' '.join(couple)}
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
let cc = -imag(i(vplate)) / (2 * pi * {CV_HZ:g})
echo "couple $&cc" > couple.txt
.endc
.end
"""


def read_cv(folder):
    path, couple_path = folder / "cv.txt", folder / "couple.txt"
    if not path.is_file() or not couple_path.is_file():
        raise MeasureError("C-V run wrote no table")
    rows = [line.split() for line in path.read_text().splitlines()[1:]]
    expected = len(CV_TUNE) * round(2 * CV_GATE_SPAN / CV_GATE_STEP + 1)
    try:
        grid = np.array([[float(word) for word in row] for row in rows])
        couple = float(couple_path.read_text().split()[1])
    except (ValueError, IndexError):
        raise MeasureError("C-V table has a line that is not three numbers") from None
    if grid.shape != (expected, 3) or not couple > 0:
        raise MeasureError(f"C-V table has {grid.shape[0]} rows, not {expected}, or no coupling capacitance")
    return grid, couple


# transistor VCO at one tune point

def vco_deck(header, netlist, v_tune):
    return f"""VCO at one tune point
.include {header}
.include {netlist}
.param vtune={v_tune:g}
.include {ROOT}/benches/vco_loads.sp
Vcc vcc 0 dc {{vdd}}
.control
stop after {NGSPICE_STEPS}
tran 0.5p {STOP:g} 0 0.5p
write vco.raw v(tx_p) v(tx_n) v(tap_p) v(tap_n) v(xcore.base_p) v(xcore.base_n) v(xcore.gate_p) v(xcore.gate_n) v(xcore.tune)
.endc
.end
"""


def vco_point(folder, header, netlist, v_tune):
    folder.mkdir(exist_ok=True)
    ngspice(folder, "vco.sp", vco_deck(header, netlist, v_tune))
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

    return {
        "freq": freq,
        "tx_amplitude": amplitude("tx_p", "tx_n"),
        "tap_dbm": swing.power_dbm(amplitude("tap_p", "tap_n"), LOAD_OHM),
        "base_amplitude": amplitude("xcore.base_p", "xcore.base_n") / 2,
        "gate_amplitude": amplitude("xcore.gate_p", "xcore.gate_n") / 2,
        "gate_level": (swing.mean(t, waves["xcore.gate_p"], start, STOP) + swing.mean(t, waves["xcore.gate_n"], start, STOP)) / 2,
    }


# fit

def line_through(points, key):
    (v0, a), (v1, b) = ((v, points[v][key]) for v in FIT_POINTS)
    slope = (b - a) / (v1 - v0)
    return a - slope * v0, slope


def fit(grid, couple, points, threshold):
    v_gate = sum(points[v]["gate_level"] for v in FIT_POINTS) / len(FIT_POINTS)
    near = np.abs(grid[:, 1] - v_gate) <= CV_GATE_SPAN + 1e-9
    cv = tank.fit_cv(grid[near, 1], grid[near, 0], grid[near, 2])

    params = {"c_couple": couple, "v_gate": v_gate}
    params.update({f"cv_{name}": cv[name] for name in tank.CV_PARAMETERS})
    for key in ("base_amplitude", "tx_amplitude"):
        params[f"{key}_0"], params[f"{key}_slope"] = line_through(points, key)
    params["tap_dbm_0"], params["tap_dbm_slope"] = line_through(points, "tap_dbm")
    params["threshold_dbm"] = threshold

    # L and C0 from the two fit runs, with the model's own varactor at each
    low, high = FIT_POINTS
    series = {v: tank.series(couple, tank.varactor_capacitance(params, v)[1]) for v in FIT_POINTS}
    params["l_tank"], params["c_fixed"] = tank.fit_tank(points[low]["freq"], points[high]["freq"], series[low], series[high])
    return params, cv["rms"]


# model in Verilator

def run_model(folder, params, points):
    if shutil.which("verilator") is None:
        raise MeasureError("verilator is not on PATH")
    (folder / "model_params.txt").write_text("".join(f"{name} {value:.12e}\n" for name, value in params.items()))
    (folder / "points.txt").write_text("".join(f"{v:g}\n" for v in points))
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "fleqo_model_tb", "-Mdir", "obj", "-o", "fleqo_model_sim",
         str(ROOT / "model/fleqo_model.sv"), str(ROOT / "model/fleqo_model_tb.sv")],
        cwd=folder, capture_output=True, text=True)
    (folder / "verilator.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise MeasureError(f"Verilator build failed (see {folder / 'verilator.log'})")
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

    # transistor VCO at the fit and check points
    points = {}
    for v in FIT_POINTS + CHECK_POINTS:
        points[v] = vco_point(folder / f"vco_{v:g}", header, netlist, v)
        print(f"transistors at vtune {v:g} V: {points[v]['freq'] / 1e9:.4f} GHz, TX {points[v]['tx_amplitude']:.4f} V, "
              f"tap {points[v]['tap_dbm']:.2f} dBm, gate swing {points[v]['gate_amplitude']:.4f} V", flush=True)

    # varactor C-V at this corner, around the gate bias of the VCO runs
    v_gate = sum(points[v]["gate_level"] for v in FIT_POINTS) / len(FIT_POINTS)
    ngspice(folder, "cv.sp", cv_deck(header, netlist, v_gate))
    grid, couple = read_cv(folder)

    # divider threshold on the netlist under test
    from fleqo import sensitivity
    threshold = sensitivity.threshold_dbm(THRESHOLD_HZ, folder / "threshold", header, netlist)
    if threshold is None:
        raise MeasureError(f"the divider does not divide at {THRESHOLD_HZ / 1e9:g} GHz at any level of the search")

    params, cv_rms = fit(grid, couple, points, threshold)
    model = run_model(folder, params, FIT_POINTS + CHECK_POINTS)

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

    point, worst = swing.worst_max({v: abs(e) for v, e in errors.items()})
    emit("freq_err_pct", worst)
    print(f"freq_err_pct at vtune {point:g} V")
    point, worst = swing.worst_max({v: abs(e) for v, e in amplitude_errors.items()})
    emit("amp_err_pct", worst)
    print(f"amp_err_pct at vtune {point:g} V")

    # the model's band and its fitted parameters
    emit("f_low_ghz", model[FIT_POINTS[0]]["edge_freq_hz"] / 1e9)
    emit("f_high_ghz", model[FIT_POINTS[1]]["edge_freq_hz"] / 1e9)
    emit("threshold_dbm", threshold)
    emit("l_tank_ph", params["l_tank"] * 1e12)
    emit("c_fixed_ff", params["c_fixed"] * 1e15)
    emit("c_couple_ff", params["c_couple"] * 1e15)
    emit("cv_low_ff", (params["cv_c_mid"] - params["cv_c_step"]) * 1e15)
    emit("cv_high_ff", (params["cv_c_mid"] + params["cv_c_step"]) * 1e15)
    emit("cv_width_low_mv", params["cv_width_low"] * 1e3)
    emit("cv_width_high_mv", params["cv_width_high"] * 1e3)
    emit("cv_fit_rms_ff", cv_rms * 1e15)
    emit("gate_swing_mv", 1e3 * max(points[v]["gate_amplitude"] for v in FIT_POINTS))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
