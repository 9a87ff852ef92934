"""Case 1 of the plan's second review: one hit on an inner clock node of the DICE latch.

With one shared clock driver (gn, gp) a hit opens TG1 and TG2 together and writes x0 and x2:
the latch flips from one node. dimpl_latdice_1 has a driver per TG (gn0 gp0, gn2 gp2), so a
hit opens one TG, writes one node, and the DICE core recovers. Each target: 500 fC alone, in
both stored states, D opposite to the stored bit after the closing edge (benches/strike.py).

usage, from the project root:
  python3 benches/strike_clock.py               case 1 at typ and slow: "name = number" lines
  python3 benches/strike_clock.py --signoff CELL  as a signoff [[bench]] command: strikes
      gn0 gp0 gn2 gp2 of CELL in $SIGNOFF_NETLIST with $SIGNOFF_HEADER, in $SIGNOFF_DIR, and
      prints upsets = N (of 8 runs)
"""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strike  # noqa: E402

Q_FC = 500.0
STATES = (0, 1)
CLOCK_NODES = ("gn0", "gp0", "gn2", "gp2")
STORAGE_NODES = ("x0", "x1", "x2", "x3")
WRITTEN = ("x0", "x2")     # the nodes that TG1 and TG2 write: watched for a flip
# (label, netlist, cell, targets)
VARIANTS = (
    ("shared", "tests/cases/latdice_shared_driver.cdl", "latdice_shared_driver", ("gn", "gp")),
    ("latdice", "cells/dimpl_latdice_1/dimpl_latdice_1.cdl", "dimpl_latdice_1",
     CLOCK_NODES + STORAGE_NODES),
)


def sweep(jobs, out, corners):
    """jobs: (label, netlist, cell, targets). One levels run per cell, corner and state, then
    one run per target; returns {(label, corner, node, state): Result}."""
    for _, netlist, cell, targets in jobs:
        strike.check_nodes(netlist, cell, targets)
    cases = [(job, c, s) for job in jobs for c in corners for s in STATES]

    def level_run(case):
        (label, netlist, cell, targets), corner, state = case
        folder = out / label / corner.name / f"d{state}_levels"
        return strike.levels(folder, netlist, cell, corner, state, targets)

    with ThreadPoolExecutor(strike.workers()) as pool:
        level_of = dict(zip([(c[0][0], c[1].name, c[2]) for c in cases],
                            pool.map(level_run, cases)))
        runs = [(job, c, s, n) for job, c, s in cases for n in job[3]]

        def strike_run(run):
            (label, netlist, cell, _), corner, state, node = run
            folder = out / label / corner.name / f"d{state}_{node}"
            return strike.strike(folder, netlist, cell, corner, state, [node], Q_FC,
                                 level_of[(label, corner.name, state)], WRITTEN)

        results = list(pool.map(strike_run, runs))
    return {(r[0][0], r[1].name, r[3], r[2]): res for r, res in zip(runs, results)}, level_of


def case1():
    start = time.monotonic()
    corners = [strike.kit_corner(name) for name in strike.CORNERS]
    results, level_of = sweep(VARIANTS, Path("build/strike/case1"), corners)
    for (label, corner, node, state), res in results.items():
        level = level_of[(label, corner, state)][node]
        print(f"{label}.{corner}.{node}.d{state}.level = {level}")
        print(f"{label}.{corner}.{node}.d{state}.upset = {res.upset}")
        for watched in WRITTEN:
            print(f"{label}.{corner}.{node}.d{state}.{watched}_flipped = {res.flipped[watched]}")
    for label, _, _, targets in VARIANTS:
        for corner in strike.CORNERS:
            n = sum(r.upset for k, r in results.items() if k[:2] == (label, corner)
                    and k[2] in targets and k[2] not in STORAGE_NODES)
            print(f"{label}.{corner}.clock_upsets = {n}")
            n = sum(r.upset for k, r in results.items() if k[:2] == (label, corner)
                    and k[2] in STORAGE_NODES)
            if label == "latdice":
                print(f"{label}.{corner}.storage_upsets = {n}")
    report(results.values())
    for corner in strike.CORNERS:   # wall seconds of one ngspice process, with the pool busy
        seconds = [r.seconds for k, r in results.items() if k[1] == corner]
        print(f"{corner}.seconds_per_run = {sum(seconds) / len(seconds):.2f}")
    print(f"wall_seconds = {time.monotonic() - start:.1f}")


def report(results):
    results = list(results)
    print(f"runs = {len(results)}")
    print(f"charge_error_pct = {max(r.error_pct for r in results):.4f}")
    print(f"wrong_sense_runs = {sum(r.wrong_sense for r in results)}")


def signoff(cell):
    need = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise strike.StrikeError(f"not run by signoff: {' '.join(missing)} unset")
    env = os.environ
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise strike.StrikeError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']}") from None
    corner = strike.Corner(env["SIGNOFF_CORNER"], vdd, f".include {env['SIGNOFF_HEADER']}\n")
    job = ("clock", env["SIGNOFF_NETLIST"], cell, CLOCK_NODES)
    results, _ = sweep([job], Path(env["SIGNOFF_DIR"]), [corner])
    for (_, _, node, state), res in results.items():
        print(f"{node}_d{state}_upset = {res.upset}")
    print(f"upsets = {sum(r.upset for r in results.values())}")
    report(results.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--signoff", metavar="CELL")
    args = parser.parse_args(argv)
    try:
        signoff(args.signoff) if args.signoff else case1()
    except strike.StrikeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
