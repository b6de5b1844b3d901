"""The library's promises (spec.yaml at the root), read once."""
from functools import lru_cache

import yaml

from egret.cells import ROOT

PATH = ROOT / "spec.yaml"


@lru_cache(maxsize=None)
def load(path=PATH):
    with open(path) as f:
        return yaml.safe_load(f)


def corners():
    return load()["corners"]


def rc_file(rc):
    """Path of the kit's OpenRCX rules for RC corner `rc` (nom, min, max)."""
    from egret import kit
    return kit.root() / load()["rc"][rc]
