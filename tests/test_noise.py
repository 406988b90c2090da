# ==============================================================================
# test_noise.py : random jitter arithmetic of the noise bench
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import loop as model_loop

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "bench" / "noise.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 1.5e-9
RATE = 1 / PERIOD
OFFSETS = np.geomspace(1e6, 1e8, 101)
SWEEP = np.geomspace(1e5, 1e11, 49)


def triangle(width=100e-12, height=2e3, points=21):
    tau = np.linspace(0, width, points)
    return tau, height * (1 - np.abs(2 * tau / width - 1))


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def test_white_psd_integrates_to_its_rms():
    level = 1e-30
    expected = np.sqrt(2 * level * (1e8 - 1e6))
    assert bench.rms_jitter(OFFSETS, np.full(OFFSETS.size, level)) == pytest.approx(expected,
                                                                                 rel=1e-6)


def test_band_outside_the_offsets_fails():
    with pytest.raises(bench.NoiseError):
        bench.rms_jitter(OFFSETS[10:], np.full(OFFSETS.size - 10, 1e-30))


def test_negative_psd_fails():
    values = np.full(OFFSETS.size, 1e-30)
    values[5] = -1e-30
    with pytest.raises(bench.NoiseError):
        bench.rms_jitter(OFFSETS, values)


def test_rectangle_transform_is_a_sinc():
    width, height = 80e-12, 3e12
    tau, h = bench.window(width, height)
    frequency = np.array([1e6, 3e9, 9e9])
    found = np.abs(bench.isf_transform(tau, h, frequency))
    assert found == pytest.approx(height * width * np.abs(np.sinc(frequency * width)), rel=3e-3)


def test_known_h_and_white_noise_give_known_jitter():
    tau, h = triangle()
    level = 2e-22                                   # one-sided, A^2/Hz
    psd = bench.sampled_psd(OFFSETS, RATE, tau, h, SWEEP, np.full(SWEEP.size, level))
    per_edge = np.trapezoid(h ** 2, tau) * level / 2
    assert psd * RATE == pytest.approx(np.full(OFFSETS.size, per_edge), rel=0.02)


def test_known_h_and_flicker_noise_give_the_integral_of_h():
    tau, h = triangle()
    corner = 1e-13                                  # one-sided A^2, over f in Hz
    psd = bench.sampled_psd(OFFSETS[:1], RATE, tau, h, SWEEP, corner / SWEEP)
    assert psd[0] == pytest.approx(np.trapezoid(h, tau) ** 2 * corner / OFFSETS[0] / 2, rel=0.01)


def test_sweep_that_misses_the_aliases_fails():
    tau, h = triangle()
    with pytest.raises(bench.NoiseError):
        bench.sampled_psd(OFFSETS, RATE, tau, h, SWEEP[:20], np.full(20, 1e-22))


def test_noise_spectrum_with_nan_fails():
    tau, h = triangle()
    spectrum = np.full(SWEEP.size, 1e-22)
    spectrum[7] = np.nan
    with pytest.raises(bench.NoiseError):
        bench.sampled_psd(OFFSETS, RATE, tau, h, SWEEP, spectrum)


def test_phase_noise_of_a_known_jitter():
    # 1 ps rms spread evenly over 1 to 100 MHz on a 4 GHz carrier
    level = (1e-12) ** 2 / 2 / (1e8 - 1e6)
    found = bench.phase_noise_dbc(np.array([1e7]), np.array([level]), 4e9)[0]
    assert found == pytest.approx(10 * np.log10((2 * np.pi * 4e9) ** 2 * level), abs=1e-9)
    assert found == pytest.approx(-115.0, abs=0.1)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

G = 0.15


def test_loop_transfer_matches_the_model_and_its_bandwidth():
    bandwidth = model_loop.bandwidth_from_gain(G, PERIOD)
    assert abs(bench.loop_transfer(np.array([bandwidth]), G, PERIOD)[0]) == \
        pytest.approx(1 / np.sqrt(2), rel=1e-6)
    system = model_loop.closed_loop(G, PERIOD)
    z = np.exp(2j * np.pi * 5e6 * PERIOD)
    assert bench.loop_transfer(np.array([5e6]), G, PERIOD)[0] == \
        pytest.approx(complex(system(z)), rel=1e-9)


def test_bias_is_high_passed_and_pump_low_passed():
    low, high = np.array([1e6]), np.array([1e8])
    bias = [bench.output_psd_bias(f, G, PERIOD, np.ones(1))[0] for f in (low, high)]
    pump = [bench.output_psd_pump(f, G, PERIOD, np.ones(1), 1.0)[0] for f in (low, high)]
    assert bias[0] < 0.01 * bias[1]
    assert pump[1] < 0.1 * pump[0]


def test_common_stage_noise_is_high_passed_at_every_tap():
    weights = bench.stage_weights(np.array([1e5, 3e8]), G, PERIOD)
    common = np.abs(np.sum(weights[:, 1:], axis=1))
    assert common[0] < 0.01 * common[1]


def test_independent_stage_noise_reaches_the_output_at_low_offsets():
    # Stage j leaves (odd taps at or past j) - 3 of six edges, so the powers sum to 1.056.
    weights = bench.stage_weights(np.array([1.0]), G, PERIOD)
    share = np.sum(np.abs(weights[0, 1:]) ** 2) / 36
    assert share == pytest.approx(2 * (0.25 + 2 / 9 + 2 / 36), rel=1e-4)
    assert abs(weights[0, 0]) == pytest.approx(6, rel=1e-4)


def test_loop_gain_outside_range_fails():
    with pytest.raises(bench.NoiseError):
        bench.loop_transfer(OFFSETS, 1.2, PERIOD)


# ------------------------------------------------------------------------------
# Kicks
# ------------------------------------------------------------------------------

def test_kick_plan_gives_every_node_each_time_once():
    plan = bench.kick_plan()
    single = [kick for kick in plan if kick[4] == bench.KICK_CHARGE]
    for node in ("mid", "out"):
        taus = sorted(kick[3] for kick in single if kick[2] == node)
        assert taus == pytest.approx(sorted(bench.KICK_TAUS[node]))
    doubled = [kick for kick in plan if kick[4] == 2 * bench.KICK_CHARGE]
    assert len(doubled) == len(bench.KICKED) - 1
    assert {kick[0] for kick in doubled} == {bench.RUN_IN + bench.KICK_EDGES}
    for edge in {kick[0] for kick in plan}:
        assert len({kick[1] for kick in plan if kick[0] == edge}) == len(bench.KICKED) - 1


def synthetic_table(plan, stage_delay, response, drift=0.0):
    """Tap edges of a line whose kicked stage moves its later taps by response(node, tau, q).

    Every stage of edge e runs long by drift * 0.5^e of its delay, as a line still settling.
    """
    count = max(kick[0] for kick in plan) + 2
    table = np.array([bench.REF_START + bench.REF_EDGE / 2 + bench.RX_GUESS + edge * PERIOD
                      + stage_delay * (1 + drift * 0.5 ** edge) * (np.arange(14) + 1)
                      for edge in range(count)])
    for edge, stage, node, tau, charge in plan:
        table[edge, stage:] += response(node, tau, charge)
    return table


def bell(node, tau, width=50e-12):
    sign = 1 if node == "mid" else -1
    return sign * 1.5e3 * np.exp(-((tau - 100e-12) / width) ** 2)     # 1.5 ps/fC at the peak


def linear(node, tau, charge):
    return bell(node, tau) * charge


def measured(response, edge=None, drift=0.0, plan=None):
    plan = bench.kick_plan() if plan is None else plan
    stage_delay = PERIOD / 12
    table = synthetic_table(plan, stage_delay, response, drift)
    if edge is not None:
        edge(table)
    return bench.sensitivities(table, plan, PERIOD, stage_delay, [table.shape[0] - 1])


def test_known_shifts_give_known_sensitivity():
    kicks = measured(linear)
    for kick in kicks:
        assert kick["h"] == pytest.approx(bell(kick["node"], kick["planned"]), rel=1e-6, abs=1e-3)
    curves, worst = bench.isf_curves(kicks)
    for node in ("mid", "out"):
        tau, h = curves[node]
        single = sorted((k["tau"], k["h"]) for k in kicks
                        if k["node"] == node and k["charge"] == bench.KICK_CHARGE)
        assert h == pytest.approx([item[1] for item in single])
        assert np.all(np.diff(tau) > 0)
    assert worst < 0.03                 # interpolation between kick times alone


def test_settling_line_is_taken_out_by_the_free_stage():
    kicks = measured(linear, drift=0.01)
    for kick in kicks:
        assert kick["h"] == pytest.approx(bell(kick["node"], kick["planned"]), rel=1e-6, abs=1e-3)
    assert max(abs(kick["drift"]) for kick in kicks) > 1e-13


def test_edge_without_a_free_stage_fails():
    plan = bench.kick_plan()
    edge = plan[0][0]
    plan += [(edge, stage, "mid", 0.0, bench.KICK_CHARGE) for stage in bench.KICKED
             if stage not in {kick[1] for kick in plan if kick[0] == edge}]
    with pytest.raises(bench.NoiseError, match="free"):
        measured(linear, plan=plan)


def test_tau_is_taken_from_the_kicked_edge():
    # Earlier kicks of the same edge move the input edge of a later stage.
    kicks = measured(linear)
    late = [k for k in kicks if k["stage"] == bench.KICKED[-1] and k["charge"] == bench.KICK_CHARGE]
    moved = [abs(k["tau"] - k["planned"]) for k in late]
    assert max(moved) > 1e-13


def test_swapped_sign_fails():
    with pytest.raises(bench.NoiseError, match="wrong sign"):
        bench.isf_curves(measured(lambda node, tau, charge: -linear(node, tau, charge)))


def test_nonlinear_kick_fails():
    def saturating(node, tau, charge):
        return linear(node, tau, charge) / (1 + 0.5 * (charge / bench.KICK_CHARGE - 1))

    with pytest.raises(bench.NoiseError, match="not linear"):
        bench.isf_curves(measured(saturating))


def test_window_that_misses_the_edge_fails():
    with pytest.raises(bench.NoiseError, match="fallen off"):
        bench.isf_curves(measured(lambda node, tau, charge: bell(node, tau, 300e-12) * charge))


def test_nan_edge_fails():
    def spoil(table):
        table[5, 7] = np.nan

    with pytest.raises(bench.NoiseError):
        bench.isf_curves(measured(linear, spoil))


def test_missing_kick_edge_fails():
    crossings = [np.arange(12) * PERIOD + k * 1e-10 for k in range(14)]
    crossings[9] = crossings[9][:-1]
    with pytest.raises(bench.NoiseError, match="tap 9"):
        bench.tap_edges(crossings, 12)


def test_edges_out_of_order_fail():
    crossings = [np.arange(12) * PERIOD + k * 1e-10 for k in range(14)]
    crossings[4], crossings[5] = crossings[5], crossings[4]
    with pytest.raises(bench.NoiseError):
        bench.tap_edges(crossings, 12)


# ------------------------------------------------------------------------------
# .noise output
# ------------------------------------------------------------------------------

def write_sweep(path, onoise, inoise=None):
    frequency = np.geomspace(bench.NOISE_START, bench.NOISE_STOP, 49)
    inoise = onoise if inoise is None else inoise
    rows = np.column_stack([frequency, np.full(49, onoise), frequency, np.full(49, inoise)])
    np.savetxt(path, rows)
    return frequency


def test_noise_table_is_read_as_power(tmp_path):
    path = tmp_path / "noise.txt"
    write_sweep(path, 3e-11, 6e-11)
    frequency, output, referred = bench.read_noise(path)
    assert output == pytest.approx(np.full(49, 9e-22))
    assert referred == pytest.approx(np.full(49, 36e-22))


def test_unparsed_noise_table_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise\n1e5 garbled\n")
    with pytest.raises(bench.NoiseError):
        bench.read_noise(path)


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(bench.NoiseError):
        bench.read_noise(tmp_path / "absent.txt")


def test_short_noise_sweep_fails(tmp_path):
    path = tmp_path / "noise.txt"
    frequency = np.geomspace(bench.NOISE_START, 1e9, 20)
    np.savetxt(path, np.column_stack([frequency, np.full(20, 1e-11), frequency,
                                      np.full(20, 1e-11)]))
    with pytest.raises(bench.NoiseError, match="sweep"):
        bench.read_noise(path)


def test_nan_in_noise_table_fails(tmp_path):
    path = tmp_path / "noise.txt"
    write_sweep(path, float("nan"))
    with pytest.raises(bench.NoiseError):
        bench.read_noise(path)


def test_missing_figure_fails():
    with pytest.raises(bench.NoiseError):
        bench.figure({"i_mid": 1e-4}, "i_out")
    with pytest.raises(bench.NoiseError):
        bench.figure({"i_out": float("nan")}, "i_out")


def test_edge_sensitivity_is_the_ramp_to_half_supply():
    tau, h = bench.edge_isf(100e-6, 10e-15, 0.7)
    assert np.trapezoid(h, tau) == pytest.approx(10e-15 * 0.35 / 100e-6 ** 2, rel=2e-3)
    with pytest.raises(bench.NoiseError):
        bench.edge_isf(0.0, 10e-15, 0.7)
