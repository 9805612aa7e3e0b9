<!-- ======================================================================
     README.md    first page of the nilwatt-sizer datasheet
     ====================================================================== -->

# nilwatt-sizer

## 1. Design

nilwatt-sizer is a Python package and command, `nilwatt`, that sizes sub-0.5 V
bulk-driven analog cells on SKY130 from the kit's own device models, emits
their SPICE netlists and ngspice benches from Jinja2 templates, draws their
layouts with laygo2, and hands the result to the machine's sign-off command.
It proves itself on one block, the fully differential asynchronous
delta-sigma modulator of *A 0.3-V 37-nW 53-dB SNDR Asynchronous Delta-Sigma
Modulator in 0.18-um CMOS* (Kulej, Khateb and Ferreira): a bulk-driven Gm-C
integrator with its common-mode feedback, a tail-less hysteretic comparator
and a switched-current 1-bit DAC in a loop, with a nanoampere reference
beside it. The hysteretic comparator, `adsm_comparator`, and the Gm-C
integrator with its common-mode feedback, `adsm_integrator`, are built; the
parts not built yet are listed in `signoff/pending`.

## 2. Tools

The project runs on the tools below. The Makefile makes `.venv` inside the
clone on first use, from Python 3.11 or else the machine's `python3`, and
installs the package and its Python dependencies into it. `.ci/run` checks
that the other tools are on the machine and installs what Debian must add.

| Tool | Use |
|---|---|
| Python 3.11 with numpy, scipy, sympy, jinja2, spicelib, laygo2 0.6.9, pyyaml, klayout, matplotlib, pytest | the `nilwatt` package and its tests |
| ngspice 45 | every simulation, one thread a run |
| Magic and netgen | extraction and LVS, inside the sign-off command |
| KLayout | the kit's DRC deck, inside the sign-off command |
| OpenVAF | the Verilog-A view, in a later step |
| `signoff` | the project's sign-off, configured in `signoff/adsm.toml` |

The last line of `signoff run` decides. Only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, and the design is not signed off.

Layouts are drawn in laygo2's database with the project's own SKY130
technology. laygo2 writes GDS through gdspy, a compiled package, so the
project writes GDS with its own writer on `klayout.db`, fed from laygo2's
database; laygo2 also imports yaml and matplotlib without declaring them,
which is why both are listed.

## 3. Commands

`make` runs the main job on the design point embedded in `design/adsm.toml`:
it emits the netlists and benches, lays out the cells into `build/gds/`, and
runs the comparator bench at tt on the schematic through `signoff sim`. That
prints one line of the bench's figures, among them the hysteresis `h_mv` and
the delays `tau10_us` to `tau300_us`, and a line for each comparator row
saying whether the schematic meets it. It is not a sign-off.

    make

`make test` runs what CI runs: it builds every netlist and layout from
source, regenerates a short subset of the device tables and compares it with
the committed ones within 1 %, runs the tests, runs
`signoff run signoff/adsm.toml` whole, prints `signoff/pending`, holds the
run's ngspice runs and data rows against the allocation in
`signoff/budget.toml`, sets the equation engine's and `nilwatt size`'s
predictions beside ngspice, and fails when signoff, the budget or the
comparison fails. The budget gates on those counts only. It prints the
core-minutes beside them as a figure, since a time measured on a shared
machine moves with its load. `nilwatt compare` rewrites `doc/compare.rst`
only when every row passes or is listed.

    make test

`make size` runs `nilwatt size`, which sizes the comparator's load from the
targets in `design/adsm.toml`, writes its finger counts back there, and
prints its predictions of H, the spread of H, the ramp delay and the supply
current beside the figures of signoff's last run, with a window table of
every device at ss_cold_low and ff_hot_high. It then prints the
integrator's Gm, m, branch currents, common-mode loop, offset sigma,
in-loop gain, the sigma of its output level and area beside the same run,
with the integrator's window table and the modulator's offset budget at
each printed corner. It fails on a
run folder that is missing or damaged, and on a supply outside its
allocation that `signoff/pending` does not list. `--signoff` names another
run folder, `--pending` another list of open items, and `--no-run` prints
the predictions alone. `doc/sizing.rst` describes its models.

    make size

`make linearity` sweeps the ratio of the integrator's tail-less device M2 to
its tailed device M1 at three corners and writes the HD3 of each into
`doc/linearity.rst`, in a few seconds and outside CI. `make output-stage`
does the same for the gain of the integrator's output branch against its
level below VDD, into `doc/output_stage.rst`.

The device tables in `data/devices` and their datasheet section
`doc/devices.rst` come from the kit's models through `make characterise`,
which takes about 10 core-minutes and is not part of CI.
