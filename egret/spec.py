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

