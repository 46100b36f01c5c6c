# sasprim

sasprim draws matched analog layout for IHP SG13G2 from short YAML specifications, and assembles a brown-out detector for the 3.3 V I/O rail (the supply monitor) from it. The supply monitor compares a tap of an rppd divider with a bandgap reference in a two-stage comparator, and drives RST_N low through a push-pull buffer while the rail is below 2.60 V, with 100 to 200 mV of hysteresis. Its specification is signoff/supply_monitor.limits.toml.

Each primitive is a YAML file in specs/. `make` renders it into a SPICE subcircuit (cells/NAME.spice) and a Magic Tcl script (layout/NAME.tcl), both committed, and runs Magic in batch to write build/gds/NAME.gds and build/lef/NAME.lef. MOS units are drawn with the kit's Magic device generator, and rppd units with the kit's SG13_dev PCell through KLayout, read into Magic with `gds readonly true`. Rule values are read from the kit's technology files when a script is rendered.

## Cells

| cell | devices | pattern | ports | notes |
|---|---|---|---|---|
| core_mirror | PM5, PM6, PM7: sg13_hv_pmos, 1:1:1, two units each (w 8 um, l 10 um) | 2-D common centroid, dummy ring, ntap guard ring | VDD, PGATE, D5, D6, D7 | doc/core_mirror.md |
| core_resistors | R1 = 22 and R2 = 114 rppd units (w 0.5 um, l 7.08 um, 3735 ohm) | common centroid 8 x 17, dummy ring, ptap guard ring | B, E2, VREF, E3, VSS | doc/core_resistors.md |
| opamp_pair | P1, P2: sg13_hv_pmos, two units each (w 10 um, l 10 um) | cross-quad, dummy ring, ntap guard ring | INP, INN, D1, D2, TAIL, WELL | doc/opamp_pair.md |
| comparator_pair | N1, N2: sg13_hv_nmos, two units each (w 10 um, l 3.5 um) | cross-quad, dummy ring, ptap guard ring | INP, INN, D1, D2, TAIL, VSS | doc/comparator_pair.md |

Every other block of the supply monitor is listed in signoff/pending until it is built.

## Set-up

The machine needs Magic, Netgen, KLayout, ngspice, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) and Python 3.11. The Python packages are installed into a virtual environment:

    python3 -m venv .venv && .venv/bin/pip install -e '.[test]'

Then the two commands of the project are:

    make          # renders cells/ and layout/, and writes build/gds and build/lef
    make test     # runs the pytest tests

`make check-layout` runs the project's layout checker (`python -m sasprim.check CELL`) on every built cell. It reads the GDS and the spec, and fails when a group's centroid lies more than 5 nm off the array centre, when a real unit lacks one of its eight neighbours, or when the guard ring's diffusion or Metal1 is not one closed loop or has tap contacts further apart than the spec's pitch.

## Sign-off

Sign-off needs the `signoff` command, which is installed on the machine and is not part of this repository:

    signoff run signoff/supply_monitor.toml

It runs DRC, LVS and extraction of every listed cell, the specification's benches at every corner, and the planted faults of signoff/supply_monitor.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and no release is made while that file holds a row. CI (.ci/run) runs `make`, `make test`, `make check-layout` and the whole `signoff run`, and prints signoff/pending.

## Layout

| path | contents |
|---|---|
| sasprim/ | spec loader, patterns, kit rules, Magic array and string writers, renderer, layout checker, matching and resistor calculations |
| benches/ | ngspice decks of the design notes' studies (sasprim.mirror_study, sasprim.pair_study) |
| specs/ | one YAML file for every primitive |
| templates/ | Jinja2 templates of subcircuits and Magic scripts |
| cells/, layout/ | rendered subcircuits and Magic scripts, compared with a fresh render in the tests |
| signoff/ | sign-off configuration, the copy of the locked limits, and pending |
| tests/ | pytest tests, with inputs in tests/cases and fault patches in tests/faults |
| doc/ | design notes and the design review table |
