# ==============================================================================
# plants.py                Made-up replica plants for the logic bench
# ==============================================================================

"""Plants with the interface of kazel.replica.Plant, for cases that the kit's
corners do not reach: a target at a chosen code, an open or shorted Rext, and a
comparator that dithers on a code boundary."""

import json
from pathlib import Path

from kazel import calibration

REXT     = 604.0
SEGMENTS = 12


# ------------------------------------------------------------------------------
# Segment law
# ------------------------------------------------------------------------------

class SegmentPlant:
    """Halves of base conductance plus one LSB a code, drifting with temperature.

    target_pu and target_pd are the unrounded codes at temp at which a half
    equals Rext; each half's resistance rises by tempco per kelvin."""

    def __init__(self, target_pu, target_pd, temp=25.0, lsb_pct=4.0, tempco=0.0012,
                 vdd=1.2, rext=REXT):
        self.vdd = vdd
        self.rext = rext
        self.temp = temp
        self.tempco = tempco
        self.lsb = lsb_pct / 100 / rext
        self.base_pu = 1 / rext - target_pu * self.lsb
        self.base_pd = 1 / rext - target_pd * self.lsb

    def scale(self, temp):
        return 1 + self.tempco * (temp - self.temp)

    def pull_up(self, code, half, temp):
        return self.scale(temp) / (self.base_pu + (code + 0.5 * half) * self.lsb)

    def pull_down(self, code, half, temp):
        return self.scale(temp) / (self.base_pd + (code + 0.5 * half) * self.lsb)

    def calpad(self, code, half, temp):
        up = self.pull_up(code, half, temp)
        return self.vdd * self.rext / (self.rext + up)

    def calmid(self, code_pu, code_pd, half, temp):
        up, down = self.pull_up(code_pu, 0, temp), self.pull_down(code_pd, half, temp)
        return self.vdd * down / (up + down)

    def vref(self, temp):
        return self.vdd / 2

    def impedance(self, code_pu, code_pd, temp):
        return (self.pull_up(code_pu, 0, temp) / SEGMENTS,
                self.pull_down(code_pd, 0, temp) / SEGMENTS)

    def unrounded_pu(self, temp):
        return (self.scale(temp) / self.rext - self.base_pu) / self.lsb

    def target(self, temp):
        pull_up = self.unrounded_pu(temp)
        applied = min(max(int(pull_up + 0.5), 0), 15)
        pull_down = (1 / self.pull_up(applied, 0, temp) * self.scale(temp) - self.base_pd) / self.lsb
        return pull_up, pull_down


# ------------------------------------------------------------------------------
# Faults of the reference resistor
# ------------------------------------------------------------------------------

class Rext:
    """A plant whose Rext can be opened or shorted while the loop runs. Open, the
    pad sits at the supply that replica A's pull-up sees; shorted, at ground."""

    def __init__(self, plant, vdd, state="good"):
        self.plant = plant
        self.vdd = vdd
        self.state = state

    def calpad(self, code, half, temp):
        if self.state == "open":
            return self.vdd
        if self.state == "short":
            return 0.0
        return self.plant.calpad(code, half, temp)

    def __getattr__(self, name):
        return getattr(self.plant, name)


# ------------------------------------------------------------------------------
# Comparators
# ------------------------------------------------------------------------------

class Dithering(calibration.Comparator):
    """Pull-up offset that changes sign at every new half-weight decision of replica A,
    so a target on a code boundary is reported alternately as the code below and the
    code above. The pull-down sees no offset."""

    def __init__(self, plant, swing):
        super().__init__(plant, 0.0)
        self.swing = swing
        self.sign = 1
        self.halved = 0
        self.halves = 0

    def decide(self, codes, temp):
        level = self.level(codes, temp)
        if codes["calsel"]:
            return int(level > 0)
        if codes["ahalf"] and not self.halved:
            self.sign = -self.sign
            self.halves += 1
        self.halved = codes["ahalf"]
        return int(level > self.sign * self.swing)


class Cleared(calibration.Comparator):
    """Comparator whose decisions are not cached, for plants that change under it."""

    def decide(self, codes, temp):
        return int(self.level(codes, temp) > self.offset)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def load_cases(path):
    """Plants and corner settings that benches/logic.py wrote for the cocotb run."""
    return json.loads(Path(path).read_text())
