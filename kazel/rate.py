# ==============================================================================
# rate.py                  Line rates and the clock periods they set
# ==============================================================================

from dataclasses import dataclass


@dataclass(frozen=True)
class Rate:
    """Line rate set by the quarter-rate phases; every period follows the unit interval."""
    name: str
    bits_per_second: float

    def __post_init__(self):
        if not self.bits_per_second > 0:
            raise ValueError(f"rate {self.name}: {self.bits_per_second!r} bits a second")

    @property
    def ui(self):
        return 1.0 / self.bits_per_second

    @property
    def phase_period(self):
        return 4 * self.ui

    @property
    def byte_period(self):
        return 8 * self.ui

    @property
    def word_period(self):
        return 16 * self.ui

    @property
    def gbps(self):
        return self.bits_per_second * 1e-9

    def label(self):
        return f"{self.gbps:.1f} Gb/s"


RATE_2G0 = Rate("2g0", 2.0e9)
RATE_2G5 = Rate("2g5", 2.5e9)
RATES = {rate.name: rate for rate in (RATE_2G0, RATE_2G5)}


def by_name(name):
    try:
        return RATES[name]
    except KeyError:
        raise ValueError(f"no rate {name!r}; the rates are {', '.join(RATES)}") from None
