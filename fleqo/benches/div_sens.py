"""Figures of the div_sens bench."""

import sys

from fleqo import counter, probes, swing
from fleqo.benches import emit, emit_stress, emit_where, load, run_folder
from fleqo.waves import MeasureError

# Must match the deck's tran line
STOP = 3e-9

SETTLED = 1e-9
MIN_CYCLES = 8
OUTPUT_PERIODS = 4

SAVED = ("in_p", "in_n", "out_p", "out_n", "board_p", "board_n", "level_p", "level_n", "i(vcc)")
DEVICES = probes.EVERY

# Input and output nets of each latch, as the schematic names them
LATCHES = {
    "first master": (("xdut.half_n", "xdut.half_p"), ("xdut.xfirst.m_p", "xdut.xfirst.m_n")),
    "first slave": (("xdut.xfirst.m_p", "xdut.xfirst.m_n"), ("xdut.half_p", "xdut.half_n")),
    "second master": (("xdut.quarter_n", "xdut.quarter_p"), ("xdut.xsecond.m_p", "xdut.xsecond.m_n")),
    "second slave": (("xdut.xsecond.m_p", "xdut.xsecond.m_n"), ("xdut.quarter_p", "xdut.quarter_n")),
}


def voltage(waves, net):
    return 0 * waves.time if net == "0" else waves[net]


def extreme(waves, devices, quantity, largest):
    """(value, device, time) of the least or largest quantity after settling."""
    t = waves.time
    settled = t >= SETTLED
    best = None
    for device in devices:
        values = quantity(device)[settled]
        k = int(values.argmax() if largest else values.argmin())
        if best is None or (values[k] > best[0] if largest else values[k] < best[0]):
            best = (float(values[k]), device.name, float(t[settled][k]))
    if best is None:
        raise MeasureError("no device to measure")
    return best


def main():
    folder = run_folder()
    waves = load("div_sens.raw", STOP)
    t = waves.time

    # kick and probes on the nets and devices of this run
    circuit = probes.Circuit(folder, "xdut", {"div4": probes.schematic("div4.sp")})
    circuit.kicks(1)
    for port in ("in_p", "in_n", "out_p", "out_n"):
        circuit.net(port)

    # division ratio
    f_in = counter.frequency(t, waves["in_p"] - waves["in_n"], SETTLED, STOP, MIN_CYCLES)
    f_out = counter.frequency(t, waves["out_p"] - waves["out_n"], SETTLED, STOP, MIN_CYCLES)
    emit("ratio", counter.ratio(f_in, f_out))
    if f_in is None:
        raise MeasureError("the input shows no regular cycles")

    # output swing at the board's 50 ohm
    sides = {side: swing.peak_to_peak(t, waves[f"board_{side}"] - waves[f"level_{side}"], SETTLED, STOP) for side in "pn"}
    emit("swing_mv", 1e3 * swing.worst_min(sides)[1])

    # supply current, for the datasheet's power by block
    emit("i_divider_ma", -1e3 * swing.mean(t, waves["i(vcc)"], SETTLED, STOP))

    # latch common modes, over whole output cycles
    start = STOP - OUTPUT_PERIODS * 4 / f_in
    offsets = {}
    for latch, (inputs, outputs) in LATCHES.items():
        levels = [sum(swing.mean(t, voltage(waves, circuit.net(net)), start, STOP) for net in nets) / 2 for nets in (inputs, outputs)]
        offsets[latch] = abs(levels[1] - levels[0])
    emit("cm_offset_mv", 1e3 * swing.worst_max(offsets)[1])

    # stress from t = 0
    emit_stress(folder, waves, ("vce_max", "vmos_max"))

    # every NMOS tail (four latches and the driver), the latch pairs and the driver pair, after settling
    tails = circuit.devices("xdut.*.xmtail", "sg13_lv_nmos")
    data = circuit.devices("xdut.*.xqtrack_*", "npn13g2") + circuit.devices("xdut.*.xqhold_*", "npn13g2")
    clocks = circuit.devices("xdut.*.xqclock_*", "npn13g2")
    drivers = circuit.devices("xdut.xdriver.xqdrive*", "npn13g2")
    if len(tails) != 5 or len(drivers) != 2:
        raise MeasureError(f"found {len(tails)} NMOS tails and {len(drivers)} driver transistors, not 5 and 2")

    def difference(a, b):
        return lambda d: voltage(waves, d.nets[a]) - voltage(waves, d.nets[b])

    figures = {
        "tail_vds_min_v": extreme(waves, tails, difference("d", "s"), False),
        "data_vbc_max_v": extreme(waves, data, difference("b", "c"), True),
        "clock_vbc_max_v": extreme(waves, clocks, difference("b", "c"), True),
        "drv_vce_min_v": extreme(waves, drivers, difference("c", "e"), False),
        "drv_vbc_max_v": extreme(waves, drivers, difference("b", "c"), True),
    }
    for name, (value, device, time) in figures.items():
        emit(name, value)
        emit_where(name, value, device, time)
    return 0


if __name__ == "__main__":
    sys.exit(main())
