#!/usr/bin/env bash
# Installs what the project uses that a fresh machine of this kind may lack: Debian's tcl, tcllib, make
# and gnuplot-nox (the datasheet's plots, tools/datasheet.tcl). The sign-off command (signoff), ngspice,
# Icarus Verilog (iverilog, vvp: the real-number model, model/) and the IHP SG13G2 kit under PDK_ROOT come
# with the machine; their absence is an error here, never a skip.
set -euo pipefail
need=()
for pkg in tcl tcllib make gnuplot-nox; do
  dpkg -s "$pkg" >/dev/null 2>&1 || need+=("$pkg")
done
if [ ${#need[@]} -gt 0 ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -q
  apt-get install -y -q "${need[@]}"
fi
for tool in tclsh signoff ngspice iverilog vvp gnuplot; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
: "${PDK_ROOT:=/opt/pdk}"
[ -d "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" ] || { echo "setup: no IHP SG13G2 kit under $PDK_ROOT" >&2; exit 1; }
echo 'package require tcltest' | tclsh >/dev/null || { echo "setup: tclsh has no tcltest" >&2; exit 1; }
# gnuplot must start and know the PNG terminal that the datasheet's plots use.
gnuplot -e 'set terminal pngcairo; set output "/dev/null"; plot x' >/dev/null 2>&1 \
  || { echo "setup: gnuplot does not run or has no pngcairo terminal" >&2; exit 1; }
# The layout scripts run in the machine's KLayout Python ($PYTHON_EXE), which loads the kit's PCells.
: "${PYTHON_EXE:=/opt/eda/bin/python3}"
"$PYTHON_EXE" -c 'import klayout.db, klayout.lay' || { echo "setup: $PYTHON_EXE has no klayout module" >&2; exit 1; }
echo "setup: tcl, tcllib, make, gnuplot, signoff, ngspice, Icarus Verilog, the kit and KLayout Python are present"
