#!/usr/bin/env bash
# Every tool, script and kit that `make lib` and `make test` call, checked before they run.
# A missing tool that Debian 13 packages is installed with apt-get (EGRET_APT=simulate only
# simulates the install, `apt-get install -s`); any other gap stops the run with one line
# naming it.  Debian's netgen-lvs names its command netgen-lvs: a link in $EGRET_BIN
# (build/bin, which the Makefile puts first on PATH) gives it the name `netgen`.
set -uo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
PYTHON=${PYTHON:-python3}
BIN=${EGRET_BIN:-$ROOT/build/bin}
export PATH="$BIN:$PATH"

# command  Debian package ('-': none)  the package's name for the command
TOOLS="
magic    -          magic
netgen   netgen-lvs netgen-lvs
klayout  klayout    klayout
ngspice  ngspice    ngspice
yosys    yosys      yosys
sta      opensta    sta
openroad -          openroad
iverilog iverilog   iverilog
vvp      iverilog   vvp
"
FLOW_FILES="util/def2stream.py util/generate_klayout_tech.py platforms/sky130hd/sky130hd.lyt"

die() { echo "egret: $*" >&2; exit 1; }

apt_install() {   # $1 package; apt-get prints to stderr
    ls /var/lib/apt/lists/*_Packages >/dev/null 2>&1 || apt-get update -qq >&2 || return 1
    echo "egret: installing Debian package $1${EGRET_APT:+ ($EGRET_APT)}" >&2
    local sim=""
    [ "${EGRET_APT:-}" = simulate ] && sim=-s
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends $sim "$1" >&2
}

link() {   # $1 command name, $2 the command Debian installed under another name
    mkdir -p "$BIN" && ln -sf "$(command -v "$2")" "$BIN/$1"
}

tool() {   # $1 command, $2 package, $3 package's command
    command -v "$1" >/dev/null && return
    command -v "$3" >/dev/null && { link "$1" "$3"; return; }
    [ "$2" = - ] && die "missing $1: not on PATH, and Debian 13 has no package for it"
    apt_install "$2" || die "missing $1: apt-get install $2 failed"
    command -v "$3" >/dev/null || die "missing $1: still not on PATH after apt-get install $2"
    [ "$1" = "$3" ] || link "$1" "$3"
}

while read -r cmd pkg debcmd; do
    [ -n "$cmd" ] && tool "$cmd" "$pkg" "$debcmd"
done <<< "$TOOLS"

venv_ok() { "$PYTHON" -c 'import venv, ensurepip' 2>/dev/null; }
venv_ok || { apt_install python3-venv && venv_ok; } \
    || die "missing $PYTHON with venv and ensurepip (Debian package python3-venv)"

for f in $FLOW_FILES; do
    [ -f "$FLOW_HOME/$f" ] \
        || die "missing OpenROAD-flow-scripts file $FLOW_HOME/$f (set FLOW_HOME; no Debian package)"
done

"$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null \
    || die "missing the klayout module in PYTHON_EXE=$PYTHON_EXE (Debian's is for /usr/bin/python3)"

[ -d "$PDK_ROOT/sky130A/libs.tech" ] || die "nokit: no sky130A under PDK_ROOT ($PDK_ROOT)"

v() { "$@" 2>&1 </dev/null | grep -m 1 -o -E '[0-9]+[.0-9Q+a-z]*' | head -n 1; }
echo "egret: tools: Magic $(v magic --version), Netgen $(v netgen -batch quit)," \
    "KLayout $(v klayout -v), ngspice $(v ngspice --version)," \
    "Yosys $(v yosys -V), OpenSTA $(v sta -version), OpenROAD $(v openroad -version)," \
    "Icarus Verilog $(v iverilog -V), $("$PYTHON" --version 2>&1)"
echo "egret: kit $PDK_ROOT/sky130A, flow $FLOW_HOME, PYTHON_EXE $PYTHON_EXE"
