# kob-matchcells

kob-matchcells is a Python library of matched layout primitives on IHP SG13G2 and the
switched-capacitor filter blocks built from them. Each primitive or block is one dataclass with
checked parameters, and from that one description the library writes the ngspice netlist, the GDS
cell (klayout.db with the kit's SG13_dev PCells), and the LEF abstract. Only `sg13_lv_nmos`,
`sg13_lv_pmos` and `cap_cmim` from the kit under `PDK_ROOT` are used, and every cell is drawn here.

## 1 Primitives

The primitives built so far are listed below. Every parameter set that is signed off is listed in
`src/matchcells/catalog.py`.

| Class          | Cell name          | Layout                                                                  |
|----------------|--------------------|-------------------------------------------------------------------------|
| `CcPair`       | `cc_pair_*`        | two- or four-finger units in a 1-D ABBA or 2-D cross-coupled pattern, dummies at every row end, inside a guard ring |
| `CascodeMirror`| `cascode_mirror_*` | mirror and cascode rows of two- or four-finger units in one, two or four row pairs, branches interdigitated as a palindrome or as an order and its reverse, dummies at row ends, inside a guard ring with a tie bar between row pairs |
| `GuardRing`    | `guard_ring_*`     | closed ptap or ntap ring of Activ, implant, contacts and Metal1          |
| `CapArray`     | `cap_array_*`      | cap_cmim units, every group point-symmetric about the array centre, full dummy ring on VSS; with `split_tracks` (`_st`) the top-plate tracks lie apart from the bottom-plate tracks behind a VSS track, as a filter's ratios need |
| `CmosSwitch`   | `cmos_switch_*`, `nmos_switch_*` | transmission gate or NMOS switch with a half-width dummy on each side, driven by the opposite phase |

```python
from matchcells.primitives import CcPair

pair = CcPair(kind="pmos", w=2.0, l=1.0, fingers=8, pattern="2d")
pair.write("build")          # build/gds, build/netlist and build/lef
```

A parameter that the kit would draw broken, a size off the 5 nm grid or under the kit minimum, or a
pattern that is not common-centroid raises `ValueError` naming the parameter, the value and the
bound, and nothing is written.

A `CmosSwitch` width must be a multiple of 20 nm, and of 40 nm below 1.2 µm. Its main fingers are
half the width and its dummy fingers a quarter, and every finger must sit on the 5 nm grid. The kit
draws a finger under 0.3 µm with contacts only when it is a multiple of 10 nm.

The first block is the fully differential folded-cascode OTA (`matchcells.blocks.ota.Ota`), sized
from an `OtaSpec` through the gm/ID tables in `src/matchcells/sizing/tables` and built from the
primitives above. Its netlist is written to `netlist/ota.spice`. Its layout is drawn by
`make views` (the parts placed as subcells and joined by a grid router on Metal3 and Metal4), and
`make check-matching` checks its matched sets. Signoff checks the drawn OTA in drc and lvs and
measures its rows on the extraction with wire resistance (see `doc/ota_design.rst`, Section 9).
Its parts are in the catalogue, so signoff draws and checks each of them.

The non-overlapping clock generator (`matchcells.blocks.clockgen.ClockGen`) makes PH1, PH2, the
early phases PH1E and PH2E and their complements from CLK, from own transistor-level gates. It is
drawn, in the signoff configuration, and its bench `clock_phases` holds the non-overlap, the early
lead and the edge to project goals on the extracted cell (see `doc/clockgen_design.rst`). The
z-domain model of the biquad, its capacitor counts and the unit capacitor are in
`matchcells.blocks.biquad_design`, and the signal switch widths and the committed reference come
from `matchcells.characterise.biquad_reference` (see `doc/biquad_note.rst`); `make reference`
rewrites `benches/biquad_reference.toml` and `benches/biquad_reference.inc` (the THD bench's settle
count and amplitude) from it. The design, its floorplan, its layout and its figures are in
`doc/ota_design.rst`.

The SC biquad (`matchcells.blocks.biquad.Biquad`) places two OTAs, the clock generator, two
capacitor arrays, the signal and summing-node switches and the bias mirrors, and `make views`
draws it whole (`matchcells.blocks.biquad_layout`, Section 10 of `doc/biquad_design.rst`).
`make signoff` runs signoff twice: first with the biquad's GDS and LEF named
(`-D biquad_gds=... -D biquad_lef=...`, drc, lvs, pex, lef and rebuilt only), then whole, with the
biquad's rows held to its schematic (`netlist/biquad.spice`) until its benches on the extraction
fit the CI budget. Its benches
are `biquad_response` (corner, output common mode, supply current, settling), `biquad_thd`,
`biquad_psrr` and `biquad_noise`, all sharing `benches/biquad_supply.inc`, and their post scripts
and command benches live in `matchcells.characterise` (`biquad_response`, `thd`, `biquad_psrr`,
`biquad_noise`). `python -m matchcells.characterise.biquad_checks ideal|switches|bias` runs the response
bench on an ideal model against the z-domain reference, the switch time constants at the slow cold
crossing and each OTA's bias current at the three corners. The design and its figures are in
`doc/biquad_design.rst`.

## 2 Set-up and use

The machine needs Python 3.11 or later, the IHP SG13G2 kit under `PDK_ROOT`, ngspice, Magic,
Netgen, KLayout and the `signoff` command. The first `make` makes the project's own Python
environment in `.venv`. The two commands are:

| Command     | What it does                                                                  |
|-------------|-------------------------------------------------------------------------------|
| `make`      | builds every view into `build/` and runs `signoff run signoff/matchcells.toml`, first on the drawn biquad's views |
| `make test` | runs pytest, builds every view, runs the matching checker and the latch-up check, signoff on the drawn biquad and then whole, the OTA hand checks and the check of the first offset samples, and prints the pending list |

`make check-matching` runs the matching checker on every built cell, on the OTA and on the clock
generator. It reads only the GDS and its port labels. Matched sets are sought within each guard
ring, so two separate parts of a block never form one set. A guard ring of logic gates is marked by
the text `logic` on the kit's Exchange0.label layer (190/1) inside it. Every device in a marked ring
is left out of the sets, pairs, arrays and switches, and the ring itself is still checked. The clock
generator marks both of its rings inside its own cell, where the marks stay when the cell is placed
in the biquad. The report lines are listed below.

| Line     | What it reports, and when it fails |
|----------|------------------------------------|
| `set`    | groups of one size that belong together, with the spread of their centroids; fails over 5 nm |
| `array`  | each capacitor array's perimeter dummies, or the dummies at both ends of each MOS row; fails on a missing dummy or an active unit on the edge |
| `switch` | each switch device with its two half-width dummies on the opposite phase; fails on a missing, wrong-width or wrong-phase dummy, both dummies on one side, or a dummy centroid over 5 nm off the main device |
| `split`  | groups that would form a set but sit in different guard rings; always fails |
| `pair`   | more than two lone groups on one net with no single pairing (cross-coupled pairs are resolved first); always fails |
| `logic`  | each guard ring marked as logic, with the number of devices left out; fails on a marker in no guard ring or in a ring with no device, and on any other text on the marker layer |
| `ring`   | each guard ring with the closure of its diffusion and Metal1, and the gates in no closed ring |

A block's `matched()` lists the sets that its own parts place, each with the part's box in the
block's layout and the units of its groups (`Ota` lists its pair, boosters, mirrors and CMFB
array, and `ClockGen` none). `matchcells.checks.expected.missing_sets` compares such a list with the
sets that the checker finds in the block's GDS and names every one that is not found, and its
docstring describes the entries.

`make check-latchup` holds every part of the N+Activ outside NWell, in every built cell, within
the kit's latch-up distance LU.b (20 µm) of a ptap. The ptap is grown in octagons, as the kit's
KLayout deck grows it, to the nearest 10 nm, and each cell's farthest distance is printed with its
place. The deck marks an N+Activ shape only when no part of it comes within the distance, so
signoff's drc passes a row whose far end lies beyond it.

`make gmid` rewrites the gm/ID tables in `src/matchcells/sizing/tables`.

`make check-samples` holds the four samples of the project row `offset_first_samples`, on which
the half-width fault is caught, equal to the first four of the forty of `offset_samples` in the last
signoff run. `make thd-long` runs the biquad's THD bench on a 128-point record at tt.

`make check-hand` compares the OTA's gain and offset from the last signoff run with their hand
values, and `python -m matchcells.characterise.ota_checks op|ac|cm --corner all` prints the OTA's
operating point, its AC figures at 1.5 pF and its common-mode step response at the three corners
(`ac --netlist FILE` runs the AC bench on an extracted netlist at the schematic's operating point).
`python -m matchcells.characterise.floorplan` places the OTA's parts as its layout will place them and
prints their boxes, the block area, the area budget of the filter and the MOS instance count of the
flattened netlist (`--netlist FILE` counts another netlist). `python -m
matchcells.characterise.ota_checks cost [--netlist FILE]` runs one `ota_offset` mismatch sample at tt
and prints its CPU seconds beside the instance count. `python -m matchcells.checks.netcap GDS
NETLIST` compares the capacitance that an extraction gives each port net of the OTA with a hand
value from the drawn metal and field poly, using the area, perimeter and sidewall values of the
kit's Magic extract tech; an extraction with wire resistance has its pieces of a net summed.
`python -m matchcells.checks.twins [--cell biquad] [--extracted NETLIST]` prints the routed Metal3
and Metal4 length of each OTA (or biquad) net beside its twin of the other half, and with an
extracted netlist the capacitance of each. `python -m matchcells.characterise.floorplan --biquad`
prints the drawn biquad's area by kind of part beside the plan's estimate. `make offset` runs the
bench `biquad_offset` (zero input, tt) on the drawn biquad's extraction and on its schematic,
`python -m matchcells.characterise.biquad_offset settle` prints the settle count that the loop's
slowest pole asks for, and `python -m matchcells.characterise.biquad_coupling table --netlist FILE`
prints each summing node's and top plate's extracted capacitance to each clock line with the
offset that the steady-state charge balance gives for it.

`make crossings` runs `ota_dc`, `ota_offset` (five mismatch seeds) and `ota_swing` at the three
CI corners and the eight crossings of the operating conditions, holds each figure to its locked
limit and writes `doc/ota_crossings.rst`. `make margins` takes the OTA's operating point with the
outputs balanced and at both swing ends at the same corners and writes `doc/ota_margins.rst`.
They took 12 and 7 CPU minutes (4 and 2 minutes on four workers) and are not part of
`make test`.

The OTA decks in `benches/` share `ota_supply.inc` (supplies, references and the OTA) and
`ota_clock.inc` (the two-phase clock). The clock starts with both phases closed, so every bench
starts from the settled charge of the CMFB capacitors at any corner.

`python -m matchcells.build --out FOLDER` writes every view of the catalogue into FOLDER (default
`build`), and `--names` prints the cell names. A failed write leaves the earlier views of a cell
in place.

`make commit-views` copies the freshly built netlists and LEFs over the committed ones in
`netlist/` and `lef/`, which signoff holds to the rebuilt views.

## 3 Sign-off

`signoff` is a tool that the project needs and does not contain. Only its last line
`SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, `signoff/pending`, which names every figure not met yet and every
cell, row and fault of the specification not built yet. No release is cut while it holds a row.

## 4 Package layout

The package is `matchcells` under `src/`. Its folders are listed below in the order in which
imports run: a module imports only from its own row and the rows above it, and
`tests/test_imports.py` fails on an import that runs back up.

| Path | Contents |
|------|----------|
| `tech.py`, `spicerun.py` | kit layers, rules, PCells and model paths; ngspice runs |
| `views/` | SPICE and LEF writers, the GDS canvas, the MOS row builder and the grid router |
| `cell.py` | the `Cell` base and the parameter checks |
| `primitives/` | the five primitives, one module each |
| `sizing/` | gm/ID tables and sizing from a specification to widths |
| `blocks/` | the OTA and its layout, the clock generator, the biquad, its layout and its z-domain design model (`biquad_design.py`: charge equations, capacitor counts, unit capacitor) |
| `catalog.py`, `build.py` | the parameter sets that are signed off, and the view builder |
| `checks/` | checks that read drawn views back: matching (`layout`, `rings`, `logic`, `switches`, `matching`), a block's own matched sets against its GDS (`expected`), port labels, twin wire lengths, net capacitance, NMOS distance to a substrate tie (`latchup`) |
| `characterise/` | bench runners and post scripts (`benches`, the OTA and biquad benches), hand checks, the crossings and margins studies, the biquad's time-step model and committed reference, floorplan and cost reports |

Outside `src/`, `benches/` holds the ngspice decks, `signoff/` the sign-off configuration, the
locked limits and the pending list, `netlist/` and `lef/` the committed views, `doc/` the design
reports, and `tests/` the tests with their own inputs in `tests/cases/` and the planted faults in
`tests/faults/`.
