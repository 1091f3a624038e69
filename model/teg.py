import math
import random
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23


@dataclass
class Teg:
    voc: float
    resistance: float = 20e3
    capacitance: float = 47e-9


@dataclass
class Sequencer:
    clock: float = 10e3
    period_cycles: int = 2048
    interval_cycles: int = 64
    first_period_cycles: int = 256
    # With nothing conducted since reset the first strobe waits two cycles at count 61, so the
    # first interval acts as if it began two cycles after reset.
    first_look_cycles: int = 2

    def first_start(self):
        return self.first_look_cycles / self.clock

    def interval_starts(self, first_start, until):
        """Start of every open interval from reset, the first period being the short one."""
        starts = [first_start]
        time = first_start + self.first_period_cycles / self.clock
        while time < until:
            starts.append(time)
            time += self.period_cycles / self.clock
        return starts

    def sample_delay(self):
        # the first hold switch opens in the middle of the last count
        return (self.interval_cycles - 0.5) / self.clock

    def interval_length(self):
        return self.interval_cycles / self.clock


@dataclass
class Circuit:
    """Block figures at one corner, each as its block bench measured it."""
    tap4_ratio: float
    ratio: float
    trim_step: float
    hold_gain: float
    hold_shift: float
    gain_high: float
    shift_high: float
    gain_low: float
    shift_low: float
    offset_high: float
    offset_low: float
    comparator_delay_high: float
    comparator_delay_low: float
    switch_delay_close: float
    switch_delay_open: float
    ron: float
    load_conductance: float
    load_current: float
    droop_rate: float
    comparator_noise: float
    temperature: float
    hold_capacitance: float = 2e-12
    control_current: float = 0.0

    def tap8_ratio(self, code, nominal_code=8):
        return self.tap4_ratio * self.ratio * (1 + self.trim_step * (code - nominal_code))

    def sample_noise(self):
        """kT/C of the two-stage hold: C1 and C2 joined when the first switch opens, then the
        share of the C1-C2 loop noise that stays on C2 when the second opens."""
        c1 = c2 = self.hold_capacitance
        kt = BOLTZMANN * self.temperature
        return math.sqrt(kt / (c1 + c2) + kt * c1 / (c2 * (c1 + c2)))


@dataclass
class Segment:
    start: float
    end: float
    v_start: float
    v_end: float
    integral_v: float
    integral_v2: float
    store_charge: float
    closed: bool
    store: float


def exponential_segment(v0, v_final, tau, length):
    """Integrals of v and v^2 over a relaxation from v0 toward v_final."""
    delta = v0 - v_final
    decay = math.exp(-length / tau)
    first = tau * (1 - decay)
    second = 0.5 * tau * (1 - decay * decay)
    integral_v = v_final * length + delta * first
    integral_v2 = v_final ** 2 * length + 2 * v_final * delta * first + delta ** 2 * second
    return v_final + delta * decay, integral_v, integral_v2


def crossing_time(v0, v_final, tau, level):
    """Time until the relaxation from v0 toward v_final passes level, or None."""
    if (v0 - level) * (v_final - level) >= 0 or v0 == level:
        return None
    return tau * math.log((v0 - v_final) / (level - v_final))


class Tracker:
    """Hysteretic TEG tracker: the node between the TEG's resistance and its own capacitance,
    loaded by the control and, while the power switch is closed, by Ron into the store."""

    def __init__(self, teg, circuit, sequencer=None, code=8, store=1.2, store_capacitance=None,
                 store_load=0.0, seed=1, noise=True, max_step=100e-6):
        self.teg = teg
        self.circuit = circuit
        self.sequencer = sequencer or Sequencer()
        self.code = code
        self.store = store
        self.store_capacitance = store_capacitance
        self.store_load = store_load
        self.random = random.Random(seed)
        self.noise = noise
        self.max_step = max_step

    def held_level(self, v_sampled):
        circuit = self.circuit
        held = circuit.hold_gain * circuit.tap8_ratio(self.code) * v_sampled + circuit.hold_shift
        if self.noise:
            held += self.random.gauss(0.0, circuit.sample_noise())
        return held

    def thresholds(self, held):
        """Source levels at which the switch is told to close and to open."""
        circuit = self.circuit
        comparator_noise = circuit.comparator_noise if self.noise else 0.0
        high = circuit.gain_high * held + circuit.shift_high + circuit.offset_high
        low = circuit.gain_low * held + circuit.shift_low - circuit.offset_low
        high += self.random.gauss(0.0, comparator_noise) if comparator_noise else 0.0
        low += self.random.gauss(0.0, comparator_noise) if comparator_noise else 0.0
        return high / circuit.tap4_ratio, low / circuit.tap4_ratio

    def node(self, closed):
        """Final value and time constant of the source node for one switch state."""
        teg, circuit = self.teg, self.circuit
        conductance = 1 / teg.resistance + circuit.load_conductance
        current = teg.voc / teg.resistance - circuit.load_current
        if closed:
            conductance += 1 / circuit.ron
            current += self.store / circuit.ron
        return current / conductance, teg.capacitance / conductance

    def run(self, until, v_start, first_interval=0.0, held=None, marks=()):
        """Simulate from a stated start with the open interval beginning at first_interval.
        Returns the segments, split at every mark, interval edge and switch event."""
        sequencer = self.sequencer
        circuit = self.circuit
        starts = sequencer.interval_starts(first_interval, until)
        schedule = []
        for start in starts:
            schedule += [(start, "open"), (start + sequencer.sample_delay(), "sample"),
                         (start + sequencer.interval_length(), "track")]
        schedule += [(mark, "mark") for mark in marks]
        schedule = sorted(item for item in schedule if item[0] < until)

        time, v = 0.0, v_start
        closed = False
        tracking = False
        pending = None
        sampled_at = 0.0
        held0 = held
        threshold_high = threshold_low = None
        segments = []
        index = 0

        while time < until:
            held_now = None if held0 is None else held0 - circuit.droop_rate * (time - sampled_at)
            if tracking and threshold_high is None and held_now is not None:
                threshold_high, threshold_low = self.thresholds(held_now)

            v_final, tau = self.node(closed)
            next_time = min(until, time + self.max_step)
            event = None
            if index < len(schedule) and schedule[index][0] <= next_time:
                next_time, event = schedule[index]
            if pending is not None and pending[0] <= next_time:
                next_time, event = pending[0], "switch"
            if tracking and pending is None and threshold_high is not None:
                level = threshold_low if closed else threshold_high
                crossing = crossing_time(v, v_final, tau, level)
                if crossing is not None and time + crossing < next_time:
                    next_time, event = time + crossing, "cross"

            length = next_time - time
            v_end, integral_v, integral_v2 = exponential_segment(v, v_final, tau, length)
            charge = 0.0
            if closed:
                charge = (integral_v - self.store * length) / circuit.ron
            segments.append(Segment(time, next_time, v, v_end, integral_v, integral_v2, charge, closed,
                                    self.store))
            if self.store_capacitance:
                drawn = (circuit.control_current + self.store / self.store_load) * length \
                    if self.store_load else circuit.control_current * length
                self.store += (charge - drawn) / self.store_capacitance
            time, v = next_time, v_end

            if event == "open":
                tracking, closed, pending = False, False, None
            elif event == "sample":
                held0, sampled_at = self.held_level(v), time
            elif event == "track":
                # the source rose through the upper threshold during the interval, so the latch
                # is already set and only the switch's own delay remains
                tracking = True
                threshold_high, threshold_low = self.thresholds(held0 - circuit.droop_rate * (time - sampled_at))
                if v > threshold_high:
                    pending = (time + circuit.switch_delay_close, True)
                index += 1
                continue
            elif event == "cross":
                if closed:
                    delay = circuit.comparator_delay_low + circuit.switch_delay_open
                else:
                    delay = circuit.comparator_delay_high + circuit.switch_delay_close
                pending = (time + delay, not closed)
            elif event == "switch":
                # the forward detector keeps the switch open while the source is below the store
                closed = pending[1] and v > self.store
                pending = None
                threshold_high = None
            if event in ("open", "sample", "mark"):
                index += 1
        return segments
