#!/usr/bin/env bash
# Installs what the project runs on a fresh machine of this kind.
set -euo pipefail

packages="tcl8.6 tcllib make"
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y $missing
fi

# ngspice, the sign-off command and the kit come with the machine image.
for command in ngspice signoff; do
    command -v "$command" >/dev/null || { echo "setup: $command is not installed" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: the ihp-sg13g2 kit is not under PDK_ROOT" >&2; exit 1; }
echo "setup: done"
