from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dimpl.char.decks import (OPTIONS, SEARCH_OPTIONS, SLEW_HIGH, SLEW_LOW, SLEW_SHARE,
                              THRESHOLD, CharError, Stimulus, states_operating_point, transient,
                              transients)
from dimpl.char.runs import Run
from dimpl.char.search import Search

# the kit's index values (sg13g2_stdcell), in seconds and farads
SLEWS = (0.0186e-9, 0.0966e-9, 0.3294e-9, 1.263e-9, 2.5074e-9)
LOADS = (0.001e-12, 0.0234e-12, 0.0648e-12, 0.18e-12, 0.3e-12)
CONSTRAINT_SLEWS = (0.0186e-9, 0.51636e-9, 2.5074e-9)
MAX_CAPACITANCE = 0.3e-12

# Edges that only set a state up are this sharp. The kit's tables start at 18.6 ps.
QUICK_SLEW = 50e-12

# Settling after an edge. At 15 ns/pF Q reaches its rail at the heaviest load in both
# corners, and every run checks that it did.
SETTLE = 1.5e-9
SETTLE_PER_FARAD = 15e3
GUARD = 10e-12

# criteria of the constraints and the pulse width
PUSH_OUT = 0.10
GLITCH = 0.10
SETTLED = 0.01

# Each settle node of an F-DICE cell must end within this share of VDD of its level at a long
# margin. A p node left this far below its level lets the PMOS it drives conduct until the
# next write.
SETTLE_TOLERANCE = 0.10

# A train of stepped margins in one transient brackets each constraint, and each bisection
# round then halves the bracket. The value lies within a step / 2**BISECTIONS of the
# boundary, which at the fastest slews is 5 ps for setup and hold and 3 ps for the pulse.
RACE_MARGINS = 5
PULSE_MARGINS = 6
BISECTIONS = 6

# A block transistor of an F-DICE cell passes a 1 only slowly and stops passing it early in
# a slow GATE fall, so the settle criterion needs longer setup margins and pulses than Q
# alone. The trains of cells with settle nodes reach this much further, a race's by a quarter
# of the GATE ramp more, in whole train steps.
SETTLE_REACH = 0.3e-9

# Bisection runs carry the trials of this many points, so that ngspice's start-up (a third
# of a second, reading the kit's models) is paid once for them.
BATCH = 6


@dataclass
class Latch:
    """The pins of a D latch, transparent while enable is high, its inner nets, and the inner
    nodes that the constraint and pulse criteria require settled."""
    name: str
    ports: list
    data: str
    enable: str
    output: str
    nets: list = field(default_factory=list)
    settle_nodes: list = field(default_factory=list)

    @property
    def probes(self):
        return [f"v({pin.lower()})" for pin in (self.data, self.enable, self.output)] + \
               [f"i(v{pin.lower()})" for pin in ("vdd", self.data, self.enable)]

    @property
    def search_probes(self):
        return self.probes + [node_probe(node) for node in self.settle_nodes]


def node_probe(node):
    return f"v(xdut.{node.lower()})"


@dataclass
class Event:
    """One input edge of a delay run and the window that belongs to it."""
    pin: str
    rising: bool
    at: float
    start: float
    name: str
    q: int
    switches: bool
    end: float = 0.0
    values: dict = field(default_factory=dict)


def delay_transients(latch, full):
    """Each transient of a delay point as D's level at its start, with GATE open, and its
    edges as (pin, name); an unnamed edge only sets a state up.

    A transient starts from the operating point, which is the latch after a long transparent
    phase. A p node of an F-DICE latch that holds a 1 keeps rising through its block
    transistor for microseconds, and where it stands when the next write comes decides how
    soon that write turns its PMOS on. From the operating point it stands highest and the
    write is slowest, so every output arc is the first write of its own transient. A full
    point also makes each input edge that leaves Q alone, in the states that the input power
    tables name.
    """
    data, enable = latch.data, latch.enable
    hold = "data_hold" if full else ""
    return [
        (0, [(data, "data_q")] + ([(enable, "enable_high")] * 2 if full else [])),
        (1, [(data, "data_q")] + ([(enable, "enable_low")] * 2 if full else [])),
        (0, [(enable, ""), (data, hold), (enable, "enable_q")]),
        (1, [(enable, ""), (data, hold), (enable, "enable_q")]),
    ]


def settle(load):
    return SETTLE + SETTLE_PER_FARAD * load


def delay_stimulus(latch, vdd, slew, load, full):
    """The transients of a delay point as (stimulus, events, end): the edges, each followed
    by time to settle, and their events."""
    parts = []
    for level, edges in delay_transients(latch, full):
        stimulus = Stimulus(vdd, {latch.data: level, latch.enable: 1}, load)
        events, q, at = [], level, 0.2e-9
        for pin, name in edges:
            edge = slew if name else QUICK_SLEW
            ramp = edge / SLEW_SHARE
            at += ramp / 2
            stimulus.edge(pin, edge, at)
            after = stimulus.level[latch.data] if stimulus.level[latch.enable] else q
            events.append(Event(pin, bool(stimulus.level[pin]), at, at - ramp / 2 - GUARD, name,
                                after, after != q))
            q = after
            at += ramp / 2 + (settle(load) if events[-1].switches else SETTLE)
        for event, following in zip(events, events[1:]):
            event.end = following.start
        events[-1].end = at
        parts.append((stimulus, events, at + GUARD))
    return parts


def measure_events(waves, latch, vdd, load, events):
    """Delay, slew, internal energy and input charge of each event, from the run's waves."""
    out = f"v({latch.output.lower()})"
    for event in events:
        final = waves.at(out, event.end)
        if abs(final - event.q * vdd) > SETTLED * vdd:
            raise CharError(f"{waves.folder}: Q is at {final:.4f} V at {event.end * 1e9:.4f} ns, "
                            f"not within {SETTLED * 100:g} % of {event.q * vdd:g} V, so it "
                            "does not settle")
        if event.switches:
            rising = bool(event.q)
            shares = (SLEW_LOW, THRESHOLD, SLEW_HIGH)
            low, middle, high = (waves.crossing(out, share * vdd, rising, event.start, event.end,
                                                f"{event.name} {share * 100:g} % crossing")
                                 for share in (shares if rising else shares[::-1]))
            event.values["delay"] = middle - event.at
            event.values["slew"] = high - low
        event.values["energy"] = vdd * standing_charge(waves, "i(vvdd)", event)
        if event.switches and event.q:
            event.values["energy"] -= load * vdd ** 2
        event.values["charge"] = standing_charge(waves, f"i(v{event.pin.lower()})", event)
    return events


def input_capacitance(runs, pin, rising, vdd):
    """Charge over swing of the pin's edges in one sense, averaged over the runs' events."""
    charges = [abs(event.values["charge"]) for events in runs for event in events
               if event.pin == pin and event.rising == rising]
    if not charges:
        raise CharError(f"no {'rising' if rising else 'falling'} edge of {pin} was measured")
    return float(np.mean(charges)) / vdd


def standing_charge(waves, current, event):
    """Charge that a source delivers over the event's window, less its current at the end
    of the window (the leakage) over the same time."""
    span = event.end - event.start
    return -(waves.integral(current, event.start, event.end) - waves.at(current, event.end) * span)


@dataclass
class Trial:
    """A D edge racing the closing GATE edge, or a GATE high pulse that writes a level.

    A race's margin is the time from the GATE fall to the D edge, and a pulse's margin is its
    width, both taken between 50 % points.
    """
    race: bool
    rising: int
    margin: float
    data_slew: float
    enable_slew: float


@dataclass
class Cycle:
    """One trial in a search run: where its window starts, the edge under test, the judging
    time, and the GATE fall that closes the latch."""
    trial: Trial
    start: float
    at: float
    judge: float
    close: float = 0.0


def search_stimulus(latch, vdd, trials):
    """The cycles of a search run, each from a settled state.

    A race starts with GATE open and Q opposite to the D edge, and ends by opening GATE again,
    which sets Q to D whatever the race stored. A pulse first stores the opposite level with
    a long pulse, then turns D and sends the pulse under test.
    """
    data, enable = latch.data, latch.enable
    stimulus = Stimulus(vdd, {data: 0, enable: 1}, LOADS[0])
    quick = QUICK_SLEW / SLEW_SHARE
    cycles, now = [], 0.2e-9

    def quick_edge(pin):
        nonlocal now
        stimulus.edge(pin, QUICK_SLEW, now + GUARD + quick / 2)
        now += GUARD + quick + SETTLE

    for trial in trials:
        data_ramp, enable_ramp = trial.data_slew / SLEW_SHARE, trial.enable_slew / SLEW_SHARE
        old = 1 - trial.rising
        if trial.race:
            # open with D at the old level
            if stimulus.level[data] != old:
                quick_edge(data)
            if not stimulus.level[enable]:
                quick_edge(enable)
            # the race, then GATE opens again
            enable_at = now + GUARD + max(data_ramp / 2 - trial.margin, enable_ramp / 2)
            data_at = enable_at + trial.margin
            stimulus.edge(data, trial.data_slew, data_at)
            stimulus.edge(enable, trial.enable_slew, enable_at)
            judge = max(data_at + data_ramp / 2, enable_at + enable_ramp / 2) + SETTLE
            cycles.append(Cycle(trial, now, data_at, judge, enable_at))
            now = judge
            quick_edge(enable)
        else:
            # store the old level, then turn D
            if stimulus.level[enable]:
                quick_edge(enable)
            if stimulus.level[data] != old:
                quick_edge(data)
            quick_edge(enable)
            quick_edge(enable)
            quick_edge(data)

            # the pulse under test
            rise_at = now + GUARD + enable_ramp / 2
            stimulus.edge(enable, trial.enable_slew, rise_at)
            stimulus.edge(enable, trial.enable_slew, rise_at + trial.margin)
            judge = rise_at + max(trial.margin, 0.0) + enable_ramp / 2 + SETTLE
            cycles.append(Cycle(trial, now, rise_at, judge, rise_at + trial.margin))
            now = judge + GUARD
    return stimulus, cycles, now


@dataclass
class Outcome:
    """Q's level at the judging time, its delay from the edge under test (None if Q never
    crossed 50 % towards the new level), and how far Q moved towards the new level, as a
    share of VDD. nodes holds each settle node's level at the judging time, which comes
    `after` seconds after the closing GATE edge."""
    final: float
    delay: float
    moved: float
    nodes: dict = field(default_factory=dict)
    after: float = 0.0


@dataclass
class Reference:
    """A long-margin cycle: its delay from the edge under test (None for a hold reference),
    and each settle node's trace from the closing GATE edge to the judging time, or its one
    level for a hold reference."""
    delay: float
    after: np.ndarray = None
    levels: dict = field(default_factory=dict)

    def level(self, node, after):
        """The node's level at `after` past the close. The trace ends at the cycle's judging
        time, so a trial judged later is held to the trace's last level."""
        return float(np.interp(after, self.after, self.levels[node]))


def outcome(waves, latch, vdd, cycle):
    out = f"v({latch.output.lower()})"
    rising = cycle.trial.rising
    old = (1 - rising) * vdd
    entry = waves.at(out, cycle.start)
    if abs(entry - old) > SETTLED * vdd:
        raise CharError(f"{waves.folder}: Q is at {entry:.4f} V at {cycle.start * 1e9:.4f} ns, "
                        f"not settled at {old:g} V before the cycle")
    found = waves.crossings(out, THRESHOLD * vdd, rising, cycle.start, cycle.judge)
    delay = float(found[0]) - cycle.at if len(found) else None
    extreme = waves.extreme(out, cycle.start, cycle.judge, bool(rising)) / vdd
    nodes = {node: waves.at(node_probe(node), cycle.judge) for node in latch.settle_nodes}
    return Outcome(waves.at(out, cycle.judge), delay, extreme if rising else 1 - extreme, nodes,
                   cycle.judge - cycle.close)


def reference_cycle(waves, vdd, cycle, result, level, what):
    """The Reference of a long-margin cycle that must store `level`."""
    if result.delay is None or abs(result.final - level * vdd) > SETTLED * vdd:
        raise CharError(f"{waves.folder}: a {what} does not store {level}, so there is no "
                        "reference delay")
    reference = Reference(result.delay)
    for node in result.nodes:
        times, values = waves.window(node_probe(node), cycle.close, cycle.judge)
        reference.after, reference.levels[node] = times - cycle.close, values
    return reference


def hold_reference(waves, vdd, result, level, what):
    """The Reference of a cycle whose D edge comes long after the close and must keep
    `level`: each settle node's level at its judging time, after the D edge. A D edge in
    hold moves the floating p nodes through their coupling to D's nets however late it
    comes, so a hold trial is held to these levels and not to a cycle that never moved D."""
    if abs(result.final - level * vdd) > SETTLED * vdd or result.moved > GLITCH:
        raise CharError(f"{waves.folder}: a {what} does not keep {level}, so there is no "
                        "reference for the settle nodes")
    reference = Reference(None, np.array([0.0]))
    for node, value in result.nodes.items():
        reference.levels[node] = np.array([value])
    return reference


def settled(result, vdd, reference):
    """Every settle node within SETTLE_TOLERANCE of VDD of the reference's level at the same
    time after the close (a hold reference has one level)."""
    return all(abs(level - reference.level(node, result.after)) <= SETTLE_TOLERANCE * vdd
               for node, level in result.nodes.items())


def stores_new(result, vdd, rising, reference):
    """The setup and pulse criterion: Q ends at the new level, its delay is at most PUSH_OUT
    over the reference's, and the settle nodes are at the reference's levels."""
    captured = abs(result.final - rising * vdd) <= GLITCH * vdd
    return (captured and result.delay is not None
            and result.delay <= (1 + PUSH_OUT) * reference.delay
            and settled(result, vdd, reference))


def keeps_old(result, vdd, reference):
    """The hold criterion: Q moves by no more than GLITCH of VDD towards the new level, and
    the settle nodes are at the levels of the reference that stores the old one."""
    return result.moved <= GLITCH and settled(result, vdd, reference)


def extended(margins, reach):
    """The evenly stepped margins, continued upwards by whole steps until they reach that
    much further."""
    step = margins[1] - margins[0]
    count = int(np.ceil(reach / step - 1e-9))
    return margins + [margins[-1] + k * step for k in range(1, count + 1)]


def long_margin(*slews):
    return SETTLE + sum(slews) / SLEW_SHARE


class RacePoint:
    """Setup and hold of both D edges at one pair of D and GATE slews.

    A D edge x after the GATE fall answers both constraints, since the setup margin is -x
    and the hold margin is x. For a cell with settle nodes, a hold trial's settle nodes are
    held to the levels that the same D edge leaves with a long hold margin.
    """

    def __init__(self, data_slew, enable_slew, settling=False):
        self.slews = (data_slew, enable_slew)
        low = -(0.8e-9 + data_slew / SLEW_SHARE / 2)
        high = 0.4e-9 + enable_slew / SLEW_SHARE / 2
        self.offsets = [float(x) for x in np.linspace(low, high, RACE_MARGINS)]
        if settling:
            reach = SETTLE_REACH + enable_slew / SLEW_SHARE / 4
            # setup margins are -offset, so the train reaches further down
            self.offsets = sorted(-x for x in extended(sorted(-x for x in self.offsets), reach))
        self.settling = settling
        self.reference, self.held = {}, {}
        where = f"D slew {data_slew * 1e9:g} ns, GATE slew {enable_slew * 1e9:g} ns"
        self.searches = {}
        for rising in (1, 0):
            edge = "rise" if rising else "fall"
            self.searches["setup", rising] = Search(f"setup of D {edge} ({where})",
                                                    sorted(-x for x in self.offsets))
            self.searches["hold", rising] = Search(f"hold of D {edge} ({where})", self.offsets)

    def trial(self, rising, offset):
        return Trial(True, rising, offset, *self.slews)

    def train(self):
        long = long_margin(*self.slews)
        references = [self.trial(rising, -long) for rising in (1, 0)]
        if self.settling:
            references += [self.trial(rising, long) for rising in (1, 0)]
        return references + [self.trial(rising, x) for x in self.offsets for rising in (1, 0)]

    def read_train(self, waves, vdd, results):
        for rising, (cycle, result) in zip((1, 0), results[:2]):
            self.reference[rising] = reference_cycle(waves, vdd, cycle, result, rising,
                                                     "D edge with a long setup margin")
        count = 2
        if self.settling:
            for rising, (_, result) in zip((1, 0), results[2:4]):
                self.held[rising] = hold_reference(waves, vdd, result, 1 - rising,
                                                   "D edge with a long hold margin")
            count = 4
        found = {(cycle.trial.rising, cycle.trial.margin): result
                 for cycle, result in results[count:]}
        for rising in (1, 0):
            self.searches["setup", rising].train(
                [self.passes("setup", rising, found[rising, x], vdd)
                 for x in reversed(self.offsets)], waves.folder)
            self.searches["hold", rising].train(
                [self.passes("hold", rising, found[rising, x], vdd) for x in self.offsets],
                waves.folder)

    def passes(self, kind, rising, result, vdd):
        if kind == "setup":
            return stores_new(result, vdd, rising, self.reference[rising])
        return keeps_old(result, vdd, self.held.get(rising, self.reference[1 - rising]))

    def probes(self):
        setups = [self.trial(rising, -self.searches["setup", rising].probe()) for rising in (1, 0)]
        holds = [self.trial(rising, self.searches["hold", rising].probe()) for rising in (1, 0)]
        return setups + holds

    def read_probes(self, waves, vdd, results):
        keys = [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)]
        for (kind, rising), (_, result) in zip(keys, results):
            self.searches[kind, rising].judge(self.passes(kind, rising, result, vdd))


class PulsePoint:
    """The least GATE high pulse that writes either level, at one GATE slew.

    Once the train shows one level's bracket wholly above the other's, only that level is
    bisected, since the other cannot set the value.
    """

    def __init__(self, enable_slew, settling=False):
        self.slew = enable_slew
        high = 0.8e-9 + enable_slew / SLEW_SHARE
        self.widths = [float(w) for w in np.linspace(0.0, high, PULSE_MARGINS)]
        if settling:
            self.widths = extended(self.widths, SETTLE_REACH)
        self.reference = {}
        self.searches = {level: Search(f"pulse width writing {level} (GATE slew "
                                       f"{enable_slew * 1e9:g} ns)", self.widths)
                         for level in (1, 0)}
        self.levels = [1, 0]

    def trial(self, level, width):
        return Trial(False, level, width, QUICK_SLEW, self.slew)

    def train(self):
        long = long_margin(self.slew)
        return [self.trial(level, long) for level in (1, 0)] + \
               [self.trial(level, w) for w in self.widths for level in (1, 0)]

    def read_train(self, waves, vdd, results):
        for level, (cycle, result) in zip((1, 0), results[:2]):
            self.reference[level] = reference_cycle(waves, vdd, cycle, result, level,
                                                    "long GATE pulse")
        found = {(cycle.trial.rising, cycle.trial.margin): result for cycle, result in results[2:]}
        for level in (1, 0):
            self.searches[level].train(
                [stores_new(found[level, w], vdd, level, self.reference[level])
                 for w in self.widths], waves.folder)
        lower, upper = sorted(self.levels, key=lambda level: self.searches[level].high)
        if self.searches[lower].high <= self.searches[upper].low:
            self.levels = [upper]

    def probes(self):
        return [self.trial(level, self.searches[level].probe()) for level in self.levels]

    def read_probes(self, waves, vdd, results):
        for level, (_, result) in zip(self.levels, results):
            self.searches[level].judge(stores_new(result, vdd, level, self.reference[level]))

    @property
    def value(self):
        return max(self.searches[level].value for level in self.levels)


def leakage_states(latch):
    """(edges that lead to the state, its `when`, Q) from D=0, GATE=1, in turn."""
    d, g, q = latch.data, latch.enable, latch.output
    return [
        ((), f"!{d}&{g}&!{q}", 0),
        ((d,), f"{d}&{g}&{q}", 1),
        ((g,), f"{d}&!{g}&{q}", 1),
        ((d,), f"!{d}&!{g}&{q}", 1),
        ((g, g), f"!{d}&!{g}&!{q}", 0),
        ((d,), f"{d}&!{g}&!{q}", 0),
    ]


def leakage_stimulus(latch, vdd):
    """One walk through the states; returns the stimulus, each state's input levels, the
    times at which its node voltages are read, and the end."""
    stimulus = Stimulus(vdd, {latch.data: 0, latch.enable: 1}, LOADS[0])
    quick = QUICK_SLEW / SLEW_SHARE
    levels, ends, now = [], [], 0.0
    for pins, _, _ in leakage_states(latch):
        for pin in pins:
            stimulus.edge(pin, QUICK_SLEW, now + GUARD + quick / 2)
            now += GUARD + quick + SETTLE
        levels.append(dict(stimulus.level))
        ends.append(now)
        now += GUARD
    return stimulus, levels, ends, now


@dataclass
class Result:
    """Every figure of the cell at one corner, in SI units, keyed as the Liberty writer asks."""
    delay: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    input_energy: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    constraint: dict = field(default_factory=dict)
    pulse: list = field(default_factory=list)
    leakage: dict = field(default_factory=dict)
    max_capacitance: float = MAX_CAPACITANCE
    max_transition: float = SLEWS[-1]


@dataclass
class Job:
    """A run and what reads it once it is done."""
    run: Run
    read: object


class Characterisation:
    """The runs of one latch at one corner, and the tables they give."""

    def __init__(self, latch, corner, netlist, folder):
        self.latch, self.corner = latch, corner
        self.netlist, self.folder = Path(netlist), Path(folder)
        self.events = {}
        settling = bool(latch.settle_nodes)
        self.races = {(i, j): RacePoint(d, g, settling) for i, d in enumerate(CONSTRAINT_SLEWS)
                      for j, g in enumerate(CONSTRAINT_SLEWS)}
        self.pulses = {k: PulsePoint(g, settling) for k, g in enumerate(CONSTRAINT_SLEWS)}
        self.nodesets, self.leakage_levels, self.leakage = [], [], {}

    def deck(self, name, stimulus, end, probes=None, options=OPTIONS):
        return transient(f"{self.latch.name} {name} at {self.corner.name}", self.corner,
                         self.netlist, self.latch.name, self.latch.ports, stimulus, end,
                         probes or self.latch.probes, options)

    def first_jobs(self):
        """A delay run for each input slew, the walk through the leakage states, and a train
        for each point."""
        jobs, vdd = [], self.corner.vdd
        for i, slew in enumerate(SLEWS):
            parts, points = [], []
            for j, load in enumerate(LOADS):
                made = delay_stimulus(self.latch, vdd, slew, load, full=j == 0)
                files = [f"load{j}_{k}.txt" for k in range(len(made))]
                parts += [(file, stimulus, end) for file, (stimulus, _, end) in zip(files, made)]
                points.append((j, load, [(file, events)
                                         for file, (_, events, _) in zip(files, made)]))
            name = f"delay_slew{i}"
            deck = transients(f"{self.latch.name} {name} at {self.corner.name}", self.corner,
                              self.netlist, self.latch.name, self.latch.ports, parts,
                              self.latch.probes)
            run = Run(self.folder / name, deck, tuple(file for file, _, _ in parts))
            jobs.append(Job(run, self.reader_of_delays(i, points)))
        stimulus, self.leakage_levels, ends, end = leakage_stimulus(self.latch, vdd)
        probes = self.latch.probes + [f"v(xdut.{net})" for net in self.latch.nets]
        run = Run(self.folder / "leakage_states",
                  self.deck("leakage states", stimulus, end, probes))
        jobs.append(Job(run, self.reader_of_states(ends)))
        for name, point in self.points():
            jobs.append(self.search_job(f"{name}_train", [(point, point.train())], "read_train"))
        return jobs

    def later_jobs(self, stage):
        """Bisection round `stage` of every point, and after the walk, the leakage."""
        jobs = [self.leakage_job()] if stage == 0 else []
        points = self.points()
        for k in range(0, len(points), BATCH):
            batch = points[k:k + BATCH]
            name = "_".join(name for name, _ in batch) + f"_bisection{stage + 1}"
            jobs.append(self.search_job(name, [(point, point.probes()) for _, point in batch],
                                        "read_probes"))
        return jobs

    def points(self):
        return [(f"races_data{i}_gate{j}", point) for (i, j), point in self.races.items()] + \
               [(f"pulse_gate{k}", point) for k, point in self.pulses.items()]

    def search_job(self, name, work, method):
        trials = [trial for _, point_trials in work for trial in point_trials]
        stimulus, cycles, end = search_stimulus(self.latch, self.corner.vdd, trials)
        run = Run(self.folder / name, self.deck(name, stimulus, end, self.latch.search_probes,
                                                SEARCH_OPTIONS))

        def read(run):
            vdd = self.corner.vdd
            results = [(cycle, outcome(run.waves, self.latch, vdd, cycle)) for cycle in cycles]
            for point, point_trials in work:
                getattr(point, method)(run.waves, vdd, results[:len(point_trials)])
                results = results[len(point_trials):]
        return Job(run, read)

    def reader_of_delays(self, i, points):
        """Reads each load's transients into the events of point (i, load's index)."""
        def read(run):
            for j, load, parts in points:
                self.events[i, j] = [event for file, events in parts
                                     for event in measure_events(run.every[file], self.latch,
                                                                 self.corner.vdd, load, events)]
        return read

    def reader_of_states(self, ends):
        """The node voltages at the end of each state, as .nodeset lines for the copy of the
        cell that holds that state in the leakage run."""
        def read(run):
            output = self.latch.output.lower()
            for k, end in enumerate(ends):
                pairs = [(f"{output}{k}", f"v({output})")] + \
                        [(f"xs{k}.{net}", f"v(xdut.{net})") for net in self.latch.nets]
                self.nodesets += [f".nodeset v({node})={run.waves.at(probe, end):.6g}"
                                  for node, probe in pairs]
        return read

    def leakage_job(self):
        deck = states_operating_point(f"{self.latch.name} leakage at {self.corner.name}",
                                      self.corner, self.netlist, self.latch.name,
                                      self.latch.ports, self.leakage_levels, self.nodesets)
        return Job(Run(self.folder / "leakage", deck, outputs=()), self.read_leakage)

    def read_leakage(self, run):
        vdd, output = self.corner.vdd, self.latch.output.lower()
        for k, (_, when, q) in enumerate(leakage_states(self.latch)):
            current, level = (run.values.get(name) for name in (f"i(vvdd{k})", f"v({output}{k})"))
            if current is None or level is None:
                raise CharError(f"{run.folder}: ngspice printed no supply current or output "
                                f"for state {when}")
            if abs(level - q * vdd) > GLITCH * vdd:
                raise CharError(f"{run.folder}: in state {when} the operating point has Q at "
                                f"{level:.4f} V")
            self.leakage[when] = -current * vdd

    def result(self):
        latch, vdd = self.latch, self.corner.vdd
        data, enable, output = latch.data, latch.enable, latch.output
        out = Result()

        # delay, slew and energy tables
        arcs = {"data_q": data, "enable_q": enable}
        for related in arcs.values():
            for edge in ("rise", "fall"):
                for table in (out.delay, out.slew, out.energy):
                    table[related, edge] = np.zeros((len(SLEWS), len(LOADS)))
        for (i, j), events in self.events.items():
            for event in events:
                if event.name in arcs:
                    key = arcs[event.name], "rise" if event.q else "fall"
                    out.delay[key][i, j] = event.values["delay"]
                    out.slew[key][i, j] = event.values["slew"]
                    out.energy[key][i, j] = event.values["energy"]

        # input power tables
        light = [self.events[i, 0] for i in range(len(SLEWS))]
        named = {data: {f"!{enable}": "data_hold"},
                 enable: {f"!{data}&!{output}": "enable_low", f"{data}&{output}": "enable_high"}}
        for pin, groups in named.items():
            out.input_energy[pin] = {
                when: {edge: [next(event.values["energy"] for event in events
                                   if event.name == name and event.rising == (edge == "rise"))
                              for events in light]
                       for edge in ("rise", "fall")}
                for when, name in groups.items()}

        # the two fastest slews bracket the 50 ps edge with which signoff measures
        for pin in (data, enable):
            for edge in ("rise", "fall"):
                out.capacitance[pin, edge] = input_capacitance(light[:2], pin, edge == "rise", vdd)

        # constraints and pulse width
        for kind in ("setup", "hold"):
            for rising, edge in ((1, "rise"), (0, "fall")):
                values = np.zeros((len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS)))
                for (i, j), point in self.races.items():
                    values[i, j] = point.searches[kind, rising].value
                out.constraint[kind, edge] = values
        out.pulse = [point.value for _, point in sorted(self.pulses.items())]
        out.leakage = dict(self.leakage)
        return out
