#!/usr/bin/env bash
# Aurgate packages and tools

set -uo pipefail

# Debian packages that the build, tests, benches and demo take from the system
packages=(tcl tcllib make patch gnuplot-nox)

# Commands, with what needs them
tools=(
    "tclsh      scripts, tests and benches"
    "make       the build"
    "patch      the planted faults"
    "ngspice    every simulation"
    "xschem     the leaf cell netlists"
    "iverilog   the logic benches and the d_cosim model"
    "vvp        the logic benches"
    "yosys      the logic synthesis"
    "magic      the slice layout"
    "netgen     the slice LVS"
    "klayout    the slice DRC"
    "openroad   the logic flow"
    "signoff    the sign-off"
    "gnuplot    the demo plot"
)

say() {
    echo "install: $*"
}

stop() {
    echo "install: $*" >&2
    exit 1
}

scratch=$(mktemp -d "${TMPDIR:-/tmp}/aurgate_install.XXXXXX") || stop "mktemp failed"
trap 'rm -rf "$scratch"' EXIT

# Install the missing Debian packages
missing=()
if command -v dpkg-query > /dev/null; then
    for package in "${packages[@]}"; do
        status=$(dpkg-query -W -f '${Status}' "$package" 2> /dev/null)
        [ "$status" = "install ok installed" ] || missing+=("$package")
    done
else
    say "dpkg-query is missing, so the packages are judged by the tool checks alone"
fi
if [ ${#missing[@]} -gt 0 ]; then
    if [ "$(id -u)" -eq 0 ]; then
        sudo=()
    elif command -v sudo > /dev/null; then
        sudo=(sudo)
    else
        stop "these packages are missing, and installing them needs root: ${missing[*]}"
    fi
    say "installing ${missing[*]}"
    export DEBIAN_FRONTEND=noninteractive
    "${sudo[@]}" apt-get update -qq > "$scratch/apt.log" 2>&1 \
        && "${sudo[@]}" apt-get install -y -qq "${missing[@]}" >> "$scratch/apt.log" 2>&1 \
        || { cat "$scratch/apt.log" >&2; stop "apt-get could not install ${missing[*]}"; }
fi

# Find every tool before reporting, so that one message lists them all
absent=()
for entry in "${tools[@]}"; do
    read -r tool purpose <<< "$entry"
    command -v "$tool" > /dev/null || absent+=("$tool (for $purpose)")
done
if [ ${#absent[@]} -gt 0 ]; then
    for tool in "${absent[@]}"; do
        echo "install: missing $tool" >&2
    done
    stop "${#absent[@]} tools are missing; nothing was built or simulated"
fi

# Check the kit
[ -n "${PDK_ROOT:-}" ] || stop "PDK_ROOT is not set; it must hold ihp-sg13g2"
for path in libs.tech/xschem/xschemrc libs.tech/ngspice/models libs.tech/magic/ihp-sg13g2.magicrc; do
    [ -e "$PDK_ROOT/ihp-sg13g2/$path" ] || stop "the kit has no $path under $PDK_ROOT/ihp-sg13g2"
done

# Check the tools that must do more than exist
echo 'package require cmdline' | tclsh > /dev/null 2>&1 \
    || stop "tclsh can't load tcllib's cmdline package"
ngspice -v > /dev/null 2>&1 || stop "ngspice -v fails"
shim=$(dirname "$(command -v ngspice)")/../lib/ngspice/ivlng.so
[ -e "$shim" ] || stop "ngspice has no Icarus shim for d_cosim ($shim)"
yosys -q -p 'help read_slang' > /dev/null 2>&1 || stop "yosys has no read_slang"
signoff help > /dev/null 2>&1 || stop "signoff help fails"
python=${PYTHON_EXE:-python3}
"$python" -c 'import klayout.db' > /dev/null 2>&1 || stop "$python has no klayout module for the slice layout"

# Draw a small plot, because the demo needs gnuplot's pngcairo terminal.
# gnuplot crashes where HOME is set but empty, so such a HOME is left out here and in the demo.
plot=$scratch/check.png
[ -n "${HOME:-}" ] || unset HOME
gnuplot -e "set terminal pngcairo size 200,150; set output '$plot'; plot x" > "$scratch/gnuplot.log" 2>&1
if [ ! -s "$plot" ] || [ "$(head -c 4 "$plot" | od -An -c | tr -d ' ')" != "211PNG" ]; then
    cat "$scratch/gnuplot.log" >&2
    stop "gnuplot's pngcairo terminal wrote no PNG"
fi

say "every package and tool is present"
