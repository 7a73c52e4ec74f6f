# ==============================================================================
# edges.py                 Edge table of every code and tap
# ==============================================================================

import numpy as np

from kazel import bench, characterise, model
from kazel.model import EdgeTable, ModelError

COMPOSED_PCT    = 1.0      # composed against direct records, percent of the swing
EQUIVALENCE_PCT = 2.0      # weighted deck against the 12-segment driver, percent of the swing
BETWEEN         = [tap for tap in model.TAPS if model.DIRECT[0] < tap < model.DIRECT[1]]

# The runs at the found codes hold one period of the fixed pattern at every
# tap, because the composition is checked only on the slots that the runs
# between the direct taps reach. Four periods at the direct taps cost about
# 100 CPU s a corner more for the same figure (design notes, section 1.12).
CODE_PERIODS = model.BETWEEN_PERIODS

# ------------------------------------------------------------------------------
# Composition and its check
# ------------------------------------------------------------------------------

def composition_error(direct, composed, taps=BETWEEN):
    """Largest difference of composed records from direct ones, in percent of
    the swing of the same edge at tap 0, and the record where it falls.

    Every record that the direct table holds at the taps is compared at every
    point, levels included, and each tap must hold at least one.
    """
    worst, where = 0.0, None
    for tap in taps:
        keys = [key for key in direct.edges if key[0] == tap]
        if not keys:
            raise ModelError(f"no direct record at tap {tap} to check the composition against")
        for key in keys:
            _, code, side, kind, slot = key
            what = f"tap {tap} code {code} {side} {kind} slot {slot}"
            if key not in composed.edges:
                raise ModelError(f"no composed record at {what}")
            run, made = direct.edges[key], composed.edges[key]
            if run.response.size != made.response.size or not np.isclose(run.start, made.start, rtol=0,
                                                                          atol=1e-15):
                raise ModelError(f"the direct and composed records at {what} sit on different grids")
            swing = abs(direct.edge(0, code, side, kind, slot).step)
            if swing < model.MOVES:
                raise ModelError(f"the pad swings only {swing * 1e3:.1f} mV at tap 0, {what}")
            error = np.max(np.abs((run.before + run.response) - (made.before + made.response))) / swing
            if not np.isfinite(error):
                raise ModelError(f"the records at {what} are not finite")
            if error >= worst:
                worst, where = float(error), what
    return 100 * worst, where


def check_composition(direct, composed, limit=COMPOSED_PCT):
    """Composition error and where it falls; refused beyond the limit."""
    error, where = composition_error(direct, composed)
    if not error <= limit:
        raise ModelError(f"composed taps stand {error:.2f} % of the swing off the direct runs at {where}, "
                         f"more than {limit:g} %")
    return error, where


def codes_per_tap(table):
    """Codes whose rising and falling edges of both sides the table holds at every tap."""
    return sum(1 for code in model.CODES if all(table.holds(tap, code) for tap in model.TAPS))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def stepped_table(run, waves):
    """Table of every code from the stepped runs at the direct taps, the taps between them composed.

    The stepped runs keep the deck's 20 ps step cap, which holds them within
    the table's CPU budget; the composition is checked at the finer step of
    the runs at the found codes.
    """
    delays = model.pad_delays(waves[f"table_k{model.DIRECT[0]}"], run.vdd, characterise.pattern(False))
    table = EdgeTable(corner=run.corner, vdd=run.vdd)
    for tap in model.DIRECT:
        table.edges.update(model.edges_of_run(waves[f"table_k{tap}"], run.vdd, tap, delays=delays))
    return model.compose(table).check(slots=None)


def measure(run, found):
    """Edge table of every code at the run's corner, its checks and figures.

    Beside the stepped runs go the runs at the found codes at every tap,
    which check the composition, and the full driver's run, which checks the
    weighted deck that every run here is made on against the direct run at
    its tap.
    """
    pull_up, pull_down = int(found.pull_up), int(found.pull_down)
    for code in (pull_up, pull_down):
        if code not in model.CODES:
            raise ModelError(f"found code {code} outside 0 to 15")

    # runs, longest first, so that the short ones fill the workers after them
    stepped = [characterise.job(run, f"table_k{tap}", tap) for tap in model.DIRECT]
    jobs = (stepped + [model.equivalence_job(run, pull_up, pull_down)]
            + model.code_jobs(run, pull_up, pull_down, periods=CODE_PERIODS))
    waves, seconds = characterise.simulate_all(jobs, model.workers())
    characterise.report(jobs, seconds)

    # weighted deck against the 12-segment driver
    percent = model.equivalence(waves["equivalence_full"], waves[f"edges_k{model.EQUIVALENCE_TAP}"])
    print(f"# equivalence: 12-segment driver against the weighted deck at k = {model.EQUIVALENCE_TAP}, "
          f"codes {pull_up}/{pull_down}, both edges, percent of the swing")
    bench.figure("equivalence_pct", percent)
    if percent > EQUIVALENCE_PCT:
        raise ModelError(f"the weighted deck stands {percent:.2f} % of the swing off the 12-segment driver")

    # composed taps against direct runs at the found codes
    direct = model.code_table(run, waves, pull_up, pull_down, periods=CODE_PERIODS)
    composed = model.code_table(run, waves, pull_up, pull_down, taps=model.DIRECT, periods=CODE_PERIODS)
    error, where = check_composition(direct, composed)
    print(f"# composition: taps {BETWEEN[0]} to {BETWEEN[-1]} linear between taps {model.DIRECT[0]} and "
          f"{model.DIRECT[1]}, worst at {where}, percent of the swing at tap 0")
    bench.figure("composition_pct", error)

    # table of every code, counted as stored
    path = run.folder / "edges.json"
    stepped_table(run, waves).save(path)
    stored = EdgeTable.load(path, taps=(), codes=())
    table_cpu = sum(seconds[job.name] for job in stepped)
    print(f"# edge table written to {path}: {len(stepped)} stepped runs, ngspice CPU {table_cpu:.0f} s; "
          f"all runs {sum(seconds.values()):.0f} s")
    bench.figure("table_ngspice_cpu_s", table_cpu)
    bench.figure("codes_per_tap", codes_per_tap(stored))
    return stored
