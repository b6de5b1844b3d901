"""tools/check_tools.sh: passes on this machine; with one tool taken off PATH it installs
Debian's package (simulated here, `apt-get install -s`) or stops with one line naming it."""
import os
import shutil
import subprocess
import sys

import pytest

from egret.cells import ROOT

SCRIPT = ROOT / "tools" / "check_tools.sh"


def path_without(tool, farm):
    """A PATH of one folder linking every command on PATH except `tool`."""
    farm.mkdir(parents=True, exist_ok=True)
    for d in os.environ["PATH"].split(os.pathsep):
        if not os.path.isdir(d):
            continue
        for name in sorted(os.listdir(d)):
            f = os.path.join(d, name)
            link = farm / name
            if name != tool and os.access(f, os.X_OK) and not link.exists():
                link.symlink_to(f)
    return str(farm)


def check(tmp_path, **env):
    env = {**os.environ, "EGRET_BIN": str(tmp_path / "bin"), "EGRET_APT": "simulate", **env}
    p = subprocess.run(["bash", str(SCRIPT)], env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    return p.returncode, p.stdout, p.stderr.strip().splitlines()


def test_all_tools_present(tmp_path):
    rc, out, err = check(tmp_path)
    assert rc == 0, err
    assert "egret: tools: Magic" in out and "OpenROAD" in out


@pytest.mark.parametrize("tool", ["magic", "openroad"])
def test_tool_without_debian_package_stops(tmp_path, tool):
    rc, _, err = check(tmp_path, PATH=path_without(tool, tmp_path / "farm"))
    assert rc != 0
    assert err[-1] == f"egret: missing {tool}: not on PATH, and Debian 13 has no package for it"
    assert not any("installing" in x for x in err)


@pytest.mark.parametrize("tool,pkg", [("ngspice", "ngspice"), ("netgen", "netgen-lvs"),
                                      ("sta", "opensta"), ("yosys", "yosys"), ("vvp", "iverilog")])
def test_tool_with_debian_package_is_installed(tmp_path, tool, pkg):
    """The simulated install names the package; the tool is still missing after it."""
    rc, _, err = check(tmp_path, PATH=path_without(tool, tmp_path / "farm"))
    assert rc != 0
    assert f"egret: installing Debian package {pkg} (simulate)" in err
    if tool != "vvp":       # Debian's iverilog 12 is installed already, in /usr/bin
        assert any(x.startswith(f"Inst {pkg} ") for x in err), err
    assert err[-1] == f"egret: missing {tool}: still not on PATH after apt-get install {pkg}"


def test_netgen_lvs_gets_the_name_netgen(tmp_path):
    """A Debian netgen-lvs found on PATH is linked as `netgen` in EGRET_BIN."""
    farm = path_without("netgen", tmp_path / "farm")
    lvs = tmp_path / "farm" / "netgen-lvs"
    lvs.symlink_to(shutil.which("netgen"))
    rc, out, err = check(tmp_path, PATH=farm)
    assert rc == 0, err
    assert os.readlink(tmp_path / "bin" / "netgen") == str(lvs)


def test_missing_flow_script_stops(tmp_path):
    rc, _, err = check(tmp_path, FLOW_HOME=str(tmp_path))
    assert rc != 0
    want = f"egret: missing OpenROAD-flow-scripts file {tmp_path}/util/def2stream.py"
    assert err[-1].startswith(want)


def test_python_exe_without_klayout_stops(tmp_path):
    assert subprocess.run([sys.executable, "-c", "import klayout"], capture_output=True).returncode
    rc, _, err = check(tmp_path, PYTHON_EXE=sys.executable)
    assert rc != 0
    assert err[-1].startswith("egret: missing the klayout module in PYTHON_EXE=")


def test_missing_kit_says_nokit(tmp_path):
    rc, _, err = check(tmp_path, PDK_ROOT=str(tmp_path))
    assert rc != 0
    assert err[-1].startswith("egret: nokit")


def test_python_without_venv_installs_python3_venv(tmp_path):
    rc, _, err = check(tmp_path, PATH=path_without("python3", tmp_path / "farm"))
    assert rc != 0
    assert "egret: installing Debian package python3-venv (simulate)" in err
    assert err[-1] == "egret: missing python3 with venv and ensurepip (Debian package python3-venv)"
