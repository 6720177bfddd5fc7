import os
from pathlib import Path

import numpy as np

from . import ngspice


def root():
    return Path(os.environ.get("BASEFETNET_CACHE", "build/cache"))


def key(deck_text):
    """SHA-256 of a deck's text and the ngspice version line."""
    return ngspice.deck_hash(deck_text)


def path(kind, digest):
    return root() / kind / f"{digest}.npz"


def load(kind, digest):
    target = path(kind, digest)
    if not target.is_file():
        return None
    with np.load(target, allow_pickle=False) as data:
        return {name: data[name] for name in data.files}


def store(kind, digest, arrays):
    """Write a cache entry atomically, so that a failed run never leaves one behind."""
    target = path(kind, digest)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_suffix(".partial.npz")
    np.savez_compressed(partial, **arrays)
    os.replace(partial, target)
    return target
