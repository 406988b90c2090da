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


RAMP = 1e-9           # settling of the nets that start at zero
SETTLE = WINDOW.replace("* line bench, control window", "* lock bench, bias and pump at vhi") \
    .replace("Vctrl vctrl 0 0", "Vctrl vctrl 0 {vhi}") \
    .replace("print window_lo window_hi", "print all")

# Nets of the settle deck that also exist in the top level under xdut
SETTLE_NETS = ("vbn", "vbp", "icp", "vlo", "vhi")


def initial_conditions(text):
    """.ic lines for the bias and pump nets from 'print all' of the settle deck.

    The pump's servo and dummy-node amplifiers settle in microseconds from
    zero, so the closed loop starts with them at their operating point.
    """
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if name.startswith(("xbias.", "xcp.")) or name in SETTLE_NETS:
            lines.append(f".ic v(xdut.{name})={float(value):.6g}")
    return lines


LOCK_PROBES = ("v(xdut.tap0)", "v(xdut.tap12)", "v(clk_out)", "v(xdut.vctrl)", "i(Vdd)")


def lock_deck(band, vdd, vhi, period, cycles, release, enable, title, max_step=2e-12,
              start=()):
    """The whole IP at transistor level, preset to vhi in a fixed band.

    The transient starts without an operating point, because ngspice finds
    no DC solution of the whole IP reliably. vctrl starts at vhi, and the
    bias and pump nets start where the settle deck puts them (start), since
    the pump's servo would take microseconds to settle from zero. Every other
    net starts at zero and settles within RAMP and the first periods. preset
    holds vctrl at vhi until release; the PFD is enabled at enable and
    retimes that to the next tap-0 edge. The control pins are the logic's
    outputs, held by the bench because the logic is not part of this run.

    The whole IP needs gear integration and a step of 2 ps: with trap and
    5 ps the OSDI devices return NaN within the first period, and with gear
    and 4 ps within the first fifteen.
    """
    bits = [(band >> k) & 1 for k in range(3)]
    phases = " ".join(f"ph{k}" for k in range(12))
    edge = 30e-12
    high = f"{vdd:.4f}"
    lines = [f"* {title}",
             f"Vdd     vdd     0 {high}",
             f"Vbiasen bias_en 0 {high}",
             "Vmult0  mult0   0 0",
             "Vmult1  mult1   0 0"]
    lines += [f"Vband{k}  band{k}   0 {high if bit else 0}" for k, bit in enumerate(bits)]
    lines += [f"Vpreset preset  0 pwl(0 {vdd:.4f} {release:.4e} {vdd:.4f} "
              f"{release + edge:.4e} 0)",
              f"Vpfden  pfd_en  0 pwl(0 0 {enable:.4e} 0 {enable + edge:.4e} {vdd:.4f})",
              "",
              "* Reference through its source impedance",
              f"Vref    ref_src 0 pulse(0 {vdd:.4f} {2 * RAMP:.3e} {edge:.3e} {edge:.3e} "
              f"{period / 2 - edge:.5e} {period:.5e})",
              "Rref    ref_src ref_in 50",
              "",
              "* The IP and its loads",
              f"xdut ref_in {phases} clk_out clk_outb band0 band1 band2 preset pfd_en bias_en",
              "+ mult0 mult1 vdd 0 phasemult"]
    lines += [f"Cph{k} ph{k} 0 4f" for k in range(12)]
    lines += ["Cout  clk_out  0 50f",
              "Coutb clk_outb 0 2f",
              "",
              f".ic v(xdut.vctrl)={vhi:.5f}",
              *start,
              f".tran 1p {cycles * period:.5e} 0 {max_step:.3e} uic",
              ".options method=gear klu",
              ".control",
              "run",
              "wrdata lock.txt " + " ".join(LOCK_PROBES),
              "echo spice_done",
              ".endc",
              ".end", ""]
    return "\n".join(lines)
