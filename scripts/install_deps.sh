#!/usr/bin/env bash
# Install what SWEPT needs from Debian's packages, idempotently: nothing is
# asked of apt-get when every package is already there.
set -euo pipefail
# tclx8.4 lets bin/swept trap Ctrl-C (stop the ngspice pool, say so).
# gcc and libc6-dev build the waveform model's integrator (src/csmsim.c).
pkgs=(tcl tcllib tclx8.4 gnuplot-nox parallel make coreutils procps gcc libc6-dev)
missing=()
for p in "${pkgs[@]}"; do
    dpkg -s "$p" >/dev/null 2>&1 || missing+=("$p")
done
if ((${#missing[@]})); then
    echo "install_deps: installing Debian packages with apt-get (as the README says): ${missing[*]}"
    SUDO=""; [ "$(id -u)" -ne 0 ] && SUDO="sudo"
    export DEBIAN_FRONTEND=noninteractive
    $SUDO apt-get install -y "${missing[@]}" >/dev/null 2>&1 || {
        $SUDO apt-get update >/dev/null
        $SUDO apt-get install -y "${missing[@]}"
    }
fi
# Tools SWEPT drives but does not install: the machine provides them.
for t in ngspice sta yosys iverilog vvp tclsh sha256sum; do
    command -v "$t" >/dev/null || { echo "install_deps: '$t' is not on PATH; SWEPT needs it" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/asap7" ] || { echo "install_deps: \$PDK_ROOT/asap7 is missing" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/asap7/lib/NLDM" ] || { echo "install_deps: \$FLOW_HOME/platforms/asap7/lib/NLDM is missing" >&2; exit 1; }
exit 0
