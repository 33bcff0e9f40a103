# ----------------------------------------------------------------------------
# loopgain.py   loop gain and phase margin by Tian's method
# ----------------------------------------------------------------------------
"""Loop gain of a feedback amplifier, measured without opening its DC path.

A net that every loop passes through (an OTA's output) is split in the cell's
netlist: the listed driver instances move to NET_drv, and a probe joins the two
halves. The probe is a series voltage source (NET_drv to NET) and a shunt
current source into NET. Two AC runs give

    Tv = -v(NET_drv) / v(NET)           voltage injected, no current
    Ti = -i_drv / (i_drv + i_inject)    current injected, no voltage

and the return ratio is T = (Tv Ti - 1) / (Tv + Ti + 2), after M. Tian et al.,
"Striving for small-signal stability", IEEE Circuits and Devices Magazine,
2001. For a differential pair of nets the probes are driven in opposite
(differential mode) or equal (common mode) sense and the sums are used.
"""

import re

import numpy as np

from measure import netlist


class LoopError(Exception):
    """The netlist cannot be broken as asked, or the data give no margin."""


# ----------------------------------------------------------------------------
# Netlist surgery
# ----------------------------------------------------------------------------

def _node_slots(words):
    """Indices of the node words of an element line."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        return plain[1:-1]
    if kind in "rcvil":
        return [1, 2]
    if kind == "m":
        return [1, 2, 3, 4]
    raise LoopError(f"{words[0]} is no element that a break can move")


def probe_names(net):
    """Names of the probe's voltage and current sources, and of its driver and load nodes."""
    tag = re.sub(r"\W", "_", net)
    return f"vloop_{tag}", f"iloop_{tag}", f"{tag}_drv", f"{tag}_load"


def _transistor(words):
    """(drain, gate, source, body) of a MOSFET line, or None for any other element."""
    kind = words[0][0].lower()
    if kind == "m" and len(words) >= 6:
        return tuple(word.lower() for word in words[1:5])
    if kind == "x":
        named = next((index for index, word in enumerate(words) if "=" in word), len(words))
        plain = words[1:named]
        if len(plain) == 5 and "fet" in plain[-1].lower():
            return tuple(word.lower() for word in plain[:4])
    return None


def channel_drivers(text, cell, net):
    """Transistors of .subckt cell whose channel joins net to an inner node.

    These are the amplifier's own output devices. A switch that passes net on
    to a port of the cell (an output chopper), and every gate, capacitor and
    resistor on net, stay on the load side of a break. The choice is made by
    connection alone, so a flat extracted netlist with new device names gives
    the same split as the schematic.
    """
    lines = netlist.logical_lines(text)
    start, end, ports = netlist.subckt(lines, cell, LoopError)
    net = net.lower()
    found = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        terminals = _transistor(words)
        if terminals is None:
            continue
        drain, _, source, _ = terminals
        if net not in (drain, source) or drain == source:
            continue
        other = source if drain == net else drain
        if other not in ports:
            found.append(words[0])
    if not found:
        raise LoopError(f"no transistor of .subckt {cell} joins {net} to an inner node")
    return found


def break_nets(text, cell, breaks):
    """The netlist with each net of breaks split inside .subckt cell.

    breaks maps a net to the instances that stay on its driver side. The probe
    joins NET_drv to NET_load, and NET_load is tied to NET by a 0 V link, so a
    port keeps its outside loads on the load side. The probes start with no AC
    drive; a run sets it by alter (see probe_names).
    """
    lines = netlist.logical_lines(text)
    start, end, ports = netlist.subckt(lines, cell, LoopError)

    for net, drivers in breaks.items():
        wanted = {name.lower(): name for name in drivers}
        if not wanted:
            raise LoopError(f"the break of {net} names no driver instance")
        moved, loads = set(), 0
        for index in range(start + 1, end):
            words = lines[index].split()
            if not words or words[0][0] in "*.":
                continue
            slots = [slot for slot in _node_slots(words) if words[slot].lower() == net.lower()]
            if words[0].lower() in wanted:
                if not slots:
                    raise LoopError(f"{words[0]} is not on the net {net}")
                for slot in slots:
                    words[slot] = probe_names(net)[2]
                lines[index] = " ".join(words)
                moved.add(words[0].lower())
            elif slots:
                loads += 1
        if missing := wanted.keys() - moved:
            raise LoopError(f".subckt {cell} has no instance {', '.join(sorted(wanted[name] for name in missing))}")
        if not loads and net.lower() not in ports:
            raise LoopError(f"nothing is left on the load side of {net}")

    probes = []
    for net in breaks:
        source, sink, driven, loaded = probe_names(net)
        probes += [f"{source} {driven} {loaded} dc 0 ac 0", f"{sink} 0 {loaded} dc 0 ac 0",
                   f"vlink_{loaded} {loaded} {net} dc 0"]
    return "\n".join(lines[:end] + probes + lines[end:]) + "\n"


# ----------------------------------------------------------------------------
# Return ratio and margin
# ----------------------------------------------------------------------------

def return_ratio(driven, loaded, driver_current, injected):
    """T from the two injections, each argument a complex array over frequency.

    driven, loaded: voltages on the driver and load side with the voltage
    injected; driver_current: current from the driver side into the probe with
    the current injected; injected: the injected current.
    """
    arrays = [np.asarray(part, dtype=complex) for part in (driven, loaded, driver_current, injected)]
    if len({part.shape for part in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise LoopError("the four traces must be one-dimensional, of one length, two points or more")
    if not all(np.all(np.isfinite(part)) for part in arrays):
        raise LoopError("a trace holds a value that is not finite")
    driven, loaded, driver_current, injected = arrays
    voltage_ratio = -driven / loaded
    current_ratio = -driver_current / (driver_current + injected)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, ratio):
    """(phase margin in degrees, crossover frequency) at the worst downward crossing of |T| = 1.

    The phase is taken from the two points around each crossing alone and the
    margin wrapped into (-180, 180], so numerical noise far below the crossover,
    where T of an integrator is a difference of near-equal numbers, cannot add
    turns to it.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.shape != ratio.shape or frequency.ndim != 1 or frequency.size < 2:
        raise LoopError("frequency and loop gain must be one-dimensional and of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ratio))) or np.any(np.diff(frequency) <= 0):
        raise LoopError("the sweep must be finite and rise in frequency")
    magnitude = np.abs(ratio)
    found = []
    for index in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
        where = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
        pair = np.degrees(np.unwrap(np.angle(ratio[index:index + 2])))
        angle = pair[0] + share * (pair[1] - pair[0])
        found.append(((180.0 + angle + 180.0) % 360.0 - 180.0, where))
    if not found:
        raise LoopError("the loop gain never falls through 1 in the sweep")
    return min(found)
