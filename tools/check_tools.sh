#!/usr/bin/env bash
# The tools and the kit that the runs need, each missing or mismatched one named once (exit 2)
failed=0
complain() {
  echo "error: $*" >&2
  failed=1
}

for tool in ngspice iverilog vvp signoff openroad yosys klayout; do
  command -v "$tool" >/dev/null || complain "$tool is not installed"
done

# d_cosim loads Icarus's runtime from ngspice's own library folder, and that
# runtime refuses .vvp files of another Icarus version.
if command -v ngspice >/dev/null; then
  libdir=$(dirname "$(dirname "$(readlink -f "$(command -v ngspice)")")")/lib/ngspice
  if [[ ! -f $libdir/ivlng.so || ! -f $libdir/libvvp.so ]]; then
    complain "ngspice has no d_cosim for Icarus (ivlng.so and libvvp.so in $libdir)"
  elif command -v iverilog >/dev/null; then
    version=$(iverilog -V 2>&1 | sed -n '1s/^Icarus Verilog version \([0-9.]* ([a-z]*)\).*/\1/p')
    if [[ -z $version ]]; then
      complain "cannot read the version of $(command -v iverilog)"
    elif ! grep -qaF "$version" "$libdir/libvvp.so"; then
      complain "$(command -v iverilog) is Icarus $version, but ngspice's d_cosim runs another Icarus ($libdir/libvvp.so): put the matching iverilog first on PATH"
    fi
  fi
fi

[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ]] ||
  complain "the kit ihp-sg13g2 is not under \$PDK_ROOT (${PDK_ROOT:-unset})"
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] ||
  complain "OpenROAD-flow-scripts is not in \$FLOW_HOME (${FLOW_HOME:-unset})"
[[ -n ${PYTHON_EXE:-} ]] && "$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null ||
  complain "\$PYTHON_EXE (${PYTHON_EXE:-unset}) has no klayout module"
python3 -c 'import numpy, klayout.db' 2>/dev/null || complain "python3 lacks numpy or klayout"

exit $(( failed ? 2 : 0 ))
