"""Line timing of the controller, as the benches drive it."""

import dataclasses

CLOCK_NS = 64.0
LINE_CLOCKS = 312
RAMP_STEPS = 256
RESET_CLOCK = 291

# table mode: coarse holds at the end of 3-clock steps over clocks 0 to 95, fine holds at the end
# of 4-clock steps over clocks 128 to 255
TABLE_TOP = 1023
COARSE_STEPS = 32
COARSE_CLOCKS = 3
FINE_CLOCKS = 4
FINE_FIRST_CLOCK = 128


def coarse_hold_clock(n):
    return COARSE_CLOCKS * (n // COARSE_STEPS) + COARSE_CLOCKS - 1


def fine_hold_clock(n):
    return FINE_FIRST_CLOCK + FINE_CLOCKS * (n % COARSE_STEPS) + FINE_CLOCKS - 1


# bench clock: first rising edge at 32 ns, reset released in the low phase before the third edge
FIRST_EDGE_NS = 32.0
RESET_RELEASE_NS = 144.0
FIRST_CLOCK = RESET_CLOCK + 1


@dataclasses.dataclass(frozen=True)
class Timeline:
    """Clock edges of a bench from reset on, with optional pauses.

    A pause (line, clock, ns) holds the clock low for ns just before the rising edge that starts that
    clock, so the logic and the staircase both wait.
    """

    pauses: tuple = ()

    def _index(self, line, clock):
        return line * LINE_CLOCKS + clock

    def edge(self, index):
        """Rising edge number `index`, counted in clocks from clock 0 of line 0 (negative before it)."""
        first = FIRST_EDGE_NS
        while first <= RESET_RELEASE_NS:
            first += CLOCK_NS
        offset = index + LINE_CLOCKS - FIRST_CLOCK
        delay = sum(ns for line, clock, ns in self.pauses if self._index(line, clock) <= index)
        return first + offset * CLOCK_NS + delay

    def clock_start(self, line, clock):
        return self.edge(self._index(line, clock))

    def edges(self, end_line, end_clock):
        """Every rising edge from the first after reset up to the start of (end_line, end_clock)."""
        first = FIRST_CLOCK - LINE_CLOCKS
        return [self.edge(index) for index in range(first, self._index(end_line, end_clock) + 1)]
