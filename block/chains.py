import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

TOP = "dimpl_chains"
DEFAULT_OUT = Path("build/block") / f"{TOP}.v"

# The second inverter drives four GATE pins of 10.2 fF each (typical Liberty) and about 4 fF
# of wire, 45 fF in all. At the slow corner sg13g2_inv_4 gives that load a rising edge of
# about 90 ps and sg13g2_inv_1 about 290 ps; the short edge keeps the latch's inner clock
# edges, which benches/latdice_write.sp holds under 100 ps, from slowing. The first inverter
# drives only the second, a fanout of about four, and loads the phase port least.
DRIVER_CELLS = ("sg13g2_inv_1", "sg13g2_inv_4")
DRIVER_INPUT = "A"
DRIVER_OUTPUT = "Y"


@dataclass(frozen=True)
class Chain:
    """A shift-register chain of one cell, each cell clocked by phase i % len(phases)."""

    name: str
    cell: str
    data: str
    clock: str
    output: str
    phases: tuple[str, ...]
    length: int = 8
    # further inputs of every cell, pin to input port, for cells such as sg13g2_dfrbp_1
    inputs: dict[str, str] = field(default_factory=dict)


CHAINS = (
    Chain("latdice", "dimpl_latdice_1", data="D", clock="GATE", output="Q",
          phases=("PHI1", "PHI2")),
    Chain("lattdice", "dimpl_lattdice_1", data="D", clock="GATE", output="Q",
          phases=("PHI3", "PHI4")),
)


@dataclass(frozen=True)
class Phase:
    """One phase's driver and the cell pins it clocks, as the generated netlist wires them."""

    chain: str
    number: int
    port: str
    stages: tuple[str, str]
    cells: tuple[str, str]
    middle_net: str
    clock_net: str
    sink_cell: str
    sink_pin: str
    sinks: tuple[str, ...]


def cell_names(chain):
    return [f"{chain.name}_cell{index}" for index in range(chain.length)]


def phases(chain):
    """The chain's phases, in the order of chain.phases."""
    names = cell_names(chain)
    found = []
    for number, port in enumerate(chain.phases, start=1):
        prefix = f"{chain.name}_phase{number}"
        found.append(Phase(
            chain=chain.name,
            number=number,
            port=port,
            stages=(f"{prefix}_driver_stage1", f"{prefix}_driver_stage2"),
            cells=DRIVER_CELLS,
            middle_net=f"{prefix}_driver_middle",
            clock_net=f"{prefix}_clock",
            sink_cell=chain.cell,
            sink_pin=chain.clock,
            sinks=tuple(names[number - 1::len(chain.phases)]),
        ))
    return found


def all_phases(chains=CHAINS):
    return [phase for chain in chains for phase in phases(chain)]


def data_ports(chain):
    return f"{chain.name}_data_in", f"{chain.name}_data_out"


def check_table(chains):
    """Stop on a table that would give a netlist with clashing or empty parts."""
    problems = []
    seen_chains = set()
    for chain in chains:
        if chain.name in seen_chains:
            problems.append(f"chain {chain.name} appears twice")
        seen_chains.add(chain.name)
        if chain.length < 2:
            problems.append(f"chain {chain.name} has {chain.length} cells, at least 2 are needed")
        if not chain.phases:
            problems.append(f"chain {chain.name} has no phase port")
        if len(set(chain.phases)) != len(chain.phases):
            problems.append(f"chain {chain.name} names a phase port twice")
        pins = [chain.data, chain.clock, chain.output, *chain.inputs]
        if len(set(pins)) != len(pins):
            problems.append(f"chain {chain.name} uses a pin of {chain.cell} twice")
    ports = [port for chain in chains for port in (*chain.phases, *data_ports(chain))]
    shared = sorted({port for port in ports if ports.count(port) > 1})
    if shared:
        problems.append(f"ports {', '.join(shared)} belong to more than one chain")
    common = sorted({port for chain in chains for port in chain.inputs.values()} & set(ports))
    if common:
        problems.append(f"ports {', '.join(common)} are both a common input and a chain's own")
    if problems:
        raise ValueError("; ".join(problems))


def instance(cell, name, pins):
    connections = ", ".join(f".{pin}({net})" for pin, net in pins)
    return f"  {cell} {name} ({connections});"


def netlist(chains=CHAINS):
    """The structural Verilog of the chains, one module named TOP."""
    check_table(chains)
    inputs, outputs, wires, body = [], [], [], []
    for chain in chains:
        data_in, data_out = data_ports(chain)
        inputs += list(chain.phases)
        inputs.append(data_in)
        outputs.append(data_out)
        for port in chain.inputs.values():
            if port not in inputs:
                inputs.append(port)

        # phase drivers
        chain_phases = phases(chain)
        for phase in chain_phases:
            wires += [phase.middle_net, phase.clock_net]
            nets = (phase.port, phase.middle_net, phase.clock_net)
            for stage, cell, net_in, net_out in zip(phase.stages, phase.cells, nets, nets[1:]):
                pins = [(DRIVER_INPUT, net_in), (DRIVER_OUTPUT, net_out)]
                body.append(instance(cell, stage, pins))

        # cells, each D from the previous Q
        names = cell_names(chain)
        for index, name in enumerate(names):
            data = data_in if index == 0 else f"{chain.name}_q{index - 1}"
            output = data_out if index == len(names) - 1 else f"{chain.name}_q{index}"
            if output != data_out:
                wires.append(output)
            clock = chain_phases[index % len(chain_phases)].clock_net
            pins = [(chain.data, data), (chain.clock, clock), *chain.inputs.items(),
                    (chain.output, output)]
            body.append(instance(chain.cell, name, pins))

    ports = inputs + outputs
    lines = ["// Generated by block/chains.py; do not edit.",
             f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    lines += [f"  wire {net};" for net in wires]
    lines.append("")
    lines += body
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.chains")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    args = parser.parse_args(argv)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(netlist())
    print(f"chains: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
