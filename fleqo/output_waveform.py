"""Divider output into its 50 ohm board loads, drawn from one div_sens run."""

import argparse
import re
import sys
from pathlib import Path

from fleqo import counter, plots, swing
from fleqo.waves import MeasureError, read_raw

PNG = Path("doc/output_waveform.png")

SETTLED = 1e-9
CYCLES = 4


def parameters(deck):
    """Each .param of the run's deck at its last value, which is the one ngspice uses."""
    values = {}
    for line in Path(deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            values.update((name.lower(), value) for name, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", line[6:]))
    return values


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of div_sens, as signoff sim leaves it")
    parser.add_argument("--png", type=Path, default=PNG)
    args = parser.parse_args(argv)

    # the run and what it simulated
    values = parameters(args.run / "run.sp")
    if "fin" not in values or "pin_dbm" not in values:
        raise MeasureError(f"{args.run / 'run.sp'} sets no fin or pin_dbm")
    corner = args.run.name.split("_fin_")[0]
    netlist = plots.netlist_note(args.run / "cells.spice", ["div4"])
    waves = read_raw(args.run / "div_sens.raw")
    t = waves.time

    # voltage across each board load, behind the bond wire, last few output cycles
    loads = {side: waves[f"board_{side}"] - waves[f"level_{side}"] for side in "pn"}
    f_out = counter.frequency(t, loads["p"] - loads["n"], SETTLED, t[-1], CYCLES)
    if f_out is None:
        raise MeasureError("the output shows no regular cycles")
    start = t[-1] - CYCLES / f_out
    shown = t >= start

    fig, axes = plots.figure()
    plot = axes[0][0]
    for side, style in (("p", "-"), ("n", "--")):
        swing_mv = 1e3 * swing.peak_to_peak(t, loads[side], start, t[-1])
        plot.plot(1e12 * (t[shown] - start), 1e3 * loads[side][shown], style, label=f"out_{side}, {swing_mv:.0f} mVpp")
    plot.set_xlabel("time (ps)")
    plot.set_ylabel("across the board's 50 ohm (mV)")
    plot.grid(alpha=0.3)
    plot.margins(y=0.3)
    plot.legend(fontsize=8, ncol=2, loc="upper center")

    fin_ghz = float(values["fin"]) / 1e9
    title = f"make output-waveform: div_sens at {corner}, {fin_ghz:g} GHz, {float(values['pin_dbm']):g} dBm in, {f_out / 1e9:.3f} GHz out"
    caption = (f"signoff sim div_sens --corner {corner} on {plots.commit()}, {plots.run_date()}. {netlist}. "
               f"Both 50 ohm loads return to the pins' common operating-point level, as through a settled DC block.")
    plots.save(fig, args.png, title, caption)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
