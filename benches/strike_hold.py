"""Held-strike bench: one hit on a latch that has held its bit for long, GATE low.

For each cell of [library] whose description lists storage nodes, each corner and each stored
bit, a hold run writes the bit by a 2 ns GATE pulse, turns D to the opposite level and holds
for HOLD_MS. The levels of the storage nodes at the end of the hold are then imposed (.ic,
without uic) on a short deck that holds GATE low and D opposite and strikes one node 1 ns
after its start. ngspice steps over a picosecond pulse that comes late in a long transient,
so the strike is never placed in the hold run itself. The upset is judged 20 ns after the
pulse start: Q further than VDD/2 from where it was.

Each storage node is struck with 500 and 1000 fC in the sense its diffusion allows: a node
above VDD/2 down if it has an NMOS source or drain, a node below VDD/2 up if it has a PMOS
one. Each inner clock is struck with 500 fC the same way. The pulse is strike.py's.

usage, from the project root:
  python3 benches/strike_hold.py [--cell CELL --netlist FILE] [--corner typ --corner slow]
        [--hold-ms 10] [--out build/strike/hold]
      by default every cell of [library], on build/extracted/CELL.spice, at typ and slow;
      the study corners slow_cold and slow_0c are mos_ss at 1.08 V and -40 C or 0 C
  python3 benches/strike_hold.py --signoff CELL
      as a signoff [[bench]] command: CELL from $SIGNOFF_NETLIST with $SIGNOFF_HEADER, the
      other cells from build/extracted, in $SIGNOFF_DIR
prints "name = number" lines, among them upsets = N; exits non-zero when a run fails.
"""
import argparse
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parents[1]))
import strike  # noqa: E402
from dimpl import project  # noqa: E402

HOLD_MS = 10.0
T_OPEN_PS = 1000.0                  # GATE's rising 50 %
WRITE_PS = 2000.0                   # GATE high, 50 % to 50 %
T_D_AFTER_PS = 100.0                # D turns opposite this long after the close
T_PULSE_PS = 1000.0                 # pulse start in the strike deck
JUDGE_AFTER_PS = 20000.0            # upset judged this long after the pulse start
STORAGE_FC = (500.0, 1000.0)
CLOCK_FC = (500.0,)
STATES = (0, 1)
STUDY_CORNERS = {"slow_cold": ("mos_ss", 1.08, -40), "slow_0c": ("mos_ss", 1.08, 0)}
CONFIG = Path("signoff/dimpl.toml")


@dataclass
class Target:
    cell: str
    netlist: str
    storage: tuple
    clocks: tuple


@dataclass
class Run:
    cell: str
    corner: str
    state: int
    node: str
    q_fc: float
    level: int
    upset: int = 0
    charge_fc: float = 0.0
    error_pct: float = 0.0
    wrong_sense: int = 0
    supply_na: float = 0.0


def description(cell):
    return project.read_toml(Path("cells") / cell / f"{cell}.toml", strike.StrikeError,
                             "cell description")


def target(cell, netlist):
    described = description(cell)
    storage = tuple(described.get("storage_nodes", ()))
    if not storage:
        raise strike.StrikeError(f"{cell} lists no storage nodes")
    clocks = tuple(described.get("inner_clocks", ()))
    names = [n.lower() for n in storage + clocks]
    for name in names:
        if names.count(name) > 1:
            raise strike.StrikeError(f"{cell} lists node {name} twice")
    if not Path(netlist).is_file():
        raise strike.StrikeError(f"no netlist {netlist} for {cell}")
    return Target(cell, str(netlist), storage, clocks)


def library_targets(bench_cell=None, bench_netlist=None):
    try:
        cells = project.cells(CONFIG)
    except project.ConfigError as error:
        raise strike.StrikeError(str(error)) from None
    out = []
    for cell in cells:
        if not description(cell).get("storage_nodes"):
            continue
        netlist = bench_netlist if cell == bench_cell else f"build/extracted/{cell}.spice"
        out.append(target(cell, netlist))
    if bench_cell and bench_cell not in [t.cell for t in out]:
        raise strike.StrikeError(f"{bench_cell} is not a cell of [library] with storage nodes")
    return out


def corner_of(name):
    if name in STUDY_CORNERS:
        lib, vdd, temp_c = STUDY_CORNERS[name]
        models = strike.kit_ngspice() / "models" / "cornerMOSlv.lib"
        return strike.Corner(name, vdd, f".lib {models} {lib}\n.temp {temp_c}\n.param vdd={vdd}\n")
    return strike.kit_corner(name)


def diffusions(netlist, cell):
    """{net: set of 'n' and 'p'}: the kinds of source or drain diffusion on each net."""
    subckts = strike.read_subckts(netlist)
    if cell.lower() not in subckts:
        raise strike.StrikeError(f"{netlist}: no subcircuit {cell}")
    kinds = {}
    for line in subckts[cell.lower()].lines:
        if line.startswith("."):
            continue
        nets, model = strike.device_terms(line)
        if not model or not strike.MOS_MODEL.match(model):
            continue
        kind = model.lower()[-4]
        for net in (nets[0], nets[2]):
            kinds.setdefault(net.lower(), set()).add(kind)
    return kinds


def ps(t):
    return strike.ps(t)


def deck_head(title, netlist, cell, corner, nodes):
    body, ports = strike.cell_text(netlist, cell, nodes)
    if {p.upper() for p in ports} != set(strike.PINS):
        raise strike.StrikeError(f"{cell} has pins {' '.join(ports)}, not "
                                 f"{' '.join(strike.PINS)}")
    top = {"D": "d", "GATE": "gate", "Q": "q", "VDD": "vdd", "VSS": "0"}
    call = (f"xdut {' '.join(top[p.upper()] for p in ports)} "
            f"{' '.join(f's_{n}' for n in nodes)} {cell}")
    return [title, "* written by benches/strike_hold.py; one ngspice process, one thread",
            corner.header.rstrip(), body.rstrip(), f"vvdd vdd 0 {corner.vdd}", call,
            f"cq q 0 {strike.Q_LOAD_FF}f"]


def new_folder(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(strike.kit_ngspice() / ".spiceinit", folder / ".spiceinit")
    return folder


def hold_deck(folder, job, corner, state, hold_ms):
    vdd = corner.vdd
    d_set, d_after = (vdd, 0.0) if state else (0.0, vdd)
    half = strike.RAMP_PS / 2
    t_close = T_OPEN_PS + WRITE_PS
    t_d = t_close + T_D_AFTER_PS
    t_end = t_close + hold_ms * 1e9
    nodes = list(dict.fromkeys(job.storage + job.clocks))
    lines = deck_head(f"* hold {job.cell} {corner.name}: stored {state}, held {hold_ms:g} ms",
                      job.netlist, job.cell, corner, nodes)
    lines += [
        f"vgate gate 0 pwl(0 0 {ps(T_OPEN_PS - half)} 0 {ps(T_OPEN_PS + half)} {vdd} "
        f"{ps(t_close - half)} {vdd} {ps(t_close + half)} 0)",
        f"vd d 0 pwl(0 {d_set} {ps(t_d - half)} {d_set} {ps(t_d + half)} {d_after})",
        # the lattdice_hold deck's settings for floating nodes charged in weak inversion
        ".options chgtol=1e-17 reltol=1e-4 method=gear",
        ".control",
        "set num_threads=1",
        f"tran 1n {ps(t_end)} 0 {ps(hold_ms * 1e6)}",
        f"meas tran q_held_v find v(q) at={ps(t_end)}",
        f"meas tran supply_held_a find i(vvdd) at={ps(t_end)}",
    ]
    lines += [f"meas tran {n}_held_v find v(s_{n}) at={ps(t_end)}" for n in nodes]
    lines += ["quit 0", ".endc", ".end"]
    deck = new_folder(folder) / "hold.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def held_state(folder, job, corner, state, hold_ms):
    """Voltages of Q and the storage nodes at the end of the hold, and the supply current."""
    values = strike.run_deck(hold_deck(folder, job, corner, state, hold_ms))
    need = ["q_held_v", "supply_held_a"] + [f"{n}_held_v" for n in job.storage + job.clocks]
    missing = [k for k in need if k not in values]
    if missing:
        raise strike.StrikeError(f"{folder}: no value for {', '.join(missing)}")
    if abs(values["q_held_v"] - (corner.vdd if state else 0.0)) > corner.vdd / 2:
        raise strike.StrikeError(f"{folder}: the write or the hold failed: Q is at "
                                 f"{values['q_held_v']:.3f} V at the end of the hold")
    return values


def strike_deck(folder, job, corner, state, held, node, level, q_fc):
    vdd = corner.vdd
    d_after = 0.0 if state else vdd
    t_judge = T_PULSE_PS + JUDGE_AFTER_PS
    nodes = list(dict.fromkeys(list(job.storage) + [node]))
    lines = deck_head(f"* held strike {job.cell} {corner.name}: stored {state}, {q_fc:g} fC "
                      f"into {node}@{level}", job.netlist, job.cell, corner, nodes)
    imposed = " ".join(f"v(s_{n})={held[n + '_held_v']:.6f}" for n in job.storage)
    lines += [
        "vgate gate 0 0",
        f"vd d 0 {d_after}",
        f".ic {imposed}",
        f"vm s_{node} i_node 0",
        f"is {'i_node 0' if level else 'vdd i_node'} exp(0 {strike.i0_amp(q_fc):.6e} "
        f"{ps(T_PULSE_PS)} {ps(strike.TB_PS)} {ps(T_PULSE_PS)} {ps(strike.TA_PS)})",
        ".control",
        "set num_threads=1",
        f"tran 1p {ps(t_judge + 50)} 0 {ps(strike.MAX_STEP_PS)}",
        f"meas tran q_before_v find v(q) at={ps(T_PULSE_PS - 1)}",
        f"meas tran node_before_v find v(s_{node}) at={ps(T_PULSE_PS - 1)}",
        f"meas tran q_after_v find v(q) at={ps(t_judge)}",
        f"meas tran supply_after_a find i(vvdd) at={ps(t_judge)}",
        f"meas tran out_c integ i(vm) from={ps(T_PULSE_PS)} to={ps(t_judge)}",
        f"let upset = abs(q_after_v - q_before_v) gt {vdd / 2}",
        "print upset",
        "quit 0",
        ".endc",
        ".end",
    ]
    deck = new_folder(folder) / "strike.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def hit(folder, job, corner, state, held, node, level, q_fc):
    strike.check_charge(q_fc)
    values = strike.run_deck(strike_deck(folder, job, corner, state, held, node, level, q_fc))
    need = ("upset", "q_before_v", "node_before_v", "q_after_v", "supply_after_a", "out_c")
    missing = [k for k in need if k not in values]
    if missing:
        raise strike.StrikeError(f"{folder}: no value for {', '.join(missing)}")
    written = corner.vdd if state else 0.0
    if abs(values["q_before_v"] - written) > corner.vdd / 2:
        raise strike.StrikeError(f"{folder}: Q is at {values['q_before_v']:.3f} V before the "
                                 f"pulse, not at the stored {state}")
    if (values["node_before_v"] > corner.vdd / 2) != bool(level):
        raise strike.StrikeError(f"{folder}: struck node {node} is at "
                                 f"{values['node_before_v']:.3f} V before the pulse, not at "
                                 f"{level} as its direction assumes")
    charge = values["out_c"] * 1e15
    expect = strike.window_charge_fc(q_fc, JUDGE_AFTER_PS)
    run = Run(job.cell, corner.name, state, node, q_fc, level)
    run.upset = int(values["upset"])
    run.charge_fc = charge
    run.error_pct = abs(abs(charge) - expect) / expect * 100
    run.wrong_sense = int(charge * (1 if level else -1) <= 0)
    run.supply_na = values["supply_after_a"] * -1e9
    return run


def plan(job, corner, state, held, kinds):
    """(node, level, charge) of every hit on one held state."""
    hits = []
    for node, charges in [(n, STORAGE_FC) for n in job.storage] + \
                         [(n, CLOCK_FC) for n in job.clocks]:
        level = int(held[f"{node}_held_v"] > corner.vdd / 2)
        if ("n" if level else "p") not in kinds.get(node.lower(), set()):
            continue
        hits += [(node, level, q) for q in charges]
    return hits


def sweep(jobs, corners, out, hold_ms):
    # A cell or corner given twice would run twice in one folder at once and count twice.
    asked = [(job.cell, corner.name) for job in jobs for corner in corners]
    for cell, corner in asked:
        if asked.count((cell, corner)) > 1:
            raise strike.StrikeError(f"{cell} at {corner} is asked for twice")
    for job in jobs:
        strike.check_nodes(job.netlist, job.cell, list(job.storage) + list(job.clocks))
    cases = [(job, corner, state) for job in jobs for corner in corners for state in STATES]

    def hold(case):
        job, corner, state = case
        return held_state(Path(out) / job.cell / corner.name / f"d{state}_hold", job, corner,
                          state, hold_ms)

    with ThreadPoolExecutor(strike.workers()) as pool:
        helds = list(pool.map(hold, cases))
        work = []
        for (job, corner, state), held in zip(cases, helds):
            kinds = diffusions(job.netlist, job.cell)
            for node, level, q_fc in plan(job, corner, state, held, kinds):
                folder = Path(out) / job.cell / corner.name / f"d{state}_{node}_{q_fc:g}fc"
                work.append((folder, job, corner, state, held, node, level, q_fc))
        runs = list(pool.map(lambda w: hit(*w), work))
    return dict(zip([(c[0].cell, c[1].name, c[2]) for c in cases], helds)), runs


def report(helds, runs, storage):
    if not runs:
        raise strike.StrikeError("no hit was run")
    for cell in storage:
        if not any(r.cell == cell for r in runs):
            raise strike.StrikeError(f"{cell} has no run")

    for (cell, corner, state), held in helds.items():
        for node in storage[cell]:
            print(f"{cell}_{corner}_d{state}_{node}_held_v = {held[node + '_held_v']:.4f}")
        print(f"{cell}_{corner}_d{state}_held_supply_na = {held['supply_held_a'] * -1e9:.3f}")
    for r in runs:
        name = f"{r.cell}_{r.corner}_d{r.state}_{r.node}_{r.q_fc:g}fc"
        print(f"{name}_upset = {r.upset}")
        print(f"{name}_supply_na = {r.supply_na:.3f}")
    for cell in storage:
        print(f"{cell}_upsets = {sum(r.upset for r in runs if r.cell == cell)}")
    print(f"runs = {len(runs)}")
    print(f"upsets = {sum(r.upset for r in runs)}")
    print(f"charge_error_pct = {max(r.error_pct for r in runs):.4f}")
    print(f"wrong_sense_runs = {sum(r.wrong_sense for r in runs)}")


def signoff_corner():
    need = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise strike.StrikeError(f"not run by signoff: {' '.join(missing)} unset")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise strike.StrikeError(f"SIGNOFF_VDD is not a number: "
                                 f"{os.environ['SIGNOFF_VDD']}") from None
    return strike.Corner(os.environ["SIGNOFF_CORNER"], vdd,
                         f".include {os.environ['SIGNOFF_HEADER']}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--signoff", metavar="CELL")
    parser.add_argument("--cell")
    parser.add_argument("--netlist")
    parser.add_argument("--corner", action="append",
                        choices=sorted(strike.CORNERS) + sorted(STUDY_CORNERS))
    parser.add_argument("--hold-ms", type=float, default=HOLD_MS)
    parser.add_argument("--out", default="build/strike/hold")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if not args.hold_ms > 0:
            raise strike.StrikeError(f"the hold must be above 0 ms, not {args.hold_ms} ms")
        if args.signoff:
            if args.cell or args.netlist or args.corner:
                raise strike.StrikeError("--signoff takes its cell, netlist and corner from "
                                         "signoff, not from --cell, --netlist or --corner")
            corners = [signoff_corner()]
            jobs = library_targets(args.signoff, os.environ["SIGNOFF_NETLIST"])
            out = os.environ["SIGNOFF_DIR"]
        else:
            if bool(args.cell) != bool(args.netlist):
                raise strike.StrikeError("--cell and --netlist go together")
            corners = [corner_of(c) for c in (args.corner or sorted(strike.CORNERS))]
            jobs = [target(args.cell, args.netlist)] if args.cell else library_targets()
            out = args.out
        helds, runs = sweep(jobs, corners, out, args.hold_ms)
        report(helds, runs, {job.cell: job.storage for job in jobs})
    except strike.StrikeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wall_seconds = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
