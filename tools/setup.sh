#!/usr/bin/env bash
# Installs what the project runs on a fresh machine of this kind.
set -euo pipefail

packages="tcl8.6 tcllib make gnuplot-nox"
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y $missing
fi

# ngspice, Magic, OpenVAF, the sign-off command, KLayout's Python and the kit come
# with the machine image.
for command in ngspice magic openvaf signoff; do
    command -v "$command" >/dev/null || { echo "setup: $command is not installed" >&2; exit 1; }
done
"${PYTHON_EXE:-/opt/eda/bin/python3}" -c "import klayout.db" ||
    { echo "setup: the klayout module of PYTHON_EXE is missing" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: the ihp-sg13g2 kit is not under PDK_ROOT" >&2; exit 1; }
echo "setup: done"
