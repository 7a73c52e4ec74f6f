# ==============================================================================
# supply.py                Pad crossing shift for a step on the supply
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from kazel import bench, characterise, measure

STEP       = 10e-3      # V, raised on the IP's vdd alone
TAP        = 0          # the tap adds legs, not delay stages
MATCH      = 0.25       # UI, most that a crossing may move and still be paired
PERIODS    = 1          # of the fixed pattern in the short bench, a rise in slot 0 and a fall in slot 3

NOMINAL    = "supply_nominal"
STEPPED    = "supply_step"


class SupplyError(ValueError):
    pass


@dataclass(frozen=True)
class Sensitivity:
    """Mean shift of the pad's differential crossings over the supply step."""
    rise: float        # s/V
    fall: float        # s/V
    count: int         # crossings paired, both kinds

    @property
    def worst(self):
        """The kind that moves most, with its sign."""
        return self.rise if abs(self.rise) >= abs(self.fall) else self.fall

    def bounded(self, rail):
        """Most that a rail of the given peak to peak (V) moves an edge either way."""
        if not rail >= 0:
            raise SupplyError(f"rail of {rail} V peak to peak")
        return abs(self.worst) * rail / 2

    def report(self):
        print(f"# supply step {STEP * 1e3:g} mV on the IP's vdd, {self.count} pad crossings paired at tap {TAP}")
        bench.figure("supply_sensitivity_ps_per_mv", self.worst * 1e12 * 1e-3)
        bench.figure("supply_sensitivity_rise_ps_per_mv", self.rise * 1e12 * 1e-3)
        bench.figure("supply_sensitivity_fall_ps_per_mv", self.fall * 1e12 * 1e-3)


def jobs(run, pull_up, pull_down, nominal=True, periods=characterise.PERIODS):
    """Runs of the fixed pattern at the found codes, at the supply and a step above it.
    The nominal run is the model's own tap-0 run where the bench makes that one anyway."""
    options = dict(pull_up=pull_up, pull_down=pull_down, step=characterise.FINE_STEP, periods=periods)
    found = [characterise.job(run, STEPPED, TAP, supply_step=STEP, **options)]
    if nominal:
        found.insert(0, characterise.job(run, NOMINAL, TAP, **options))
    return found


def paired(before, after, ui):
    """Shift of each crossing, pairing the crossings of the two runs in their order."""
    if before.size == 0 or before.size != after.size:
        raise SupplyError(f"the runs cross {before.size} and {after.size} times, so no shift is paired")
    shift = after - before
    if np.any(np.abs(shift) > MATCH * ui):
        raise SupplyError(f"a crossing moved {np.max(np.abs(shift)) * 1e12:.1f} ps, more than "
                          f"{MATCH:g} UI, so the runs do not pair")
    return shift


def period_end(periods, rate=characterise.RATE):
    """Bit boundary after the given periods of the fixed pattern; a longer run's later crossings lie beyond it."""
    return characterise.first_phase(rate) + (characterise.FIRST_RISE + periods * len(characterise.PERIOD)) * rate.ui


def window_end(periods, delay, rate=characterise.RATE):
    """End of the crossings to pair: midway between the pad's last fall of the
    given periods and the longer run's next rise, both a pad delay (s) after
    their bit boundaries."""
    return period_end(periods, rate) - 2 * rate.ui + delay


def sensitivity(nominal, stepped, step=STEP, ui=characterise.UI, start=0.0, stop=float("inf")):
    """Sensitivity from two runs' pad waves (time, v(txp), v(txn)), crossings between start and stop."""
    if not step > 0:
        raise SupplyError(f"supply step {step} V must be positive")
    if not stop > start:
        raise SupplyError(f"no crossings between {start} and {stop} s")
    shifts = {}
    for kind, rising in (("rise", True), ("fall", False)):
        found = []
        for waves in (nominal, stepped):
            for probe in ("time", "v(txp)", "v(txn)"):
                if probe not in waves:
                    raise SupplyError(f"supply run lacks {probe}")
            times = measure.crossings(waves["time"], waves["v(txp)"] - waves["v(txn)"], 0.0, rising=rising)
            found.append(times[(times > start) & (times < stop)])
        shifts[kind] = paired(*found, ui)
    return Sensitivity(rise=float(np.mean(shifts["rise"])) / step, fall=float(np.mean(shifts["fall"])) / step,
                       count=int(shifts["rise"].size + shifts["fall"].size))


def measure_run(run, found, workers=2):
    """The short bench: both runs at the found codes, side by side."""
    runs = jobs(run, int(found.pull_up), int(found.pull_down), periods=PERIODS)
    waves, seconds = characterise.simulate_all(runs, workers)
    result = sensitivity(waves[NOMINAL], waves[STEPPED], ui=run.rate.ui, start=characterise.first_capture(run.rate))
    result.report()
    print(f"# supply runs: ngspice CPU {sum(seconds.values()):.0f} s")
    return result
