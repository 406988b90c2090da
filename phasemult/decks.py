# ==============================================================================
# decks.py : bench decks around the project's cells
# ==============================================================================
"""Deck texts shared by the line, lock and model benches.

Each is a plain ngspice deck body: title line, sources, instances, analysis
and a .control block ending in 'echo spice_done'. spice.run adds the corner
header, the common parameters and the cells.
"""

import math
import re

BANDS = 8
TAPS = 14
SAMPLES = " ".join(f"q{k}" for k in range(1, TAPS))

WINDOW = """* line bench, control window
Vdd   vdd   0 {vdd}
Ven   en    0 {vdd}
Vctrl vctrl 0 0
xbias vctrl en vbn vbp icp vlo vhi vdd 0 bias
xcp   0 vdd 0 vdd icp vctrl vdd 0 cp
.control
op
let window_lo = v(vlo)
let window_hi = v(vhi)
print window_lo window_hi
echo spice_done
.endc
.end
"""


def line_with_loads():
    """The line behind ref_buf with its bias, and the pump and PFD as loads."""
    taps = " ".join(f"tap{k}" for k in range(TAPS))
    return ["* Line with its bias, pump and PFD loads",
            "xbias vctrl en vbn vbp icp vlo vhi vdd 0 bias",
            "xpfd  tap0 tap12 off up upb dn dnb vdd 0 pfd",
            "xcp   up upb dn dnb icp vctrl vdd 0 cp",
            f"xline ref_buf {taps} vbn vbp band0 band1 band2 vdd 0 vcdl"]


def sampler_inputs():
    return [f"xsample{k} 0 vdd tap{k} sample{k} BUFx2_ASAP7_75t_R" for k in range(TAPS)]


def loaded_line():
    """The line with its bias, pump and PFD, the sampler buffers and tap buffers."""
    lines = [*line_with_loads(),
             "",
             "* Sampler inputs",
             "* Every tap drives exactly one BUFx2 of the tap sampler, which keeps the",
             "* flip-flops behind it off the tap, so the buffers alone load the line.",
             *sampler_inputs(),
             "",
             "* Tap buffers, each phase output with 4 fF"]
    for k in range(TAPS):
        lines.append(f"xtap{k} tap{k} ph{k} phb{k} vdd 0 tapbuf")
        lines.append(f"Cph{k} ph{k} 0 4f")
    return lines


# First-edge run
# A longer step stops on its step too often. At fast, 7 ps failed in 10 of 16
# runs (trouble at ref_in) and moved the band overlap by 0.24 points, and at
# typical 10 ps failed in bands 2 to 4, under KLU as well.
FIRST_EDGE_STEP = 5e-12
FIRST_EDGE_SOURCES = ("vdd", "en", "off", "vctrl", "band0", "band1", "band2", "ref_src")


def line_controls(band, vctrl, vdd, title):
    """Title, supply, enable, PFD off, vctrl and band pins of a line deck."""
    bits = [(band >> k) & 1 for k in range(3)]
    lines = [f"* {title}",
             "Vdd   vdd   0 {vdd}",
             "Ven   en    0 {vdd}",
             "Voff  off   0 0",
             f"Vctrl vctrl 0 {vctrl:.6f}"]
    return lines + [f"Vband{k} band{k} 0 {bit * vdd:.4f}" for k, bit in enumerate(bits)]


def first_edge_deck(band, vctrl, vdd, title, start=None, max_step=FIRST_EDGE_STEP, klu=False):
    """The line from rest, timing the first edge of a reference that rises once.

    start holds node voltages that the operating point begins from (.nodeset).
    They only speed up the DC solution, which still ends at this deck's own
    operating point. The run stops once tap 12 has switched.
    """
    lines = line_controls(band, vctrl, vdd, title)
    lines += ["",
              "* Reference through its source impedance",
              "Vref  ref_src 0 pulse(0 {vdd} 200p 30p 30p 15n 40n)",
              "Rref  ref_src ref_in 50",
              "xrx   ref_in ref_buf vdd 0 rx",
              "",
              *loaded_line()]
    if start:
        lines += nodesets(start, FIRST_EDGE_SOURCES)
    threshold = 0.7 * vdd
    lines += ["",
              f".tran 1p 12n 0 {max_step:.3e}",
              ".options method=trap" + (" klu" if klu else ""),
              ".control",
              f"stop when v(tap12) > {threshold:.4f}",
              "run",
              "wrdata line.txt v(ref_buf) v(tap0) v(tap11) v(tap12)",
              "echo spice_done",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def initial_solution(text):
    """Node voltages of the 'Initial Transient Solution' table in an ngspice log."""
    marker = "Initial Transient Solution"
    if marker not in text:
        raise ValueError("the log holds no initial transient solution")
    out = {}
    for line in text.split(marker, 1)[1].splitlines():
        fields = line.split()
        if not fields:
            if out:
                break
            continue
        if fields[0] == "Node" or set(fields[0]) == {"-"}:
            continue
        if len(fields) != 2:
            raise ValueError(f"unreadable line in the initial solution: {line.strip()!r}")
        try:
            value = float(fields[1])
        except ValueError as error:
            raise ValueError(f"unreadable value in the initial solution: {line.strip()!r}") \
                from error
        if not math.isfinite(value):
            raise ValueError(f"non-finite value in the initial solution: {line.strip()!r}")
        if "#" not in fields[0]:
            out[fields[0]] = value
    if not out:
        raise ValueError("the initial transient solution is empty")
    return out


def start_nodes(solution):
    """The nets of a solution worth a .nodeset.

    The numbered nets inside the extracted kit cells are left out. Their
    resistors tie each of them to a named net, and a .nodeset costs time in
    proportion to the node count for each one given.
    """
    return {node: volts for node, volts in solution.items()
            if not node.rsplit(".", 1)[-1].isdigit()}


LINE_START = 200e-12  # reference ring released


LINE_SOURCES = ("vdd", "en", "off", "hold", "vctrl", "band0", "band1", "band2", "seg")


def nodesets(start, sources):
    """.nodeset lines for the nets of start that no source of the deck drives."""
    lines = ["", "* Start of the operating point"]
    return lines + [f".nodeset v({node})={volts:.6g}" for node, volts in start.items()
                    if node not in sources]


def line_deck(segments, vdd, title, edges, limit, max_step=5e-12, klu=False, integration="trap",
              start=None):
    """The line in its own periodic run, stepping through (band, vctrl) segments.

    The reference comes from the line itself: tap 5's phase output, inverted
    by a kit NOR, drives the receiver, so the period is the line delay plus
    twice the receiver, tap buffer and NOR delays, and it follows the line
    through every band, vctrl and corner. The NOR holds the reference low
    at the operating point. A shift register counts edges at tap 12 and
    moves to the next segment after each group of edges, and the run stops
    when the last segment has ended or at limit seconds. start is used as in
    first_edge_deck.
    """
    half = vdd / 2
    steps = len(segments)
    lines = [f"* {title}",
             "Vdd   vdd   0 {vdd}",
             "Ven   en    0 {vdd}",
             "Voff  off   0 0",
             f"Vhold hold  0 pwl(0 {vdd:.4f} {LINE_START:.3e} {vdd:.4f} {LINE_START + EDGE:.3e} 0)",
             "",
             "* Reference from the line's own half tap",
             "xring 0 vdd hold ph5 ref_src NOR2xp33_ASAP7_75t_R",
             "Rref  ref_src ref_in 50",
             "xrx   ref_in ref_buf vdd 0 rx",
             "",
             *loaded_line()]

    # One flip-flop a segment and one for the end, exactly one of them high.
    # The bridge ramps of a step are equal, so vctrl and the band pins move
    # straight from one segment's value to the next.
    lines += ["",
              "* Segment sequencer",
              f".model seq_in    adc_bridge(in_low={half:.4f} in_high={half:.4f} "
              "rise_delay=1p fall_delay=1p)",
              ".model seq_out   dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p)",
              f".model seq_count d_fdiv(div_factor={edges} high_cycles=1 i_count=1 "
              "rise_delay=1p fall_delay=1p)",
              ".model seq_first d_dff(ic=1 clk_delay=1p set_delay=1p reset_delay=1p "
              "rise_delay=1p fall_delay=1p)",
              ".model seq_later d_dff(ic=0 clk_delay=1p set_delay=1p reset_delay=1p "
              "rise_delay=1p fall_delay=1p)",
              ".model seq_low   d_pulldown",
              "aseq_low   seq_zero seq_low",
              "aseq_in    [tap12] [seq_tap12] seq_in",
              "aseq_count seq_tap12 seq_clock seq_count",
              "aseq0      seq_zero seq_clock NULL NULL seq_q0 NULL seq_first"]
    lines += [f"aseq{k:<6} seq_q{k - 1} seq_clock NULL NULL seq_q{k} NULL seq_later"
              for k in range(1, steps + 1)]
    lines.append("aseq_out   [" + " ".join(f"seq_q{k}" for k in range(steps + 1)) + "] ["
                 + " ".join(f"step{k}" for k in range(steps + 1)) + "] seq_out")

    def weighted(values):
        terms = [f"{value:.6f}*v(step{k})" for k, value in enumerate(values) if value]
        return " + ".join(terms) if terms else "0"

    lines.append(f"Bvctrl vctrl 0 V = {weighted([v for _, v in segments])}")
    for bit in range(3):
        lines.append(f"Bband{bit} band{bit} 0 V = "
                     f"{weighted([vdd * ((band >> bit) & 1) for band, _ in segments])}")
    lines.append(f"Bseg   seg   0 V = {weighted(list(range(steps + 1)))}")
    if start:
        lines += nodesets(start, LINE_SOURCES)
    lines += ["",
              f".tran 1p {limit:.5e} 0 {max_step:.3e}",
              f".options method={integration} xtrtol=7" + (" klu" if klu else ""),
              ".control",
              f"stop when v(step{steps}) > 0.5",
              "run",
              "wrdata line.txt v(ref_buf) v(tap0) v(tap11) v(tap12) v(seg)",
              "echo spice_done",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Whole IP
# ------------------------------------------------------------------------------

REF_START = 2e-9      # reference held low until here
EDGE = 30e-12

# Nets of the bias and pump alone that the whole IP holds under xdut
PUMP_PREFIXES = ("xbias.", "xcp.")
PUMP_NETS = ("vbn", "vbp", "icp", "vlo", "vhi")


def reference_edges(period, cycles, start=REF_START, duty=0.5):
    """PWL points of a reference that runs for cycles periods from start, then holds low."""
    points = [(0.0, 0), (start, 0)]
    for k in range(cycles):
        rise = start + k * period
        points += [(rise + EDGE, 1), (rise + duty * period, 1), (rise + duty * period + EDGE, 0),
                   (rise + period, 0)]
    return points


def driven_pump():
    """Bias and pump with the switch inputs up_in to dnb_in behind kit inverters."""
    return ["* Switch drive through kit inverters",
            "xdrv_up  0 vdd up_in  up  INVx2_ASAP7_75t_R",
            "xdrv_upb 0 vdd upb_in upb INVx2_ASAP7_75t_R",
            "xdrv_dn  0 vdd dn_in  dn  INVx2_ASAP7_75t_R",
            "xdrv_dnb 0 vdd dnb_in dnb INVx2_ASAP7_75t_R",
            "",
            "xbias vctrl en vbn vbp icp vlo vhi vdd 0 bias",
            "xcp   up upb dn dnb icp vctrl vdd 0 cp"]


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{t:.5e} {level * vdd:.4f}" for t, level in points) + ")"


def top_netlist(band, vdd, reference, preset, pfd_en, bias_en=None):
    """Sources, the IP and its loads. reference, preset, pfd_en and bias_en are PWL texts.

    The control pins stand in for the logic's outputs. With preset None the
    deck drives no control pin, and the logic must. bias_en defaults to
    vdd, the level that the logic holds while the reference runs.
    """
    bits = [(band >> k) & 1 for k in range(3)]
    phases = " ".join(f"ph{k}" for k in range(12))
    high = f"{vdd:.4f}"
    lines = [f"Vdd     vdd     0 {high}"]
    if preset is not None:
        lines += [f"Vbiasen bias_en 0 {high if bias_en is None else bias_en}",
                  "Vmult0  mult0   0 0",
                  "Vmult1  mult1   0 0"]
        lines += [f"Vband{k}  band{k}   0 {high if bit else 0}" for k, bit in enumerate(bits)]
        lines += [f"Vpreset preset  0 {preset}",
                  f"Vpfden  pfd_en  0 {pfd_en}"]
    lines += ["",
              "* Monitor idle, as the logic holds it outside a monitor run",
              "Vduty_clk duty_clk 0 0",
              "Vduty_sel duty_sel 0 0",
              "Cduty_flag duty_flag 0 1f"]
    lines += ["",
              "* Reference through its source impedance and the pad capacitance",
              f"Vref    ref_src 0 {reference}",
              "Rref    ref_src ref_in 50",
              "Cref    ref_in  0 200f",
              "",
              "* The IP and its loads",
              f"xdut ref_in {phases} clk_out clk_outb band0 band1 band2 preset pfd_en bias_en",
              f"+ mult0 mult1 ref_buf {SAMPLES} ref_lost",
              "+ duty_clk duty_sel duty_flag vdd 0 phasemult"]
    lines += [f"Cph{k} ph{k} 0 4f" for k in range(12)]
    lines += ["Cout  clk_out  0 50f",
              "Coutb clk_outb 0 2f"]
    return lines


def operating_deck(band, vdd, title):
    """DC point of the whole IP with the reference held low and the bias on."""
    lines = [f"* {title}"]
    lines += top_netlist(band, vdd, "0", f"{vdd:.4f}", "0")
    figures = {"op_vctrl": "v(xdut.vctrl)", "op_x": "v(xdut.x)", "op_clk_out": "v(clk_out)",
               "op_ref_lost": "v(ref_lost)", "op_idd": "-i(Vdd)"}
    lines += ["",
              ".control",
              "op",
              *[f"let {name} = {vector}" for name, vector in figures.items()],
              "print " + " ".join(figures),
              "print all",
              "echo spice_done",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


STANDBY_OFF = 100e-12    # bias_en falls
STANDBY_STOP = 200e-9    # end of the run
STANDBY_WINDOW = 10e-9   # supply averaged over this much before the end and half-way


def standby_deck(vdd, title):
    """The whole IP turning its bias off with the reference held, as ref_lost leaves it.

    The run starts from the DC point with the bias on and the sequencer in
    reset (band 0, preset high, pfd_en low), and bias_en falls at
    STANDBY_OFF. With the bias off, most nodes of the line are held by
    leakage alone, and no DC solution was found for them at tt and ss, so
    the supply is read at the end of a transient. It is averaged over
    STANDBY_WINDOW before the end and before half the run, to show that it
    has settled.
    """
    bias_en = pwl([(0, 1), (STANDBY_OFF, 1), (STANDBY_OFF + EDGE, 0)], vdd)
    lines = [f"* {title}"]
    lines += top_netlist(0, vdd, "0", f"{vdd:.4f}", "0", bias_en)
    half = STANDBY_STOP / 2
    measures = {"standby_idd": (STANDBY_STOP - STANDBY_WINDOW, STANDBY_STOP),
                "standby_idd_half": (half - STANDBY_WINDOW, half)}
    lines += ["",
              f".tran 1p {STANDBY_STOP:.4e} 0 1n",
              ".options method=gear",
              ".save i(Vdd) v(xdut.vctrl) v(clk_out) v(ref_lost) v(xdut.tap6) v(xdut.vbn) v(xdut.vbp)",
              ".control",
              "run",
              "wrdata standby.txt i(Vdd) v(xdut.tap6) v(xdut.vbn) v(xdut.vbp)",
              *[f"meas tran {name}_neg avg i(Vdd) from={start:.4e} to={stop:.4e}"
                for name, (start, stop) in measures.items()],
              *[f"let {name} = -{name}_neg" for name in measures],
              f"meas tran standby_vctrl find v(xdut.vctrl) at={STANDBY_STOP:.4e}",
              f"meas tran standby_clk_out find v(clk_out) at={STANDBY_STOP:.4e}",
              f"meas tran standby_ref_lost min v(ref_lost) from={STANDBY_OFF:.4e} "
              f"to={STANDBY_STOP:.4e}",
              "print " + " ".join([*measures, "standby_vctrl", "standby_clk_out",
                                   "standby_ref_lost"]),
              "echo spice_done",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def pump_deck(vctrl, title):
    """The bias and pump alone with their switches off and vctrl forced."""
    return "\n".join([f"* {title}",
                      "Vdd   vdd   0 {vdd}",
                      "Ven   en    0 {vdd}",
                      f"Vctrl vctrl 0 {vctrl:.6f}",
                      "xbias vctrl en vbn vbp icp vlo vhi vdd 0 bias",
                      "xcp   0 vdd 0 vdd icp vctrl vdd 0 cp",
                      ".control",
                      "op",
                      "print all",
                      "echo spice_done",
                      ".endc",
                      ".end", ""])


def node_voltages(text):
    """Node voltages from the 'print all' lines of an ngspice log."""
    out = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z][\w.#]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            out[match.group(1)] = float(match.group(2))
    return out


def pump_differences(alone, whole):
    """Each bias and pump net of the pump alone, against the same net in the IP.

    Returns {net: (alone, whole)}. A net of the pump alone that the IP lacks
    is an error, because the two decks would then not hold the same cells.
    """
    out = {}
    for name, value in alone.items():
        if not (name.startswith(PUMP_PREFIXES) or name in PUMP_NETS):
            continue
        key = "xdut." + name
        if key not in whole:
            raise KeyError(f"{key} is missing from the operating point of the IP")
        out[name] = (value, whole[key])
    if not any(name.startswith("xcp.") for name in out):
        raise KeyError("no pump net in the operating point of the pump alone")
    return out


def transient(stop, max_step, options, table, probes, save=True):
    """The closing lines of a transient deck that writes probes to table."""
    lines = [f".tran 1p {stop:.5e} 0 {max_step:.3e}", f".options {options}"]
    if save:
        lines.append(".save " + " ".join(probes))
    return lines + [".control", "run", f"wrdata {table} " + " ".join(probes),
                    "echo spice_done", ".endc", ".end", ""]


REFLOSS_PROBES = ("v(ref_buf)", "v(ref_lost)", "v(clk_out)", "i(Vdd)", "v(xdut.x)", "v(bias_en)")


def refloss_deck(vdd, period, cycles, level, tail, hold, title, program,
                 method=("trap", 3e-12, True)):
    """The IP and its logic with a reference that runs for cycles periods and stops.

    The logic (program, the compiled lock_ctrl top) drives every control pin
    from its reset state, so bias_en is low at the DC point, rises once the
    sequencer leaves reset, and falls again when ref_lost rises. level is
    the level the reference stops at (0 or 1). The run ends hold seconds
    after ref_lost rises, or tail seconds after the last period if it never
    does, which leaves the stop condition unmet. Step and solver are those
    of the step deck.
    """
    integration, max_step, klu = method
    points = reference_edges(period, cycles)
    stop = REF_START + cycles * period
    if level:
        points.append((stop + EDGE, 1))
    lines = [f"* {title}"]
    lines += top_netlist(0, vdd, pwl(points, vdd), None, None)
    lines += ["", *logic_controls(vdd, program)]
    lines += ["",
              f".tran 1p {stop + tail:.5e} 0 {max_step:.3e}",
              f".options method={integration} xtrtol=7" + (" klu" if klu else ""),
              ".save " + " ".join(REFLOSS_PROBES),
              ".control",
              f"stop when time > {stop:.5e} when v(ref_lost) > {vdd / 2:.4f}",
              "run",
              f"let run_end = time[length(time) - 1] + {hold:.4e}",
              "delete all",
              "stop when time > $&run_end",
              "resume",
              "wrdata refloss.txt " + " ".join(REFLOSS_PROBES),
              "echo spice_done",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


LOCK_PROBES = ("v(xdut.tap0)", "v(xdut.tap12)", "v(clk_out)", "v(xdut.vctrl)", "i(Vdd)",
               "v(ref_lost)", "v(pfd_en)", "v(locked)")

# Logic ports in the order of the d_cosim top, vectors most significant first
LOGIC_INPUTS = ("ref_buf", "rst_n", *[f"q{k}" for k in range(TAPS - 1, 0, -1)], "ref_lost")
LOGIC_INVERTED = ("preset",)
LOGIC_OUTPUTS = ("bias_en", "pfd_en", "band2", "band1", "band0", "mult1", "mult0", "locked", "cal_fail")
LOGIC_DRIVE = 200           # ohms, output drive of the logic into the analog pins
RESET_RELEASE = 1e-9        # rst_n rises before the reference starts


def logic_controls(vdd, program):
    """The control logic in Icarus through d_cosim, driving the IP's control pins.

    program is the compiled lock_ctrl top. Every bridge output sits at its low
    level at the operating point, before the logic has run, and lock_ctrl
    gives preset inverted, so the operating point sees the logic's reset
    values: preset high, everything else low. bias_en is low there because
    ref_lost holds the sequencer in reset while the reference is held.
    """
    half = vdd / 2
    inputs = " ".join(LOGIC_INPUTS)
    digital_in = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    inverted = " ".join(f"d_{name}_n" for name in LOGIC_INVERTED)
    outputs = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    lines = ["* Control logic",
             f"Vrst    rst_n   0 pwl(0 {vdd:.4f} 10p {vdd:.4f} 30p 0 {RESET_RELEASE:.3e} 0 "
             f"{RESET_RELEASE + EDGE:.3e} {vdd:.4f})",
             f".model to_logic adc_bridge(in_low={half:.4f} in_high={half:.4f} "
             "rise_delay=1p fall_delay=1p)",
             f".model from_logic dac_bridge(out_low=0 out_high={vdd:.4f} out_undef=0 "
             "t_rise=20p t_fall=20p)",
             f".model from_logic_inverted dac_bridge(out_low={vdd:.4f} out_high=0 "
             f"out_undef={vdd:.4f} t_rise=20p t_fall=20p)",
             f'.model logic d_cosim simulation="ivlng" sim_args=["{program}"] delay=1e-12',
             f"alogic_in  [{inputs}] [{digital_in}] to_logic",
             f"alogic     [{digital_in}] [{inverted} {outputs}] null logic",
             f"alogic_inv [{inverted}] [{' '.join(f'{n}_drive' for n in LOGIC_INVERTED)}] "
             "from_logic_inverted",
             f"alogic_out [{outputs}] [{' '.join(f'{n}_drive' for n in LOGIC_OUTPUTS)}] "
             "from_logic"]
    lines += [f"Rlogic_{name} {name}_drive {name} {LOGIC_DRIVE}"
              for name in LOGIC_INVERTED + LOGIC_OUTPUTS]
    lines += ["Clocked locked 0 1f", "Ccal_fail cal_fail 0 1f"]
    return lines


def lock_deck(vdd, period, cycles, title, program, max_step=2e-12):
    """The whole IP and its control logic, from the DC point in reset to lock.

    The transient starts from the operating point with the reference held
    low and the logic's outputs at their reset values. The reference starts
    at REF_START, and from then on the logic alone drives band, preset and
    pfd_en.

    ngspice cuts trtol to 1 for every deck with XSPICE devices, which would
    shorten every step of the analog part. xtrtol keeps the default of 7, so
    the time step is the one of the same deck without the logic.
    """
    stop = REF_START + cycles * period
    reference = pwl(reference_edges(period, cycles + 1), vdd)
    lines = [f"* {title}"]
    lines += top_netlist(0, vdd, reference, None, None)
    lines += ["", *logic_controls(vdd, program)]
    lines += ["",
              *transient(stop, max_step, "method=gear xtrtol=7", "lock.txt", LOCK_PROBES,
                         save=False)]
    return "\n".join(lines)


RECOVERY_PROBES = ("v(xdut.tap0)", "v(xdut.tap12)", "v(clk_out)", "v(xdut.vctrl)", "i(Vdd)",
                   "v(ref_buf)", "v(ref_lost)", "v(preset)", "v(pfd_en)", "v(locked)",
                   "v(cal_fail)", "v(band0)", "v(band1)", "v(band2)")


def recovery_edges(period, first, gap, second, start=REF_START):
    """PWL points of a reference that runs first periods, stops low for gap, then runs second."""
    restart = start + (first + gap) * period
    points = reference_edges(period, first, start)
    return points + reference_edges(period, second, restart)[1:]


def recovery_deck(vdd, period, first, gap, second, title, program, method=("gear", 2e-12, False)):
    """The whole IP and its logic through lock, a stopped reference and the relock.

    The deck is lock_deck with a gap in the reference. The run ends with the
    last period of the second burst, so the last tap-0 edge still has its
    tap-12 edge inside the run.
    """
    integration, max_step, klu = method
    stop = REF_START + (first + gap + second) * period
    reference = pwl(recovery_edges(period, first, gap, second + 1), vdd)
    options = f"method={integration} xtrtol=7" + (" klu" if klu else "")
    lines = [f"* {title}"]
    lines += top_netlist(0, vdd, reference, None, None)
    lines += ["", *logic_controls(vdd, program)]
    lines += ["", *transient(stop, max_step, options, "recovery.txt", RECOVERY_PROBES)]
    return "\n".join(lines)


STEP_PROBES = ("v(xdut.tap0)", "v(xdut.tap12)", "v(clk_out)", "v(xdut.vctrl)", "i(Vdd)",
               "v(pfd_en)")


STEP_SOURCES = ("vdd", "bias_en", "mult0", "mult1", "band0", "band1", "band2", "preset",
                "pfd_en", "ref_src", "xdut.vctrl")


def step_deck(band, vdd, period, cycles, vctrl0, enable, title, method=("trap", 3e-12, True),
              start=REF_START, table="step.txt", solution=None):
    """The whole IP on transistors alone, started in lock with a phase step.

    The loop capacitor starts at vctrl0, the lock point of the settling run
    moved by the phase step, and every other net at the DC point that this
    charge sets with the reference held. The deck drives the control pins as
    the logic holds them in lock, and pfd_en rises at enable, which the PFD
    retimes to the next tap-0 edge.

    The OSDI model has no Newton limiting, and ngspice starts every shorter
    retry of a step that failed to converge from the failed iterate, which
    the OSDI devices take as their operating point. One step that fails
    therefore stops the run with "timestep too small", and the message names
    ref_in only because it is the first node that no source fixes. At ff
    the closer of a combiner pull-down stack empties the stack node, left
    floating near 0.5 V, within a picosecond at each falling even tap. A
    3 ps step across that edge does not converge and a 2.5 ps step does,
    so the runs at ff start at 2.5 ps. Trap at 3 ps agreed with 2 ps within
    0.2 ps.
    KLU halves the CPU time of the whole IP, but the latches of the PFD's kit
    flip-flops can leave an operating point without a solution under it, so
    the default solver is the fallback. The reference starts at start, and
    the probes go to table. solution holds node voltages of another run's
    DC point that this one's begins from (.nodeset); vctrl keeps its .ic.
    """
    integration, max_step, klu = method
    stop = start + cycles * period
    reference = pwl(reference_edges(period, cycles + 1, start), vdd)
    pfd_en = pwl([(0, 0), (enable, 0), (enable + EDGE, 1)], vdd)
    lines = [f"* {title}"]
    lines += top_netlist(band, vdd, reference, "0", pfd_en)
    lines += ["",
              f".ic v(xdut.vctrl)={vctrl0:.6f}"]
    if solution:
        lines += nodesets(solution, STEP_SOURCES)
    lines += transient(stop, max_step, f"method={integration}" + (" klu" if klu else ""),
                       table, STEP_PROBES)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Periodic line and output path
# ------------------------------------------------------------------------------

PERIODIC_START = 200e-12    # first reference edge
PERIODIC_STEP = 5e-12
PERIODIC_SOURCES = ("vdd", "en", "off", "vctrl", "band0", "band1", "band2", "mult0", "mult1",
                    "ref_src")
PHASE_PROBES = tuple(f"v(ph{k})" for k in range(12))


def top_line():
    """The loaded line with the tap buffers wired and loaded as in the top level.

    ph0 is tap 12's buffer, and the buffers of taps 0 and 13 are spares
    without a load. The bias, pump and PFD, with the PFD off, and one kit
    buffer a tap for the sampler load the line as in loaded_line().
    """
    outputs = {0: ("spare_ph0", "spare_phb0"), 12: ("ph0", "phb0"),
               13: ("spare_ph13", "spare_phb13")}
    lines = [*line_with_loads(),
             "",
             "* Sampler inputs",
             *sampler_inputs(),
             "",
             "* Tap buffers"]
    for k in range(TAPS):
        ph, phb = outputs.get(k, (f"ph{k}", f"phb{k}"))
        lines.append(f"xtap{k:<2} tap{k:<2} {ph:<10} {phb:<11} vdd 0 tapbuf")
    lines += ["", "* Phase output loads", *[f"Cph{k} ph{k} 0 4f" for k in range(12)]]
    return lines


def output_path():
    """Phase select, combiner, reference detector and output buffer as the top level has them."""
    phases = " ".join(f"ph{k}" for k in range(12))
    complements = " ".join(f"phb{k}" for k in range(12))
    windows = " ".join(f"pu_a{i} pu_b{i} pd_a{i} pd_b{i} pu_en{i} pd_en{i}" for i in range(6))
    lines = ["* Phase select and edge combiner, 6x",
             f"xsel {phases} {complements} mult0 mult1 {windows} vdd 0 phsel"]
    lines += [f"xcomb{i} pu_a{i} pu_b{i} pd_a{i} pd_b{i} pu_en{i} pd_en{i} x vdd 0 comb_cell"
              for i in range(6)]
    lines += ["Cw_x  x 0 {cw}",
              "",
              "* Reference detector, whose hold device loads x",
              "xdet  ref_buf ref_lost x vdd 0 refdet",
              "",
              "* Output buffer and its loads",
              "xout  x clk_out clk_outb vdd 0 outbuf",
              "Cout  clk_out  0 50f",
              "Coutb clk_outb 0 2f"]
    return lines


def periodic_deck(band, vctrl, vdd, period, stop, title, probes, outputs=False, mismatch=False,
                  start=None, method=("trap", PERIODIC_STEP, True), first_edge=PERIODIC_START,
                  initial=None, snapshot=(), bias_shift=None):
    """The line at a fixed vctrl, driven by a reference of period from first_edge.

    With outputs the phase select, combiner and output buffer are added,
    and with mismatch every own FinFET takes its threshold offset from the
    seed of the header. start is used as in first_edge_deck. initial holds
    node voltages that the transient starts from (.ic), and the nodes of
    snapshot are saved with the probes to the binary file snapshot.raw.
    With bias_shift, a pair of volts, vbn and vbp reach the line and its
    loads through sources of those values from the bias block's own
    outputs (vbn_bias, vbp_bias).
    """
    integration, max_step, klu = method
    bits = [(band >> k) & 1 for k in range(3)]
    high = period / 2 - EDGE
    lines = [f"* {title}",
             "Vdd    vdd   0 {vdd}",
             "Ven    en    0 {vdd}",
             "Voff   off   0 0",
             "Vmult0 mult0 0 0",
             "Vmult1 mult1 0 0",
             f"Vctrl  vctrl 0 {vctrl:.6f}"]
    lines += [f"Vband{k} band{k} 0 {bit * vdd:.4f}" for k, bit in enumerate(bits)]
    reference = ["* Reference through its source impedance, with the pad capacitance",
                 f"Vref  ref_src 0 pulse(0 {{vdd}} {first_edge:.4e} {EDGE:.3e} {EDGE:.3e} "
                 f"{high:.5e} {period:.5e})",
                 "Rref  ref_src ref_in 50",
                 "Cref  ref_in  0 200f",
                 "xrx   ref_in ref_buf vdd 0 rx"]
    if mismatch:
        # Offsets are drawn in netlist order. The line's bias, PFD and pump go
        # first, so that the transfer and pump decks of a seed draw theirs alike.
        lines += ["", ".param mismatch = 1", "", *top_line(), "", *reference]
    else:
        lines += ["", *reference, "", *top_line()]
    if bias_shift is not None:
        bias = "xbias vctrl en vbn vbp "
        if sum(line.startswith(bias) for line in lines) != 1:
            raise ValueError("the periodic deck holds no single bias instance to move")
        lines = [line.replace(bias, "xbias vctrl en vbn_bias vbp_bias ") for line in lines]
        lines += ["", "* Bias outputs moved",
                  f"Vshift_n vbn vbn_bias {bias_shift[0]:.6f}",
                  f"Vshift_p vbp vbp_bias {bias_shift[1]:.6f}"]
    if outputs:
        lines += ["", *output_path()]
    if start:
        lines += nodesets(start, PERIODIC_SOURCES)
    if initial:
        lines += ["", "* Transient start"]
        lines += [f".ic v({node})={volts:.7g}" for node, volts in initial.items()
                  if node not in PERIODIC_SOURCES]
    options = f"method={integration}" + (" klu" if klu else "")
    closing = transient(stop, max_step, options, "periodic.txt", probes)
    if snapshot:
        saved = [*probes, *(f"v({node})" for node in snapshot if f"v({node})" not in probes)]
        closing = [".save " + " ".join(saved) if line.startswith(".save ") else line
                   for line in closing]
        closing.insert(closing.index("echo spice_done"), "write snapshot.raw")
    return "\n".join(lines + ["", *closing])
