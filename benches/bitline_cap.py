# ==============================================================================
# bitline_cap.py  Bit-line capacitance of a 16-cell column, split by source
# ==============================================================================
"""Bit-line capacitance of one column of 16 extracted bitcells."""

import math
import os
import re
import subprocess
import sys

ROWS      = 16
FREQUENCY = 1.0e7
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIVER    = "sky130_fd_sc_hd__buf_2"
MEASURE   = os.path.join(os.path.dirname(os.path.abspath(__file__)), "measures",
                         "bitline_cap.sp")

# ------------------------------------------------------------------------------
# Netlist edits
# ------------------------------------------------------------------------------
def subcircuits(text):
    """Split a netlist into {name: (ports, body lines)}, joining + lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1]
            found[name] = ([w for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            name = None
        elif name:
            found[name][1].append(line)
    return found


def write_subcircuits(found, keep_wires=True, zero_bl=()):
    """Netlist text; zero_bl names the cells whose bl junctions are removed."""
    out = []
    for name, (ports, body) in found.items():
        out.append(".subckt %s %s" % (name, " ".join(ports)))
        for line in body:
            first = line.split()[0].lower() if line.split() else ""
            if not keep_wires and first.startswith("c"):
                continue
            if name in zero_bl and first.startswith("x"):
                line = zero_junction(line, "bl")
            out.append(line)
        out.append(".ends %s" % name)
    return "\n".join(out) + "\n"


def zero_junction(line, net):
    """Set area and perimeter to zero on the terminals of a device on net."""
    words = line.split()
    drain, source = words[1], words[3]
    for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
        if terminal == net:
            for key in (area, perimeter):
                line = re.sub(r"\b%s=\S+" % key, "%s=0" % key, line)
    return line

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
DECK = """bit-line capacitance, {variant}
.include {header}
.include {cells}

vsup   vdd       0 {{vdd}}
vss    vss       0 0
vbench vdd_bench 0 {{vdd}}

* Selected row through a kit buffer, the other 15 rows off
vwl  wl_in 0 {{vdd}}
xbwl wl_in vss vss vdd_bench vdd_bench wl0 {driver}
{rows}
.nodeset v(xc0.q)=0 v(xc0.qb)={{vdd}}

* Bit lines at the precharge level; the bl source measures the admittance
vbl  bl  0 dc {{vdd}} ac 1
vblb blb 0 {{vdd}}

* Precharge and column gate held off, data lines precharged
xpre bl blb vdd vdd precharge
xmux bl blb vss vdd dl dlb vdd vss colmux_gate
vdl  dl  0 {{vdd}}
vdlb dlb 0 {{vdd}}

.control
set num_threads=1
ac lin 1 {frequency} {frequency}
.endc

.include {measure}
.end
"""


def capacitance(output, returncode):
    """c_ff printed by a run, or None when the run failed or printed none."""
    match = re.search(r"^c_ff\s*=\s*(\S+)", output, re.MULTILINE)
    if returncode != 0 or not match or re.search(r"^\s*Error", output,
                                                 re.MULTILINE | re.IGNORECASE):
        return None
    try:
        value = float(match.group(1))
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def simulate(workdir, variant, header, cells):
    rows = ["xc0  bl blb wl0 vdd vss bitcell"]
    rows += ["xc%-2d bl blb vss vdd vss bitcell" % i for i in range(1, ROWS)]
    cells_path = os.path.join(workdir, "cells_%s.spice" % variant)
    with open(cells_path, "w") as handle:
        handle.write(cells)
    deck_path = os.path.join(workdir, "bitline_%s.sp" % variant)
    with open(deck_path, "w") as handle:
        handle.write(DECK.format(variant=variant, header=header, cells=cells_path,
                                 driver=DRIVER, rows="\n".join(rows),
                                 frequency="%g" % FREQUENCY, measure=MEASURE))
    run = subprocess.run(["ngspice", "-b", deck_path], cwd=workdir,
                         capture_output=True, text=True, timeout=600)
    with open(os.path.join(workdir, "bitline_%s.log" % variant), "w") as handle:
        handle.write(run.stdout + run.stderr)
    value = capacitance(run.stdout + run.stderr, run.returncode)
    if value is None:
        sys.exit("bitline_cap: %s run failed, see bitline_%s.log" % (variant, variant))
    return value

# ------------------------------------------------------------------------------
# Split
# ------------------------------------------------------------------------------
def split(c):
    """Figures in fF from the capacitances of the four runs."""
    metal    = c["full"] - c["no_wire"]
    junction = c["no_wire"] - c["no_junction"]
    access   = c["no_wire"] - c["no_access"]
    if access <= 0:
        raise ValueError("access-transistor junctions came out at %g fF" % access)
    return {
        "cbl_ff":             c["full"],
        "cbl_junction_ff":    junction,
        "cbl_metal_ff":       metal,
        "cbl_other_ff":       c["full"] - junction - metal,
        "access_junction_ff": access,
        "metal_over_access":  metal / access,
    }


def report(figures):
    return "\n".join("%s = %.4g" % (name, value) for name, value in figures.items())

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    root = os.getcwd()
    workdir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS)

    found = subcircuits(open(os.environ["SIGNOFF_NETLIST"]).read())
    if "bitcell" not in found:
        sys.exit("bitline_cap: no bitcell in $SIGNOFF_NETLIST")
    for path in ("cells/precharge.sp", "cells/column_mux.sp"):
        found.update(subcircuits(open(os.path.join(root, path)).read()))
    kit_cells = subcircuits(open(kit).read())
    found[DRIVER] = kit_cells[DRIVER]
    found = {name: found[name] for name in
             ("bitcell", "precharge", "colmux_gate", DRIVER)}

    # The capacitance is the imaginary part of the bit line's admittance, with
    # the line at vdd as after precharge. Each run takes one part away: the
    # cells' wiring capacitors, then the cells' junctions on bl, then those of
    # the precharge and column gate.
    periphery = ("precharge", "colmux_gate")
    variants = {
        "full":        write_subcircuits(found),
        "no_wire":     write_subcircuits(found, keep_wires=False),
        "no_access":   write_subcircuits(found, keep_wires=False,
                                         zero_bl=("bitcell",)),
        "no_junction": write_subcircuits(found, keep_wires=False,
                                         zero_bl=("bitcell",) + periphery),
    }
    c = {name: simulate(workdir, name, header, text) for name, text in variants.items()}

    try:
        figures = split(c)
    except ValueError as error:
        sys.exit("bitline_cap: %s" % error)
    print(report(figures))


if __name__ == "__main__":
    main()
