# Deck rendering and result parsing

import math
import numbers
import os
import re
from dataclasses import dataclass, field
from importlib import resources

# Transient accuracy: tight charge and truncation tolerances let the step grow on quiet stretches
TRAN_OPTIONS = os.environ.get("MOCORR_TRAN_OPTIONS", "reltol=1e-4 trtol=1 chgtol=1e-16")

# Step limit bounds
STEP_FLOOR_PS = 1.0
STEP_CEILING_PS = 100.0
STEP_EDGE_SHARE = 2.0

# Quiet time between the data edge and the clock edge
DATA_RAMP_PS = 50.0

# Supply droop: a triangular dip of the DUT rail alone, placed by its onset
DROOP_DOWN_PS = 100.0
DROOP_UP_PS = 200.0
DROOP_DEPTH_LIMIT = 0.10

# Offset range of the box, as a share of the quiet delay, which the droop timeline makes room for
DROOP_SHARE_LOW = -0.5
DROOP_SHARE_HIGH = 1.5

# Quiet rail kept between a dip and the next input event or the stop, one dip long
DROOP_CLEAR_PS = DROOP_DOWN_PS + DROOP_UP_PS

QUIET_SUPPLY = "Vdd VDD 0 {vdd}"


def droop_supply():
    """The rail with two dips, each falling to vdd*(1-depth) and rising back; depth and onsets are parameters."""
    down = f"{DROOP_DOWN_PS * 1e-12:g}"
    whole = f"{(DROOP_DOWN_PS + DROOP_UP_PS) * 1e-12:g}"
    dips = [f"{{tdip{number}}} {{vdd}} {{tdip{number}+{down}}} {{vdd*(1-depth)}} {{tdip{number}+{whole}}} {{vdd}}"
            for number in (1, 2)]
    return ".param depth=0 tdip1=1n tdip2=2n\nVdd VDD 0 pwl(0 {vdd} " + "\n+ ".join(dips) + ")"


DROOP_SUPPLY = droop_supply()


class DeckError(Exception):
    pass


def template(kind):
    """A shipped template by name, or a template file by path (tests use their own)."""
    if kind.endswith(".sp"):
        try:
            return open(kind).read()
        except OSError as error:
            raise DeckError(f"no deck template {kind}") from error
    try:
        return resources.files(__name__).joinpath(f"{kind}.sp").read_text()
    except FileNotFoundError as error:
        raise DeckError(f"no deck template {kind}.sp") from error


def render(kind, fields):
    """Fill the named fields of a template; SPICE parameters in braces are left alone."""
    text = template(kind)

    # give the quiet supply unless the caller gives another
    if "{supply}" in text and "supply" not in fields:
        fields = {**fields, "supply": QUIET_SUPPLY}
    for key, value in fields.items():
        marker = "{" + key + "}"
        if marker not in text:
            raise DeckError(f"template {kind} has no field {marker}")
        text = text.replace(marker, str(value))

    # refuse a field that was left unfilled; declared parameters may stand alone in braces
    declared = set()
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            declared.update(re.findall(r"(\w+)\s*=", line))
    for name in re.findall(r"\{([A-Za-z_]\w*)\}", text):
        if name not in declared:
            raise DeckError(f"template {kind} left the field {{{name}}} unfilled")
    return text


def delay_bound_ps(load_ff, vdd):
    """Generous upper bound of an output delay, to size the window."""
    return (200.0 + 12.0 * load_ff) * (1.2 / vdd) ** 3


def slew_floor_ps(load_ff, vdd):
    """Lower bound of an output slew, to tie the step limit to the fastest edge."""
    return (4.0 + 4.0 * load_ff) * (1.2 / vdd)


def step_limit_ps(slew_ps, load_ff, vdd, share=STEP_EDGE_SHARE):
    ramp = slew_ps / 0.6
    fastest = min(ramp, slew_floor_ps(load_ff, vdd))
    return min(max(share * fastest, STEP_FLOOR_PS), STEP_CEILING_PS)


@dataclass
class Measure:
    """One ngspice measurement and the response it feeds."""
    name: str
    command: str
    response: str = ""


@dataclass
class SampleDeck:
    """The control-block text of one sample and what its result line must hold."""
    index: int
    params: dict
    temp: float
    stop_ps: float
    step_ps: float
    measures: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    signed_delays: bool = False
    supply: str = QUIET_SUPPLY
    placements: dict = field(default_factory=dict)

    def control(self):
        lines = [f"* sample {self.index}", "destroy all", "set num_threads=1"]
        for key, value in self.params.items():
            lines.append(f"alterparam {key}={value:.6g}")
        lines += ["reset",
                  "* set temperature after reset, because reset restores 27 C",
                  f"option temp={self.temp:.6g}",
                  f"option {TRAN_OPTIONS}",
                  f"tran {self.step_ps / 4:.6g}p {self.stop_ps:.6g}p 0 {self.step_ps:.6g}p",
                  "let tlast = time[length(time)-1]",
                  "meas tran tused find v(tprobe) at=1e-12"]
        lines += [measure.command for measure in self.measures]
        names = ["tlast", "tused"] + [measure.name for measure in self.measures]
        lines.append(f"echo MOCORR sample={self.index} " + " ".join(f"{n}=$&{n}" for n in names))
        return "\n".join(lines)


def edge_word(rising):
    return "rise" if rising else "fall"


def delay_measure(name, trigger, trigger_rising, target, target_rising, vdd, after_ps, count=1):
    half = vdd / 2
    return Measure(name, (
        f"meas tran {name} trig v({trigger}) val={half:.6g} td={after_ps:.6g}p {edge_word(trigger_rising)}=1 "
        f"targ v({target}) val={half:.6g} td={after_ps:.6g}p {edge_word(target_rising)}={count}"))


def slew_measure(name, target, rising, vdd, after_ps):
    low, high = 0.2 * vdd, 0.8 * vdd
    first, second = (low, high) if rising else (high, low)
    word = edge_word(rising)
    return Measure(name, (
        f"meas tran {name} trig v({target}) val={first:.6g} td={after_ps:.6g}p {word}=1 "
        f"targ v({target}) val={second:.6g} td={after_ps:.6g}p {word}=1"))


def level_measure(name, node, at_ps):
    return Measure(name, f"meas tran {name} find v({node}) at={at_ps:.6g}p")


def settle_times(slew_ps, load_ff, vdd):
    """Input ramp, output settling after an edge and the data margin ahead of a measured edge, in ps."""
    ramp = slew_ps / 0.6
    bound = delay_bound_ps(load_ff, vdd)
    settle = ramp + 2.0 * bound + 100.0
    margin = 1000.0 * (1.2 / vdd) ** 2 + 500.0
    return ramp, bound, settle, margin


def edge_pair(sample, tag, label, trigger, trigger_rising, output, first_rising, vdd, starts):
    """Delay and slew of both output edges after two trigger edges."""
    for number, (start, rising_trigger) in enumerate(starts, start=1):
        rising = first_rising if number == 1 else not first_rising
        group = "rise" if rising else "fall"
        sample.measures.append(delay_measure(f"{tag}_d{number}", trigger, rising_trigger, output, rising,
                                             vdd, start))
        sample.measures[-1].response = f"{label}.cell_{group}"
        sample.measures.append(slew_measure(f"{tag}_s{number}", output, rising, vdd, start))
        sample.measures[-1].response = f"{label}.{group}_transition"


def level_checks(sample, tag, output, levels, vdd):
    """Output level at given times, each within 10 % of its rail."""
    for name, at_ps, high in levels:
        sample.measures.append(level_measure(f"{tag}_{name}", output, at_ps))
        sample.checks.append((f"{tag}_{name}", vdd if high else 0.0, vdd))


@dataclass(frozen=True)
class DroopPoint:
    """Depth of a dip as a share of the DC supply, its onset after the related edge's 50 % crossing as a share
    of the quiet delay of the output edge, and the quiet delays of the true output's rising and falling edges
    from the point's quiet sample."""
    depth: float
    share: float
    rise_ps: float
    fall_ps: float

    def __post_init__(self):
        for name in ("depth", "share", "rise_ps", "fall_ps"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise DeckError(f"droop {name} is {value!r}, not a finite number")
        if not 0.0 <= self.depth <= DROOP_DEPTH_LIMIT:
            raise DeckError(f"droop depth {self.depth:g} lies outside 0 to {DROOP_DEPTH_LIMIT:g} of the supply")
        for name in ("rise_ps", "fall_ps"):
            if getattr(self, name) <= 0:
                raise DeckError(f"quiet delay {name} is {getattr(self, name):g} ps, not positive")

    def delay(self, number):
        return (self.rise_ps, self.fall_ps)[number - 1]


class DroopRoom:
    """Bounds that widen the gaps of a droop sample's timeline, so that each dip, at any share of the box,
    keeps one dip length of quiet rail from the other input events and the stop. With no droop every bound
    is minus infinity and the quiet timeline stands."""

    def __init__(self, ramp, droop):
        if droop is not None and not isinstance(droop, DroopPoint):
            raise DeckError(f"droop {droop!r} is not a DroopPoint")
        self.ramp, self.droop = ramp, droop

    def dip_end(self, start, number):
        """Latest end of dip NUMBER when its related edge starts at START."""
        if self.droop is None:
            return -math.inf
        return start + self.ramp / 2 + DROOP_SHARE_HIGH * self.droop.delay(number) + DROOP_DOWN_PS + DROOP_UP_PS

    def event_after(self, start, number):
        """Earliest next input event, or stop, after the related edge of dip NUMBER starting at START."""
        return self.dip_end(start, number) + DROOP_CLEAR_PS

    def edge_after(self, quiet_from, number):
        """Earliest start of the related edge of dip NUMBER when the rail is quiet from QUIET_FROM."""
        if self.droop is None:
            return -math.inf
        lead = max(0.0, -(self.ramp / 2 + DROOP_SHARE_LOW * self.droop.delay(number)))
        return quiet_from + lead + DROOP_CLEAR_PS


def place_droop(sample, droop, ramp, edges, windows):
    """Place one dip for each edge of the true output and return the onsets (ps), or None with no droop.

    EDGES holds the start (ps) and direction of the related edge of the output's rising and then falling edge,
    WINDOWS the end of the input event before each dip and the start of the event after it (ps).
    """
    if droop is None:
        return None
    onsets = [start + ramp / 2 + droop.share * droop.delay(number)
              for number, (start, _) in enumerate(edges, start=1)]
    ends = [onset + DROOP_DOWN_PS + DROOP_UP_PS for onset in onsets]

    # refuse a rail whose pwl times would not rise strictly
    if not onsets[0] > 0:
        raise DeckError(f"dip 1 at share {droop.share:g} starts at {onsets[0]:.6g} ps, not after 0")
    if not ends[0] < onsets[1]:
        raise DeckError(f"dip 1 at share {droop.share:g} ends at {ends[0]:.6g} ps, not before dip 2 starts at "
                        f"{onsets[1]:.6g} ps")

    # refuse a dip that reaches another input event
    for number, onset, end, (after, before) in zip((1, 2), onsets, ends, windows):
        if onset < after:
            raise DeckError(f"dip {number} at share {droop.share:g} starts at {onset:.6g} ps, before the input "
                            f"event that ends at {after:.6g} ps")
        if end > before:
            raise DeckError(f"dip {number} at share {droop.share:g} ends at {end:.6g} ps, after the input event "
                            f"or stop at {before:.6g} ps")

    sample.params.update(depth=droop.depth, tdip1=onsets[0] * 1e-12, tdip2=onsets[1] * 1e-12)
    sample.supply = DROOP_SUPPLY
    return onsets


def measure_droop(sample, droop, vdd, label, related, edges):
    """Measure each dip's offset from its related edge, for a dip with a depth."""
    if droop is None or droop.depth == 0:
        return

    # measure to the rail's crossing of half the depth, half the fall time after the onset
    rail = vdd * (1 - droop.depth / 2)
    for number, ((start, rising), group) in enumerate(zip(edges, ("rise", "fall")), start=1):
        name, response = f"dip{number}", f"{label}.offset_{group}"
        sample.measures.append(Measure(name, (
            f"meas tran {name} trig v({related}) val={vdd / 2:.6g} td={start:.6g}p {edge_word(rising)}=1 "
            f"targ v(VDD) val={rail:.12g} fall={number}"), response))
        sample.placements[response] = droop.share * droop.delay(number)


def quiet_until(onsets, number, at_ps):
    """A level check time moved to the onset of dip NUMBER when the dip starts earlier."""
    return at_ps if onsets is None else min(at_ps, onsets[number - 1])


def clock_arc_sample(index, slew_ps, load_ff, vdd, temp, pins, share=STEP_EDGE_SHARE, margin_scale=1.0,
                     droop=None):
    """Clear, write a one and then a zero; measure both edges of each output. A droop dips the rail once for
    each edge of the true output."""
    ramp, bound, settle, margin = settle_times(slew_ps, load_ff, vdd)
    margin *= margin_scale
    room = DroopRoom(ramp, droop)
    t_clear = 200.0
    t_data1 = 500.0
    t_clock1 = max(t_data1 + DATA_RAMP_PS + margin, room.edge_after(t_data1 + DATA_RAMP_PS, 1))
    t_clock_fall = t_clock1 + settle
    t_data2 = max(t_clock_fall + ramp + 200.0, room.event_after(t_clock1, 1))
    t_clock2 = max(t_data2 + DATA_RAMP_PS + margin, room.edge_after(t_data2 + DATA_RAMP_PS, 2))
    stop = max(t_clock2 + settle, room.event_after(t_clock2, 2))
    params = {"vdd": vdd, "ramp": ramp * 1e-12, "dramp": DATA_RAMP_PS * 1e-12, "load": load_ff * 1e-15,
              "tclear": t_clear * 1e-12, "tdata1": t_data1 * 1e-12, "tclock1": t_clock1 * 1e-12,
              "tclockfall": t_clock_fall * 1e-12, "tdata2": t_data2 * 1e-12, "tclock2": t_clock2 * 1e-12}
    sample = SampleDeck(index, params, temp, stop, step_limit_ps(slew_ps, load_ff, vdd, share))
    clock = pins["clock"]
    edges = [(t_clock1, True), (t_clock2, True)]
    onsets = place_droop(sample, droop, ramp, edges, [(t_data1 + DATA_RAMP_PS, t_data2),
                                                      (t_data2 + DATA_RAMP_PS, stop)])
    outputs = [(pins["true"], True)] + ([(pins["false"], False)] if pins.get("false") else [])
    for output, first_rising in outputs:
        tag = output.lower()
        edge_pair(sample, tag, f"{clock}-{output}{pins.get('state', '')}", clock, True, output, first_rising,
                  vdd, edges)

        # check the state held before the second edge and at the end
        level_checks(sample, tag, output, [("mid", quiet_until(onsets, 2, t_clock2), first_rising),
                                           ("end", stop - 1.0, not first_rising)], vdd)
    measure_droop(sample, droop, vdd, f"{clock}-{pins['true']}{pins.get('state', '')}", clock, edges)
    return sample


def transparent_arc_sample(index, slew_ps, load_ff, vdd, temp, pins, share=STEP_EDGE_SHARE, margin_scale=1.0):
    """Move the data of two open latches at once, one up and one down; measure both output edges.

    Each instance starts from the operating point, because a node between two series devices settles
    for tens of nanoseconds after an earlier edge and would speed up a second edge.
    """
    ramp, bound, settle, margin = settle_times(slew_ps, load_ff, vdd)
    t_edge = 200.0 + margin * margin_scale
    stop = t_edge + settle
    params = {"vdd": vdd, "ramp": ramp * 1e-12, "load": load_ff * 1e-15, "tedge": t_edge * 1e-12}
    sample = SampleDeck(index, params, temp, stop, step_limit_ps(slew_ps, load_ff, vdd, share))
    data, output = pins["data"], pins["output"]
    label = f"{data}-{output}{pins.get('state', '')}"
    for suffix, rising in (("_r", True), ("_f", False)):
        tag, group = f"q{suffix}", "rise" if rising else "fall"
        sample.measures.append(delay_measure(f"{tag}_d", data + suffix, rising, output + suffix, rising, vdd,
                                             t_edge))
        sample.measures[-1].response = f"{label}.cell_{group}"
        sample.measures.append(slew_measure(f"{tag}_s", output + suffix, rising, vdd, t_edge))
        sample.measures[-1].response = f"{label}.{group}_transition"
        level_checks(sample, tag, output + suffix, [("before", t_edge, not rising), ("end", stop - 1.0, rising)],
                     vdd)
    return sample


def enable_arc_sample(index, slew_ps, load_ff, vdd, temp, pins, share=STEP_EDGE_SHARE, margin_scale=1.0,
                      droop=None):
    """Store a zero, set the data while the latch is closed, and measure the output after each opening. A droop
    dips the rail once for each output edge."""
    ramp, bound, settle, margin = settle_times(slew_ps, load_ff, vdd)
    margin *= margin_scale
    room = DroopRoom(ramp, droop)
    t_close0 = 500.0
    t_data1 = t_close0 + DATA_RAMP_PS + margin
    t_open1 = max(t_data1 + DATA_RAMP_PS + margin, room.edge_after(t_data1 + DATA_RAMP_PS, 1))
    t_close1 = t_open1 + settle
    t_data2 = max(t_close1 + DATA_RAMP_PS + margin, room.event_after(t_open1, 1))
    t_open2 = max(t_data2 + DATA_RAMP_PS + margin, room.edge_after(t_data2 + DATA_RAMP_PS, 2))
    stop = max(t_open2 + settle, room.event_after(t_open2, 2))
    params = {"vdd": vdd, "ramp": ramp * 1e-12, "dramp": DATA_RAMP_PS * 1e-12, "load": load_ff * 1e-15,
              "tclose0": t_close0 * 1e-12, "tdata1": t_data1 * 1e-12, "topen1": t_open1 * 1e-12,
              "tclose1": t_close1 * 1e-12, "tdata2": t_data2 * 1e-12, "topen2": t_open2 * 1e-12}
    sample = SampleDeck(index, params, temp, stop, step_limit_ps(slew_ps, load_ff, vdd, share))
    enable, output = pins["enable"], pins["output"]
    opening = pins["opening"] == "rise"
    label = f"{enable}-{output}{pins.get('state', '')}"
    edges = [(t_open1, opening), (t_open2, opening)]
    onsets = place_droop(sample, droop, ramp, edges, [(t_data1 + DATA_RAMP_PS, t_data2),
                                                      (t_data2 + DATA_RAMP_PS, stop)])
    edge_pair(sample, "q", label, enable, opening, output, True, vdd, edges)

    # check that the data held off while the latch was closed
    level_checks(sample, "q", output, [("closed1", quiet_until(onsets, 1, t_open1), False),
                                       ("closed2", quiet_until(onsets, 2, t_open2), True),
                                       ("end", stop - 1.0, False)], vdd)
    measure_droop(sample, droop, vdd, label, enable, edges)
    return sample


def gate_arc_sample(index, slew_ps, load_ff, vdd, temp, pins, share=STEP_EDGE_SHARE, margin_scale=1.0,
                    droop=None):
    """Pass one clock pulse with the enable held high; measure both output edges. A droop dips the rail once
    for each output edge, so the clock stays high until the first dip is over."""
    ramp, bound, settle, margin = settle_times(slew_ps, load_ff, vdd)
    room = DroopRoom(ramp, droop)
    t_clock1 = max(200.0 + margin * margin_scale, room.edge_after(0.0, 1))
    t_clock_fall = max(t_clock1 + settle, room.edge_after(room.dip_end(t_clock1, 1), 2))
    stop = max(t_clock_fall + settle, room.event_after(t_clock_fall, 2))
    params = {"vdd": vdd, "ramp": ramp * 1e-12, "load": load_ff * 1e-15, "tclock1": t_clock1 * 1e-12,
              "tclockfall": t_clock_fall * 1e-12}
    sample = SampleDeck(index, params, temp, stop, step_limit_ps(slew_ps, load_ff, vdd, share))
    clock, output = pins["clock"], pins["output"]
    label = f"{clock}-{output}{pins.get('state', '')}"
    edges = [(t_clock1, True), (t_clock_fall, False)]
    onsets = place_droop(sample, droop, ramp, edges, [(0.0, t_clock_fall), (t_clock1 + ramp, stop)])
    edge_pair(sample, "g", label, clock, True, output, True, vdd, edges)
    level_checks(sample, "g", output, [("before", quiet_until(onsets, 1, t_clock1), False),
                                       ("mid", quiet_until(onsets, 2, t_clock_fall), True),
                                       ("end", stop - 1.0, False)], vdd)
    measure_droop(sample, droop, vdd, label, clock, edges)
    return sample


SAMPLE_BUILDERS = {"clock_arc": clock_arc_sample, "transparent_arc": transparent_arc_sample,
                   "enable_arc": enable_arc_sample, "gate_arc": gate_arc_sample}


def comb_arc_sample(index, slew_ps, load_ff, vdd, temp, pins, sense, share=STEP_EDGE_SHARE):
    """Raise then lower the related input; measure both output edges."""
    ramp = slew_ps / 0.6
    bound = delay_bound_ps(load_ff, vdd)
    settle = ramp + 2.0 * bound + 100.0
    t_edge1 = 200.0
    t_edge2 = t_edge1 + settle
    stop = t_edge2 + settle
    params = {"vdd": vdd, "ramp": ramp * 1e-12, "load": load_ff * 1e-15,
              "tedge1": t_edge1 * 1e-12, "tedge2": t_edge2 * 1e-12}
    # a slow input ramp can let the output cross before the input does, so delays may be negative
    sample = SampleDeck(index, params, temp, stop, step_limit_ps(slew_ps, load_ff, vdd, share),
                        signed_delays=True)
    related, output = pins["input"], pins["output"]
    label = f"{related}-{output}"
    first_rising = sense == "positive_unate"
    for number, start, input_rising, rising in ((1, t_edge1, True, first_rising),
                                               (2, t_edge2, False, not first_rising)):
        group = "rise" if rising else "fall"
        sample.measures.append(delay_measure(f"d{number}", related, input_rising, output, rising, vdd, start))
        sample.measures[-1].response = f"{label}.cell_{group}"
        sample.measures.append(slew_measure(f"s{number}", output, rising, vdd, start))
        sample.measures[-1].response = f"{label}.{group}_transition"
    sample.measures.append(level_measure("out_mid", output, t_edge2))
    sample.measures.append(level_measure("out_end", output, stop - 1.0))
    sample.checks.append(("out_mid", vdd if first_rising else 0.0, vdd))
    sample.checks.append(("out_end", 0.0 if first_rising else vdd, vdd))
    return sample


def pin_cap_sample(index, vdd, temp, pin, slew_ps=100.0):
    """Charge drawn from the pin's source over each edge, divided by the swing."""
    ramp = slew_ps / 0.6
    t_edge1, t_edge2 = 500.0, 2500.0
    stop = 4500.0
    params = {"vdd": vdd, "ramp": ramp * 1e-12, "tedge1": t_edge1 * 1e-12, "tedge2": t_edge2 * 1e-12}
    sample = SampleDeck(index, params, temp, stop, step_limit_ps(slew_ps, 1.0, vdd))
    sample.measures.append(Measure("qrise", f"meas tran qrise integ i(Vin) from={t_edge1 - 100:.6g}p "
                                            f"to={t_edge2 - 100:.6g}p", f"{pin}.rise_charge"))
    sample.measures.append(Measure("qfall", f"meas tran qfall integ i(Vin) from={t_edge2 - 100:.6g}p "
                                            f"to={stop - 1:.6g}p", f"{pin}.fall_charge"))
    return sample


# Result line of one sample
LINE = re.compile(r"^MOCORR sample=(\d+)(.*)$")
FIELD = re.compile(r"(\w+)=(\S*)")


@dataclass
class Outcome:
    index: int
    values: dict
    reason: str = ""

    @property
    def accepted(self):
        return not self.reason


def parse_output(text, samples):
    """Read each sample's result line and reject what ngspice did not finish or measure."""
    lines = {}
    for raw in text.splitlines():
        match = LINE.match(raw.strip())
        if match:
            lines[int(match.group(1))] = dict(FIELD.findall(match.group(2)))
    return [judge_sample(sample, lines.get(sample.index)) for sample in samples]


def judge_sample(sample, fields):
    if fields is None:
        return Outcome(sample.index, {}, "no result line (ngspice stopped before this sample)")
    numbers = {}
    for name in ["tlast", "tused"] + [measure.name for measure in sample.measures]:
        text = fields.get(name, "")
        try:
            numbers[name] = float(text)
        except ValueError:
            numbers[name] = None
            continue
        if not math.isfinite(numbers[name]):
            numbers[name] = None

    # reject transients that stopped short or ran at the wrong temperature, allowing for the six
    # digits that echo prints
    if numbers["tlast"] is None:
        return Outcome(sample.index, {}, "no last time point (the transient did not run)")
    if numbers["tused"] is None:
        return Outcome(sample.index, {}, "no temperature probe value")
    if numbers["tlast"] * 1e12 < sample.stop_ps * (1 - 1e-5):
        return Outcome(sample.index, {}, f"transient ended at {numbers['tlast'] * 1e12:.6g} ps, "
                                         f"short of {sample.stop_ps:.6g} ps")
    if abs(numbers["tused"] - sample.temp) > 1e-3:
        return Outcome(sample.index, {}, f"ngspice ran at {numbers['tused']:.6g} C, not {sample.temp:.6g} C")

    # check the stored states first, because a wrong state also leaves an edge unmeasured
    for name, expected, vdd in sample.checks:
        if numbers[name] is not None and abs(numbers[name] - expected) > 0.1 * vdd:
            return Outcome(sample.index, {}, f"{name} is {numbers[name]:.4g} V, not within 10 % of the "
                                             f"rail at {expected:.4g} V")

    # reject failed measurements
    for name, value in numbers.items():
        if value is None:
            return Outcome(sample.index, {}, f"measurement {name} missing or failed ({fields.get(name, '')!r})")

    # collect responses in ps
    values = {}
    for measure in sample.measures:
        if not measure.response:
            continue
        value = numbers[measure.name]
        if measure.response.endswith("_charge"):
            values[measure.response] = value
            continue
        value *= 1e12

        # a dip's offset is signed and counts from the onset, half the fall time before the rail's crossing
        if measure.response in sample.placements:
            values[measure.response] = value - DROOP_DOWN_PS / 2
            continue
        is_delay = ".cell_" in measure.response
        if value <= 0 and not (is_delay and sample.signed_delays):
            return Outcome(sample.index, {}, f"{measure.response} is {value:.6g} ps, zero or negative")
        values[measure.response] = value

    # check each dip against its plan
    for response, planned in sample.placements.items():
        if response not in values:
            return Outcome(sample.index, {}, f"{response} has no placement measurement")
        if abs(values[response] - planned) > sample.step_ps:
            return Outcome(sample.index, {}, f"{response} is {values[response]:.6g} ps, more than one step "
                                             f"({sample.step_ps:.6g} ps) from the planned {planned:.6g} ps")
    return Outcome(sample.index, values)
