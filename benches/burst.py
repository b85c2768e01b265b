"""Timeline of one burst as the lane bench runs it.

Times follow the lane state machine of the architecture: an LP state counts after 10 ns stable,
and the clock gate opens 40 ns after BIAS and CLKRX are enabled.
"""

from dataclasses import dataclass

LP_FILTER = 10e-9
GATE_AFTER_REQUEST = 40e-9


@dataclass(frozen=True)
class Burst:
    bitrate: float = 8e9
    payload_bits: int = 160
    seed: int = 0x5A
    lp01: float = 3e-9
    lp10: float = 22e-9
    hs_start: float = 42e-9
    sync_after_gate: float = 4e-9
    trail_bits: int = 8
    stop_tail: float = 2e-9

    @property
    def ui(self):
        return 1.0 / self.bitrate

    @property
    def request(self):
        return self.lp01 + LP_FILTER

    @property
    def entry(self):
        return self.lp10 + LP_FILTER

    @property
    def gate_open(self):
        return self.request + GATE_AFTER_REQUEST

    @property
    def sync_state(self):
        return self.hs_start + LP_FILTER

    @property
    def sync_start(self):
        """First bit of the sync byte, a whole number of UI after HS starts."""
        zeros = round((self.gate_open + self.sync_after_gate - self.hs_start) / self.ui)
        return self.hs_start + zeros * self.ui

    @property
    def payload_start(self):
        return self.sync_start + 8 * self.ui

    @property
    def payload_end(self):
        return self.payload_start + self.payload_bits * self.ui

    @property
    def lp11(self):
        return self.payload_end + self.trail_bits * self.ui

    @property
    def stop(self):
        return self.lp11 + LP_FILTER

    @property
    def end(self):
        return self.stop + self.stop_tail
