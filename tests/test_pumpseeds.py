# ==============================================================================
# test_pumpseeds.py : pump currents over seeds
# ==============================================================================
import pytest

from phasemult import pumpseeds, spice

LEVELS = [0.19, 0.35]
PRINTED = """\
iup_0 = 2.400000e-05
idn_0 = 2.000000e-05
iup_1 = 4.000000e-05
idn_1 = 5.000000e-05
"""


class FakeContext:
    vdd = 0.7

    def child(self, name):
        return name


# ------------------------------------------------------------------------------
# Deck and parsing
# ------------------------------------------------------------------------------

def test_deck_runs_each_switch_alone_at_every_level():
    text = pumpseeds.deck(LEVELS, 0.7, True, "pump test")
    assert text.startswith("* pump test\n")
    assert ".param mismatch = 1" in text
    assert text.count("\nop\n") == 4
    assert "alter Vctrl dc = 0.35000" in text
    assert "let iup_1 = i(Vctrl)" in text and "let idn_1 = -i(Vctrl)" in text
    assert ".param mismatch = 0" in pumpseeds.deck(LEVELS, 0.7, False, "pump test")


def test_parse_gives_currents_mismatch_and_mean():
    low, high = pumpseeds.parse(PRINTED, LEVELS)
    assert (low.vctrl, low.up, low.down) == (0.19, 24e-6, 20e-6)
    assert low.mismatch_pct == pytest.approx(20.0)
    assert high.mismatch_pct == pytest.approx(-20.0)
    assert low.mean == pytest.approx(22e-6)
    assert high.mean == pytest.approx(45e-6)


@pytest.mark.parametrize("text", [
    PRINTED.replace("idn_1 = 5.000000e-05\n", ""),
    PRINTED.replace("5.000000e-05", "5.0.0e-05"),
    PRINTED.replace("5.000000e-05", "nan"),
    PRINTED.replace("5.000000e-05", "-5.000000e-05"),
    PRINTED.replace("5.000000e-05", ""),
    PRINTED + "iup_0 = 2.400000e-05\n",
    PRINTED + "iup_2 = 2.400000e-05\n",
    "",
])
def test_missing_or_garbled_current_fails(text):
    with pytest.raises(spice.SpiceError):
        pumpseeds.parse(text, LEVELS)


def test_seed_set_twice_fails(monkeypatch):
    log = "warning: multiple 'option seed' lines\n" + PRINTED
    monkeypatch.setattr(spice, "run", lambda context, name, deck: (log, {}))
    with pytest.raises(spice.SpiceError):
        pumpseeds.pump_points(FakeContext(), "pump", LEVELS, True)


# ------------------------------------------------------------------------------
# Seeds
# ------------------------------------------------------------------------------

def points(scale_up, scale_down=1.0):
    return [pumpseeds.PumpPoint(0.19, 20e-6 * scale_up, 20e-6 * scale_down),
            pumpseeds.PumpPoint(0.35, 40e-6 * scale_up, 40e-6 * scale_down)]


@pytest.fixture
def seed_run(monkeypatch):
    """seed_points over seeds whose up current is scaled by 1 + scales[seed]."""
    def run(scales):
        def pump_points(context, name, levels, mismatch=False):
            if not mismatch:
                return points(1.0)
            if scales[context] is None:
                raise spice.SpiceError("no operating point")
            return points(1 + scales[context])
        monkeypatch.setattr(pumpseeds, "pump_points", pump_points)
        monkeypatch.setattr(spice, "seed_context", lambda context, seed: seed)
        return pumpseeds.seed_points(FakeContext(), LEVELS, tuple(scales))
    return run


def test_ratios_and_extremes_in_either_order(seed_run):
    for scales in ({1: 0.2, 2: -0.1, 3: 0.05}, {1: -0.1, 2: 0.2, 3: 0.05}):
        nominal, runs = seed_run(scales)
        ratios = pumpseeds.mean_ratios(nominal, runs)
        low_seed = min(scales, key=scales.get)
        high_seed = max(scales, key=scales.get)
        assert ratios[high_seed][1] == pytest.approx(1.1)
        assert pumpseeds.extremes(ratios, 0) == ((low_seed, pytest.approx(0.95)),
                                                 (high_seed, pytest.approx(1.1)))


def test_seed_at_the_nominal_currents_fails(seed_run):
    with pytest.raises(spice.SpiceError, match="nominal"):
        seed_run({1: 0.1, 2: 0.0})


def test_two_seeds_alike_fail(seed_run):
    with pytest.raises(spice.SpiceError, match="same currents"):
        seed_run({1: 0.1, 2: -0.1, 3: 0.1})


def test_failed_seed_fails(seed_run):
    with pytest.raises(spice.SpiceError):
        seed_run({1: 0.1, 2: None})


def test_extremes_of_no_seed_fail():
    with pytest.raises(spice.SpiceError):
        pumpseeds.extremes({}, 0)


def test_seed_missing_a_level_fails():
    with pytest.raises(spice.SpiceError):
        pumpseeds.mean_ratios(points(1.0), {1: points(1.1)[:1]})


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def test_real_deck_nominal_matches_and_seeds_differ(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    context = spice.Context("pumpseeds_test", "tt", 1)
    context.workdir = tmp_path
    nominal = pumpseeds.pump_points(context.child("nominal"), "pump", [0.25])
    seeds = {seed: pumpseeds.pump_points(spice.seed_context(context, seed), "pump", [0.25], True)
             for seed in (3, 4)}
    assert 5e-6 < nominal[0].mean < 200e-6
    assert abs(nominal[0].mismatch_pct) < 2
    pumpseeds.check_distinct(nominal, seeds)
