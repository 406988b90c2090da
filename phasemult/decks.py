# ==============================================================================
# decks.py : bench decks around the project's cells
# ==============================================================================
"""Deck texts shared by the line, lock and model benches.

Each is a plain ngspice deck body: title line, sources, instances, analysis
and a .control block ending in 'echo spice_done'. spice.run adds the corner
header, the common parameters and the cells.
"""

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


def line_deck(band, vctrl, vdd, title):
    bits = [(band >> k) & 1 for k in range(3)]
    taps = " ".join(f"tap{k}" for k in range(TAPS))
    lines = [f"* {title}",
             "Vdd   vdd   0 {vdd}",
             "Ven   en    0 {vdd}",
             "Voff  off   0 0",
             f"Vctrl vctrl 0 {vctrl:.6f}"]
    lines += [f"Vband{k} band{k} 0 {bit * vdd:.4f}" for k, bit in enumerate(bits)]
    lines += ["",
              "* Reference through its source impedance",
              "Vref  ref_src 0 pulse(0 {vdd} 200p 30p 30p 15n 40n)",
              "Rref  ref_src ref_in 50",
              "xrx   ref_in ref_buf vdd 0 rx",
              "",
              "* Line with its bias, pump and PFD loads",
              "xbias vctrl en vbn vbp icp vlo vhi vdd 0 bias",
              "xpfd  tap0 tap12 off up upb dn dnb vdd 0 pfd",
              "xcp   up upb dn dnb icp vctrl vdd 0 cp",
              f"xline ref_buf {taps} vbn vbp band0 band1 band2 vdd 0 vcdl",
              f"xsamp {taps} {SAMPLES} vdd 0 tapsamp",
              "",
              "* Tap buffers, each phase output with 4 fF"]
    for k in range(TAPS):
        lines.append(f"xtap{k} tap{k} ph{k} phb{k} vdd 0 tapbuf")
        lines.append(f"Cph{k} ph{k} 0 4f")
    threshold = 0.7 * vdd
    lines += ["",
              ".tran 1p 12n 0 5p",
              ".options method=trap",
              ".control",
              f"stop when v(tap13) > {threshold:.4f}",
              "run",
              "wrdata line.txt v(ref_buf) v(tap0) v(tap11) v(tap12)",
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


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{t:.5e} {level * vdd:.4f}" for t, level in points) + ")"


def top_netlist(band, vdd, reference, preset, pfd_en):
    """Sources, the IP and its loads. reference, preset and pfd_en are PWL texts.

    The control pins stand in for the logic's outputs and start at its reset
    values, so that the DC point is the one the part reaches by itself.
    """
    bits = [(band >> k) & 1 for k in range(3)]
    phases = " ".join(f"ph{k}" for k in range(12))
    high = f"{vdd:.4f}"
    lines = [f"Vdd     vdd     0 {high}",
             f"Vbiasen bias_en 0 {high}",
             "Vmult0  mult0   0 0",
             "Vmult1  mult1   0 0"]
    lines += [f"Vband{k}  band{k}   0 {high if bit else 0}" for k, bit in enumerate(bits)]
    lines += [f"Vpreset preset  0 {preset}",
              f"Vpfden  pfd_en  0 {pfd_en}",
              "",
              "* Reference through its source impedance",
              f"Vref    ref_src 0 {reference}",
              "Rref    ref_src ref_in 50",
              "",
              "* The IP and its loads",
              f"xdut ref_in {phases} clk_out clk_outb band0 band1 band2 preset pfd_en bias_en",
              f"+ mult0 mult1 ref_buf {SAMPLES} ref_lost vdd 0 phasemult"]
    lines += [f"Cph{k} ph{k} 0 4f" for k in range(12)]
    lines += ["Cout  clk_out  0 50f",
              "Coutb clk_outb 0 2f"]
    return lines


def operating_deck(band, vdd, title):
    """DC point of the whole IP with the reference held low and the logic in reset."""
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


REFLOSS_PROBES = ("v(ref_buf)", "v(ref_lost)", "v(clk_out)", "i(Vdd)", "v(xdut.x)")


def refloss_deck(band, vdd, period, cycles, level, tail, title, max_step=2e-12):
    """The IP in preset with a reference that runs for cycles periods and stops.

    level is the level the reference stops at (0 or 1). The run goes on for
    tail seconds after the last period. Step and solver are those of the
    lock deck.
    """
    points = reference_edges(period, cycles)
    stop = REF_START + cycles * period
    if level:
        points.append((stop + EDGE, 1))
    lines = [f"* {title}"]
    lines += top_netlist(band, vdd, pwl(points, vdd), f"{vdd:.4f}", "0")
    lines += ["",
              f".tran 1p {stop + tail:.5e} 0 {max_step:.3e}",
              ".options method=gear",
              ".control",
              "run",
              "wrdata refloss.txt " + " ".join(REFLOSS_PROBES),
              "echo spice_done",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


LOCK_PROBES = ("v(xdut.tap0)", "v(xdut.tap12)", "v(clk_out)", "v(xdut.vctrl)", "i(Vdd)",
               "v(ref_lost)")


def lock_deck(band, vdd, period, cycles, release, enable, title, max_step=2e-12):
    """The whole IP at transistor level, from its DC point in reset to lock.

    The transient starts from the operating point with the reference held
    low, preset high and the PFD off. The reference starts at REF_START,
    preset falls at release and pfd_en rises at enable, which the PFD retimes
    to the next tap-0 edge.

    The whole IP needs gear integration and a step of 2 ps: with trap and
    5 ps the OSDI devices return NaN within the first period, and with gear
    and 4 ps within the first fifteen. KLU is left out because it finds no
    operating point of the whole IP with the current pump and PFD, where the
    default solver does. The default solver costs about twice the CPU time.
    """
    stop = REF_START + cycles * period
    reference = pwl(reference_edges(period, cycles + 1), vdd)
    preset = pwl([(0, 1), (release, 1), (release + EDGE, 0)], vdd)
    pfd_en = pwl([(0, 0), (enable, 0), (enable + EDGE, 1)], vdd)
    lines = [f"* {title}"]
    lines += top_netlist(band, vdd, reference, preset, pfd_en)
    lines += ["",
              f".tran 1p {stop:.5e} 0 {max_step:.3e}",
              ".options method=gear",
              ".control",
              "run",
              "wrdata lock.txt " + " ".join(LOCK_PROBES),
              "echo spice_done",
              ".endc",
              ".end", ""]
    return "\n".join(lines)
