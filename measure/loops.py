# ------------------------------------------------------------------------------
# loops.py  phase margin of each feedback amplifier
# ------------------------------------------------------------------------------
import glob
import os
import re
import subprocess
import sys

from measure import rawfile

# Each loop is opened at the gate of the amplifier input that closes it. The
# gate is moved to a new port driven through a large capacitor, and the
# opened net reaches it through a large inductor, so the operating point is
# that of the closed loop. The loop gain is -v(net)/v(gate).
LOOPS = {
    "csa": ("csa_core", None, "in"),
    "pole": ("shaper", "xmp1", "iz"),
    "filter": ("shaper", "xmf1", "fn"),
    "peak": ("peak_detector", "xm2", "hold"),
    "buffer": ("peak_detector", "xmb1", "held"),
    "vcmb": ("bias", "xmb1", "vcmb"),
}

# The peak detector loads vsh with its reset held, which clears Ch to vss. At
# rest its hold node has no DC path apart from the tracker at picoamperes, and
# the csa and pole decks then found their operating point at ss_cold only
# through the transient fallback of ngspice.
FRONT_END = """
Vbl     vbl_s    0        0.15
Rbl     vbl_s    vbl      1k
Vth     vth_s    0        0.18
Rth     vth_s    vth      1k
Vlo     lo_s     0        0
Rlo     lo_s     lo       200
Vhi     hi_s     0        {vdd}
Rhi     hi_s     hi       200
Xdet    in       sensor   0   detector
{bias}
{csa}
{shaper}
Xdisc   vdd 0 vsh vth vbl lo hi lo lo lo lo comp vbn vbp      discriminator
Xpeak   vdd 0 vsh hi held vbn vbp                             peak_detector
Xcount  count    comp     vdd  0    sg13g2_buf_1
Cadc    held     0        5p
"""

BIAS = "Xbias   vdd 0 vcm vcmb vout_ref ir iz vbn vbp bias_ok         bias"

PEAK = """
Vsh     vsh_s    0        0.15
Rsh     vsh_s    vsh      1k
Vpr     pr_s     0        {reset}
Rpr     pr_s     peak_reset 200
Xbias   vdd 0 vcm vcmb vout_ref ir i20 vbn vbp bias_ok        bias
Rir     vout_ref ir       1g
Vi20    i20      0        0.35
{peak}
Cadc    held     0        5p
"""

DETECTOR = """
.subckt detector electrode sensor vss
Cdet    sensor     vss        150f
Rs      sensor     electrode  100
Ileak   sensor     vss        100p
.ends detector
"""

# tracking currents of the peak loop, drawn from Ch by a bench sink: the tail
# of a 0.25 fC pulse, a small pulse and the full 4 fC slope with margin
PEAK_POINTS = [("20n", 20e-9), ("50n", 50e-9), ("2u6", 2.6e-6)]


class LoopError(RuntimeError):
    pass


def opened_cell(netlist, cell, device, net):
    """Return the cell's subcircuit with the device's gate moved to a new port."""
    pattern = re.compile(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    found = pattern.search(netlist)
    if not found:
        raise LoopError(f"no subcircuit {cell} in the netlist")
    lines = found.group(0).split("\n")
    header = lines[0].split()
    ports = header[2:]
    moved = 0
    for index, line in enumerate(lines):
        words = line.split()
        if device is None:
            # every transistor gated by the net, since an extracted cell
            # holds each finger of the input device as a device of its own
            if len(words) > 5 and words[5].lower().startswith("sg13_lv_") and words[2].lower() == net:
                words[2] = "gate_open"
                lines[index] = " ".join(words)
                moved += 1
        elif words and words[0].lower() == device:
            if words[2].lower() != net:
                raise LoopError(f"{cell}.{device} has its gate on {words[2]}, not {net}")
            words[2] = "gate_open"
            lines[index] = " ".join(words)
            moved += 1
    if device is None and moved == 0:
        raise LoopError(f"no transistor of {cell} has its gate on {net}")
    if device is not None and moved != 1:
        raise LoopError(f"{cell}.{device} found {moved} times")
    extra = ["gate_open"] + ([] if net in [port.lower() for port in ports] else [net])
    lines[0] = " ".join([".subckt", f"{cell}_open"] + ports + extra)
    lines[-1] = f".ends {cell}_open"
    return "\n".join(lines), ports, extra


def instance(name, cell, ports, extra, connections):
    nodes = [connections.get(port, port) for port in ports] + [connections[port] for port in extra]
    return f"{name} " + " ".join(nodes) + f" {cell}_open"


def deck(header, netlist, loop, load=0.0, reset="0"):
    cell, device, net = LOOPS[loop]
    subckt, ports, extra = opened_cell(netlist, cell, device, net)
    outside = {"gate_open": "gate_open", net: "net_open"}
    if cell == "peak_detector":
        connections = {"vss": "0", "vsh": "vsh", "peak_reset": "peak_reset", "held": "held", **outside}
        if net == "held":
            connections["held"] = "net_open"
        body = PEAK.format(reset=reset, peak=instance("Xopen", cell, ports, extra,
                                                      {**connections, "vdd": "vdd", "vbn": "vbn", "vbp": "vbp"}))
        if net == "held":
            body = body.replace("Cadc    held ", "Cadc    net_open ")
        probe = "net_open"
        load_line = f"Iload   net_open 0 {load}\n" if net == "hold" else ""
    else:
        csa = ("Xcore   vdd 0 in csa_out iz vcm vout_ref ir vbnf vbpf vbp      csa_core\n"
               "Xstart  vdd 0 in csa_out ir vcm vout_ref vbn vbp vbnf vbpf      csa_start")
        shaper = "Xshaper vdd 0 iz vsh vcmb vbl vbn vbp                         shaper"
        common = {"vdd": "vdd", "vss": "0", "vbn": "vbn", "vbp": "vbp", **outside}
        if cell == "csa_core":
            mapping = {"in": "net_open", "out": "csa_out", "iz": "iz", "vcm": "vcm", "vout_ref": "vout_ref", "ir": "ir",
                       "vbnf": "vbnf", "vbpf": "vbpf"}
            start = csa.split("\n")[1].replace(" 0 in ", " 0 net_open ")
            csa = instance("Xcore", cell, ports, extra, {**common, **mapping}) + "\n" + start
            body = FRONT_END.format(bias=BIAS, csa=csa, shaper=shaper, vdd="{vdd}").replace("Xdet    in ", "Xdet    net_open ")
        elif cell == "bias":
            # vcmb keeps its whole load, the pole stage input and the vref2
            # divider of the shaper
            mapping = {"vcm": "vcm", "vout_ref": "vout_ref", "ir": "ir", "i20": "iz", "bias_ok": "bias_ok"}
            bias = instance("Xbias", cell, ports, extra, {**common, **mapping})
            shaper = shaper.replace(" vcmb ", " net_open ")
            body = FRONT_END.format(bias=bias, csa=csa, shaper=shaper, vdd="{vdd}")
        else:
            mapping = {"iz": "iz", "vsh": "vsh", "vcmb": "vcmb", "vbl": "vbl"}
            if net == "iz":
                mapping["iz"] = "net_open"
                csa = csa.replace(" iz ", " net_open ")
            shaper = instance("Xshaper", cell, ports, extra, {**common, **mapping})
            body = FRONT_END.format(bias=BIAS, csa=csa, shaper=shaper, vdd="{vdd}")
            if net == "iz":
                body = body.replace("ir iz vbn", "ir net_open vbn")
        probe = "net_open"
        load_line = ""
    return f"""loop gain of the {loop} loop
.include {header}
.include {netlist_path_placeholder}
{standard_cells(netlist)}{subckt}
{DETECTOR}
Vdd     vdd      0        {{vdd}}
{body}
* A shunt of 1 Tohm on every node settles the operating point of the peak
* detector's hold node, which has no DC path of its own once the tracker is
* off; it adds 1 pS against the 3 nS of the CSA reset at 100 pA.
.option rshunt=1e12
{load_line}Lopen   net_open gate_open 1e12
Copen   gate_open drive    1
Vdrive  drive    0        dc 0 ac 1
.control
ac dec 20 10 1g
let gain = -v({probe}) / v(gate_open)
let mag = db(gain)
let phase = 180 * cph(gain) / pi
meas ac crossing when mag=0 fall=1
meas ac phase_cross find phase at=crossing
meas ac phase_low find phase at=10
echo "phase_cross_deg = $&phase_cross"
echo "phase_low_deg = $&phase_low"
.endc
.end
"""


netlist_path_placeholder = "{netlist}"


def standard_cells(netlist):
    """An include of the kit's standard cells when the netlist lacks the counter's buffer.

    The netlist holds only the standard cells that the listed blocks use, and
    no listed block uses the buffer that loads comp in the front-end decks.
    """
    if re.search(r"^\.subckt\s+sg13g2_buf_1\s", netlist, re.MULTILINE | re.IGNORECASE):
        return ""
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise LoopError(f"no standard-cell netlist at {path}")
    return f".include {path}\n"


def printed(text, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not found:
        raise LoopError(f"no figure {name} in the run")
    return float(found[-1])


def margin_of(log):
    """Phase margin from a run log; the low-frequency phase must show negative feedback.

    The phase is continuous in ngspice and can carry whole turns, so the margin
    is taken from the phase at the crossing modulo 360 degrees.
    """
    low = printed(log, "phase_low_deg") % 360
    if 90 < low < 270:
        raise LoopError(f"loop gain phase at low frequency is {low:.0f} deg, not negative feedback")
    return printed(log, "phase_cross_deg") % 360 - 180


def spiceinit(folder):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    found = sorted(glob.glob(os.path.join(models, "*.osdi")))
    if not found:
        raise LoopError(f"no OSDI models under {models}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in found]
    open(os.path.join(folder, ".spiceinit"), "w").write("\n".join(lines) + "\n")


def run(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    open(path, "w").write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    open(os.path.join(folder, f"{name}.log"), "w").write(log)
    if done.returncode != 0:
        raise LoopError(f"ngspice stopped on the {name} run")
    return log


# The transient fallback of ngspice gives no DC point and gave false loop
# gains at ss_cold, where gmin and source stepping fail on the bias core. A run
# that needed it is repeated with its operating point seeded from the end of a
# power-up transient of the closed loop.
TRANSIENT_POINT = "Transient op started"

# A peak reset late in the seed starts the hold node from vss, as after every
# reset in use, whatever the tracker caught of the power-up.
SEED_RESET = "PWL(0 0 45u 0 45.001u {vdd} 46u {vdd} 46.001u 0)"

SEED_CONTROL = """.control
tran 100n 60u 59.9u uic
set filetype=ascii
write seed.raw all
.endc
.end
"""


def seed_deck(text):
    """The deck with its loop closed, a supply ramp and a transient in place of the AC run."""
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == ["Vdd"]:
            line = "Vdd     vdd      0        PWL(0 0 1u {vdd})"
        elif words[:1] == ["Lopen"]:
            line = "Vopen   net_open gate_open 0"
        elif words[:1] in (["Copen"], ["Vdrive"]):
            continue
        elif words[:2] == ["Vpr", "pr_s"] and words[-1] == "0":
            line = f"Vpr     pr_s     0        {SEED_RESET}"
        elif words[:1] == [".control"]:
            break
        lines.append(line)
    return "\n".join(lines) + "\n" + SEED_CONTROL


def node_voltages(path):
    """Node voltages at the last point of an ASCII raw file, named as ngspice prints them."""
    data = rawfile.read(path)
    lines = open(path, encoding="ascii").read().split("\n")
    start = lines.index("Variables:") + 1
    count = len(data)
    voltages = {}
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) >= 3 and words[2] == "voltage" and "#" not in words[1]:
            name = words[1].lower()
            voltages[name[2:-1] if name.startswith("v(") else name] = float(data[name][-1])
    if not voltages:
        raise LoopError(f"no node voltages in {path}")
    return voltages


def seeded(folder, name, text, seeds, key):
    """The deck with a nodeset line for every node; decks that close to the same circuit share a seed."""
    if key not in seeds:
        run(folder, f"{name}_seed", seed_deck(text))
        seeds[key] = node_voltages(os.path.join(folder, "seed.raw"))
    voltages = seeds[key]
    nodeset = "\n".join(f".nodeset v({node})={value:.6g}" for node, value in sorted(voltages.items()))
    return text.replace(".control\n", nodeset + "\n.control\n", 1)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    netlist = open(netlist_path).read()
    spiceinit(folder)
    runs = [(loop, loop, 0.0, "0") for loop in ["csa", "pole", "filter", "buffer", "vcmb"]]
    runs += [("peak", f"peak_{point}", load, "0") for point, load in PEAK_POINTS]
    margins, misses, seeds = {}, [], {}
    for loop, name, load, reset in runs:
        text = deck(header, netlist, loop, load, reset).replace("{netlist}", netlist_path)
        key = (LOOPS[loop][0] == "peak_detector", load, reset)
        try:
            log = run(folder, name, text)
            if TRANSIENT_POINT in log:
                raise LoopError("operating point from the transient fallback of ngspice")
            margin = margin_of(log)
        except LoopError as first:
            log = run(folder, name, seeded(folder, name, text, seeds, key))
            try:
                if TRANSIENT_POINT in log:
                    raise LoopError("operating point from the transient fallback of ngspice")
                margin = margin_of(log)
            except LoopError as error:
                misses.append(f"{name}: {first}; seeded: {error}")
                continue
        if loop == "peak":
            print(f"pm_{name}_deg = {margin:.4g}")
        margins.setdefault(loop, []).append(margin)
    for loop, values in margins.items():
        if loop != "peak" or len(values) == len(PEAK_POINTS):
            print(f"pm_{loop}_deg = {min(values):.4g}")

    # A loop whose margin cannot be read prints no figure, so its row fails as
    # not measured; a simulation that stops ends the bench with an error.
    for line in misses:
        print(f"loops: no margin for {line}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (LoopError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        sys.exit(f"loops: {error}")
