# ==============================================================================
# test_mismatch.py : spacing, duty and spur of the mismatch bench
# ==============================================================================

import numpy as np
import pytest
from scipy.special import jv

import benches
from phasemult import decks, measure, spice

mismatch = benches.load("mismatch")

PERIOD = 1 / 667e6
STAGE = PERIOD / 12
SIGNS = np.where(np.arange(1, 13) % 2 == 1, 1.0, -1.0)
IDEAL = np.arange(1, 13) * STAGE      # edges driven by ph1 .. ph11, ph0 (next)


def sideband_db(times, period):
    """Worst of harmonics 5 and 7 against 6 from an FFT of the sampled wave."""
    points = 1 << 20
    grid = (np.arange(points) + 0.5) * period / points
    level = np.zeros(points)
    for time, sign in zip(np.mod(times, period), SIGNS):
        level += sign * (grid >= time)
    level -= level.min()
    spectrum = np.abs(np.fft.rfft(level)) / points
    return 20 * np.log10(max(spectrum[5], spectrum[7]) / spectrum[6]), spectrum


# ------------------------------------------------------------------------------
# Spacing
# ------------------------------------------------------------------------------

def test_ideal_phases_have_no_spacing_error():
    errors = mismatch.spacing_errors(IDEAL, PERIOD)
    assert np.max(np.abs(errors)) < 1e-18


def test_known_spacing_pattern():
    shift = np.zeros(12)
    shift[2] = 3e-12                  # ph3 late by 3 ps
    errors = mismatch.spacing_errors(IDEAL + shift, PERIOD)
    expected = np.zeros(12)
    expected[2], expected[3] = 3e-12, -3e-12
    assert errors == pytest.approx(expected, abs=1e-18)


def test_late_ph0_shrinks_the_first_spacing():
    shift = np.zeros(12)
    shift[11] = 2e-12                 # ph0 late, in both periods
    errors = mismatch.spacing_errors(IDEAL + shift, PERIOD)
    assert errors[0] == pytest.approx(-2e-12, abs=1e-18)
    assert errors[11] == pytest.approx(2e-12, abs=1e-18)


def test_spacing_rms_over_every_seed():
    first = np.array([1, -1] * 6) * 1e-12
    second = np.array([3, -3] * 6) * 1e-12
    assert mismatch.spacing_rms([first, second]) == pytest.approx(np.sqrt(5) * 1e-12, rel=1e-12)


@pytest.mark.parametrize("phases", [IDEAL[:11], np.append(IDEAL[:11], np.nan),
                                    IDEAL[[1, 0, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11]]])
def test_garbled_phases_fail(phases):
    with pytest.raises(measure.MeasureError):
        mismatch.spacing_errors(phases, PERIOD)


def test_spacing_rms_needs_twelve_a_seed():
    with pytest.raises(measure.MeasureError):
        mismatch.spacing_rms([np.zeros(12), np.zeros(11)])


# ------------------------------------------------------------------------------
# Duty
# ------------------------------------------------------------------------------

def test_ideal_duty_is_half():
    assert mismatch.duty(IDEAL, PERIOD) == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("edge, sign", [(0, -1), (1, 1)])
def test_duty_follows_the_right_edge(edge, sign):
    # every rising (edge 0) or falling (edge 1) edge 5 ps late
    shift = np.zeros(12)
    shift[edge::2] = 5e-12
    expected = 0.5 + sign * 6 * 5e-12 / PERIOD
    assert mismatch.duty(IDEAL + shift, PERIOD) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("outputs", [IDEAL[:10], np.append(IDEAL[:11], np.inf),
                                     IDEAL[::-1]])
def test_garbled_outputs_fail(outputs):
    with pytest.raises(measure.MeasureError):
        mismatch.duty(outputs, PERIOD)
    with pytest.raises(measure.MeasureError):
        mismatch.spur_dbc(outputs, PERIOD)


# ------------------------------------------------------------------------------
# Spur
# ------------------------------------------------------------------------------

def test_carrier_of_the_ideal_wave():
    assert abs(mismatch.harmonic(IDEAL, SIGNS, PERIOD, 6)) == pytest.approx(1 / np.pi, rel=1e-12)
    assert abs(mismatch.harmonic(IDEAL, SIGNS, PERIOD, 5)) < 1e-12


@pytest.mark.parametrize("amplitude", [0.5e-12, 1e-12, 2e-12, 20e-12])
def test_sinusoidal_displacement(amplitude):
    # Edges at t + a sin(2 pi t / T). By Jacobi-Anger, harmonic n holds the
    # Bessel term whose order brings n back to the carrier's 6: J0 at 6 and
    # J1 at 5 and 7, the higher orders being below 1e-20 here.
    times = IDEAL + amplitude * np.sin(2 * np.pi * IDEAL / PERIOD)
    beta = {n: 2 * np.pi * n * amplitude / PERIOD for n in (5, 6, 7)}
    lower = 6 / 5 * jv(1, beta[5]) / jv(0, beta[6])
    upper = 6 / 7 * jv(1, beta[7]) / jv(0, beta[6])
    expected = 20 * np.log10(max(lower, upper))
    assert mismatch.spur_dbc(times, PERIOD) == pytest.approx(expected, abs=0.01)
    if amplitude < 5e-12:
        first_order = 20 * np.log10(np.pi * 6 * amplitude / PERIOD)
        assert mismatch.spur_dbc(times, PERIOD) == pytest.approx(first_order, abs=0.1)


# Two displacement patterns (ps), one with the lower sideband worst and one
# with the upper
LOWER_WORST = np.array([-26.4, -10.5, 6.1, 6.1, -21.6, -1.4, 3.9, 5.9, 5.9, -27.3, 27.7,
                        3.2]) * 1e-12
UPPER_WORST = np.array([1.0, -10.4, 2.8, 13.4, 1.8, -31.5, 25.3, -7.4, 13.3, -7.4, 16.3,
                        -4.9]) * 1e-12


@pytest.mark.parametrize("shift, worst", [(LOWER_WORST, 5), (UPPER_WORST, 7)])
def test_spur_takes_the_worse_sideband(shift, worst):
    times = IDEAL + shift
    reference, spectrum = sideband_db(times, PERIOD)
    other = 12 - worst
    assert spectrum[worst] > 1.5 * spectrum[other]
    assert mismatch.spur_dbc(times, PERIOD) == pytest.approx(reference, abs=0.05)


def test_swapped_output_edges_fail():
    times = IDEAL.copy()
    times[[3, 4]] = times[[4, 3]]
    with pytest.raises(measure.MeasureError):
        mismatch.spur_dbc(times, PERIOD)


def test_harmonic_needs_alternating_signs():
    with pytest.raises(measure.MeasureError):
        mismatch.harmonic(IDEAL, np.ones(12), PERIOD, 6)


# ------------------------------------------------------------------------------
# Edges of one pass and their scaling
# ------------------------------------------------------------------------------

def synthetic_pass(length, start=1e-9, buffer=20e-12, output=45e-12, phase_shift=None,
                   output_shift=None):
    """Rising edges of taps, phases and outputs of a line of the given length.

    Two passes, so that every selection has a neighbour to pick by mistake.
    phase_shift and output_shift move the edges driven by taps 1 to 12 of
    the pass that starts at start, and no other.
    """
    phase_shift = np.zeros(12) if phase_shift is None else phase_shift
    output_shift = np.zeros(12) if output_shift is None else output_shift
    taps, phases = [], [[] for _ in range(12)]
    rising, falling = [], []
    for index in range(-1, 2):
        origin = start + index * PERIOD
        for k in range(13):
            time = origin + k * length / 12
            if len(taps) <= k:
                taps.append([])
            taps[k].append(time)
            if k >= 1:
                moved = (phase_shift[k - 1], output_shift[k - 1]) if index == 0 else (0.0, 0.0)
                phases[k % 12].append(time + buffer + moved[0])
                (rising if k % 2 else falling).append(time + buffer + output + moved[1])
    return ([np.array(edges) for edges in taps], [np.sort(edges) for edges in phases],
            np.sort(rising), np.sort(falling))


def test_pass_edges_pick_the_pass_after_start():
    taps, phases, rising, falling = synthetic_pass(PERIOD + 12e-12)
    edges = mismatch.pass_edges(taps, phases, rising, falling, PERIOD, 0.9e-9)
    assert edges["taps"][0] == pytest.approx(1e-9, abs=1e-18)
    assert edges["taps"][12] == pytest.approx(1e-9 + PERIOD + 12e-12, abs=1e-18)
    assert edges["next_tap0"] == pytest.approx(1e-9 + PERIOD, abs=1e-18)
    assert edges["phases"][12] == pytest.approx(edges["taps"][12] + 20e-12, abs=1e-18)
    assert edges["outputs"][3] == pytest.approx(edges["taps"][3] + 65e-12, abs=1e-18)
    assert mismatch.length_error(edges, 0.0) == pytest.approx(12e-12, abs=1e-18)
    assert mismatch.length_error(edges, 2.5e-12) == pytest.approx(9.5e-12, abs=1e-18)


def test_scaling_removes_the_line_error():
    taps, phases, rising, falling = synthetic_pass(PERIOD + 12e-12)
    edges = mismatch.pass_edges(taps, phases, rising, falling, PERIOD, 0.9e-9)
    result = mismatch.figures(edges, PERIOD, static_error=0.0)
    assert np.max(np.abs(result["spacing_s"])) < 1e-18
    assert result["duty"] == pytest.approx(0.5, abs=1e-9)


def test_static_error_shows_in_the_first_spacing():
    taps, phases, rising, falling = synthetic_pass(PERIOD - 7e-12)
    edges = mismatch.pass_edges(taps, phases, rising, falling, PERIOD, 0.9e-9)
    errors = mismatch.figures(edges, PERIOD, static_error=2.4e-12)["spacing_s"]
    # tap 12 late by 2.4 ps: every stage 0.2 ps long and ph0 to ph1 2.4 ps short
    assert errors[0] == pytest.approx(-2.4e-12 + 0.2e-12, abs=1e-17)
    assert errors[1:] == pytest.approx(np.full(11, 0.2e-12), abs=1e-17)


def test_figures_of_one_pass():
    # ph3 late by 3 ps and ph0 (next) early by 1 ps, outputs moved by a pattern
    phase_shift = np.zeros(12)
    phase_shift[2], phase_shift[11] = 3e-12, -1e-12
    taps, phases, rising, falling = synthetic_pass(PERIOD, phase_shift=phase_shift,
                                                   output_shift=UPPER_WORST)
    edges = mismatch.pass_edges(taps, phases, rising, falling, PERIOD, 0.9e-9)
    relative = mismatch.relative(edges, 0.0)
    assert relative["phases"] == pytest.approx(IDEAL + 20e-12 + phase_shift, abs=1e-17)
    assert relative["outputs"] == pytest.approx(IDEAL + 65e-12 + UPPER_WORST, abs=1e-17)

    result = mismatch.figures(edges, PERIOD, static_error=0.0)
    expected = np.zeros(12)
    expected[[0, 2, 3, 11]] = 1e-12, 3e-12, -3e-12, -1e-12
    assert result["spacing_s"] == pytest.approx(expected, abs=1e-17)
    # high times lose 108.7 ps over the period: falling minus rising shifts
    assert result["duty"] == pytest.approx(0.5 - 108.7e-12 / PERIOD, abs=1e-9)
    reference, _ = sideband_db(IDEAL + 65e-12 + UPPER_WORST, PERIOD)
    assert result["spur_dbc"] == pytest.approx(reference, abs=0.05)
    assert result["length_error_s"] == pytest.approx(0.0, abs=1e-17)


@pytest.mark.parametrize("extra, expected", [(7.5e-12, 5e-12), (-2.5e-12, -5e-12)])
def test_figures_give_the_line_error_less_the_static_error(extra, expected):
    taps, phases, rising, falling = synthetic_pass(PERIOD + extra)
    edges = mismatch.pass_edges(taps, phases, rising, falling, PERIOD, 0.9e-9)
    result = mismatch.figures(edges, PERIOD, static_error=2.5e-12)
    assert result["length_error_s"] == pytest.approx(expected, abs=1e-17)


@pytest.mark.parametrize("drop", ["tap", "phase", "output"])
def test_missing_edge_fails(drop):
    taps, phases, rising, falling = synthetic_pass(PERIOD)
    if drop == "tap":
        taps[5] = taps[5][[0, 2]]
    elif drop == "phase":
        phases[7] = phases[7][[0, 2]]
    else:
        rising = rising[np.abs(rising - 1e-9 - 9 * STAGE - 65e-12) > 1e-12]
    with pytest.raises(measure.MeasureError):
        mismatch.pass_edges(taps, phases, rising, falling, PERIOD, 0.9e-9)


def test_wrong_probe_count_fails():
    taps, phases, rising, falling = synthetic_pass(PERIOD)
    with pytest.raises(measure.MeasureError):
        mismatch.pass_edges(taps[:12], phases, rising, falling, PERIOD, 0.9e-9)


def synthetic_run(taps, phases, rising, falling):
    return {"name": "seed", "taps": taps, "phases": phases, "rising": rising,
            "falling": falling, "period": PERIOD}


def test_edges_of_each_start():
    run = synthetic_run(*synthetic_pass(PERIOD))
    first, second = mismatch.edges_of(run, [0.9e-9 - PERIOD, 0.9e-9])
    assert first["taps"][0] == pytest.approx(1e-9 - PERIOD, abs=1e-18)
    assert second["taps"][0] == pytest.approx(1e-9, abs=1e-18)
    assert first["next_tap0"] == pytest.approx(1e-9, abs=1e-18)
    assert np.all(np.isfinite(first["outputs"][1:]))
    assert np.all(np.isfinite(second["outputs"][1:]))


def test_edges_of_the_rested_pass_are_taps_alone():
    # the first pass switches clk_out up on none of its windows
    taps, phases, rising, falling = synthetic_pass(PERIOD)
    run = synthetic_run(taps, phases, rising[rising > 1e-9], falling)
    with pytest.raises(spice.SpiceError):
        mismatch.edges_of(run, [0.9e-9 - PERIOD, 0.9e-9])
    first, second = mismatch.edges_of(run, [0.9e-9 - PERIOD, 0.9e-9], from_rest=True)
    assert np.all(np.isfinite(first["taps"]))
    assert np.all(np.isnan(first["phases"])) and np.all(np.isnan(first["outputs"]))
    assert np.all(np.isfinite(second["phases"][1:])) and np.all(np.isfinite(second["outputs"][1:]))
    assert second["outputs"][1] == pytest.approx(1e-9 + STAGE + 65e-12, abs=1e-18)


def test_edges_of_a_missing_pass_names_the_run():
    run = synthetic_run(*synthetic_pass(PERIOD))
    with pytest.raises(spice.SpiceError, match=r"^seed: no next tap 0 edge"):
        mismatch.edges_of(run, [0.9e-9 + PERIOD])


# ------------------------------------------------------------------------------
# Kept state, its shift and the seed's vctrl
# ------------------------------------------------------------------------------

RAW_NAMES = ["time", "v(tap3)", "v(xline.xstage0.mid)"]
RAW_VALUES = np.array([[0.0, 0.0, 0.6],
                       [1e-9, 0.7, 0.2],
                       [3e-9, 0.1, 0.5]])


@pytest.mark.parametrize("moment, tap3, mid", [(0.25e-9, 0.175, 0.5), (2e-9, 0.4, 0.35),
                                              (3e-9, 0.1, 0.5)])
def test_kept_state_interpolates(moment, tap3, mid):
    state = mismatch.kept_state(RAW_NAMES, RAW_VALUES, moment, ["xline.xstage0.mid", "tap3"])
    assert state == pytest.approx({"xline.xstage0.mid": mid, "tap3": tap3}, abs=1e-12)


@pytest.mark.parametrize("moment", [-1e-12, 3.001e-9])
def test_kept_state_outside_the_run_fails(moment):
    with pytest.raises(measure.MeasureError, match="outside the run"):
        mismatch.kept_state(RAW_NAMES, RAW_VALUES, moment, ["tap3"])


def test_kept_state_of_a_node_not_kept_fails():
    with pytest.raises(measure.MeasureError, match=r"v\(tap4\)"):
        mismatch.kept_state(RAW_NAMES, RAW_VALUES, 1e-9, ["tap3", "tap4"])


KEPT = {"tap3": 0.30, "vbn": 0.45}
NOMINAL_DC = {"tap3": 0.31, "vbn": 0.45, "vbp": 0.25}


def test_shifted_state_moves_each_node_by_its_own_shift():
    own = {"tap3": 0.35, "vbn": 0.44, "vbp": 0.26}
    state = mismatch.shifted_state(KEPT, own, NOMINAL_DC, 0.7)
    assert state == pytest.approx({"tap3": 0.34, "vbn": 0.44}, abs=1e-12)


@pytest.mark.parametrize("own, nominal", [({"tap3": 0.35}, NOMINAL_DC),
                                          ({"tap3": 0.35, "vbn": 0.44}, {"tap3": 0.31})])
def test_shifted_state_without_a_dc_value_fails(own, nominal):
    with pytest.raises(measure.MeasureError, match="vbn"):
        mismatch.shifted_state(KEPT, own, nominal, 0.7)


def test_shifted_state_moves_a_static_node_to_its_own_dc_point():
    # a servo node kept at its nominal DC value lands on the seed's own
    kept = {"servo": 0.52, "tap3": 0.30}
    nominal = {"servo": 0.52, "tap3": 0.31}
    own = {"servo": 0.21, "tap3": 0.35}
    state = mismatch.shifted_state(kept, own, nominal, 0.7)
    assert state == pytest.approx({"servo": 0.21, "tap3": 0.34}, abs=1e-12)


@pytest.mark.parametrize("kept, nominal, own", [(0.65, 0.0, 0.7), (0.05, 0.7, 0.0)])
def test_flipped_latch_fails(kept, nominal, own):
    # the latch runs high but settled low at DC, or the other way
    with pytest.raises(measure.MeasureError, match="latch"):
        mismatch.shifted_state({"latch": kept}, {"latch": own}, {"latch": nominal}, 0.7)


@pytest.mark.parametrize("volts", [-0.049, 0.749])
def test_shift_just_inside_the_rail_margin_passes(volts):
    state = mismatch.shifted_state({"node": 0.35}, {"node": volts}, {"node": 0.35}, 0.7)
    assert state["node"] == pytest.approx(volts, abs=1e-12)


SLOPES = {"vbn": 0.8, "vbp": -0.4}
SENSITIVITY = {"vbn": -3e-9, "vbp": 5e-9}     # line against each net, s/V: -4.4 ps/mV on vctrl


@pytest.mark.parametrize("vbn, vbp, step", [(0.0, 0.0, 0.0),
                                            (-0.004, 0.002, 0.005),
                                            (0.0, -0.0044, -0.005),
                                            (0.0044, 0.0, -0.003)])
def test_bias_vctrl_restores_the_line(vbn, vbp, step):
    own = {"vbn": NOMINAL_DC["vbn"] + vbn, "vbp": NOMINAL_DC["vbp"] + vbp}
    vctrl = mismatch.bias_vctrl(0.3, NOMINAL_DC, own, SLOPES, SENSITIVITY)
    assert vctrl == pytest.approx(0.3 + step, abs=1e-12)

    # the line at the new vctrl, to first order, is the nominal's
    line = sum(SENSITIVITY[net] * (own[net] - NOMINAL_DC[net] + SLOPES[net] * (vctrl - 0.3))
               for net in mismatch.BIAS)
    assert line == pytest.approx(0.0, abs=1e-18)


def test_bias_vctrl_takes_up_the_nominal_line_error():
    # the nominal line 2.2 ps long at 0.3 V, so every seed starts 0.5 mV higher
    vctrl = mismatch.bias_vctrl(0.3, NOMINAL_DC, dict(NOMINAL_DC), SLOPES, SENSITIVITY, 2.2e-12)
    assert vctrl == pytest.approx(0.3005, abs=1e-12)
    vctrl = mismatch.bias_vctrl(0.3, NOMINAL_DC, dict(NOMINAL_DC), SLOPES, SENSITIVITY, -2.2e-12)
    assert vctrl == pytest.approx(0.2995, abs=1e-12)


@pytest.mark.parametrize("slopes", [{"vbn": 0.3, "vbp": 0.3}, {"vbn": 0.5, "vbp": 0.3}])
def test_bias_vctrl_without_gain_fails(slopes):
    own = {"vbn": 0.44, "vbp": 0.26}
    with pytest.raises(measure.MeasureError):
        mismatch.bias_vctrl(0.3, NOMINAL_DC, own, slopes, SENSITIVITY)


# ------------------------------------------------------------------------------
# Line-run settings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("card", ["tt", "ss", "ff"])
def test_retries_never_take_a_longer_step(monkeypatch, card):
    monkeypatch.setattr(mismatch.spice, "model_card", lambda context: card)
    settings = mismatch.methods(None)
    steps = [step for _, step, _ in settings]
    assert settings[0][0] == "trap"
    assert steps == sorted(steps, reverse=True)


def test_line_runs_at_steps_short_enough_to_replay(monkeypatch):
    monkeypatch.setattr(mismatch.spice, "model_card", lambda context: "ff")
    assert mismatch.methods(None)[0][1] <= 1.25e-12
    monkeypatch.setattr(mismatch.spice, "model_card", lambda context: "tt")
    assert mismatch.methods(None)[0][1] <= 1.5e-12


def test_unknown_model_card_fails(monkeypatch):
    monkeypatch.setattr(mismatch.spice, "model_card", lambda context: "sf")
    with pytest.raises(spice.SpiceError):
        mismatch.methods(None)


# ------------------------------------------------------------------------------
# Seeds
# ------------------------------------------------------------------------------

def test_distinct_taps():
    base = np.linspace(0, 1.5e-9, 12)
    assert not mismatch.distinct(base, base + 1e-15)
    assert mismatch.distinct(base, base + np.eye(12)[4] * 0.1e-12)


def test_seeded_header_replaces_the_seed():
    header = "* tt\n.include models\n.option seed=1\n.temp 27\n"
    out = mismatch.seeded_header(header, 17)
    assert ".option seed=17" in out
    assert "seed=1\n" not in out
    assert out.count("seed=") == 1


def test_seeded_header_without_a_seed_adds_one():
    out = mismatch.seeded_header("* tt\n.temp 27\n", 4)
    assert out.splitlines()[1] == ".option seed=4"


def test_seeded_header_with_two_seeds_fails():
    with pytest.raises(spice.SpiceError):
        mismatch.seeded_header("* tt\n.option seed=1\n.options seed=2\n", 3)


# ------------------------------------------------------------------------------
# Seed and mismatch in ngspice
# ------------------------------------------------------------------------------

INVERTERS = """\
* seed test, three inverters
.subckt seed_inv a y vdd vss
Nn y a vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt(2)}
Np y a vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt(2)}
.ends seed_inv
.param mismatch = MISMATCH
Vdd vdd 0 {vdd}
Va  a   0 {vdd/2}
x1 a y1 vdd 0 seed_inv
x2 a y2 vdd 0 seed_inv
x3 a y3 vdd 0 seed_inv
.control
op
let out1 = v(y1)
let out2 = v(y2)
let out3 = v(y3)
print out1 out2 out3
echo spice_done
.endc
.end
"""


@pytest.fixture
def seed_run(tmp_path, monkeypatch):
    """Three inverters at typical under a header with the given seed."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.setattr(spice, "CELLS", tmp_path / "cells")
    context = spice.Context("seed", "tt", 1)

    def run(seed, mismatch_on=True, extra=""):
        sub = mismatch.seed_context(context, seed)
        body = INVERTERS.replace("MISMATCH", "1" if mismatch_on else "0")
        body = body.replace(".param mismatch", extra + ".param mismatch")
        text, figures = spice.run(sub, f"inverters{'' if mismatch_on else '_nominal'}", body,
                                  kit=())
        return text, np.array([figures[f"out{k}"] for k in (1, 2, 3)])
    return run


def test_seed_reaches_every_instance(seed_run):
    _, first = seed_run(3)
    _, again = seed_run(3)
    _, other = seed_run(4)
    _, nominal = seed_run(3, mismatch_on=False)
    assert np.array_equal(first, again)
    assert np.min(np.abs(first - other)) > 1e-4
    assert np.min(np.abs(np.diff(first))) > 1e-4
    assert np.max(np.abs(np.diff(nominal))) < 1e-9
    assert np.min(np.abs(first - nominal)) > 1e-4


def test_a_later_seed_option_is_ignored(seed_run):
    # ngspice keeps the first seed of a deck, which is why the header's own
    # seed line is the one that the bench changes
    _, first = seed_run(3)
    text, later = seed_run(3, extra=".option seed=9\n")
    assert np.array_equal(first, later)
    assert "multiple 'option seed" in text.lower()


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_wires_the_output_path_as_the_top_level():
    body = decks.periodic_deck(2, 0.297, 0.7, PERIOD, 5e-9, "deck test", mismatch.PROBES,
                               outputs=True, mismatch=True)
    lines = [" ".join(line.split()) for line in body.splitlines()]
    assert "xtap12 tap12 ph0 phb0 vdd 0 tapbuf" in lines
    assert "xtap0 tap0 spare_ph0 spare_phb0 vdd 0 tapbuf" in lines
    assert sum(line.startswith("xcomb") for line in lines) == 6
    assert sum(line.startswith("Cph") and line.endswith(" 4f") for line in lines) == 12
    assert "Cout clk_out 0 50f" in lines
    assert "xdet ref_buf ref_lost x vdd 0 refdet" in lines
    assert ".param mismatch = 1" in lines
    assert "Vctrl vctrl 0 0.297000" in lines


def test_nominal_deck_has_no_mismatch():
    body = decks.periodic_deck(2, 0.297, 0.7, PERIOD, 5e-9, "deck test", ("v(tap0)",))
    assert "mismatch" not in body
    assert "xcomb0" not in body


def test_deck_starts_from_the_kept_state_and_writes_the_snapshot():
    initial = {"tap3": 0.35, "vdd": 0.7, "vctrl": 0.3, "ref_src": 0.0, "band1": 0.7,
               "ref_in": 0.01, "xline.xstage0.mid": 0.2}
    probes = ("v(tap0)", "v(clk_out)")
    body = decks.periodic_deck(2, 0.297, 0.7, PERIOD, 2e-9, "deck test", probes, outputs=True,
                               first_edge=1e-10, initial=initial,
                               snapshot=["tap0", "tap3", "xline.xstage0.mid"])
    lines = body.splitlines()
    assert [line for line in lines if line.startswith(".ic")] == [
        ".ic v(tap3)=0.35", ".ic v(ref_in)=0.01", ".ic v(xline.xstage0.mid)=0.2"]
    assert [line for line in lines if line.startswith(".save")] == [
        ".save v(tap0) v(clk_out) v(tap3) v(xline.xstage0.mid)"]
    save = next(line for line in lines if line.startswith(".save"))
    order = [lines.index(line) for line in
             (save, ".control", "run", "write snapshot.raw", "echo spice_done", ".endc")]
    assert order == sorted(order)
    assert any(line.startswith("Vref  ref_src 0 pulse(0 {vdd} 1.0000e-10 ") for line in lines)


def test_deck_from_the_dc_point_keeps_no_snapshot():
    body = decks.periodic_deck(2, 0.297, 0.7, PERIOD, 2e-9, "deck test", ("v(tap0)",))
    assert ".ic " not in body
    assert "write snapshot.raw" not in body
    assert ".save v(tap0)" in body.splitlines()
    assert "pulse(0 {vdd} 2.0000e-10 " in body


def test_deck_without_its_bias_instance_cannot_move_the_bias(monkeypatch):
    monkeypatch.setattr(decks, "top_line", lambda: ["xline ref_buf tap0 vbn vbp vcdl"])
    with pytest.raises(ValueError, match="bias instance"):
        decks.periodic_deck(2, 0.297, 0.7, PERIOD, 5e-9, "deck test", ("v(tap0)",),
                            bias_shift=(0.0, 0.0))
    body = decks.periodic_deck(2, 0.297, 0.7, PERIOD, 5e-9, "deck test", ("v(tap0)",))
    assert "Vshift_n" not in body
