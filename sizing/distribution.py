"""Copies of the bias block's unit current for tails, sinks and the nanoampere replica lines."""

from bellow.errors import Refusal

from .bias import MIRROR_PMOS, device

# The PMOS unit on vp carries half the sensed core current at every corner (0.4987 to 0.5024 in
# sizing/probes/distribution/). NMOS copies on vn read 1.6 to 1.8 times the core current at a
# high drain, and 0.15 um wide devices spread by a factor of seven over the corners, so every current
# here is made of PMOS units on vp, and nanoamperes by putting equal units in series.
PMOS_UNIT = MIRROR_PMOS
NANO_UNIT = {"w_um": 0.15, "l_um": 3.0}
NANO_SERIES = 9
# vnn is charged from vdd while the bias block's start-up gate (hold) is low. Its own 5 nA would
# bring it up after vref, and every replica line would first rise to vref and then need tens of
# microseconds to come down on its nanoampere sink.
KICK_PMOS = {"w_um": 0.15, "l_um": 10.0}

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class DistributionError(Refusal):
    """A copy that cannot be drawn from the units."""


def copy_lines(name, kind, gate, rail, out, parallel, series, unit):
    """parallel branches of series units on one gate, from the rail (vdd or 0) to out."""
    if parallel < 1 or series < 1:
        raise DistributionError(f"{name}: {parallel} branch(es) of {series} unit(s) is no copy")
    lines = []
    for branch in range(1, parallel + 1):
        nodes = [rail] + [f"{name}_{branch}_{index}" for index in range(1, series)] + [out]
        for index in range(series):
            source, drain = nodes[index], nodes[index + 1]
            lines.append(device(f"{name}_{branch}_{index + 1}", MODELS[kind], drain, gate, source,
                                "vdd" if kind == "pmos" else "0", unit))
    return lines


def ratio(parallel, series):
    return parallel / series


def nano_lines():
    """Two lines at about a ninth of a PMOS unit: vnn for NMOS sinks and vpp for PMOS sources.

    One series string of PMOS units feeds the NMOS diode, and an NMOS unit on vnn feeds the PMOS diode.
    The lines use the bias block's nets vp and hold.
    """
    return [
        "* nanoampere lines, each with a sense source",
        *copy_lines("nanop", "pmos", "vp", "vdd", "nnsense", 1, NANO_SERIES, PMOS_UNIT),
        "Vnnsense nnsense vnn 0",
        device("nanodn", MODELS["nmos"], "vnn", "vnn", "0", "0", NANO_UNIT),
        device("nanon", MODELS["nmos"], "ppsense", "vnn", "0", "0", NANO_UNIT),
        "Vppsense vpp ppsense 0",
        device("nanodp", MODELS["pmos"], "vpp", "vpp", "vdd", "vdd", NANO_UNIT),
        device("nanokick", MODELS["pmos"], "vnn", "hold", "vdd", "vdd", KICK_PMOS),
    ]


NANO_SUPPLY = "i(Vnnsense) + i(Vppsense)"


def sink_lines(name, out, parallel, series):
    """A sink of parallel / series nano units into 0."""
    return copy_lines(name, "nmos", "vnn", "0", out, parallel, series, NANO_UNIT)


def source_lines(name, out, parallel, series):
    """A source of parallel / series nano units from vdd."""
    return copy_lines(name, "pmos", "vpp", "vdd", out, parallel, series, NANO_UNIT)


def nano_current(unit_a):
    """The nano line's current for a PMOS unit current."""
    return unit_a / NANO_SERIES


def best_copy(target_a, line_a, tolerance=0.05, most_parallel=4, most_series=16):
    """(parallel, series) with the fewest units whose copy of line_a lies within tolerance of target_a,
    or the nearest copy when none does."""
    if target_a <= 0 or line_a <= 0:
        raise DistributionError(f"no copy of {line_a} A gives {target_a} A")
    options = [(abs(line_a * parallel / series / target_a - 1), parallel * series, parallel, series)
               for parallel in range(1, most_parallel + 1) for series in range(1, most_series + 1)]
    close = [option for option in options if option[0] <= tolerance]
    if close:
        _, _, parallel, series = min(close, key=lambda option: (option[1], option[0]))
    else:
        _, _, parallel, series = min(options)
    return parallel, series
