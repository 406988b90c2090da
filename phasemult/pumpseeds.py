# ==============================================================================
# pumpseeds.py : pump currents from DC points over mismatch seeds
# ==============================================================================
"""Up and down currents of the bias block and pump, nominal and for each seed.

Each deck holds the pump's output at vctrl with a source and takes one DC
point with up alone and one with dn alone at every level. The mismatch is
(up - dn) / dn, as in the pump bench.
"""
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from phasemult import decks, spice

SEEDS = tuple(range(1, 21))
VALUE = re.compile(r"^\s*(iup|idn)_(\d+)\s*=\s*(.*?)\s*$", re.MULTILINE)

# Two seeds closer than this in every current did not both reach the deck
DISTINCT = 1e-9


@dataclass(frozen=True)
class PumpPoint:
    vctrl: float
    up: float
    down: float

    @property
    def mismatch_pct(self):
        return 100 * (self.up - self.down) / self.down

    @property
    def mean(self):
        return 0.5 * (self.up + self.down)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(levels, vdd, mismatch, title):
    """Bias block and pump with the switch drive of the pump bench, vctrl held."""
    high = f"{vdd:.4f}"
    lines = [f"* {title}",
             f"Vdd     vdd    0 {high}",
             f"Ven     en     0 {high}",
             f"Vctrl   vctrl  0 {levels[0]:.5f}",
             "Vup_in  up_in  0 0",
             f"Vupb_in upb_in 0 {high}",
             f"Vdn_in  dn_in  0 {high}",
             "Vdnb_in dnb_in 0 0",
             "",
             *decks.driven_pump(),
             "",
             f".param mismatch = {1 if mismatch else 0}",
             ".control"]
    for index, level in enumerate(levels):
        lines += ["",
                  f"* vctrl {level:.5f} V, up alone",
                  f"alter Vctrl dc = {level:.5f}",
                  "alter Vup_in dc = 0",
                  f"alter Vupb_in dc = {high}",
                  f"alter Vdn_in dc = {high}",
                  "alter Vdnb_in dc = 0",
                  "op",
                  f"let iup_{index} = i(Vctrl)",
                  f"print iup_{index}",
                  "",
                  "* dn alone",
                  f"alter Vup_in dc = {high}",
                  "alter Vupb_in dc = 0",
                  "alter Vdn_in dc = 0",
                  f"alter Vdnb_in dc = {high}",
                  "op",
                  f"let idn_{index} = -i(Vctrl)",
                  f"print idn_{index}"]
    lines += ["", "echo spice_done", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, levels):
    """One PumpPoint a level from the printed currents.

    Every current must be printed exactly once as a positive number, so a
    missing, repeated or garbled value fails.
    """
    found = {}
    for kind, index, value in VALUE.findall(text):
        key = (kind, int(index))
        if key in found:
            raise spice.SpiceError(f"{kind}_{index} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise spice.SpiceError(f"{kind}_{index} = {value!r} is not a number") from None
        if not (math.isfinite(number) and number > 0):
            raise spice.SpiceError(f"{kind}_{index} = {value} is not a positive current")
        found[key] = number
    points = []
    for index, level in enumerate(levels):
        missing = [kind for kind in ("iup", "idn") if (kind, index) not in found]
        if missing:
            raise spice.SpiceError(f"{' and '.join(missing)} at {level:.4f} V not printed")
        points.append(PumpPoint(float(level), found["iup", index], found["idn", index]))
    extra = sorted(index for _, index in found if index >= len(levels))
    if extra:
        raise spice.SpiceError(f"currents printed for level {extra[0]}, beyond the {len(levels)} run")
    return points


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def pump_points(context, name, levels, mismatch=False):
    """Up and down currents at each vctrl level, one deck in the context's folder."""
    levels = [float(level) for level in levels]
    if not levels:
        raise spice.SpiceError("no vctrl level to run")
    state = "mismatch" if mismatch else "nominal"
    title = f"pump currents, {state}, vctrl {' '.join(f'{v:.4f}' for v in levels)} V"
    text, _ = spice.run(context, name, deck(levels, context.vdd, mismatch, title))
    if "multiple 'option seed" in text.lower():
        raise spice.SpiceError(f"{name}: the deck sets the seed twice, so the seed is unsure")
    return parse(text, levels)


def seed_points(context, levels, seeds=SEEDS, jobs=1):
    """The nominal points and each seed's points, the seeds in folders of their own."""
    nominal = pump_points(context.child("pump_nominal"), "pump", levels)

    def one(seed):
        return pump_points(spice.seed_context(context, seed), "pump", levels, True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = dict(zip(seeds, pool.map(one, seeds)))
    check_distinct(nominal, runs)
    return nominal, runs


def check_distinct(nominal, runs):
    """Every seed must move the currents, and no two seeds may move them alike."""
    def currents(points):
        return [value for point in points for value in (point.up, point.down)]

    def alike(first, second):
        return all(abs(a - b) <= DISTINCT * max(abs(a), abs(b)) for a, b in zip(first, second))

    reference = currents(nominal)
    seen = {}
    for seed, points in runs.items():
        values = currents(points)
        if alike(values, reference):
            raise spice.SpiceError(f"seed {seed} gave the nominal currents, so mismatch was off")
        for other, earlier in seen.items():
            if alike(values, earlier):
                raise spice.SpiceError(f"seeds {other} and {seed} gave the same currents, so a "
                                       f"seed did not reach the deck")
        seen[seed] = values


def mean_ratios(nominal, runs):
    """Each seed's mean pump current over the nominal one, a list over the levels."""
    ratios = {}
    for seed, points in runs.items():
        if len(points) != len(nominal):
            raise spice.SpiceError(f"seed {seed} has {len(points)} levels, not {len(nominal)}")
        ratios[seed] = [point.mean / base.mean for point, base in zip(points, nominal)]
    return ratios


def extremes(ratios, index):
    """(seed, ratio) of the lowest and of the highest mean current at one level."""
    if not ratios:
        raise spice.SpiceError("no seed to choose from")
    ranked = sorted(ratios.items(), key=lambda item: item[1][index])
    (low_seed, low), (high_seed, high) = ranked[0], ranked[-1]
    return (low_seed, low[index]), (high_seed, high[index])
