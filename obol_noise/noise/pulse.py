"""Noise pulses and the failure level"""

import math
from dataclasses import dataclass

from ..errors import ObolError

# pulse shape in seconds
EDGE = 10e-12
START = 20e-12

# flat top of the narrowest pulse in an ngspice deck
# ngspice takes a pulse width of 0 as the whole run, so a pulse of duration EDGE, whose top
# is 0, would hold its full height to the end.
SHORTEST_TOP = 1e-16

# failure share of VDD
ETA = 0.25

# settling window after the pulse: a multiple of the arc's delay and a floor
SETTLE_DELAYS = 3
SETTLE_FLOOR = 50e-12

# grid on which every run's window ends
# ngspice-45 stopped with "Timestep too small" at the very end of a transient whose stop lay half
# a 1 ps maximum step past a whole picosecond (all 41 stops from 2480.5 to 2560.5 ps on
# a2111oi_1), so every window ends on the next whole picosecond, in the solver and the decks alike.
WINDOW_GRID = 1e-12

POLARITIES = ("rise", "fall")


@dataclass(frozen=True)
class Pulse:
    """A glitch on a held input: from its rail by height volts, duration seconds at half height."""
    polarity: str      # "rise" from an input held low, "fall" from an input held high
    height: float      # V
    duration: float    # s

    def __post_init__(self):
        if self.polarity not in POLARITIES:
            raise ObolError(f"pulse polarity must be rise or fall, got {self.polarity!r}")
        if not self.height > 0.0:
            raise ObolError(f"pulse height must be above 0 V, got {self.height}")
        if not self.duration >= EDGE:
            raise ObolError(f"pulse duration must be at least {EDGE * 1e12:g} ps, got {self.duration * 1e12:g} ps")

    def rest(self, vdd: float) -> float:
        """The held rail of the input."""
        return 0.0 if self.polarity == "rise" else vdd

    def peak(self, vdd: float) -> float:
        """The input's level on the flat top."""
        return self.height if self.polarity == "rise" else vdd - self.height

    def corners(self) -> tuple[float, float, float, float]:
        """Times of the four corners: edge start, top start, top end, edge end."""
        top = self.duration - EDGE
        return (START, START + EDGE, START + EDGE + top, START + 2 * EDGE + top)

    def end(self) -> float:
        return self.corners()[3]

    def level(self, time: float, vdd: float) -> float:
        """Input voltage at a time."""
        first, second, third, fourth = self.corners()
        rest, peak = self.rest(vdd), self.peak(vdd)
        if time <= first or time >= fourth:
            return rest
        if time < second:
            return rest + (peak - rest) * (time - first) / EDGE
        if time <= third:
            return peak
        return peak + (rest - peak) * (time - third) / EDGE


def settling_time(delay: float) -> float:
    """The window after a pulse in which the failure test still looks, from the arc's delay."""
    if not delay > 0.0:
        raise ObolError(f"arc delay must be above 0 s, got {delay}")
    return SETTLE_DELAYS * delay + SETTLE_FLOOR


def window_end(end: float, settle: float) -> float:
    """End of a run: the pulse's end plus its settling window, up to the next whole picosecond."""
    return math.ceil((end + settle) / WINDOW_GRID - 1e-6) * WINDOW_GRID


def failure_level(steady: float, vdd: float) -> float:
    """Output level at which the cell fails: eta x VDD from the rail that it rests at."""
    return (1.0 - ETA) * vdd if steady > 0.5 * vdd else ETA * vdd
