#!/bin/sh
# make setup, first part: every tool the flow calls must be on PATH. What Debian packages and
# is missing is installed with apt-get (as root, or it says what to install); what Debian does
# not package (OpenROAD, OpenSTA, the kit, the kit's Python with the klayout module) is named
# and setup stops. Usage: scripts/setup-tools.sh [python]   (python: the one the venv is made from)
set -u
PYTHON=${1:-python3.11}
KIT_PYTHON=${PYTHON_EXE:-/opt/eda/bin/python}
pkgs=""
missing=""
# tool:Debian package ("-": Debian does not package it)
for pair in magic:magic ngspice:ngspice iverilog:iverilog vvp:iverilog netgen:netgen-lvs \
            klayout:klayout yosys:yosys openroad:- sta:- "$PYTHON":-; do
  t=${pair%%:*}; p=${pair#*:}
  command -v "$t" >/dev/null 2>&1 && continue
  if [ "$p" = "-" ]; then missing="$missing $t"; else
    case " $pkgs " in *" $p "*) ;; *) pkgs="$pkgs $p";; esac
  fi
done
if [ -n "$pkgs" ]; then
  echo "setup: not on PATH, installing the Debian packages:$pkgs"
  if ! { apt-get update -qq && apt-get install -y -qq $pkgs; }; then
    echo "setup: apt-get could not install$pkgs (run as root, or install them yourself)"
    exit 2
  fi
  for pair in magic:magic ngspice:ngspice iverilog:iverilog vvp:iverilog netgen:netgen-lvs klayout:klayout yosys:yosys; do
    t=${pair%%:*}
    command -v "$t" >/dev/null 2>&1 || missing="$missing $t"
  done
fi
if [ -n "$missing" ]; then
  echo "setup: not on PATH and not installable with apt-get:$missing"
  exit 2
fi
# jemalloc: OpenROAD's pin-access search takes about a fifth less CPU with it (access.py); the
# flow works without it, so a failed install is only reported
if ! ldconfig -p 2>/dev/null | grep -q 'libjemalloc\.so'; then
  echo "setup: installing libjemalloc2 (faster malloc for the access step)"
  { apt-get update -qq && apt-get install -y -qq libjemalloc2; } >/dev/null 2>&1 \
    || echo "setup: apt-get could not install libjemalloc2; the access step runs with glibc's malloc"
fi
if ! "$KIT_PYTHON" -c "import klayout.db" >/dev/null 2>&1; then
  echo "setup: the kit's Python '$KIT_PYTHON' (PYTHON_EXE) is missing or has no klayout module; the kit's run_drc.py and run_lvs.py need it"
  exit 2
fi
echo "setup: every tool the flow calls is on PATH"
