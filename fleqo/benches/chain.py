"""Figures of the chain bench."""

import re
import sys

from fleqo import counter, probes, stress, swing
from fleqo.benches import emit, emit_stress, load, run_folder
from fleqo.tune import slow_ripple, tune_figures, tune_setting
from fleqo.waves import MeasureError

# Must match the deck's tran line
STOP = 6e-9

# The VCO starts within about 1.5 ns and the divider follows it, so the last
# 2.5 ns hold about 15 output cycles.
SETTLED = 3.5e-9
MIN_CYCLES = 8

# The varactors' source and drain node inside vco_core
TUNE_NET = "xchip.xcore.tune"

# Every supply pin of fleqo is named vcc or vcc_<something>
CHIP = "xchip"
SUPPLY_PIN = re.compile(r"vcc(_\w+)?")

SAVED = (TUNE_NET, "xchip.tap_p", "xchip.tap_n", "board_p", "board_n", "tx_p", "tx_n", "out_p", "out_n", "vcc", "i(vcc)")
DEVICES = probes.EVERY


def drift(t, v, start, stop, min_cycles):
    """Frequencies counted over the first and the second half of the window."""
    middle = (start + stop) / 2
    return counter.frequency(t, v, start, middle, min_cycles), counter.frequency(t, v, middle, stop, min_cycles)


def supplies(circuit, chip=CHIP):
    """{source: net} of the bench's voltage sources that feed a supply pin of the chip, from the deck's netlist."""
    pins = {net for port, net in circuit.pins(chip).items() if SUPPLY_PIN.fullmatch(port)}
    if not pins:
        raise MeasureError(f"{chip} has no supply pin")
    found = {}
    for element in circuit.elements:
        if element.model == "" and "." not in element.name and element.name[0] == "v" and element.nets["+"] in pins:
            if element.nets["-"] != stress.GROUND:
                raise MeasureError(f"{element.name} feeds {element.nets['+']} from {element.nets['-']}, not from ground")
            found[element.name] = element.nets["+"]
    fed = set(found.values())
    if fed != pins:
        raise MeasureError(f"no voltage source feeds the supply pins on {', '.join(sorted(pins - fed))}")
    return found


def on_pin(circuit, sources, port, chip=CHIP):
    """The sources of supplies() that feed one supply pin of the chip."""
    net = circuit.pins(chip).get(port)
    found = {source: fed for source, fed in sources.items() if fed == net}
    if not found:
        raise MeasureError(f"no voltage source feeds pin {port} of {chip}")
    return found


def supply_power(waves, sources, start, stop):
    """Power from the sources over the window, each at its own voltage and current."""
    t = waves.time
    return sum(swing.mean(t, -waves[net] * waves[f"i({source})"], start, stop) for source, net in sources.items())


def main():
    folder = run_folder()
    waves = load("chain.raw", STOP)
    t = waves.time

    # tune voltage at the varactors
    setting = tune_setting(folder)
    vtune, ripple, on_setting = tune_figures(t, waves[TUNE_NET], setting, SETTLED, STOP)
    emit("vtune_v", vtune)
    emit("tune_ripple_mv", 1e3 * ripple)

    # division ratio, VCO tap against the board output
    tap = waves["xchip.tap_p"] - waves["xchip.tap_n"]
    output = waves["board_p"] - waves["board_n"]
    f_vco = counter.frequency(t, tap, SETTLED, STOP, 4 * MIN_CYCLES)
    f_out = counter.frequency(t, output, SETTLED, STOP, MIN_CYCLES)
    if on_setting:
        emit("ratio", counter.ratio(f_vco, f_out))
    else:
        print(f"no ratio: vtune is {vtune:.4f} V at the varactors against a setting of {setting:g} V", file=sys.stderr)
    if f_vco is not None:
        emit("f_vco_ghz", f_vco / 1e9)
        emit("tune_ripple_slow_mv", 1e3 * slow_ripple(t, waves[TUNE_NET], f_vco, SETTLED, STOP))

    # VCO drift over the window
    first, second = drift(t, tap, SETTLED, STOP, 2 * MIN_CYCLES)
    if first is not None and second is not None:
        emit("f_vco_first_ghz", first / 1e9)
        emit("f_vco_second_ghz", second / 1e9)
        emit("f_drift_mhz", (second - first) / 1e6)

    # supply power of every supply pin, from the settled window, and of vcc alone
    circuit = stress.netlist(folder)
    sources = supplies(circuit)
    emit("power_mw", 1e3 * supply_power(waves, sources, SETTLED, STOP))
    print(f"power_mw from {', '.join(sorted(sources))}")
    emit("power_vcc_mw", 1e3 * supply_power(waves, on_pin(circuit, sources, "vcc"), SETTLED, STOP))

    # swings
    sides = {side: swing.peak_to_peak(t, waves[side], SETTLED, STOP) for side in ("board_p", "board_n")}
    emit("swing_mv", 1e3 * swing.worst_min(sides)[1])
    emit("tx_swing_mv", 1e3 * swing.peak_to_peak(t, waves["tx_p"] - waves["tx_n"], SETTLED, STOP))

    # both kicks reach their devices
    probes.Circuit(folder, "xchip").kicks(2)

    # stress from t = 0
    emit_stress(folder, waves, ("vce_max", "vvar_max", "vmos_max"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
