# ==============================================================
#  flop.py  Pins and function of the library's flip-flops
# ==============================================================

import itertools
from dataclasses import dataclass


# A recipe of a storage cell carries one of these as its flop
# field, and the kit cells that stand in for it take the same.

@dataclass(frozen=True)
class FlipFlop:
    clock: str
    data:  str
    clear: str
    q:     str
    q_n:   str

    @property
    def inputs(self):
        return (self.clock, self.data, self.clear)

    @property
    def outputs(self):
        return (self.q, self.q_n)

    def states(self):
        """Every legal state as (inputs, stored bit); a low clear holds the bit at 0."""
        found = []
        for clock, data, clear in itertools.product((False, True), repeat=3):
            for bit in ((False, True) if clear else (False,)):
                found.append(({self.clock: clock, self.data: data, self.clear: clear}, bit))
        return found

    def when(self, inputs, bit=None):
        """Liberty condition of an input state, with the outputs if the stored bit is given."""
        levels = dict(inputs)
        if bit is not None:
            levels.update({self.q: bit, self.q_n: not bit})
        order = [name for name in (*self.inputs, *self.outputs) if name in levels]
        return " & ".join(name if levels[name] else f"!{name}" for name in order)


# Rising-edge D flip-flop with active-low clear, the function and
# pins of sg13g2_dfrbp_1
DFRBP = FlipFlop(clock="CLK", data="D", clear="RESET_B", q="Q", q_n="Q_N")

# Kit cells characterised as development vehicles
KIT_FLOPS = {"sg13g2_dfrbp_1": DFRBP}
