"""Shared fixtures: the kit must be there (tests fail, never skip, without it) and the cell GDS."""
import os
from pathlib import Path

import pytest

from egret import kit
from egret.cells import ROOT

# One run folder per worker: EGRET_TEST_BUILD moves this session's scratch elsewhere.
BUILD = Path(os.environ.get("EGRET_TEST_BUILD", ROOT / "build" / "test")).resolve()


@pytest.fixture(scope="session", autouse=True)
def pdk():
    return kit.root()      # raises NoKit ('nokit ...') when $PDK_ROOT/sky130A is missing


@pytest.fixture(scope="session")
def gds_dir():
    from egret.layout import build
    return build(BUILD / "gds")


@pytest.fixture(scope="module")
def work(request):
    """The stage's own scratch folder, build/test/<test module>."""
    d = BUILD / request.module.__name__.split(".")[-1]
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="session")
def lib_dir(gds_dir):
    """The whole library rebuilt from source (LEF, Liberty, Verilog, datasheets), once."""
    from egret import build
    return build.main(BUILD / "lib", gds=gds_dir)
