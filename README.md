# Zidra

Zidra is a 3.3 V standard-cell library for the always-on security domain of
IHP SG13G2. Every transistor is an `sg13_hv_nmos` or `sg13_hv_pmos` device
with thick gate oxide. Layouts are generated in Python with PDKMaster,
c4m-flexcell and c4m-pdk-ihpsg13g2 on the template described in
`doc/template.rst`.

## Set-up

On a fresh machine two commands build and test the library:

    make
    make test

`make` creates a Python venv outside the repository (`$ZIDRA_VENV`, by
default `~/.cache/zidra/venv`, or under `$XDG_CACHE_HOME` where that is set),
installs the pinned packages of `pyproject.toml` into it, and builds the
layouts, extracted netlists, LEF, Liberty and Verilog into `build/`. The
ngspice runs of the characterisation work in folders under `$ZIDRA_RUNS`
(by default `$TMPDIR/zidra-runs`), outside the repository's `build/`. `make test` runs
the pytest tests and then `signoff run signoff/zidra.toml`, and prints
`signoff/pending` first.

## Tools

The machine must provide KLayout, Magic, Netgen and ngspice, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3.11 or later as `python3` (signoff runs the
project's benches with it, outside the venv), and the sign-off command
`signoff`. `signoff` is the
project's sign-off: a library is signed off only when the last line of
`signoff run` is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that
every failing item is listed in `signoff/pending`, with its reason, and is
not signed off.

## Committed views

`lef/zidra.lef` is written from the generated layouts, `lib/zidra_*.lib`
from the project's ngspice characterisation of the extracted netlists
(`doc/characterisation.rst`), and `verilog/zidra.v` from the cells' function
tables and the typical Liberty. After a change to a cell, run `make views`
and commit all of them; signoff's `rebuilt` check compares them with the
ones that `make` writes into `build/`.
