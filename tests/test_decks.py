# ==============================================================================
# test_decks.py : deck texts and operating-point comparison
# ==============================================================================
import pytest

from phasemult import decks

LOG = """\
Doing analysis at TEMP = 25.000000
xdut.vbn                            0.428100
xdut.xcp.replica = 3.300100e-01
xdut.xcp.dummy = 3.300000e-01
xdut.icp = 2.413500e-01
op_vctrl = 3.299936e-01
"""

ALONE = {"vbn": 0.4280, "icp": 0.24135, "xcp.replica": 0.33012, "xcp.dummy": 0.33,
         "vctrl": 0.33, "xbias.enb": 0.0}
WHOLE = {"xdut.vbn": 0.4281, "xdut.icp": 0.24135, "xdut.xcp.replica": 0.3301,
         "xdut.xcp.dummy": 0.33, "xdut.xbias.enb": 0.0, "xdut.vctrl": 0.33}


def test_node_voltages_reads_print_all():
    nodes = decks.node_voltages(LOG)
    assert nodes["xdut.xcp.replica"] == pytest.approx(0.33001)
    assert nodes["op_vctrl"] == pytest.approx(0.3299936)
    assert "xdut.vbn" not in nodes


def test_pump_differences_pairs_each_net():
    nets = decks.pump_differences(ALONE, WHOLE)
    assert set(nets) == {"vbn", "icp", "xcp.replica", "xcp.dummy", "xbias.enb"}
    assert nets["vbn"] == (0.4280, 0.4281)


def test_pump_net_missing_from_the_ip_fails():
    whole = dict(WHOLE)
    del whole["xdut.xcp.dummy"]
    with pytest.raises(KeyError):
        decks.pump_differences(ALONE, whole)


def test_pump_alone_without_pump_nets_fails():
    with pytest.raises(KeyError):
        decks.pump_differences({"vbn": 0.43}, WHOLE)


def test_reference_runs_then_holds_low():
    period = 1.5e-9
    points = decks.reference_edges(period, 3)
    rises = [t for (t, level), (_, before) in zip(points[1:], points) if level and not before]
    assert rises == pytest.approx([decks.REF_START + k * period + decks.EDGE for k in range(3)])
    assert points[-1][1] == 0
    times = [t for t, _ in points]
    assert times == sorted(times)


def test_refloss_deck_holds_the_reference_high():
    deck = decks.refloss_deck(0.7, 1.5e-9, 3, 1, 30e-9, 3e-9, "t", "/run/ctl.vvp")
    source = next(line for line in deck.splitlines() if line.startswith("Vref"))
    assert source.rstrip(")").split()[-1] == "0.7000"
    deck = decks.refloss_deck(0.7, 1.5e-9, 3, 0, 30e-9, 3e-9, "t", "/run/ctl.vvp")
    source = next(line for line in deck.splitlines() if line.startswith("Vref"))
    assert source.rstrip(")").split()[-1] == "0.0000"


def test_refloss_deck_stops_after_the_reference_and_ref_lost():
    deck = decks.refloss_deck(0.7, 1.5e-9, 3, 0, 30e-9, 3e-9, "t", "/run/ctl.vvp")
    stop = decks.REF_START + 3 * 1.5e-9
    first = next(line for line in deck.splitlines() if line.startswith("stop when"))
    assert first == f"stop when time > {stop:.5e} when v(ref_lost) > 0.3500"
    assert "let run_end = time[length(time) - 1] + 3.0000e-09" in deck
    tran = next(line for line in deck.splitlines() if line.startswith(".tran"))
    assert float(tran.split()[2]) == pytest.approx(stop + 30e-9)


def test_lock_deck_starts_from_the_operating_point():
    deck = decks.lock_deck(0.7, 1.5e-9, 10, "t", "/run/ctl.vvp")
    assert "uic" not in deck
    assert ".ic" not in deck
    assert "+ duty_clk duty_sel duty_flag vdd 0 phasemult" in deck


def test_lock_deck_leaves_the_control_pins_to_the_logic():
    deck = decks.lock_deck(0.7, 1.5e-9, 10, "t", "/run/ctl.vvp")
    sources = [line.split()[1] for line in deck.splitlines() if line.startswith("V")]
    for pin in ("preset", "pfd_en", "bias_en", "band0", "band1", "band2", "mult0", "mult1"):
        assert pin not in sources
        assert f"Rlogic_{pin} {pin}_drive {pin}" in deck
    assert 'sim_args=["/run/ctl.vvp"]' in deck


def test_logic_ports_follow_the_harness_order():
    deck = decks.lock_deck(0.7, 1.5e-9, 10, "t", "/run/ctl.vvp")
    bridge = next(line for line in deck.splitlines() if line.startswith("alogic_in"))
    inputs = bridge.split("]")[0].strip("alogic_in [").split()
    assert inputs[:3] == ["ref_buf", "rst_n", "q13"]
    assert inputs[-2:] == ["q1", "ref_lost"]
    cosim = next(line for line in deck.splitlines() if line.startswith("alogic "))
    outputs = cosim.split("[")[2].split("]")[0].split()
    assert outputs[:3] == ["d_preset_n", "d_bias_en", "d_pfd_en"]
    assert outputs[3:6] == ["d_band2", "d_band1", "d_band0"]


def test_inverted_bridge_gives_the_reset_level_at_the_operating_point():
    deck = decks.lock_deck(0.7, 1.5e-9, 10, "t", "/run/ctl.vvp")
    model = next(line for line in deck.splitlines() if "from_logic_inverted dac_bridge" in line)
    assert "out_low=0.7000" in model and "out_high=0 " in model


# ------------------------------------------------------------------------------
# First-edge deck
# ------------------------------------------------------------------------------

SOLUTION_LOG = """\
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
vctrl                                      0.2
tap0                               1.14907e-06
xline.xstage0.mid                     0.699996
xpfd.xff_up.n_m1_d                 1.12923e-07
xpfd.xff_up.x_pm_dffasrhqnx1_asap7_75t_r%9.12  0.5555
vdd#branch                        -0.000390738

 Reference value :  0.00000e+00
"""


def test_initial_solution_reads_the_node_table():
    nodes = decks.initial_solution(SOLUTION_LOG)
    assert nodes["tap0"] == pytest.approx(1.14907e-06)
    assert nodes["xline.xstage0.mid"] == pytest.approx(0.699996)
    assert len(nodes) == 6
    assert "vdd#branch" not in nodes


def test_initial_solution_missing_fails():
    with pytest.raises(ValueError):
        decks.initial_solution("Doing analysis at TEMP = 25.000000\n")


def test_initial_solution_garbled_fails():
    with pytest.raises(ValueError):
        decks.initial_solution(SOLUTION_LOG.replace("0.699996", "0.69x996"))
    with pytest.raises(ValueError):
        decks.initial_solution(SOLUTION_LOG.replace("tap0    ", "tap0 nan x"))
    with pytest.raises(ValueError):
        decks.initial_solution(SOLUTION_LOG.replace("0.699996", "nan"))


def test_initial_solution_empty_fails():
    with pytest.raises(ValueError):
        decks.initial_solution("Initial Transient Solution\n\nNode   Voltage\n----   -------\n\n")


def test_start_nodes_leave_out_the_numbered_kit_nets():
    nodes = decks.start_nodes(decks.initial_solution(SOLUTION_LOG))
    assert "xpfd.xff_up.x_pm_dffasrhqnx1_asap7_75t_r%9.12" not in nodes
    assert set(nodes) == {"vdd", "vctrl", "tap0", "xline.xstage0.mid", "xpfd.xff_up.n_m1_d"}


def test_first_edge_deck_starts_from_the_given_nodes():
    start = {"vdd": 0.7, "vctrl": 0.33, "band2": 0.7, "tap0": 1e-6, "xline.xstage3.mid": 0.69}
    deck = decks.first_edge_deck(2, 0.2, 0.7, "t", start=start, klu=True)
    nodesets = [line for line in deck.splitlines() if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(tap0)=1e-06", ".nodeset v(xline.xstage3.mid)=0.69"]
    assert ".options method=trap klu" in deck.splitlines()
    assert "Vband1 band1 0 0.7000" in deck and "Vband0 band0 0 0.0000" in deck


def test_first_edge_deck_from_zero_keeps_the_default_solver():
    deck = decks.first_edge_deck(0, 0.2, 0.7, "t")
    assert ".nodeset" not in deck
    assert ".options method=trap" in deck.splitlines()
    assert ".tran 1p 12n 0 5.000e-12" in deck


def test_first_edge_deck_stops_once_tap12_has_switched():
    deck = decks.first_edge_deck(0, 0.2, 0.7, "t", max_step=3e-12)
    assert "stop when v(tap12) > 0.4900" in deck
    assert ".tran 1p 12n 0 3.000e-12" in deck


def test_line_deck_starts_from_the_nets_its_sources_leave_free():
    start = {"vdd": 0.7, "hold": 0.7, "seg": 0.0, "vctrl": 0.2, "tap3": 2e-6, "xbias.src": 0.2}
    deck = decks.line_deck([(0, 0.33)], 0.7, "t", 3, 5e-9, start=start)
    nodesets = [line for line in deck.splitlines() if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(tap3)=2e-06", ".nodeset v(xbias.src)=0.2"]
    assert ".nodeset" not in decks.line_deck([(0, 0.33)], 0.7, "t", 3, 5e-9)


def test_step_deck_writes_its_own_table():
    deck = decks.step_deck(2, 0.7, 1.5e-9, 14, 0.29, 6.5e-9, "step deck, line long",
                           table="long.txt")
    assert "wrdata long.txt " in deck and "step.txt" not in deck
    assert ".ic v(xdut.vctrl)=0.290000" in deck


def test_step_deck_starts_from_a_solution_but_keeps_its_own_vctrl():
    solution = {"xdut.vctrl": 0.31, "vdd": 0.7, "ref_in": 1e-10, "q9": 0.7, "xdut.vbn": 0.41}
    deck = decks.step_deck(2, 0.7, 1.5e-9, 14, 0.29, 6.5e-9, "step deck", solution=solution)
    nodesets = [line for line in deck.splitlines() if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(ref_in)=1e-10", ".nodeset v(q9)=0.7",
                        ".nodeset v(xdut.vbn)=0.41"]
    assert ".ic v(xdut.vctrl)=0.290000" in deck
    assert deck.index(".nodeset") < deck.index(".tran")
    assert ".nodeset" not in decks.step_deck(2, 0.7, 1.5e-9, 14, 0.29, 6.5e-9, "step deck")


# ------------------------------------------------------------------------------
# Stopped reference
# ------------------------------------------------------------------------------

def test_standby_deck_turns_the_bias_off_from_the_operating_point():
    deck = decks.standby_deck(0.7, "t")
    source = next(line for line in deck.splitlines() if line.startswith("Vbiasen"))
    values = [float(v) for v in source.split("pwl(")[1].rstrip(")").split()]
    assert values[:2] == [0, 0.7]
    assert values[-2:] == [pytest.approx(decks.STANDBY_OFF + decks.EDGE), 0]
    assert "uic" not in deck and ".ic" not in deck
    assert "let standby_idd = -standby_idd_neg" in deck
    assert f"from={decks.STANDBY_STOP - decks.STANDBY_WINDOW:.4e} to={decks.STANDBY_STOP:.4e}" in deck


def test_standby_deck_holds_the_sequencer_in_reset():
    deck = decks.standby_deck(0.7, "t").splitlines()
    assert "Vpreset preset  0 0.7000" in deck
    assert "Vpfden  pfd_en  0 0" in deck
    assert all(f"Vband{k}  band{k}   0 0" in deck for k in range(3))
    assert "Vref    ref_src 0 0" in deck


def test_operating_deck_keeps_the_bias_on():
    deck = decks.operating_deck(0, 0.7, "t")
    assert "Vbiasen bias_en 0 0.7000" in deck.splitlines()
    assert "let op_idd = -i(Vdd)" in deck


def test_refloss_deck_leaves_the_control_pins_to_the_logic():
    deck = decks.refloss_deck(0.7, 1.5e-9, 3, 0, 30e-9, 3e-9, "t", "/run/ctl.vvp")
    sources = [line.split()[1] for line in deck.splitlines() if line.startswith("V")]
    for pin in ("preset", "pfd_en", "bias_en", "band0", "mult0"):
        assert pin not in sources
        assert f"Rlogic_{pin} {pin}_drive {pin}" in deck
    assert "v(bias_en)" in deck


def test_bias_en_leaves_the_logic_low_at_the_operating_point():
    deck = decks.lock_deck(0.7, 1.5e-9, 10, "t", "/run/ctl.vvp")
    bridge = next(line for line in deck.splitlines() if line.startswith("alogic_out"))
    assert "bias_en_drive" in bridge
    model = next(line for line in deck.splitlines() if "from_logic dac_bridge" in line)
    assert "out_low=0 " in model
