#!/usr/bin/env bash
# deps.sh install|check: what Swarl needs on a machine.
#   install  (root) apt-get update once and apt-get install -y the Debian packages in
#            flow/debian-packages.txt, then check; .ci/run calls it before `make test`.
#   check    every tool that no registry serves, where it lies: the first one missing stops the run
#            with one line naming it (exit 1). `make` and `make test` call it first.
# Python packages are not installed here: make puts requirements.txt into .venv and
# requirements-pex.txt into .venv-pex, both on Debian's /usr/bin/python3.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

missing() { echo "swarl: missing $1" >&2; exit 1; }

check() {
    local t
    for t in klayout ngspice openroad sta yosys iverilog vvp cmake g++ make git taskset; do
        command -v "$t" >/dev/null 2>&1 || missing "$t (not on PATH)"
    done
    [ -x /usr/bin/python3 ] || missing "/usr/bin/python3 (Debian's python3)"
    /usr/bin/python3 -c 'import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 12))' 2>/dev/null \
        || missing "a Python >= 3.12 with venv at /usr/bin/python3 (apt-get install python3-venv)"
    [ -f /usr/include/boost/graph/adjacency_list.hpp ] || missing "Boost Graph headers (apt-get install libboost-graph-dev)"
    [ -d "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc" ] || missing "the ihp-sg13g2 kit under PDK_ROOT=$PDK_ROOT"
    [ -f "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" ] || missing "the ihp-sg13g2 ngspice models under $PDK_ROOT"
    "$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null || missing "PYTHON_EXE=$PYTHON_EXE with the klayout module (the kit's decks run with it)"
    [ -f "$FLOW_HOME/platforms/ihp-sg13g2/IHP_rcx_patterns.rules" ] || missing "ORFS's ihp-sg13g2 platform under FLOW_HOME=$FLOW_HOME"
}

case "${1:-check}" in
    install)
        if [ "$(id -u)" != 0 ]; then
            echo "swarl: deps.sh install needs root: apt-get install -y $(grep -v '^#' "$here/debian-packages.txt" | xargs)" >&2
            exit 1
        fi
        export DEBIAN_FRONTEND=noninteractive
        apt-get update -qq
        # --no-upgrade: what is installed stays as it is (a compiler or Python upgraded under the build
        # would change what is measured); only what is missing comes in.
        apt-get install -y -qq --no-install-recommends --no-upgrade $(grep -v '^#' "$here/debian-packages.txt" | xargs) >/dev/null
        echo "deps: Debian packages present: $(grep -v '^#' "$here/debian-packages.txt" | xargs)"
        check ;;
    check) check ;;
    *) echo "usage: deps.sh install|check" >&2; exit 2 ;;
esac
