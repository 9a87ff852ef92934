"""The `dimpl` command, run as `python -m dimpl` from the project root with PYTHONPATH=."""
import argparse
import sys



def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # char, verilog and spacing parse their own options
    if argv and argv[0] == "char":
        from dimpl import char as job
        return job.main(argv[1:])
    if argv and argv[0] == "verilog":
        from dimpl import verilog as job
        return job.main(argv[1:])
    if argv and argv[0] == "spacing":
        from dimpl import spacing as job
        return job.main(argv[1:])

    parser = argparse.ArgumentParser(prog="dimpl", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    every = "default: every cell of [library] cells in the configuration"

    build = sub.add_parser("build", help="write build/gds/CELL.gds for each cell of the configuration")
    build.add_argument("--config", default="signoff/dimpl.toml")
    build.add_argument("cells", nargs="*", help=every)

    lef = sub.add_parser("lef", help="write build/views/lef/CELL.lef from each built GDS")
    lef.add_argument("--config", default="signoff/dimpl.toml")
    lef.add_argument("--out", default="build/views/lef")
    lef.add_argument("cells", nargs="*", help=every)

    # each check is a parser of its own, so that cell names may follow its options
    check = sub.add_parser("check", help="own checks on the built GDS")
    checks = check.add_subparsers(dest="what", required=True)
    for what, text in (("template", "the row template"), ("widths", "the total-dose widths")):
        one = checks.add_parser(what, help=text)
        one.add_argument("--config", default="signoff/dimpl.toml")
        one.add_argument("cells", nargs="*", help=every)

    sub.add_parser("char", help="Liberty at each corner from the extracted netlists (its own options)")
    sub.add_parser("verilog", help="Verilog models with specify blocks from the typical Liberty (its own options)")
    sub.add_parser("spacing", help="distances between the sensitive drains of storage pairs (its own options)")

    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            from dimpl import build as job
            return job.main(args.config, args.cells)
        if args.command == "lef":
            from dimpl import lef as job
            return job.main(args.config, args.out, args.cells)
        if args.what == "template":
            from dimpl.checks import template as job
        else:
            from dimpl.checks import widths as job
        return job.main(args.config, args.cells)
    except Exception as error:  # a check that cannot run fails, with its reason
        print(f"dimpl {args.command}: FAIL: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
