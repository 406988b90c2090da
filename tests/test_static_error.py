# ==============================================================================
# test_static_error.py : per-seed static error of the mismatch bench
# ==============================================================================
import re

import numpy as np
import pytest

import benches
from benches import ROOT
from phasemult import decks, measure, pumpseeds, spice

mismatch = benches.load("mismatch")
transfer = mismatch.transfer

PERIOD = 1 / 667e6
OVERLAP = 60.0                    # ps, up and dn both on for equal inputs


# ------------------------------------------------------------------------------
# Charge models
# ------------------------------------------------------------------------------

def pump(up, down, overlap=OVERLAP):
    """Net charge of a tri-state PFD and pump, in fC with currents in uA and skew in ps.

    A positive skew is tap 12 (fb) late, which widens the up pulse.
    """
    def charge(skew):
        return 1e-3 * (up * (overlap + max(skew, 0.0)) - down * (overlap + max(-skew, 0.0)))
    return charge


def recorder(model):
    """charges_at for static_zero from a charge model, keeping every transient asked for."""
    calls = []

    def charges_at(name, skews):
        calls.append((name, tuple(skews)))
        return np.array([model(skew) for skew in skews])
    return charges_at, calls


def line(zero, gain=0.035):
    return lambda skew: gain * (skew - zero)


# ------------------------------------------------------------------------------
# Zero of the net charge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("zero", [1.2, -1.7, 0.0])
def test_zero_between_the_near_compares_takes_one_transient(zero):
    charges_at, calls = recorder(line(zero))
    found, skews, _ = mismatch.static_zero(charges_at)
    assert found == pytest.approx(zero, abs=1e-9)
    assert [name for name, _ in calls] == ["static_near"]
    assert skews == list(mismatch.NEAR_SKEWS)


@pytest.mark.parametrize("zero", [25.0, -46.0, 8.0, -60.0, 95.0])
def test_zero_outside_takes_a_second_transient_that_brackets_it(zero):
    charges_at, calls = recorder(line(zero))
    found, skews, charges = mismatch.static_zero(charges_at)
    assert found == pytest.approx(zero, abs=1e-9)
    assert [name for name, _ in calls] == ["static_near", "static_wide"]
    wide = np.array(calls[1][1])
    assert np.all(np.sign(wide) == np.sign(zero))
    assert np.all(np.abs(wide) > max(abs(s) for s in mismatch.NEAR_SKEWS))
    assert np.all(np.abs(wide) <= mismatch.REACH)
    below = [c for s, c in zip(skews, charges) if s < zero]
    above = [c for s, c in zip(skews, charges) if s > zero]
    assert max(below) < 0 < min(above)


def test_a_bent_transfer_is_still_bracketed():
    # slope within 3 ps of zero 20% above the slope further out, zero at +38 ps
    def bent(skew):
        side = np.sign(skew)
        inner = 0.042 * skew if abs(skew) < 3 else 0.126 * side + 0.035 * (skew - 3 * side)
        return inner - 1.351
    charges_at, _ = recorder(bent)
    found, _, _ = mismatch.static_zero(charges_at)
    assert found == pytest.approx(38.0, abs=1e-9)


@pytest.mark.parametrize("up, down, expected", [(36.0, 30.0, -12.0), (30.0, 36.0, 12.0),
                                                (30.3, 30.0, -0.6), (30.0, 30.3, 0.6)])
def test_larger_up_current_rests_with_tap_12_early(up, down, expected):
    # the loop rests where the longer dn pulse (tap 12 early) makes up for the
    # larger up current over the overlap: skew = -(up - down) / down * overlap
    charges_at, _ = recorder(pump(up, down))
    found, _, _ = mismatch.static_zero(charges_at)
    # a zero between the near compares is interpolated across the kink at zero
    assert found == pytest.approx(expected, abs=1e-9 if abs(expected) > 3 else 0.02)
    assert np.sign(found) == -np.sign(up - down)


def test_static_error_moves_tap_12_as_the_lock_bench_counts_it():
    # a +3 ps static error is tap 12 late: the line aims 3 ps past the next tap 0
    edges = {"taps": np.arange(13) * PERIOD / 12 + 1e-9, "next_tap0": 1e-9 + PERIOD}
    assert mismatch.length_error(edges, 3e-12) == pytest.approx(-3e-12, abs=1e-18)
    assert mismatch.length_error(edges, -3e-12) == pytest.approx(3e-12, abs=1e-18)


@pytest.mark.parametrize("zero", [130.0, -101.0])
def test_zero_beyond_the_reach_fails(zero):
    charges_at, _ = recorder(line(zero))
    with pytest.raises(measure.MeasureError, match="does not cross zero"):
        mismatch.static_zero(charges_at)


def test_zero_beyond_a_shorter_reach_fails():
    charges_at, _ = recorder(line(70.0))
    with pytest.raises(measure.MeasureError):
        mismatch.static_zero(charges_at, reach=60.0)


def test_falling_charge_fails():
    charges_at, _ = recorder(line(30.0, gain=-0.035))
    with pytest.raises(measure.MeasureError):
        mismatch.static_zero(charges_at)


@pytest.mark.parametrize("garble", ["nan", "short", "inf"])
def test_garbled_charges_fail(garble):
    def charges_at(name, skews):
        charges = [0.035 * (skew - 20.0) for skew in skews]
        if garble == "nan":
            charges[0] = np.nan
        elif garble == "inf":
            charges[-1] = np.inf
        else:
            charges = charges[:-1]
        return np.array(charges)
    with pytest.raises(measure.MeasureError):
        mismatch.static_zero(charges_at)


def test_wide_compares_sit_around_the_guess():
    charges = [0.035 * (skew - 20.0) for skew in mismatch.NEAR_SKEWS]
    assert mismatch.wide_skews(mismatch.NEAR_SKEWS, charges) == (13.0, 20.0, 27.0, 34.0)
    charges = [0.035 * (skew + 5.0) for skew in mismatch.NEAR_SKEWS]
    assert mismatch.wide_skews(mismatch.NEAR_SKEWS, charges) == (-4.0, -5.0, -9.0, -13.0)


def test_wide_compares_take_the_slope_of_the_zero_side():
    # across zero 0.0425 fC/ps, the up current alone 0.028: zero near 20 ps
    charges = [-0.743, -0.488]
    rise = {-1: 0.045, 1: 0.028}
    placed = mismatch.wide_skews(mismatch.NEAR_SKEWS, charges, rise=rise)
    guess = 3 + 0.488 / 0.028
    assert placed == tuple(round(guess + k * 0.35 * guess, 1) for k in (-1, 0, 1, 2))
    across = mismatch.wide_skews(mismatch.NEAR_SKEWS, charges)
    assert across[1] == pytest.approx(3 + 0.488 / (0.255 / 6), abs=0.05)
    with pytest.raises(measure.MeasureError, match="slope"):
        mismatch.wide_skews(mismatch.NEAR_SKEWS, charges, rise={-1: 0.045, 1: 0.0})


def test_wide_compares_take_the_slope_across_zero_where_it_is_lower():
    # charge rising at 0.0166 fC/ps across zero against a dn current of 25.9 uA
    placed = mismatch.wide_skews(mismatch.NEAR_SKEWS, [0.118, 0.217],
                                 rise={-1: 0.0259, 1: 0.0292})
    assert placed[1] == pytest.approx(-3 - 0.118 / (0.099 / 6), abs=0.05)


def test_charge_at_half_the_dc_current_is_still_bracketed():
    # up 29.2 uA, dn 25.9 uA at DC, but the charge rises at 12 to 17 nA a
    # picosecond near zero, with the zero at -12 ps
    def slow(skew):
        return 0.0166 * (skew + 3) + 0.118 if skew > -3 else 0.118 + 0.012 * (skew + 3)
    charges_at, _ = recorder(slow)
    found, _, _ = mismatch.static_zero(charges_at, rise={-1: 0.0259, 1: 0.0292})
    assert found == pytest.approx(-3 - 0.118 / 0.012, abs=1e-9)


def test_unequal_side_slopes_are_bracketed_with_the_pump_currents():
    # up 28 uA and dn 45 uA with a 60 ps overlap: zero at +36.4 ps
    model = pump(28.0, 45.0)
    charges_at, _ = recorder(model)
    found, _, _ = mismatch.static_zero(charges_at, rise={-1: 0.045, 1: 0.028})
    assert found == pytest.approx(60 * 17 / 28, abs=1e-9)


def test_wide_compares_need_the_zero_outside():
    with pytest.raises(measure.MeasureError, match="already bracket"):
        mismatch.wide_skews((-3.0, 3.0), [-0.1, 0.1])


# ------------------------------------------------------------------------------
# Offsets drawn
# ------------------------------------------------------------------------------

LISTING = """
 95582 : n.xbias.npen xbias.enb vdd vdd vdd pmos_lvt nfin=2 delvtrand=    8.456268676626945e-03
 95583 : n.xbias.nnen xbias.enb vdd vss vss nmos_lvt nfin=2 delvtrand=    3.603808317211272e-03
 95601 : n.xcp.nbias xcp.icp xcp.icp vss vss nmos_slvt l=40n nfin=24 delvtrand=   -1.5e-03
 95640 : n.xpfd.nup_pass_n xpfd.up_g vdd xpfd.up_pass vss nmos_rvt l=20n nfin=1 delvtrand= 2e-02
 95700 : n.xline.xstage0.nn1 a b c d nmos_slvt nfin=4 delvtrand= 4e-03
 95827 : n.xlf.ninv_n xlf.preset_b preset vss vss nmos_rvt l=20n nfin=2 delvtrand= 1.8e-03
"""


def test_offsets_of_the_loop_blocks_are_read():
    offsets = mismatch.loop_offsets(LISTING)
    assert offsets == {"n.xbias.npen": pytest.approx(8.456268676626945e-03),
                       "n.xbias.nnen": pytest.approx(3.603808317211272e-03),
                       "n.xcp.nbias": -1.5e-03, "n.xpfd.nup_pass_n": 2e-02}


def test_no_listing_fails():
    with pytest.raises(measure.MeasureError, match="lists no offset"):
        mismatch.loop_offsets("Initial Transient Solution\nvdd 0.7\n")


def test_zero_offsets_fail():
    zeros = re.sub(r"delvtrand=\s*\S+", "delvtrand= 0.0", LISTING)
    with pytest.raises(measure.MeasureError, match="zero"):
        mismatch.loop_offsets(zeros)
    with pytest.raises(measure.MeasureError, match="zero"):
        mismatch.loop_offsets(" 1 : n.xcp.nbias a b c d nmos_slvt delvtrand= 0.0\n")


def test_garbled_offset_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        mismatch.loop_offsets(LISTING.replace("-1.5e-03", "-1.5e-0x"))
    with pytest.raises(measure.MeasureError, match="twice"):
        mismatch.loop_offsets(LISTING + LISTING)


def test_decks_must_draw_alike():
    offsets = mismatch.loop_offsets(LISTING)
    mismatch.same_offsets(offsets, dict(offsets), "test")
    moved = {**offsets, "n.xcp.nbias": -1.6e-03}
    with pytest.raises(measure.MeasureError, match="differ"):
        mismatch.same_offsets(offsets, moved, "test")
    fewer = {key: value for key, value in offsets.items() if key != "n.xpfd.nup_pass_n"}
    with pytest.raises(measure.MeasureError, match="not in both"):
        mismatch.same_offsets(fewer, offsets, "test")


def loop_order(lines):
    names = [line.split()[0] for line in lines if line.split() and line.split()[0] in
             ("xbias", "xpfd", "xcp", "xrx", "xline")]
    return names


def test_every_seeded_deck_puts_the_loop_blocks_first_in_one_order():
    periodic = decks.periodic_deck(2, 0.297, 0.7, PERIOD, 5e-9, "deck test", mismatch.PROBES,
                                   outputs=True, mismatch=True).splitlines()
    assert loop_order(periodic) == ["xbias", "xpfd", "xcp", "xline", "xrx"]
    text, _, _ = transfer.deck(0.7, 0.29, (-3, 3), mismatch=True)
    lines = text.splitlines()
    assert loop_order(lines) == ["xbias", "xpfd", "xcp"]
    assert ".param mismatch = 1" in lines and "listing e" in lines
    assert lines.index(".param mismatch = 1") < lines.index(".control")


def test_nominal_decks_keep_their_order_and_draw_nothing():
    periodic = decks.periodic_deck(2, 0.297, 0.7, PERIOD, 5e-9, "deck test", ("v(tap0)",))
    assert loop_order(periodic.splitlines()) == ["xrx", "xbias", "xpfd", "xcp", "xline"]
    text, _, _ = transfer.deck(0.7, 0.29, (-2, 2, -20, 20))
    assert "mismatch" not in text and "listing" not in text
    assert "wrdata transfer.txt v(charge)" in text


def test_pump_deck_holds_an_idle_pfd_between_bias_and_pump(monkeypatch, tmp_path):
    seen = {}

    def run(context, name, body, **options):
        seen["body"] = body
        return LISTING + "iup_0 = 3.1e-05\nidn_0 = 3.0e-05\nspice_done\n", {}

    class Context:
        vdd = 0.7
        workdir = tmp_path
    monkeypatch.setattr(spice, "run", run)
    current, offsets = mismatch.pump_point(Context(), 0.29, True)
    assert current.mismatch_pct == pytest.approx(100 / 30)
    assert offsets["n.xcp.nbias"] == -1.5e-03
    lines = seen["body"].splitlines()
    assert loop_order(lines) == ["xbias", "xpfd", "xcp"]
    assert mismatch.IDLE_PFD in lines
    assert lines[lines.index(".control") + 1] == "listing e"


def test_pump_deck_without_currents_fails(monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: (LISTING + "iup_0 = 3e-05\n", {}))

    class Context:
        vdd = 0.7
    with pytest.raises(spice.SpiceError, match="idn"):
        mismatch.pump_point(Context(), 0.29, True)
    assert pumpseeds.SEEDS == mismatch.SEEDS


# ------------------------------------------------------------------------------
# Parts of the spacing figure
# ------------------------------------------------------------------------------

def even_pass(extra=0.0):
    taps = np.arange(13) * PERIOD / 12 + 1e-9
    return {"taps": taps, "next_tap0": 1e-9 + PERIOD + extra,
            "phases": taps + 20e-12, "outputs": taps + 65e-12}


def test_spacing_parts_split_each_seed():
    nominal = even_pass()
    random = np.tile([1e-12, -1e-12], 6)
    entries = []
    for error in (3e-12, -3e-12):
        own = mismatch.figures(nominal, PERIOD, error)["spacing_s"]
        entries.append({"static_error_s": error, "spacing_s": own + random})
    parts = mismatch.spacing_parts(nominal, 0.0, entries, PERIOD)
    assert parts["nominal_s"] == pytest.approx(0.0, abs=1e-18)
    assert parts["random_s"] == pytest.approx(1e-12, rel=1e-9)
    # 3 ps in the first spacing and 0.25 ps back in each of the other eleven
    expected = np.sqrt((2.75e-12 ** 2 + 11 * 0.25e-12 ** 2) / 12)
    assert parts["static_s"] == pytest.approx(expected, rel=1e-6)


def test_spacing_parts_keep_the_nominal_static_error_in_the_nominal_part():
    nominal = even_pass()
    entries = [{"static_error_s": 1e-12,
                "spacing_s": mismatch.figures(nominal, PERIOD, 1e-12)["spacing_s"]}]
    parts = mismatch.spacing_parts(nominal, 1e-12, entries, PERIOD)
    assert parts["static_s"] == pytest.approx(0.0, abs=1e-18)
    assert parts["random_s"] == pytest.approx(0.0, abs=1e-18)
    assert parts["nominal_s"] > 0.2e-12


def test_spacing_parts_fail_on_a_garbled_seed():
    with pytest.raises(measure.MeasureError):
        mismatch.spacing_parts(even_pass(), 0.0,
                               [{"static_error_s": 1e-12, "spacing_s": np.full(11, 0.0)}], PERIOD)


@pytest.mark.parametrize("order", [1, -1])
def test_error_per_mismatch(order):
    mismatches = np.array([-20.0, 5.0, 12.0])[::order]
    errors = -0.6 * mismatches + 0.1
    assert mismatch.error_per_mismatch(errors, mismatches) == pytest.approx(-0.6)


def test_error_per_mismatch_needs_two_levels():
    with pytest.raises(measure.MeasureError):
        mismatch.error_per_mismatch([1.0, 2.0], [3.0, 3.0])
    with pytest.raises(measure.MeasureError):
        mismatch.error_per_mismatch([1.0, np.nan], [3.0, 4.0])


def test_transfer_skew_is_the_lock_bench_skew_of_tap_12():
    # the PFD takes tap 0 as ref and tap 12 as fb, and the lock bench counts
    # tap 12 against tap 0 as measure.lag does, positive when tap 12 is late
    skews = (-46.0, -3.0, 3.0, 19.2)
    ref, fb, measured, _ = transfer.edge_times(skews)
    assert measure.lag(measured, fb[1:], transfer.PERIOD) * 1e12 == pytest.approx(skews)
    top = (ROOT / "cells" / "phasemult.sp").read_text().split()
    index = top.index("xpfd")
    assert top[index + 1:index + 3] == ["tap0", "tap12"]
