"""Strike bench: plain ngspice decks that inject charge into inner nodes of a latch.

One deck writes a stored bit into a latch (pins D GATE Q VDD VSS) by a real write (D, then
GATE falls; no .ic), turns D to the opposite level, and 200 ps after the closing edge drives
I(t) = I0 (exp(-t/ta) - exp(-t/tb)) into each struck node, in ngspice EXP(0 I0 t0 tb t0 ta),
Q = I0 (ta - tb). A node at 1 loses the charge to VSS (an n+ drain), a node at 0 gains it
from VDD (a p+ drain). The deck judges an upset 2 ns after the pulse start: Q further than
VDD/2 from where it was. Each deck is one ngspice process, one thread, in its own folder.
A run that has not ended after RUN_TIMEOUT_S is stopped and fails, naming its deck.

The inner nodes reach the top level as extra ports: the subcircuit's .SUBCKT line is
rewritten, nothing else in it changes (device lines are only called as X: the kit's
sg13_lv_nmos and sg13_lv_pmos are subcircuits).

usage, from the project root:
  python3 benches/strike.py NETLIST CELL --corner typ --state 1 --strike x0 [--strike x2]
        [--q-fc 500] [--out build/strike/manual]
prints "name = number" lines; exits non-zero when a run fails.
"""
import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
CORNERS = {"typ": ("mos_tt", 1.20, 25), "slow": ("mos_ss", 1.08, 125)}
TB_PS, TA_PS = 20.0, 150.0          # track and collection time constants (headline pair)
T_CLOSE_PS = 1000.0                 # 50 % of the closing (falling) GATE edge
T_D_AFTER_PS = 100.0                # D turns opposite to the stored bit this long after it
T_PULSE_AFTER_PS = 200.0            # pulse start after the closing edge
T_JUDGE_AFTER_PS = 2000.0           # upset judged this long after the pulse start
RAMP_PS = 83.333                    # 0..100 % of an input edge (20..80 % in 50 ps)
MAX_STEP_PS = 2.0                   # well under tb, so the integral of the source holds
Q_LOAD_FF = 10.0
RUN_TIMEOUT_S = 300.0               # a hang guard, 150 times the slowest run measured (2.1 s)
PINS = ("D", "GATE", "Q", "VDD", "VSS")
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.IGNORECASE)
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


class StrikeError(Exception):
    """A run that cannot be made or did not complete; the message names the cause."""


# ---------------------------------------------------------------- netlist

@dataclass
class Subckt:
    name: str
    ports: list
    params: list
    lines: list = field(default_factory=list)   # device lines, continuation joined


def logical_lines(text):
    """Join '+' continuations; drop comment lines (CDL's *.PININFO too)."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def read_subckts(path):
    subckts, current = {}, None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise StrikeError(f"{path}: .SUBCKT {current.name} has no .ENDS "
                                  f"before .SUBCKT {words[1]}")
            ports = [w for w in words[2:] if "=" not in w]
            params = [w for w in words[2:] if "=" in w]
            current = Subckt(words[1], ports, params)
        elif key == ".ends":
            if current is None:
                raise StrikeError(f"{path}: .ENDS without .SUBCKT")
            subckts[current.name.lower()] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise StrikeError(f"{path}: .SUBCKT {current.name} has no .ENDS")
    return subckts


def device_terms(line):
    """(nets, model) of an instance line; model is None for two-terminal elements."""
    words = [w for w in line.split() if "=" not in w and w != "/"]
    kind = words[0][0].upper()
    if kind in "RCLDVI":
        return words[1:3], None
    return words[1:-1], words[-1]


NOTED = set()


def spice_line(line):
    """An instance of a kit MOS model, whatever its first letter, is called as X."""
    _, model = device_terms(line)
    if model and MOS_MODEL.match(model) and line[0] not in "xX":
        if line[0] not in "mM" and line.split()[0] not in NOTED:
            NOTED.add(line.split()[0])
            # TN1, TP1: in SPICE a T line is a transmission line, so ngspice rejects it
            print(f"note: {line.split()[0]} is read as {model} by its model name",
                  file=sys.stderr)
        return "X" + line
    return line.replace(" / ", " ")


def nets_of(sub):
    nets = {p.lower() for p in sub.ports}
    for line in sub.lines:
        if line.startswith("."):
            continue
        nets.update(n.lower() for n in device_terms(line)[0])
    return nets


def cell_text(path, cell, extra_ports):
    """The cell and every subcircuit it calls, with extra_ports added to the cell's ports."""
    subckts = read_subckts(path)
    if cell.lower() not in subckts:
        raise StrikeError(f"{path}: no subcircuit {cell}")
    top = subckts[cell.lower()]
    nets = nets_of(top)
    for node in extra_ports:
        if node.lower() not in nets:
            raise StrikeError(f"node {node} is not a node of {cell} in {path}")
    order, todo = [], [cell.lower()]
    while todo:
        name = todo.pop()
        if name in order:
            continue
        order.append(name)
        for line in subckts[name].lines:
            model = device_terms(line)[1]
            if line[0] in "xX" and model and model.lower() in subckts:
                todo.append(model.lower())
    text = []
    for name in reversed(order):
        sub = subckts[name]
        ports = sub.ports + (list(extra_ports) if sub is top else [])
        text.append(" ".join([".subckt", sub.name] + ports + sub.params))
        text += [spice_line(line) for line in sub.lines]
        text.append(f".ends {sub.name}")
    return "\n".join(text) + "\n", top.ports


# ---------------------------------------------------------------- deck

@dataclass
class Corner:
    name: str
    vdd: float
    header: str          # lines that load the models, set temperature (and vdd)


def kit_corner(name):
    if name not in CORNERS:
        raise StrikeError(f"corner must be one of {', '.join(CORNERS)}, not {name}")
    lib, vdd, temp_c = CORNERS[name]
    models = kit_ngspice() / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise StrikeError(f"no {models}")
    return Corner(name, vdd, f".lib {models} {lib}\n.temp {temp_c}\n.param vdd={vdd}\n")


def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StrikeError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (path / ".spiceinit").is_file():
        raise StrikeError(f"no kit .spiceinit in {path}")
    return path


def i0_amp(q_fc):
    return q_fc * 1e-15 / ((TA_PS - TB_PS) * 1e-12)


def window_charge_fc(q_fc, window_ps):
    """Closed form of the pulse's charge from its start over window_ps."""
    ta, tb = TA_PS, TB_PS
    return i0_amp(q_fc) * (ta * (1 - math.exp(-window_ps / ta))
                           - tb * (1 - math.exp(-window_ps / tb))) * 1e-12 * 1e15


def charge_error_pct(charges, q_fc):
    """Largest difference between a charge's magnitude and the closed form, in % of the
    closed form's magnitude."""
    expect = window_charge_fc(q_fc, T_JUDGE_AFTER_PS)
    return max((abs(abs(c) - expect) / abs(expect) * 100 for c in charges), default=0.0)


def check_charge(q_fc):
    """A strike needs a charge above 0 fC. The sign of the pulse comes from the node's level."""
    if not q_fc > 0:
        raise StrikeError(f"the strike charge must be above 0 fC, not {q_fc} fC")


def ps(t):
    return f"{t:.3f}p"


def write_deck(folder, netlist, cell, corner, state, strikes, q_fc, probes=()):
    """strikes: {node: level}; probes: more nodes whose level is printed."""
    if strikes:
        check_charge(q_fc)
    nodes = list(dict.fromkeys(list(strikes) + list(probes)))
    ports = cell_text(netlist, cell, nodes)[1]
    port_set = {p.upper() for p in ports}
    if port_set != set(PINS):
        raise StrikeError(f"{cell} has pins {' '.join(ports)}, not {' '.join(PINS)}")
    inner = [n for n in nodes if n.upper() not in port_set]
    body = cell_text(netlist, cell, inner)[0]
    top = {"D": "d", "GATE": "gate", "Q": "q", "VDD": "vdd", "VSS": "0"}
    net = {n: (top[n.upper()] if n.upper() in port_set else f"s_{n}") for n in nodes}

    vdd = corner.vdd
    d_set, d_after = (vdd, 0.0) if state else (0.0, vdd)
    t_d = T_CLOSE_PS + T_D_AFTER_PS
    t0 = T_CLOSE_PS + T_PULSE_AFTER_PS
    t_judge = t0 + T_JUDGE_AFTER_PS
    half = RAMP_PS / 2
    i0 = i0_amp(q_fc)
    lines = [
        f"* strike {cell} {corner.name}: stored {state}, {q_fc:.4f} fC into "
        f"{' '.join(f'{n}@{lv}' for n, lv in strikes.items()) or 'nothing'}",
        "* written by benches/strike.py; one ngspice process, one thread",
        corner.header.rstrip(),
        body.rstrip(),
        f"vvdd vdd 0 {vdd}",
        f"vgate gate 0 pwl(0 {vdd} {ps(T_CLOSE_PS - half)} {vdd} {ps(T_CLOSE_PS + half)} 0)",
        f"vd d 0 pwl(0 {d_set} {ps(t_d - half)} {d_set} {ps(t_d + half)} {d_after})",
        f"xdut {' '.join(top[p.upper()] for p in ports)} {' '.join(net[n] for n in inner)} {cell}",
        f"cq q 0 {Q_LOAD_FF}f",
    ]
    for node, level in strikes.items():
        # the 0 V meter reads the current that leaves the node: + for a node at 1
        lines.append(f"vm_{node} {net[node]} i_{node} 0")
        ends = f"i_{node} 0" if level else f"vdd i_{node}"
        lines.append(f"is_{node} {ends} exp(0 {i0:.6e} {ps(t0)} {ps(TB_PS)} {ps(t0)} {ps(TA_PS)})")
    ctl = [
        ".control",
        "set num_threads=1",
        f"tran 1p {ps(t_judge + 50)} 0 {ps(MAX_STEP_PS)}",
        f"meas tran q_before_v find v(q) at={ps(t0 - 1)}",
        f"meas tran q_after_v find v(q) at={ps(t_judge)}",
    ]
    for node in nodes:
        ctl.append(f"meas tran {node}_before_v find v({net[node]}) at={ps(t0 - 1)}")
        ctl.append(f"meas tran {node}_min_v min v({net[node]}) from={ps(t0)} to={ps(t_judge)}")
        ctl.append(f"meas tran {node}_max_v max v({net[node]}) from={ps(t0)} to={ps(t_judge)}")
    for node in strikes:
        ctl.append(f"meas tran {node}_out_c integ i(vm_{node}) from={ps(t0)} to={ps(t_judge)}")
    # the write must have stored the bit, and each struck node must sit where its
    # direction assumes; otherwise the run is void
    ctl += [
        f"if abs(q_before_v - {d_set}) gt {vdd / 2}",
        f'  echo "error: the write failed: Q is at $&q_before_v V before the pulse, not {d_set} V"',
        "  quit 1",
        "end",
    ]
    for node, level in strikes.items():
        test = "lt" if level else "gt"
        ctl += [
            f"if {node}_before_v {test} {vdd / 2}",
            f'  echo "error: struck node {node} is at $&{node}_before_v V before the pulse, '
            f'not at {level} as its direction assumes"',
            "  quit 1",
            "end",
        ]
    ctl += [
        f"let upset = abs(q_after_v - q_before_v) gt {vdd / 2}",
        "print upset",
        "quit 0",
        ".endc",
        ".end",
    ]
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_ngspice() / ".spiceinit", folder / ".spiceinit")
    deck = folder / "strike.sp"
    deck.write_text("\n".join(lines + ctl) + "\n")
    return deck


def run_deck(deck, timeout_s=None):
    """One ngspice process, one thread; returns its 'name = number' values. A run longer than
    timeout_s (default RUN_TIMEOUT_S) is stopped and fails."""
    timeout_s = RUN_TIMEOUT_S if timeout_s is None else timeout_s
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    log = deck.with_suffix(".log")
    if shutil.which("ngspice") is None:
        raise StrikeError("ngspice is not on PATH")
    start = time.monotonic()
    with open(log, "w") as out:
        # A session of its own, so that a stop also ends what a wrapper script started.
        # Ctrl-C then no longer reaches ngspice, so every way out of the wait stops it.
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                                   stdout=out, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            code = None
        finally:
            if process.returncode is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
    if code is None:
        raise StrikeError(f"{deck}: ngspice did not end within the {timeout_s:g} s time-out "
                          f"and was stopped")
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace")
    errors = [l.strip() for l in text.splitlines() if l.strip().lower().startswith("error")]
    if code != 0 or errors:
        why = errors[0] if errors else f"ngspice exit {code}"
        raise StrikeError(f"{deck}: {why}")
    values = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            values[m.group(1)] = float(m.group(2))
    values["seconds"] = seconds
    return values


# ---------------------------------------------------------------- runs

@dataclass
class Result:
    upset: int
    levels: dict         # node: volts just before the pulse
    flipped: dict        # node: 1 if it went further than VDD/2 from that level after it
    charge_fc: dict      # node: charge that left the node over the judge window (signed)
    error_pct: float     # largest |measured| vs closed form, over the struck nodes
    wrong_sense: int     # struck nodes whose charge flowed the wrong way
    seconds: float


def simulate(folder, netlist, cell, corner, state, strikes, q_fc, probes=()):
    deck = write_deck(folder, netlist, cell, corner, state, strikes, q_fc, probes)
    values = run_deck(deck)
    nodes = list(dict.fromkeys(list(strikes) + list(probes)))
    need = ["upset", "q_before_v", "q_after_v"] + [f"{n}_{k}_v" for n in nodes
                                                   for k in ("before", "min", "max")] \
        + [f"{n}_out_c" for n in strikes]
    missing = [k for k in need if k not in values]
    if missing:
        raise StrikeError(f"{deck}: no value for {', '.join(missing)}")
    charge = {n: values[f"{n}_out_c"] * 1e15 for n in strikes}
    sign = {n: 1 if lv else -1 for n, lv in strikes.items()}
    error = charge_error_pct(charge.values(), q_fc)
    wrong = sum(1 for n, c in charge.items() if c * sign[n] <= 0)
    before = {n: values[f"{n}_before_v"] for n in nodes}
    flipped = {n: int(max(before[n] - values[f"{n}_min_v"], values[f"{n}_max_v"] - before[n])
                      > corner.vdd / 2) for n in nodes}
    return Result(int(values["upset"]), before, flipped, charge, error, wrong,
                  values["seconds"])


def levels(folder, netlist, cell, corner, state, nodes):
    """Logic level of each node just before the pulse, from a run with no strike."""
    result = simulate(folder, netlist, cell, corner, state, {}, 0.0, probes=nodes)
    out = {}
    for node, volts in result.levels.items():
        if 0.2 * corner.vdd < volts < 0.8 * corner.vdd:
            raise StrikeError(f"node {node} sits at {volts:.3f} V in hold (stored {state}), "
                              f"neither 0 nor 1: no direction for a strike")
        out[node] = int(volts > corner.vdd / 2)
    return out


def strike(folder, netlist, cell, corner, state, nodes, q_fc, level_of, watch=()):
    """Strike nodes with the same pulse, each in the direction its level sets; watch: more
    nodes whose flip during the window is reported."""
    return simulate(folder, netlist, cell, corner, state,
                    {n: level_of[n] for n in nodes}, q_fc, probes=watch)


def check_nodes(netlist, cell, nodes):
    """Fail before any run if a node is not in the netlist."""
    cell_text(netlist, cell, [n for n in nodes])


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    parser.add_argument("--state", type=int, choices=(0, 1), required=True,
                        help="the stored bit (D written before GATE falls)")
    parser.add_argument("--strike", action="append", required=True, metavar="NODE")
    parser.add_argument("--q-fc", type=float, default=500.0)
    parser.add_argument("--out", default="build/strike/manual")
    args = parser.parse_args(argv)
    try:
        check_charge(args.q_fc)
        check_nodes(args.netlist, args.cell, args.strike)
        corner = kit_corner(args.corner)
        out = Path(args.out) / args.corner / f"{args.cell}_d{args.state}"
        level_of = levels(out / "levels", args.netlist, args.cell, corner, args.state,
                          args.strike)
        result = strike(out / "_".join(args.strike), args.netlist, args.cell, corner,
                        args.state, args.strike, args.q_fc, level_of)
    except StrikeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"upset = {result.upset}")
    for node in args.strike:
        print(f"{node}_level = {level_of[node]}")
        print(f"{node}_charge_out_fc = {result.charge_fc[node]:.4f}")
    print(f"charge_error_pct = {result.error_pct:.4f}")
    print(f"wrong_sense_runs = {result.wrong_sense}")
    print(f"seconds = {result.seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
