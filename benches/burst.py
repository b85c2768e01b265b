"""Timeline of one burst as the lane bench runs it.

The lane state machine runs on the host's free-running 500 MHz word clock, whose rising edges fall at
whole multiples of 2 ns. Its timing registers reset to the localparams of rtl/ermin_pkg.sv, which this
module reads, so the bench and the logic always use the same numbers. Times named after a line state
(lp01, lp10, hs_start, sync_start, lp11) are at the transmitter; the logic sees them a channel delay later.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "ermin_pkg.sv"
TIMING_NAMES = ("LP_SYNC_STAGES", "LP_FILTER_WORDS_RESET", "GATE_DELAY_WORDS_RESET", "DIV_RESET_AFTER_GATE_WORDS",
                "EDGE_VOTE_WORDS_RESET")
WORD = 2e-9
# T line of 1.405 ns and the loss ladder; each LP change is placed mid-word at the pads, so an error of
# up to half a word here moves no state change to another word.
CHANNEL_DELAY = 1.5e-9
FIRST_LP01_AT_PAD = 5e-9
HOLD_MARGIN_WORDS = 0
SYNC_AFTER_STATE = 1e-9
SYNC_SEARCH_WORDS = 64
BYTE = 1e-9
TRAIL_BITS_MIN = 8
DRAIN = 0.5e-9
LP_WINDOW = 1e-9


def timing_constants(path=PACKAGE):
    """Reset values of the timing localparams, in words or flops."""
    text = Path(path).read_text()
    found = {}
    for name in TIMING_NAMES:
        match = re.search(rf"localparam\s+int\s+unsigned\s+{name}\s*=\s*(\d+)\s*;", text)
        if not match:
            raise ValueError(f"{path} has no localparam {name}")
        found[name] = int(match.group(1))
    if found["LP_SYNC_STAGES"] < 1 or found["LP_FILTER_WORDS_RESET"] < 1:
        raise ValueError(f"{path}: the LP synchroniser and filter need at least one stage and one word")
    return found


def first_edge_after(time):
    """Index of the first word-clock edge strictly after the time."""
    return math.floor(time / WORD + 1e-9) + 1


def mid_word_at_or_after(time):
    return (math.ceil(time / WORD - 0.5 - 1e-9) + 0.5) * WORD


@dataclass(frozen=True)
class Burst:
    bitrate: float = 8e9
    payload_bits: int = 144
    seed: int = 0x5A
    timing: dict = field(default_factory=timing_constants)

    @property
    def ui(self):
        return 1.0 / self.bitrate

    def words(self, name):
        return self.timing[name]

    # LP changes at the pads, each mid-word

    @property
    def hold(self):
        """LP-01 and LP-10 last as long as the filter needs, plus a margin.

        The filter needs the state in one synchronised sample and the LP_FILTER_WORDS_RESET that follow,
        which a state lasting a word longer than the filter always gives.
        """
        return (self.words("LP_FILTER_WORDS_RESET") + 1 + HOLD_MARGIN_WORDS) * WORD

    @property
    def lp01_pad(self):
        return FIRST_LP01_AT_PAD

    @property
    def lp10_pad(self):
        return self.lp01_pad + self.hold

    @property
    def hs_start_pad(self):
        return self.lp10_pad + self.hold

    def synchronised(self, pad_time):
        """Edge at which the synchronised line state first shows a change at the pads."""
        return (first_edge_after(pad_time) + self.words("LP_SYNC_STAGES") - 1) * WORD

    def accepted(self, pad_time):
        """Edge at which the filter accepts a state that has been stable since pad_time."""
        return self.synchronised(pad_time) + self.words("LP_FILTER_WORDS_RESET") * WORD

    # states

    @property
    def request(self):
        return self.accepted(self.lp01_pad)

    @property
    def div_release(self):
        return self.request + WORD

    @property
    def gate_open(self):
        return self.request + self.words("GATE_DELAY_WORDS_RESET") * WORD

    @property
    def entry(self):
        return self.accepted(self.lp10_pad)

    @property
    def sync_state(self):
        return self.accepted(self.hs_start_pad)

    @property
    def sync_found(self):
        """DATA: the first edge after the byte holding the sync byte has crossed into the word clock."""
        byte_out = self.sync_start + CHANNEL_DELAY + 8 * self.ui + 2 * BYTE
        return (first_edge_after(byte_out) + self.words("LP_SYNC_STAGES")) * WORD

    @property
    def trail(self):
        """DATA ends on the first synchronised LP-11 sample, one edge after the synchroniser shows it."""
        return self.synchronised(self.lp11 + CHANNEL_DELAY) + WORD

    @property
    def edge_close(self):
        """The edge tap and its DESER vote for EDGE_VOTE_WORDS_RESET words of DATA, and close at TRAIL at the latest."""
        return min(self.sync_found + self.words("EDGE_VOTE_WORDS_RESET") * WORD, self.trail)

    @property
    def stop(self):
        return self.accepted(self.lp11 + CHANNEL_DELAY)

    @property
    def path_off(self):
        """The shared clock path turns off a word after the gate closes, so CLKRX never cuts a gckb pulse."""
        return self.stop + WORD

    @property
    def div_hold(self):
        return self.stop + self.words("DIV_RESET_AFTER_GATE_WORDS") * WORD

    @property
    def taps_reopen(self):
        return self.div_hold + WORD

    # transmitter

    @property
    def lp01(self):
        return self.lp01_pad - CHANNEL_DELAY

    @property
    def lp10(self):
        return self.lp10_pad - CHANNEL_DELAY

    @property
    def hs_start(self):
        return self.hs_start_pad - CHANNEL_DELAY

    @property
    def sync_start(self):
        """First bit of the sync byte, a whole number of UI after HS starts and shortly after SYNC."""
        earliest = max(self.sync_state, self.gate_open) + SYNC_AFTER_STATE - CHANNEL_DELAY
        return self.hs_start + math.ceil((earliest - self.hs_start) / self.ui - 1e-9) * self.ui

    @property
    def payload_start(self):
        return self.sync_start + 8 * self.ui

    @property
    def payload_end(self):
        return self.payload_start + self.payload_bits * self.ui

    @property
    def trail_bits(self):
        """At least eight trail bits, then up to a word more so that LP-11 reaches the pads mid-word."""
        earliest = self.payload_end + TRAIL_BITS_MIN * self.ui + CHANNEL_DELAY
        return TRAIL_BITS_MIN + math.ceil((mid_word_at_or_after(earliest) - earliest) / self.ui - 1e-9)

    @property
    def lp11(self):
        return self.payload_end + self.trail_bits * self.ui

    # LP power windows and the end of the run

    @property
    def before_window(self):
        return (self.lp01_pad - 0.5e-9 - LP_WINDOW, self.lp01_pad - 0.5e-9)

    @property
    def after_window(self):
        """STOP after the burst, once the taps have reopened behind the closed gate and the dividers are held."""
        start = self.taps_reopen + DRAIN
        return (start, start + LP_WINDOW)

    @property
    def end(self):
        return self.after_window[1] + 0.1e-9

    def check(self):
        """The order of the state table, which a change of the timing constants could break."""
        order = [("REQUEST", self.request), ("ENTRY", self.entry), ("SYNC", self.sync_state),
                 ("sync byte at the pads", self.sync_start + CHANNEL_DELAY), ("DATA", self.sync_found),
                 ("TRAIL", self.trail), ("STOP", self.stop)]
        for (first, earlier), (second, later) in zip(order, order[1:]):
            if not earlier < later:
                raise ValueError(f"{second} at {later * 1e9:.3f} ns does not follow {first} at {earlier * 1e9:.3f} ns")
        if not self.gate_open < self.sync_start + CHANNEL_DELAY:
            raise ValueError("the sync byte reaches the pads before the clock gate opens")
        if self.sync_found - self.sync_state > SYNC_SEARCH_WORDS * WORD:
            raise ValueError("the sync byte comes later than the logic's 64-word search")
        if self.payload_bits < 127:
            raise ValueError("the payload is shorter than one PRBS7 period")
        return self
