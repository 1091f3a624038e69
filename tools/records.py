#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from model import measure  # noqa: E402
from runs import made  # noqa: E402
from model.peg import Peg, Rectifier, tracked_rect  # noqa: E402
from model.teg import Teg, Tracker  # noqa: E402

CORNERS = ("tt", "slow", "fast")
VOCS = tuple(round(2.4 + 0.1 * index, 2) for index in range(10))
PEG_VOCS = VOCS
TRACKED_MARGIN = 0.05
TEG_RESISTANCE = 20e3

# store charging
CHARGE_VOC = 3.0
CHARGE_START = 1.1
CHARGE_SPAN = 3.0
CHARGE_STEP = 0.01
STORE_CAPACITANCE = 47e-6
STORE_LOAD = 17e3

# rectifier into a fixed level, for its equivalent drop
RECT_VOC = 3.0
RECT_LEVEL = 1.5

COLUMNS = {
    "voc_sweep": ("corner", "voc_v", "midpoint_error_pct", "window_power_pct", "period_power_pct", "parked"),
    "peg_amplitude": ("corner", "peg_voc_v", "rect_power_uw", "efficiency_pct"),
    "store_charging": ("corner", "time_s", "store_v"),
}


def lower_threshold(circuit, voc, code=8):
    """Source level at which the switch opens, for a sample of a settled VOC."""
    held = circuit.hold_gain * circuit.tap8_ratio(code) * voc + circuit.hold_shift
    return (circuit.gain_low * held + circuit.shift_low - circuit.offset_low) / circuit.tap4_ratio


def upper_threshold(circuit, voc, code=8):
    held = circuit.hold_gain * circuit.tap8_ratio(code) * voc + circuit.hold_shift
    return (circuit.gain_high * held + circuit.shift_high + circuit.offset_high) / circuit.tap4_ratio


def parked(circuit, voc, store):
    return lower_threshold(circuit, voc) < store + TRACKED_MARGIN


def voc_sweep(corner, circuit, store):
    import model_bench
    rows = []
    for voc in VOCS:
        segments, starts, window_from = model_bench.steady_run(circuit, store, voc)
        window_to = window_from + model_bench.WINDOW_TO - model_bench.WINDOW_FROM
        is_parked = parked(circuit, voc, store)
        if len(measure.closures(segments, window_from, window_to)) < 2:
            # a parked source has no switching cycles, so its mean is taken over the window
            midpoint = measure.mean_error_pct(segments, voc, window_from, window_to)
        else:
            midpoint = measure.midpoint_error_pct(segments, voc, window_from, window_to)
        rows.append({
            "corner": corner, "voc_v": f"{voc:.2f}", "midpoint_error_pct": f"{midpoint:.4f}",
            "window_power_pct": f"{measure.power_pct(segments, voc, TEG_RESISTANCE, window_from, window_to):.4f}",
            "period_power_pct": f"{measure.period_power_pct(segments, voc, TEG_RESISTANCE, starts):.4f}",
            "parked": int(is_parked),
        })
    return rows


def peg_amplitude(corner, circuit, store, rectifier, peg_ron):
    rows = []
    for voc in PEG_VOCS:
        peg = Peg(voc)
        # rect peaks at VOC less the drop in the open interval, and the tracker holds it near half that
        peak = voc - rectifier.drop
        thresholds = (upper_threshold(circuit, peak), lower_threshold(circuit, peak))
        rect_power, _ = tracked_rect(peg, rectifier, peg_ron, thresholds, store)
        rows.append({"corner": corner, "peg_voc_v": f"{voc:.2f}", "rect_power_uw": f"{rect_power * 1e6:.3f}",
                     "efficiency_pct": f"{100 * rect_power / peg.ideal_power():.3f}"})
    return rows


def store_charging(corner, circuit):
    steps = int(round(CHARGE_SPAN / CHARGE_STEP))
    marks = tuple(index * CHARGE_STEP for index in range(1, steps))
    tracker = Tracker(Teg(CHARGE_VOC), circuit, store=CHARGE_START, store_capacitance=STORE_CAPACITANCE,
                      store_load=STORE_LOAD)
    segments = tracker.run(CHARGE_SPAN, CHARGE_VOC, marks=marks)
    rows = [{"corner": corner, "time_s": "0.00", "store_v": f"{CHARGE_START:.5f}"}]
    at_mark = {round(segment.start / CHARGE_STEP): segment.store for segment in segments
               if abs(segment.start / CHARGE_STEP - round(segment.start / CHARGE_STEP)) < 1e-6}
    for index in range(1, steps):
        if index not in at_mark:
            raise ValueError(f"no segment starts at {index * CHARGE_STEP:g} s")
        rows.append({"corner": corner, "time_s": f"{index * CHARGE_STEP:.2f}", "store_v": f"{at_mark[index]:.5f}"})
    rows.append({"corner": corner, "time_s": f"{CHARGE_SPAN:.2f}", "store_v": f"{tracker.store:.5f}"})
    return rows


def equivalent_drop(power, voc=RECT_VOC, level=RECT_LEVEL, peg=None):
    """Drop that gives the measured harvest into a fixed level, 4 f C Vr (VOC - Vr - drop)."""
    peg = peg or Peg(voc)
    if power <= 0:
        raise ValueError(f"rectifier power of {power:g} W")
    return voc - level - power / (4 * peg.frequency * peg.capacitance * level)


def write_table(path, name, rows):
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=COLUMNS[name], lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def write(work, corner, circuit, store, rectifier_power, peg_ron):
    drop = equivalent_drop(rectifier_power)
    print(f"rectifier_drop_mv = {drop * 1e3:.3f}")
    rectifier = Rectifier(drop, load_conductance=circuit.load_conductance, load_current=circuit.load_current)
    write_table(work / "voc_sweep.csv", "voc_sweep", voc_sweep(corner, circuit, store))
    write_table(work / "peg_amplitude.csv", "peg_amplitude",
                peg_amplitude(corner, circuit, store, rectifier, peg_ron))
    write_table(work / "store_charging.csv", "store_charging", store_charging(corner, circuit))


def collect(out, target):
    """Join the corners' tables into one file each, in corner order."""
    for name, columns in COLUMNS.items():
        rows = []
        for corner in CORNERS:
            found = sorted(out.glob(f"**/model/{corner}/{name}.csv"))
            if len(found) != 1:
                raise FileNotFoundError(f"expected one {name}.csv at {corner} under {out}, found {len(found)}")
            with open(found[0], newline="") as source:
                reader = csv.DictReader(source)
                if tuple(reader.fieldnames or ()) != columns:
                    raise ValueError(f"{found[0]} has columns {reader.fieldnames}")
                table = list(reader)
            if not table or any(row["corner"] != corner for row in table):
                raise ValueError(f"{found[0]} is empty or names another corner")
            rows += table
        write_table(target / f"{name}.csv", name, rows)


def page(made_by):
    lines = [
        ".. Generated by tools/records.py ('make model_records'). Edit the script and regenerate.",
        "",
        "Model records",
        "=============",
        "",
        f"The tables in this folder come from {made_by}. Each corner's model parameters were simulated by the",
        "model bench's own block decks at that corner, with the sample-and-hold and the enable comparator",
        "extracted from their layouts.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - File",
        "     - Condition",
        "   * - ``voc_sweep.csv``",
        f"     - TEG alone, VOC {VOCS[0]:g} to {VOCS[-1]:g} V, store at the corner's supply, trim code 8; "
        "window and midpoint from the second whole period, period power over two whole periods",
        "   * - ``peg_amplitude.csv``",
        f"     - PEG alone, VOC {PEG_VOCS[0]:g} to {PEG_VOCS[-1]:g} V, rect tracked from its sampled peak, "
        "power into rect over eight PEG cycles against C VOC^2 f",
        "   * - ``store_charging.csv``",
        f"     - TEG at {CHARGE_VOC:g} V, {STORE_CAPACITANCE * 1e6:g} uF store from {CHARGE_START:g} V, "
        f"loaded by {STORE_LOAD / 1e3:g} kOhm and the control current",
        "",
        f"A source is marked parked where the lower threshold lies less than {TRACKED_MARGIN * 1e3:.0f} mV above "
        "the store.",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=Path, help="folder of the records runs")
    parser.add_argument("--target", type=Path, default=ROOT / "doc" / "records")
    args = parser.parse_args()
    args.target.mkdir(parents=True, exist_ok=True)
    collect(args.out, args.target)
    command = "make model_records"
    (args.target / "model_records.rst").write_text(page(made(command)))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        sys.exit(1)
