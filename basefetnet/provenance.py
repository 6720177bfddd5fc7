from pathlib import Path

from . import cache, network, sweep


class ProvenanceError(Exception):
    pass


ERRORS = (ProvenanceError, network.ModelError)


def current_hash(device, corner):
    """Hash of the sweep deck that the current code writes for a device and corner."""
    return cache.key(sweep.deck_text(device, corner))


def check(paths):
    """(path, device, recorded hash, current hash) for every model file; a garbled file raises."""
    if not paths:
        raise ProvenanceError("no model file given")
    rows = []
    for path in paths:
        model = network.load_model(path)
        if not model.deck_hash:
            raise ProvenanceError(f"model file {path} records no sweep deck hash")
        rows.append((str(path), model.device, model.deck_hash, current_hash(model.device, model.corner)))
    return rows


def command(args):
    rows = check([Path(path) for path in args.models])
    stale = 0
    for path, device, recorded, current in rows:
        same = recorded == current
        stale += not same
        print(f"{'ok' if same else 'STALE'} {path}: {device} fitted on sweep deck {recorded[:16]}, "
              f"current deck {current[:16]}")
    if stale:
        print(f"{stale} committed networks were fitted on another sweep deck; run make models")
    return 1 if stale else 0


def register(subparsers):
    parser = subparsers.add_parser("check-models", help="compare each network's sweep deck hash with the current deck")
    parser.add_argument("models", nargs="+")
    parser.set_defaults(func=command)
