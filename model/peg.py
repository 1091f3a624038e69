import math
from dataclasses import dataclass


@dataclass
class Peg:
    voc: float
    frequency: float = 80.0
    capacitance: float = 0.2e-6

    def current_amplitude(self):
        return 2 * math.pi * self.frequency * self.capacitance * self.voc

    def ideal_power(self):
        """Full-wave harvest at the best fixed level, C VOC^2 f."""
        return self.capacitance * self.voc ** 2 * self.frequency


def fixed_level_power(peg, level, drop=0.0):
    """Full-wave harvest into a fixed level: each half-cycle swings the PEG's capacitance from one
    clamp to the other, 2 (level + drop), and the rest of the 2 VOC swing of charge reaches rect."""
    return max(0.0, 4 * peg.frequency * peg.capacitance * level * (peg.voc - level - drop))


@dataclass
class Rectifier:
    drop: float
    rect_capacitance: float = 0.2e-6
    load_conductance: float = 0.0
    load_current: float = 0.0


def tracked_rect(peg, rectifier, switch_ron, thresholds, store, cycles=8, settle_cycles=2,
                 steps_per_cycle=10000):
    """rect held between two thresholds by a hysteretic switch into the store, with the PEG's
    current source beside its capacitance and the rectifier as a fixed conduction drop.
    Returns the power delivered into rect and into the store over the measured cycles."""
    close_level, open_level = thresholds
    if close_level <= open_level:
        raise ValueError("close level not above open level")
    step = 1 / (peg.frequency * steps_per_cycle)
    amplitude = peg.current_amplitude()
    omega = 2 * math.pi * peg.frequency
    piezo = 0.0
    rect = 0.5 * (close_level + open_level)
    closed = False
    delivered = stored = 0.0
    total = settle_cycles + cycles
    for index in range(total * steps_per_cycle):
        time = index * step
        current = amplitude * math.sin(omega * time)
        out = rectifier.load_current + rectifier.load_conductance * rect
        if closed:
            out += max(0.0, rect - store) / switch_ron

        # a diode conducts once the PEG's terminal voltage reaches rect plus the drop
        clamp = rect + rectifier.drop
        diode = 0.0
        if abs(piezo) >= clamp and current * piezo > 0:
            share = rectifier.rect_capacitance / (rectifier.rect_capacitance + peg.capacitance)
            diode = abs(current) * share + out * (1 - share)
            slope = (abs(current) - out) / (rectifier.rect_capacitance + peg.capacitance)
            rect += slope * step
            piezo = math.copysign(rect + rectifier.drop, piezo)
        else:
            piezo += current * step / peg.capacitance
            rect -= out * step / rectifier.rect_capacitance

        if closed and rect < open_level:
            closed = False
        elif not closed and rect > close_level:
            closed = True

        if index >= settle_cycles * steps_per_cycle:
            delivered += rect * diode * step
            if closed:
                stored += store * max(0.0, rect - store) / switch_ron * step
    span = cycles / peg.frequency
    return delivered / span, stored / span
