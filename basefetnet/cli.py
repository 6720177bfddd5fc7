import argparse
import importlib
import os
import sys

# One BLAS thread, before numpy loads
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

COMMANDS = ["sweep", "fit", "refine", "search", "extract", "charge", "solver", "characterize", "liberty", "reference", "pending", "provenance",
            "proof", "histograms", "checks", "tran", "export", "splitcause",
            "stamp", "slowedges", "everypoint"]


class UsageError(Exception):
    pass


def build_parser():
    parser = argparse.ArgumentParser(prog="basefetnet", description="Neural compact models and Liberty for sky130")
    subparsers = parser.add_subparsers(dest="command", required=True)
    for name in COMMANDS:
        module = importlib.import_module(f"basefetnet.{name}")
        module.register(subparsers)
    return parser


def expected_errors():
    from . import kit, ngspice, libparse
    errors = [kit.KitError, ngspice.NgspiceError, libparse.LibertyError, UsageError, FileNotFoundError]
    for name in COMMANDS:
        module = importlib.import_module(f"basefetnet.{name}")
        errors.extend(getattr(module, "ERRORS", ()))
    return tuple(errors)


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)
    try:
        status = args.func(args)
    except expected_errors() as error:
        print(f"basefetnet {args.command}: error: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
