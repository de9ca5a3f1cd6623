"""Starting state of the whole receiver, composed from the operating points of its groups.

ngspice finds no operating point for the whole receiver: dynamic and true gmin stepping,
source stepping and the transient fallback all fail, while every group of blocks below
converges on its own. The lane therefore computes each group's operating point in the
receiver's own hierarchy (rx_top with the other instances left out, the nets that they
drive held at the values found before), and starts the whole receiver with every one of
its nodes tied to those values through 1 ohm. With the nodes tied, the operating point
converges; the ties open at 1 ps and the transient settles what the composition left out.
No circuit is changed.

The clock path (bias, shifters, DAC, VCO, clock buffer, interpolators) is solved once, in
the first group; the later groups hold its outputs and bias lines at those values, which
are the values the composition keeps for them.

The ties are bench elements, not .ic or .nodeset: ngspice holds such a node by zeroing its
matrix row against every node of the circuit at every iteration (for a nodeset, at every
iteration until the held circuit converges), about 70 million element searches an
iteration for the 2,900 nodes of the receiver, so a held operating point ran for 6 to over
30 minutes. Open, a tie is 1 Tohm to its source, under the 1 Gohm of rshunt. The ties stay
in the matrix through the transient (a node and a source each, about 14 % of an iteration):
the Norton form (a switch to ground and a current source, no node of its own) cost 8 % and
stopped at the release at ss_hot, since a switch reads its control from the previous
iteration and so met a source already off.
"""
import fnmatch
import re

from spice import ROOT, SimulationError

CLOCK = ["xbias*", "xlsh_*", "xidac", "xvco", "xclkbuf", "xpii", "xpiq", "xpick"]
CLOCK_GROUP = "front"

# name, instances kept, nets held: {earlier group: [nets]}; a group without the clock path also holds
# every net it shares with the clock path at the value of CLOCK_GROUP
GROUPS = [
    (CLOCK_GROUP, CLOCK + ["xterm", "xctle"], {}),
    ("sampler", ["xsampler"], {"front": ["yp", "yn"]}),
    ("dividers", ["xdiv1", "xdiv2", "xdemux14"], {"sampler": ["s0p", "s0n", "s1p", "s1n"]}),
    ("deserialiser", ["xc2c*", "xdemux15"],
     {"dividers": [f"m{k}{side}" for k in range(8) for side in "pn"] + ["c4p", "c4n"]}),
    ("recovery", ["xmix*", "xbb*", "xcomb", "xvref", "xcmp_*"],
     {"front": ["yp", "yn"], "deserialiser": ["clk250"]}),
]

# top-level outputs that float in a group without their driver
OUTPUTS = [f"q{k}" for k in range(40)] + ["clk250", "cah", "cal", "cbh", "cbl", "cd", "cs"]

# The whole receiver's operating point with every node tied. Newton from the initial guess does not converge
# (100 iterations), and dynamic gmin stepping at a factor of 3 took 1,700 iterations in pass 1 and 3,500 in
# pass 2 (23 and about 140 CPU s, tt). With every node held through 1 ohm, straight to
# gmin stepping at a factor of up to 100 it took 170 and 241 iterations to the same operating point (node
# voltages within 1e-12 V, pass 1, tt).
WHOLE_OPTIONS = ".options gminfactor=100 noopiter rshunt=1e9 klu"
TIE_OHM = 1                    # closed: the node follows its source within the composition's errors
TIE_OPEN_OHM = 1e12            # open: under the 1 Gohm of rshunt on every node
TIE_RELEASE = ("1p", "2p")     # the ties open on a 1 ps ramp of their control

def instances(text):
    """rx_top's text with continuation lines joined: (header lines, instance lines, footer lines)."""
    lines = text.replace("\n+", " ").split("\n")
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt rx_top"))
    end = next(k for k, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[:start + 1], lines[start + 1:end], lines[end:]


def rx_top_text():
    return (ROOT / "circuits" / "rx_top.sp").read_text()


def kept(name, keep):
    return any(fnmatch.fnmatch(name, pattern) for pattern in keep)


def shared_nets(keep, others, text=None):
    """Nets of rx_top on an instance matching keep and on one matching others, its ports left out."""
    head, body, _ = instances(text or rx_top_text())
    ports = set(head[-1].split()[2:])
    nets = {True: set(), False: set()}
    for line in body:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            for side, patterns in ((True, keep), (False, others)):
                if kept(words[0], patterns):
                    nets[side].update(words[1:-1])
    return sorted((nets[True] & nets[False]) - ports)


def group_top(keep, held, text=None):
    """rx_top with only the instances matching keep, held nets on sources and floating outputs on 1 MOhm."""
    head, body, tail = instances(text or rx_top_text())
    lines = []
    for line in body:
        words = line.split()
        if words and words[0].lower().startswith("x") and not kept(words[0], keep):
            continue
        lines.append(line)
    added = [f"vhold_{net} {net} gnd {value:.9f}" for net, value in held.items()]
    added += [f"rfloat_{net} {net} gnd 1meg" for net in OUTPUTS]
    return "\n".join(head + lines + added + tail) + "\n"


def node_voltages(data):
    """Every plain node in an operating-point result, device-internal nodes left out: {name: volts}."""
    found = {}
    for name, values in data.items():
        match = re.fullmatch(r"v\(([^#()]+)\)", name) or re.fullmatch(r"([^#()]+)", name)
        if match and name != "time" and not match[1].startswith(("n.", "q.")):
            found[match[1]] = float(values[0].real)
    return found


def value(result, net):
    """A net's voltage in a group's result: nets inside rx_top carry its instance name, its ports do not."""
    for name in (f"xdut.{net}", net):
        if name in result:
            return result[name]
    return None


def held_nets(name, keep, sources):
    """{earlier group: [nets]} that a group holds: its own list, and the clock path's nets when it leaves it out."""
    held = {group: list(nets) for group, nets in sources.items()}
    if name != CLOCK_GROUP and not any(pattern in keep for pattern in CLOCK):
        held.setdefault(CLOCK_GROUP, [])
        held[CLOCK_GROUP] += [net for net in shared_nets(keep, CLOCK) if net not in held[CLOCK_GROUP]]
    return held


def compose(lane, body):
    """Every receiver node's composed value, from one operating point per group: {node: volts}.

    body: the receiver's bench (supplies, bits, far end at rest, forced latch and VCO states).
    """
    results = {}
    for name, keep, sources in GROUPS:
        held = {}
        for group, nets in held_nets(name, keep, sources).items():
            for net in nets:
                held[net] = value(results[group], net)
                if held[net] is None:
                    raise SimulationError(f"group {name}: net {net} missing from group {group}")
        top = lane.folder / f"rx_top_{name}.sp"
        top.write_text(group_top(keep, held))
        deck = body + "\n.options rshunt=1e9\n.tran 1p 1p"
        data = lane.sim(f"start_{name}", deck, ["all"], top=top)
        results[name] = node_voltages(data)
        if not results[name]:
            raise SimulationError(f"group {name}: no node voltages in its result")
    state = {}
    for name, _, _ in GROUPS:
        for node, volts in results[name].items():
            if node.startswith("xdut."):
                state.setdefault(node, volts)
    return state


def within(state, keep, text=None):
    """The nodes of state that exist in rx_top with only the instances matching keep."""
    _, body, _ = instances(text or rx_top_text())
    names, nets = set(), set()
    for line in body:
        words = line.split()
        if words and words[0].lower().startswith("x") and kept(words[0], keep):
            names.add(words[0].lower())
            nets.update(word.lower() for word in words[1:-1])
    found = {}
    for node, volts in state.items():
        parts = node.split(".")
        if parts[0] == "xdut" and (parts[1] in names if len(parts) > 2 else parts[1] in nets):
            found[node] = volts
    return found


def ties(held):
    """Bench lines that tie every node to its value through TIE_OHM until TIE_RELEASE, and the options of its
    operating point."""
    lines = ["* START TIES",
             "* Each receiver node is tied to its composed value for the operating point, and",
             f"* released from {TIE_RELEASE[0]} to {TIE_RELEASE[1]}. Not .ic or .nodeset: ngspice searches every node's",
             "* matrix column for each held node at each iteration, minutes for the whole receiver.",
             f".model tie sw vt=0.5 vh=0 ron={TIE_OHM} roff={TIE_OPEN_OHM:g}",
             f"vtie_ctl tie_ctl 0 pwl(0 1 {TIE_RELEASE[0]} 1 {TIE_RELEASE[1]} 0)"]
    for k, (node, volts) in enumerate(held.items()):
        lines += [f"vtie{k} tie{k} 0 {volts:.9g}", f"stie{k} {node} tie{k} tie_ctl 0 tie"]
    return "\n".join(lines + [WHOLE_OPTIONS])
