#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from model import measure  # noqa: E402
from model.teg import Circuit, Sequencer, Teg, Tracker  # noqa: E402
from trim import inline_includes, spiceinit  # noqa: E402

VOC = 3.0
TEG_RESISTANCE = 20e3
HOLD_LEVELS = (0.30, 0.4125)
CELSIUS_TO_KELVIN = 273.15

# tracking slopes at the /4 tap at VOC 3.0 V, for the comparator's delays
# The source rises at (VOC - VH)/RC through the upper threshold, about 1.5 mV/us, and falls at
# about 8 mV/us through the lower one with the switch closed into a 1.2 V store.
SLOPE_UP = 0.38e3
SLOPE_DOWN = 2.0e3
RAMP = 0.04

# window of the whole circuit, on the clock of benches/model_window.sp
SAMPLE_AT = 429.5e-6
TRACK_AT = 479.5e-6
WINDOW_FROM = 0.5e-3
WINDOW_TO = 2.5e-3
SCHEDULE_SLACK = 2e-6

# periods from reset for the period power
PERIODS = 2
SEED = 1

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S*)\s*$")


def read_figures(log_text, names):
    """Named figures of one ngspice log, each printed exactly once and finite."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise ValueError(f"{name} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{name} is '{match.group(2)}'") from None
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", value if isinstance(value, str) else f"{value:.6g}")
    if re.search(r"@[A-Z_]+@", text):
        raise ValueError("unfilled marker in a model deck")
    return text


def deck_text(name, header, netlist, values):
    body = (ROOT / "benches" / f"{name}.sp").read_text()
    title, rest = body.split("\n", 1)
    rest = fill(inline_includes(rest), values)
    return f"{title}\n{header}.include {netlist}\n{rest}"


def run_deck(work, name, text, names, timeout=900):
    deck = work / f"{name}.sp"
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    log = work / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=out, stderr=subprocess.STDOUT,
                                timeout=timeout)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {deck}")
    return read_figures(text, names)


def ramp_times():
    up_end = 20e-6 + 2 * RAMP / 2 / SLOPE_UP
    down_start = 170e-6
    down_end = down_start + RAMP / SLOPE_DOWN
    return {"UP_END": f"{up_end * 1e6:.3f}u", "DOWN_END": f"{down_end * 1e6:.3f}u",
            "STOP": f"{(down_end + 30e-6) * 1e6:.3f}u"}


def affine(x_values, y_values):
    (x0, x1), (y0, y1) = x_values, y_values
    if x1 == x0:
        raise ValueError("two equal levels give no slope")
    gain = (y1 - y0) / (x1 - x0)
    return gain, y0 - gain * x0


def characterise(work, header, netlist, temp):
    """Block figures at the run's corner, as model parameters."""
    figures = {}
    figures.update(run_deck(work, "divider", deck_text("model_divider", header, netlist, {"VOC": VOC}),
                            ("tap4_ratio", "ratio", "trim_step")))
    comparator = {"VCM": VOC / 8}
    comparator.update(ramp_times())
    figures.update(run_deck(work, "comparator", deck_text("model_comparator", header, netlist, comparator),
                            ("offset_mv", "trip_out_fraction", "noise_uv", "delay_up_us", "delay_down_us")))
    if not 0.1 < figures["trip_out_fraction"] < 0.9:
        raise ValueError("the noise analysis missed the comparator's trip point")
    figures.update(run_deck(work, "switch", deck_text("model_switch", header, netlist,
                                                      {"LOW": 0.95 * VOC / 2, "HIGH": 1.05 * VOC / 2}),
                            ("teg_ron_kohm", "peg_ron_kohm", "switch_close_delay_us", "switch_open_delay_us")))
    figures.update(run_deck(work, "load", deck_text("model_load", header, netlist,
                                                    {"HALF": VOC / 2, "VOC": VOC, "HELD": VOC / 8}),
                            ("load_conductance_us", "load_current_ua", "load_half_ua", "control_current_ua")))
    hold_names = ("tap_low_v", "tap_high_v", "held_low_v", "held_high_v", "vh_low_v", "vl_low_v", "vh_high_v",
                  "vl_high_v", "end_low_v", "end_high_v", "droop_low_uv_per_ms", "droop_high_uv_per_ms")
    hold = run_deck(work, "hold", deck_text("model_hold", header, netlist,
                                            {"LOW": HOLD_LEVELS[0], "HIGH": HOLD_LEVELS[1],
                                             "HELD_AT": "0.4m", "STOP": "20.4m"}), hold_names)
    figures.update(hold)

    hold_gain, hold_shift = affine((hold["tap_low_v"], hold["tap_high_v"]),
                                   (hold["held_low_v"], hold["held_high_v"]))
    gain_high, shift_high = affine((hold["end_low_v"], hold["end_high_v"]), (hold["vh_low_v"], hold["vh_high_v"]))
    gain_low, shift_low = affine((hold["end_low_v"], hold["end_high_v"]), (hold["vl_low_v"], hold["vl_high_v"]))
    droop = measure.worst_magnitude((hold["droop_low_uv_per_ms"], hold["droop_high_uv_per_ms"])) * 1e-3
    offset = figures["offset_mv"] * 1e-3
    circuit = Circuit(
        tap4_ratio=figures["tap4_ratio"], ratio=figures["ratio"], trim_step=figures["trim_step"],
        hold_gain=hold_gain, hold_shift=hold_shift,
        gain_high=gain_high, shift_high=shift_high, gain_low=gain_low, shift_low=shift_low,
        offset_high=offset, offset_low=offset,
        comparator_delay_high=figures["delay_up_us"] * 1e-6, comparator_delay_low=figures["delay_down_us"] * 1e-6,
        switch_delay_close=figures["switch_close_delay_us"] * 1e-6,
        switch_delay_open=figures["switch_open_delay_us"] * 1e-6,
        ron=figures["teg_ron_kohm"] * 1e3,
        load_conductance=figures["load_conductance_us"] * 1e-6, load_current=figures["load_current_ua"] * 1e-6,
        droop_rate=droop, comparator_noise=figures["noise_uv"] * 1e-6,
        temperature=temp + CELSIUS_TO_KELVIN, control_current=figures["control_current_ua"] * 1e-6)
    return circuit, figures


def window_power(circuit, store, voc=VOC, seed=SEED):
    """Model of the whole-circuit window: the TEG at open circuit at time zero, one open interval
    on the window deck's clock, then tracking."""
    sequencer = Sequencer()
    first_interval = TRACK_AT - sequencer.interval_length()
    tracker = Tracker(Teg(voc), circuit, sequencer, store=store, seed=seed)
    segments = tracker.run(WINDOW_TO, voc, first_interval=first_interval, marks=(WINDOW_FROM, WINDOW_TO))
    return measure.power_pct(segments, voc, TEG_RESISTANCE, WINDOW_FROM, WINDOW_TO)


def steady_run(circuit, store, voc, periods=PERIODS, seed=SEED, **options):
    """Run from reset, with the TEG at open circuit, through the short first period and whole periods."""
    sequencer = Sequencer()
    first = sequencer.first_start() + sequencer.first_period_cycles / sequencer.clock
    starts = [first + index * sequencer.period_cycles / sequencer.clock for index in range(periods + 1)]
    tracker = Tracker(Teg(voc), circuit, sequencer, store=store, seed=seed, **options)
    window_from = starts[-2] + sequencer.interval_length() + WINDOW_FROM - TRACK_AT
    marks = tuple(starts) + (window_from, window_from + (WINDOW_TO - WINDOW_FROM))
    segments = tracker.run(starts[-1], voc, first_interval=sequencer.first_start(), marks=marks)
    return segments, starts, window_from


def period_power(circuit, store, voc=VOC, seed=SEED):
    segments, starts, _ = steady_run(circuit, store, voc, seed=seed)
    return measure.period_power_pct(segments, voc, TEG_RESISTANCE, starts)


def transistor_window(work, header, netlist):
    values = {"VOC": VOC, "STOP": f"{WINDOW_TO * 1e3:g}m", "FROM": f"{WINDOW_FROM * 1e3:g}m",
              "TO": f"{WINDOW_TO * 1e3:g}m"}
    figures = run_deck(work, "window", deck_text("model_window", header, netlist, values),
                       ("sample_open_us", "interval_end_us", "teg_sampled_v", "window_power_pct", "window_mean_v",
                        "window_closures"), timeout=1800)
    for name, expected in (("sample_open_us", SAMPLE_AT), ("interval_end_us", TRACK_AT)):
        if abs(figures[name] * 1e-6 - expected) > SCHEDULE_SLACK:
            raise ValueError(f"{name} of {figures[name]:g} us, where the model takes {expected * 1e6:g} us")
    return figures


def print_figures(prefix, figures):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")


def parameters(circuit):
    return {
        "tap4_ratio": circuit.tap4_ratio, "ratio_8_4": circuit.ratio, "trim_step_pct": 100 * circuit.trim_step,
        "hold_gain": circuit.hold_gain, "hold_shift_mv": 1e3 * circuit.hold_shift,
        "vh_gain": circuit.gain_high, "vh_shift_mv": 1e3 * circuit.shift_high,
        "vl_gain": circuit.gain_low, "vl_shift_mv": 1e3 * circuit.shift_low,
        "comparator_offset_mv": 1e3 * circuit.offset_high,
        "comparator_delay_high_us": 1e6 * circuit.comparator_delay_high,
        "comparator_delay_low_us": 1e6 * circuit.comparator_delay_low,
        "switch_close_delay_us": 1e6 * circuit.switch_delay_close,
        "switch_open_delay_us": 1e6 * circuit.switch_delay_open,
        "ron_kohm": 1e-3 * circuit.ron,
        "load_conductance_us": 1e6 * circuit.load_conductance, "load_current_ua": 1e6 * circuit.load_current,
        "control_current_ua": 1e6 * circuit.control_current,
        "droop_uv_per_ms": 1e3 * circuit.droop_rate,
        "comparator_noise_uv": 1e6 * circuit.comparator_noise, "sample_noise_uv": 1e6 * circuit.sample_noise(),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--records", action="store_true", help="write the seconds-long records instead")
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    store = float(os.environ["SIGNOFF_VDD"])
    (work / ".spiceinit").write_text(spiceinit())

    circuit, figures = characterise(work, header, netlist, temp)
    print_figures("", parameters(circuit))
    if args.records:
        import records
        rectifier = run_deck(work, "rectifier", deck_text("model_rectifier", header, netlist,
                                                          {"VOC": records.RECT_VOC, "LEVEL": records.RECT_LEVEL}),
                             ("rectifier_power_uw",), timeout=1800)
        records.write(work, os.environ["SIGNOFF_CORNER"], circuit, store, rectifier["rectifier_power_uw"] * 1e-6,
                      figures["peg_ron_kohm"] * 1e3)
        return

    model_window = window_power(circuit, store)
    transistors = transistor_window(work, header, netlist)
    print(f"period_power_pct = {period_power(circuit, store):.4f}")
    print(f"model_window_power_pct = {model_window:.4f}")
    print(f"transistor_window_power_pct = {transistors['window_power_pct']:.4f}")
    print(f"transistor_window_closures = {transistors['window_closures']:.0f}")
    print(f"agreement_pct = {measure.agreement_pct(model_window, transistors['window_power_pct']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, ImportError, subprocess.TimeoutExpired) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
