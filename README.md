# odslice

An open 3.3 V cell library for IHP SG13G2 (sg13_hv devices under ThickGateOx) on its own template, one
IO-pad pitch wide, for the predriver and output-driver logic that sits inside a pad ring. Python package and
CLI: layout generation, the kit's own DRC and LVS, extraction, ngspice characterization, LEF / Verilog /
Liberty / datasheet views, and a placed-and-routed strip.

## Two commands

```
make all     # set-up (venv .venv with the packages in pyproject.toml) + the main job: build, LEF, DRC, LVS, Liberty
make test    # the tests (pytest), exactly what CI (.ci/run) runs
```

Needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), `PYTHON_EXE` (a Python with klayout for
the kit's runners, default `/opt/eda/bin/python`) and, on PATH: klayout, magic, netgen, ngspice, openroad, sta,
iverilog. No apt packages are needed beyond those tools. Everything is written to `build/` (git-ignored) except
the committed views in `views/` and the reports in `reports/`.

## CLI

```
odslice tech check                      # our tech-file rules vs the kit's rule JSON, by rule name
odslice build CELL... | build --all     # layout (lclayout first, klayout.db fallback), each cell kit-DRC/LVS checked
odslice drc [CELL...]                   # kit run_drc.py, every rule set, --no_density: cells in context + abutment
odslice lvs [CELL...]                   # kit KLayout LVS against the hand CDL, pass only on a parsed match
odslice char --corner tt_27 --corner ss_125 [--out DIR]
odslice sweep CELL --temps=-40,27,125,150
odslice block demo_predrv               # the committed demo netlist blocks/demo_predrv.v (report in reports/)
odslice block PATH.v [--top NAME] [--period NS] [--out DIR]   # your RTL or gate-level netlist
odslice orfs-platform [--out DIR]       # an OpenROAD-flow-scripts platform folder from the library
odslice orfs-run PATH.v [--platform DIR] [--period NS] [--out DIR]   # ORFS to a final GDS, then kit DRC + LVS + STA
```

Every verb with parallel work (build, drc, lvs, char, sweep, block, orfs-run) takes `--jobs N` (default: one
process per CPU this process may use, i.e. the affinity mask, so `taskset -c 0,1` means two); `tech check` and
`orfs-platform` do no parallel work and take none. In `block`, N sizes the sign-off checks run side by side
(DRC, LVS, STA); OpenROAD itself always runs 4 threads, so a strip's layout does not depend on the machine.
Every verb explains itself with `--help`. Exit codes: 0 done and clean; 1 a check failed
(DRC, LVS, function, timing: the report or run folder is printed); 2 a usage or environment error, one line on
stderr saying what is wrong and what to do. Bad input never changes `views/` or `reports/` (tested for every
verb in `tests/test_cli.py`); the committed Liberty and datasheets are written only from extracted netlists.

Python: `from odslice import Library; Library('odslice').cell('NOR3_X1').datasheet()`.

Environment: `ODSLICE_BUILD` moves the build folder (default `build/`); `ODSLICE_GUARD_<TOOL>=N` sets one
tool's CPU-time hang guard (below); `ODSLICE_NETLIST=cdl|pex` forces the netlist characterized (default: the
extracted one when it exists); `ODSLICE_REUSE=1` resumes an interrupted characterization (only runs that
finished are reused); `ODSLICE_DEBUG=1` shows the traceback of an internal error. Ctrl-C stops every running
simulator and checker.

**No clock decides a result.** A result and a verdict are the same on a fast idle machine and a slow loaded
one: searches are bounded by counts (the stick planner by the column orders and search nodes it examines), the
layout path by the catalog's measured choice (never by how long lclayout took), and every tool (ngspice, the kit
runners, Magic, netgen, lclayout, OpenROAD, ORFS, OpenSTA, yosys, klayout) runs through `odslice/toolrun.py`
to its own end: ngspice by its iteration and step limits, the router by `-droute_end_iter`, placement by its
iteration limits. No wall-clock limit exists anywhere. What stays is a last-resort hang guard per tool on the
CPU time of each of its processes (`prlimit --cpu`, inherited by its children), which load does not stretch,
at least 10x the worst case measured for that tool (`GUARDS` in `odslice/toolrun.py`, the measurement beside
each); when one fires the run ends with an error naming the guard, never with a result. Every run's CPU time
goes to `build/logs/tool_cpu.tsv`. `tests/test_toolrun.py` checks the guards on both sides and that the package
has no wall-clock limit; the stick planner, lclayout and the Liberty are tested on a "slow machine" (a clock
running 100x fast, a CPU-bound competitor on the same core) for the same plan, bytes and Liberty.

## Package: one folder per flow stage

Imports go down the flow only, never up, and no module uses another's private names (`tests/test_structure.py`
walks the imports, with a planted upward import and a planted cycle that it must catch).

| package | what |
|---|---|
| `odslice/paths.py`, `parallel.py`, `toolrun.py`, `errors.py` | the repository and build paths (the one module that knows them); the one process pool (affinity-sized, progress, Ctrl-C); the one runner of external tools (no wall-clock limit, a CPU-time hang guard per tool, CPU time logged); the error type |
| `odslice/tech/` | tech file `sg13g2_tech.py` (rules by kit name, layers), `kit.py` (every kit path), `rowtemplate.py` (pad pitch, site, rows, tap pitch), `corners.py`, `layers.py`, `check.py` (`odslice tech check`) |
| `odslice/library/` | `catalog.py` (one short entry per cell), `cdl.py` (hand CDL reader, kit model ranges), `function.py` (the logic every view derives from) |
| `odslice/layout/` | `draw.py` (primitives), `sticks.py` + `generator.py` (klayout.db path), `lclayout.py` (LibreCell path + post-pass), `drivers.py` (driver blocks) |
| `odslice/verify/` | `runners.py` (kit DRC/LVS, parsed results, verdict cache), `context.py` (context rows, abutment array, batches), `cells.py` (cell DRC/LVS), `kitcopy.py` (XOR), `pex.py` (Magic RC + netgen), `ngspice.py` (the one simulator runner), `function.py` (post-extraction function check) |
| `odslice/build.py` | the one module above layout and verify that chooses a cell's layout path |
| `odslice/char/` | `arcs.py`, `grid.py`, `netlists.py`, `measure/` (one procedure per file: delay, leakage, resim, cdv), `liberty.py` (writer, reader, diff), `characterize.py`, `sweep.py`, `crowbar.py`, `driverbench.py` |
| `odslice/views/` | `lef.py`, `verilog.py`, `datasheet.py`, `readme.py`, `orfs.py` (the ORFS platform folder) |
| `odslice/block/` | `netlist.py`, `floorplan.py`, `openroad.py`, `gds.py`, `sta.py`, `report.py`, `flow.py`, `orfs.py` (a design through ORFS, kit sign-off of its GDS) |
| `odslice/reports/` | `kitcompare.py` |

Tests mirror the packages (`tests/tech`, `tests/layout`, `tests/verify`, `tests/char`, `tests/views`,
`tests/block`, `tests/reports`).

## Template

All numbers below are generated from the tech file `odslice/tech/sg13g2_tech.py` and the kit (a test
requires this table to equal the generated one; `make readme` regenerates it).

<!-- template-table:begin -->
| quantity | value | unit | source |
|---|---|---|---|
| pad pitch (sg13g2_io pad width) | 80.0 | um | kit LEF libs.ref/sg13g2_io/lef/sg13g2_io.lef, every pad MACRO SIZE |
| SITE odslice_hvSite width | 0.5 | um | tech file; = Metal2 pitch |
| sites per pad pitch | 160 |  | pad pitch / site width, exact (checked) |
| row height (SITE height) | 5.88 | um | tech file; 14 x 0.42 tracks |
| gate pitch | 1.0 | um | tech file; >= Gat.a3 + 2 Cnt.f + Cnt.a = 0.83 |
| Metal1 tracks (horizontal) pitch / offset | 0.42 / 0.21 | um | tech file |
| Metal2 tracks (vertical) pitch / offset | 0.5 / 0.0 | um | tech file |
| Metal3 tracks (horizontal) pitch / offset | 0.42 / 0.21 | um | tech file |
| Metal1 rails: VSS at y=0, VDDIO (3.3 V) at y=row height, width | 0.48 | um | tech file; centred on the row edges |
| core VDD (1.2 V) on Metal3: centre y / width | 2.73 / 0.42 | um | tech file; Metal3 track 6 of the row |
| signal pins | Metal2, 0.2 x 0.8 | um | tech file (Mn.a, Mn.d) |
| NWell and pSD: bottom edge y / top edge | 2.52 / 5.88 (mid VDDIO rail) | um | tech file |
| NFET Activ y0..y1 / PFET Activ y0..y1 | 0.46..1.46 / 3.42..5.42 | um | tech file |
| X1 device W: NFET / PFET | 1.0 / 2.0 | um | tech file |
| channel Metal1 tracks (y) | 1.89, 2.31, 2.73, 3.15 | um | template: tracks between the Activ rows |
| TAP width / tie Activ inset | 2.0 / 0.65 | um | tech file (NW.e1) |
| latch-up limit LU.a, LU.b | 20.0 | um | kit rule (max diffusion-to-tie distance) |
| max TAP pitch = 2 (LU - inset) + TAP width | 40.7 | um | template arithmetic |
| TAP pitch used (whole sites, one gate pitch margin) | 39.5 | um | template arithmetic |
| OpenROAD tapcell -distance (rows alternate) | 19.75 | um | tap pitch / 2 |
<!-- template-table:end -->

**SITE width 0.50 um and row height 5.88 um, why.** 80 um (the pad pitch read from the kit) is not a
multiple of the kit core site (0.48 um), so the site is 0.50 um: 160 sites make one pad pitch exactly, and
0.50 um is also a comfortable Metal2 pitch (0.20 + 0.21 = 0.41 min) and half our 1.00 um contacted HV gate
pitch (Gat.a3 0.45 + 2 x Cnt.f 0.11 + Cnt.a 0.16 = 0.83 min). The row height 5.88 um = 14 Metal1/Metal3 tracks
of 0.42 um holds a 1.0 um NFET and a 2.0 um PFET (X1), a four-track Metal1 channel between them (which also
keeps NW.c1/NW.d1 0.62 apart from the NWell edge) and 0.48 um rails with M1.e spacing to the straps.

**Layout paths.** `odslice build` first runs LibreCell's lclayout with our tech file
(`odslice/layout/lclayout.py`; deterministic with PYTHONHASHSEED=0 under `setarch -R`), then a klayout.db
post-pass adds what lclayout cannot express (ThickGateOx, DigiBnd, HV NWell and pSD to mid-rail, the Metal3
core VDD, labelled rails and 0.20 x 0.80 Metal2 pin stripes) and the cell is accepted only when the kit DRC
is zero and LVS matches in its context row. Otherwise the same cell is generated by our own klayout.db
generator below, and `views/layout_paths.json` records which path made each cell and why. lclayout runs to its end with no time limit: the cells it is not
offered (catalog `layout` entries) are a measured choice in `odslice/library/catalog.py`, so no CPU or wall time
decides a path; its CPU-time hang guard (`odslice/toolrun.py`) is an error of the build, never a fallback.

**Cell architecture (klayout.db generator).** A cell is a row of gate columns (one GatPoly column shared by an NFET below and a PFET
above; L 0.45 um over N and 0.40 um over P, Gat.a3/Gat.a4), with shared diffusion between columns. The column
order comes from the hand CDL: `odslice/layout/sticks.py` searches the orders with the fewest diffusion breaks and
routes each net on one Metal1 channel track (a slot's N strap rises to its net's track, the P strap drops to
its track; tracks crossing a slot must lie between them: a small constraint graph with networkx), joins
contiguous gate columns of one net with a GatPoly bar, and only where Metal1 cannot be planar puts an
internal net on a Metal2 lane over the diffusion (AOI/OAI inner nodes). `odslice/layout/generator.py` draws it with
klayout.db. ThickGateOx, NWell, pSD and DigiBnd cover the whole cell to mid-rail, so rows abut and flipped
rows share rails, wells and implants. Logic cells have no ties: TAP cells (well and substrate ties, CLASS
CORE WELLTAP) are placed at the tap pitch above.

**Rule manual 8.1 (DigiBnd).** The PFET Activ ends 0.46 um below the NWell edge at mid VDDIO rail. That is
legal inside DigiBnd (NW.c1 0.31 for digital cells) and the cells carry DigiBnd; toward the channel every
cell keeps the full 0.62 um.

### Rules we design to

<!-- rules-table:begin -->
| rule | value (um, um2) | kind |
|---|---|---|
| Act.a | 0.15 | min |
| Act.b | 0.21 | min |
| Act.c | 0.23 | min |
| Act.d | 0.122 | min |
| TGO.a | 0.27 | min |
| TGO.b | 0.27 | min |
| TGO.c | 0.34 | min |
| TGO.e | 0.86 | min |
| TGO.f | 0.86 | min |
| Gat.a3 | 0.45 | min |
| Gat.a4 | 0.4 | min |
| Gat.b | 0.18 | min |
| Gat.b1 | 0.25 | min |
| Gat.c | 0.18 | min |
| Gat.d | 0.07 | min |
| Gat.e | 0.09 | min |
| NW.a | 0.62 | min |
| NW.b | 0.62 | min |
| NW.c1 | 0.62 | min |
| NW.d1 | 0.62 | min |
| NW.e1 | 0.62 | min |
| NW.f1 | 0.62 | min |
| pSD.a | 0.31 | min |
| pSD.b | 0.31 | min |
| pSD.c | 0.18 | min |
| pSD.d | 0.18 | min |
| pSD.i1 | 0.4 | min |
| pSD.j1 | 0.4 | min |
| pSD.k | 0.25 | min |
| Cnt.a | 0.16 | exact |
| Cnt.b | 0.18 | min |
| Cnt.c | 0.07 | min |
| Cnt.d | 0.07 | min |
| Cnt.e | 0.14 | min |
| Cnt.f | 0.11 | min |
| M1.a | 0.16 | min |
| M1.b | 0.18 | min |
| M1.c1 | 0.05 | min |
| M1.d | 0.09 | min |
| M1.e | 0.22 | min |
| V1.a | 0.19 | exact |
| V1.b | 0.22 | min |
| V1.c | 0.01 | min |
| V1.c1 | 0.05 | min |
| Mn.a | 0.2 | min |
| Mn.b | 0.21 | min |
| Mn.c | 0.005 | min |
| Mn.d | 0.144 | min |
| Vn.a | 0.19 | exact |
| Vn.b | 0.22 | min |
| Gat.a | 0.13 | min |
| TGO.d | 0.34 | min |
| NW.b1 | 1.8 | min |
| NW.c | 0.31 | min |
| NW.e | 0.24 | min |
| pSD.i | 0.3 | min |
| LU.a | 20.0 | max |
| LU.b | 20.0 | max |
| Mn.c1 | 0.05 | min (rule manual only) |
| NW.c1.DigiBnd | 0.31 | min (rule manual only) |
<!-- rules-table:end -->

## Cells

Widths from the committed LEF (`views/odslice.lef`), generated from the layout.

<!-- cells-table:begin -->
| cell | function | sizing | width (um) | area (um2) | layout path |
|---|---|---|---|---|---|
| NAND2_X1 | Y = !(A&B) | X1 network | 3.0 | 17.64 | lclayout |
| NAND2_X2 | Y = !(A&B) | two X1 networks in parallel | 5.0 | 29.4 | lclayout |
| NAND3_X1 | Y = !(A&B&C) | X1 network | 4.0 | 23.52 | lclayout |
| NAND3_X2 | Y = !(A&B&C) | two X1 networks in parallel | 7.0 | 41.16 | lclayout |
| NAND4_X1 | Y = !(A&B&C&D) | X1 network | 5.0 | 29.4 | lclayout |
| NAND4_X2 | Y = !(A&B&C&D) | two X1 networks in parallel | 9.0 | 52.92 | lclayout |
| NOR2_X1 | Y = !(A|B) | X1 network | 3.0 | 17.64 | lclayout |
| NOR2_X2 | Y = !(A|B) | two X1 networks in parallel | 5.0 | 29.4 | lclayout |
| NOR3_X1 | Y = !(A|B|C) | X1 network | 4.0 | 23.52 | lclayout |
| NOR3_X2 | Y = !(A|B|C) | two X1 networks in parallel | 7.0 | 41.16 | lclayout |
| NOR4_X1 | Y = !(A|B|C|D) | X1 network | 5.0 | 29.4 | lclayout |
| NOR4_X2 | Y = !(A|B|C|D) | two X1 networks in parallel | 9.0 | 52.92 | lclayout |
| AOI21_X1 | Y = !((A1&A2)|B) | X1 network | 4.0 | 23.52 | lclayout |
| AOI22_X1 | Y = !((A1&A2)|(B1&B2)) | X1 network | 5.0 | 29.4 | lclayout |
| AOI211_X1 | Y = !((A1&A2)|B|C) | X1 network | 5.0 | 29.4 | lclayout |
| OAI21_X1 | Y = !((A1|A2)&B) | X1 network | 4.0 | 23.52 | lclayout |
| OAI22_X1 | Y = !((A1|A2)&(B1|B2)) | X1 network | 5.0 | 29.4 | lclayout |
| OAI211_X1 | Y = !((A1|A2)&B&C) | X1 network | 5.0 | 29.4 | lclayout |
| INV_X1 | Y = !A | 1 parallel X1 devices | 2.0 | 11.76 | lclayout |
| BUF_X1 | Y = A | stage 1 X1, stage 2 X1 | 3.0 | 17.64 | lclayout |
| INV_X2 | Y = !A | 2 parallel X1 devices | 3.0 | 17.64 | lclayout |
| BUF_X2 | Y = A | stage 1 X1, stage 2 X2 | 4.0 | 23.52 | lclayout |
| INV_X4 | Y = !A | 4 parallel X1 devices | 5.0 | 29.4 | lclayout |
| BUF_X4 | Y = A | stage 1 X2, stage 2 X4 | 7.0 | 41.16 | lclayout |
| TIEHI | Y = 1 | NFET diode + PFET pull-up | 2.0 | 11.76 | lclayout |
| TIELO | Y = 0 | PFET diode + NFET pull-down | 2.0 | 11.76 | lclayout |
| TAP | - | NWell tie to VDDIO, substrate tie to VSS | 2.0 | 11.76 | klayout.db |
| PREDRV_X1 | PG = !(A&OE); NG = !(A|!OE) | pre-skewed: PG NAND2 Wp 2.0 / Wn 0.5 series, NG NOR2 Wn 1.0 / Wp 1.0 series; for an output pair Wp 40 / Wn 20 um | 6.0 | 35.28 | lclayout |
| PREDRV_X4 | PG = !(A&OE); NG = !(A|!OE) | four PREDRV_X1 networks in parallel; for an output pair Wp 160 / Wn 80 um | 21.0 | 123.48 | klayout.db |
| PREDRV_X8 | PG = !(A&OE); NG = !(A|!OE) | eight PREDRV_X1 networks in parallel; for an output pair Wp 320 / Wn 160 um | 37.0 | 217.56 | klayout.db |
| PREDRV_BAL_X1 | PG = !(A&OE); NG = !(A|!OE) | balanced (no skew) reference: NAND2 Wn 1.0 series / Wp 1.5, NOR2 Wn 0.35 / Wp 2.0 series | 7.0 | 41.16 | klayout.db |
| ANTENNA_X1 | - | one N+/pwell antenna diode (kit dantenna) from A to VSS | 3.0 | 17.64 | klayout.db |
| FILL1 | - | 1 site(s) | 0.5 | 2.94 | klayout.db |
| FILL2 | - | 2 site(s) | 1.0 | 5.88 | klayout.db |
| FILL4 | - | 4 site(s) | 2.0 | 11.76 | klayout.db |
| FILL8 | - | 8 site(s) | 4.0 | 23.52 | klayout.db |
| INV_X8 | Y = !A | 8 parallel X1 devices | 9.0 | 52.92 | klayout.db |
| BUF_X8 | Y = A | stage 1 X2, stage 2 X8 | 11.0 | 64.68 | klayout.db |
| BUF_X16 | Y = A | stage 1 X4, stage 2 X16 | 21.0 | 123.48 | klayout.db |
| NAND2_X4 | Y = !(A&B) | four X1 networks in parallel | 9.0 | 52.92 | klayout.db |
| NOR2_X4 | Y = !(A|B) | four X1 networks in parallel | 9.0 | 52.92 | klayout.db |
| MUX2_X1 | Y = (A&!S)|(B&S) | S inverter, AOI22 X1 network, output inverter X1 | 7.0 | 41.16 | lclayout |
| XOR2_X1 | Y = (A&!B)|(!A&B) | NOR2 X1 + AOI21 X1 network | 6.0 | 35.28 | lclayout |
| XNOR2_X1 | Y = (A&B)|(!A&!B) | NAND2 X1 + OAI21 X1 network | 6.0 | 35.28 | lclayout |
| DFF_X1 | Q <= D at rise of CK | master-slave, clocked inverters and keepers, two local clock inverters | 14.0 | 82.32 | lclayout |
| DFFR_X1 | Q <= D at rise of CK; clear !RN | master-slave as DFF_X1; RN sets both latches through unclocked paths | 20.0 | 117.6 | lclayout |
| DLATCH_X1 | latch: Q = D while G | clocked inverter in, clocked keeper, one local clock inverter | 7.0 | 41.16 | lclayout |
| LSUP_X1 | Y = A | lv inverter 0.4/0.8 on VDD, HV pull-downs 4 x 0.75, latch PFETs 0.30, output X1 | 14.0 | 82.32 | klayout.db |
| LSUP_X4 | Y = A | lv inverter 0.4/0.8 on VDD, HV pull-downs 4 x 0.75, latch PFETs 0.30, output X1 then X4 from the other latch node | 19.0 | 111.72 | klayout.db |
| LSUP_EN_X1 | Y = A&EN | lv inverter 0.4/0.8 on VDD, HV pull-downs 4 x 0.75, latch PFETs 0.30, output NOR2(X, !EN): EN = 0 holds Y = 0 (also with VDD off) | 17.0 | 99.96 | klayout.db |
<!-- cells-table:end -->

Views per cell: hand CDL `cells/NAME.cdl`, layout source (`odslice/layout/sticks.py` + `odslice/layout/generator.py`), LEF
(`views/odslice.lef`), Verilog with specify (`views/odslice.v`), Liberty per corner (`views/odslice_CORNER.lib`),
datasheet (`views/datasheets/NAME.md`).

## Verification

- DRC: the kit's `run_drc.py --no_density --mp=1` with every rule set (never `--disable_extra_rules`);
  violations counted per rule from the `.lyrdb`. Cells are checked in their row context (TAP | cell | TAP; a
  TAP beside an inverter; a FILL between TAPs beside an inverter) and in an abutment array (every row cell next
  to every other, TAPs at the tap pitch, flipped rows sharing rails). Rows are checked in batches: many rows
  in one GDS (each row its own cell tree, 20 um apart), one kit run per CPU; each violation maps back to its row
  by the cell it lies in (deep mode) or by position, and a marker that cannot be placed fails every row of the
  batch (`verify/cells.py`, tested with a planted fault among clean rows). The kit runner's start-up dominates a
  small row, so the cost grows far slower than the cell count.
- One honest pass per run: a verdict is stored under the hash of exactly what was checked (GDS bytes without
  timestamps, netlist, top cell, deck file), so the build's acceptance check and the verification step share
  it; any changed byte is a new check (`verify/runners.py`). The build checks every cell it writes (lclayout
  layouts before acceptance, klayout.db drawings and fallbacks after) and exits 1 if one is not clean; a broken
  environment (no `PYTHON_EXE`, an unfinished runner) is an error, never a reason to switch layout paths.
- LVS: the kit's `run_lvs.py` on the same context rows against the hand CDLs; pass only on a match read from
  the `.lvsdb`.
- No kit copy: Activ, GatPoly and Metal1 of every cell XOR-compared with every sg13g2_stdcell cell.
- LEF against GDS: every LEF pin rectangle must lie on the GDS pin shape of the same name and layer
  (`lef.check_pins`).
- Every check has a damaged-copy test that must make it fail (tests/; KLayout Python damage in
  `tests/damage.py`, damaged copies in `tests/cases/damaged/`): Metal1 and GatPoly spacing and NWell enclosure
  (DRC names M1.b, Gat.b, NW.c1.dig); inputs swapped in AOI21_X1, OAI211_X1 and PREDRV_X1 (LVS names both
  pins); the shared diffusion of a series node cut in OAI22_X1, NAND3_X1 and AOI211_X1 (LVS device/net
  mismatch; the split OAI22_X1 node also fails the function check); the only gate contact of INV_X1 removed;
  the Metal3 VDD track shorted to the VDDIO rail in INV_X2, PREDRV_X1 and in the block (LVS: one net with both
  pins); a TAP without its NWell tie; a LEF pin moved 1 um; a Liberty delay halved (regeneration diff and
  re-simulation); a wrong Verilog function; a kit cell planted among ours (XOR).

## Extraction, function and characterization

- Extraction: Magic RC (`odslice/verify/pex.py`, `odslice/tcl/pex.tcl`) of every cell into `build/pex/CELL.spice`,
  pins in CDL order; device count, W and L checked against the CDL and netgen LVS. Logic cells have no ties:
  the extracted wrapper ties the NWell to VDDIO and the substrate to VSS (as the TAP cells do in a row).
  ANTENNA_X1: the dantenna diode is checked for W, L, area and perimeter (netgen: w, l). Its layout opens DigiBnd
  with the ThickGateOx window (the kit's Magic reads DigiBnd as an isolated substrate and sized a diode inside it
  as the 2.245 um square of that region), and it is extracted without extresist (C and devices only): Magic 8.3's
  resistance extraction segfaults on a one-terminal device, and a one-port, one-diode net has no resistor
  network to compute (reasons and measurements in the `pex.py` docstring).
- Function after extraction (`odslice/verify/function.py`): ngspice walks every input state and every single-input
  transition at tt_27 and ss_125 and compares the settled output with the catalog function (TIE cells: DC
  level; TAP/FILL: ports, no devices, and the bulks they tie in a row; ANTENNA_X1: leakage only, at most 10 nA,
  with A at VSS and at VDDIO, and at least 10 nA out of A at VSS - 0.8 V).
- Corners (`odslice/tech/corners.py`; characterization in `odslice/char/`):

| corner | models | VDDIO | VDD (core) | temperature | status |
|---|---|---|---|---|---|
| tt_27 | mos_tt | 3.3 V | 1.2 V | 27 C | committed Liberty, regenerated byte-identically in CI |
| ss_125 | mos_ss | 3.0 V | 1.08 V | 125 C | committed Liberty, regenerated byte-identically in CI |
| ff_m40 | mos_ff | 3.6 V | 1.32 V | -40 C | committed Liberty from `make char-ff`, read by OpenSTA in CI |
| ss_150 | mos_ss | 3.0 V | 1.08 V | 150 C | committed Liberty from `make char-150`, informative (header says so), read by OpenSTA in CI |

- Liberty: NLDM 7x9, input slew 0.02..2 ns (20-80 %) x load 2 fF..2.5 pF (pad-side loads; the last load is
  just beyond the largest max_capacitance, BUF_X4 at ff_m40), delay at 50 %;
  input capacitance, leakage per input state, internal power; rounded to 4 significant digits so that
  regeneration is byte-identical (tested in CI on both committed corners). Characterized on the extracted
  (Magic RC) netlists; the extractor's element order varies from run to run, so `pex.canonical()` sorts and
  renames the R and C elements (without it the 4th digit moved), and Magic runs twice with the coupling
  capacitances of its .ext sorted in between: extresist sums them in file order, which follows Magic's heap, so
  another kernel release moved a node capacitance in its last digit and CI's Liberty differed (a test extracts
  as on another kernel, with a damaged copy without the sort). The arc bench lets ngspice's truncation-error
  control place the steps on the edges (`chgtol` 1e-17 C; the default 1e-14 C is above a cell node's charge) with
  at most 150 steps per window: within 0.5 % of 4000-8000-step references, where 1000 fixed steps missed fast
  output edges after slow inputs by up to 1.9 %, at 1/1.4 to 1/2 of the CPU. Byte identity holds between x86-64
  machines whose CPUs have FMA and AVX2: glibc's libm picks its exp/log code by CPU feature, and masking FMA
  (`GLIBC_TUNABLES=glibc.cpu.hwcaps=-FMA`) moved ngspice results in the 6th digit. One ngspice thread per run
  (`set num_threads=1`): ngspice's OpenMP threads spin-wait, and one run per core oversubscribed the machine
  (a 5 s bench took over 8 minutes). Read back by liberty-parser and by OpenSTA without a warning (all four
  corners).
- State-dependent arcs: every side-input state that sensitizes an input -> output pair is simulated (all states
  of a pair in one ngspice run); a pair with several states (AOI/OAI: e.g. AOI21 B with A1A2 = 00, 01, 10) gets
  a `when` arc (and sdf_cond) per state and an unconditional arc whose tables are the per-entry maximum of the
  states (timing_sense non_unate where the senses differ, as the kit's xor2). A test reads every corner back and
  requires the default not to be faster than any state at off-grid points; a copy whose default is the first
  state's (the old single-state arc) is caught.
- Limits: max_transition 2 ns (the largest input slew) on every pin; each output's max_capacitance is the load
  at which its slowest transition at input slew 2 ns reaches 2 ns, interpolated in the measured table (tested
  against the read-back tables, with a damaged copy claiming 0.5 pF).
- Re-simulation: every arc of every cell in every state, at both committed corners, by an independent PWL bench
  at one seeded off-grid point per run (the seed derives from the committed tt_27 tables unless
  `ODSLICE_RESIM_SEED` names one), within 5 %; a halved delay is caught. A miss must stand in `reports/unmet.md`
  and may not exceed the figure recorded there.
- Sequential cells (DFF_X1, DFFR_X1 with asynchronous active-low RN, DLATCH_X1 transparent high;
  `odslice/char/measure/sequential.py`, `odslice/char/liberty_seq.py`, bench `benches/seq.j2`): clock-to-Q (and
  the latch's D-to-Q, the clear arc RN -> Q) over the 7x9 grid of clock slew x load; setup/hold and
  recovery/removal as 2x2 constraint tables at data and clock slews 0.05 and 2 ns, each the smallest separation
  at which the intended value is captured with clock-to-Q at most 10 % above its value at a generous separation
  and held to the end (for removal also no pulse: Q within 10 % of VDDIO of 0 at every point from the clock edge
  on), found by bisection (11 halvings, all open searches of a cell in one ngspice run per step);
  minimum pulse widths (clock high/low, clear low) the same way; clock pin capacitance and clock internal power
  from the clock toggling without an output change. `ff` / `latch` groups read by OpenSTA and mapped by yosys
  `dfflibmap`. An independent plain deck (tests/char/test_sequential.py) re-measures one clock-to-Q (off-grid)
  and one setup value per flip-flop within 10 %, and a halved setup is caught. After extraction a sequence test
  (capture, hold while D moves, 100 ns static hold, clear in either clock phase; `odslice/verify/sequence.py`)
  runs at tt_27 and ss_125. For the clear it also toggles CK while RN is held low, at both ends of the slew range
  (0.02 and 2 ns, D = 1 and 0), and Q must stay within 10 % of VDDIO of 0 at every simulated point while RN is
  low, not only at the samples. DFFR_X1's reset acts on both latches through unclocked paths (cells/DFFR_X1.cdl),
  so no clock edge can move Q while RN is low. `tests/verify/test_clear.py` runs these clear cases after
  extraction at all four corners, with a release of RN after a CK edge at every point of the removal table: at
  the Liberty's removal time plus the re-simulation's tolerance (10 % of the value, at least 5 ps, as for setup),
  Q must hold 0 with no pulse. The earlier circuit, where RN acted only through the clocked keepers
  (`tests/cases/dffr_clocked_clear.cdl`), and a Liberty copy with the removal values doubled must fail it.
  Verilog models with `$setuphold`, `$recrem`, `$width` and a notifier run the same
  sequence in iverilog (`-gspecify`; iverilog 13 parses the checks but does not evaluate them, so a test compares
  their values with the Liberty).
- Predrivers: PREDRV_X1 / PREDRV_X4 / PREDRV_X8 (two outputs PG, NG; PG = !(A&OE), NG = !(A|!OE)) go through
  the same flow as every cell (lclayout for X1; X4 and X8 by the klayout.db stick generator, as lclayout finds no
  placement in 60 s). PREDRV_X8 (for INVDRV_X8's gates, P 320u / N 160u) is eight X1 NAND2/NOR2 networks with
  OE_N from two X2 inverters: 34 gate columns, 37.0 um, so it fits between two TAPs at the tap pitch (LU.a; with
  four X1 inverters it was 39.0 um and the context row failed LU.a). The NOR2 series PFETs were widened from 0.5 to 1.0 um: with 0.5 (and 0.75) NG needed more than 1.2 ns
  to reach 90 % into 10 fF at ss_125 and the post-extraction function check failed. PREDRV_BAL_X1 is the
  balanced reference of the crowbar report (not used in the block).
- Reports: `reports/temperature.md` (`make temperature`: delay and leakage of every cell from -40 to 150 C at the
  ss and ff models, the slowest corner per cell, inversions, the ff_m40 -> ss_125 spread; plot in
  build/temperature; CI regenerates the INV_X1 rows), `reports/demo_predrv.md` (`make block`),
  `reports/crowbar.md` (`make crowbar`, regenerated and compared in CI), `reports/kit_comparison.md` (`make kit-compare`, regenerated and compared in CI).

## Level shifters

`LSUP_X1`, `LSUP_X4` (Y = A) and `LSUP_EN_X1` (Y = A & EN) take A from the 1.2 V core: a thin-oxide inverter
(sg13_lv_nmos / sg13_lv_pmos, L 0.13, outside ThickGateOx; the PFET in an NWell island tied to the Metal3 VDD by a
Via1-Via2 stack) drives a cross-coupled HV latch (pull-downs 4 x 0.75 um, latch PFETs 0.30 um) and an HV output stage
on VDDIO. EN (VDDIO side, active high) holds Y = 0 whatever the core does, also with VDD off. The LV NFET and
the islanded LV PFET sit side by side near the bottom of a 5.65 um core-side zone, so that a VDDIO NWell strip 1.68 um
tall runs along the top edge: rows then meet edge to edge as with every cell, the VDDIO well stays one region for
LU.a, and the nBuLay the kit deck generates from NWell (sized -1.495 / +0.495 um) has no notch when two level
shifters meet across a shared VDDIO rail (measured: a 0.62 um strip gave NBL.b in the abutment array, no strip gave
NW.a / NW.b / pSD.b / LU.a). Layout:
`odslice/layout/levelshifter.py` (klayout.db, our own drawing; the kit's `sg13g2_LevelUp` was studied, the XOR check
covers it); catalog kind `ls` with `domain={'A': 'VDD'}`; the frame check knows the island and the ThickGateOx hole.

- DRC: the kit deck in context and in the abutment array, plus our own NW.b1 (`verify/wells.py`: the kit's NW.b1 is
  silent on cells with devices, its connectivity joins source and drain through the channel; a device-less probe
  shows the rule itself works). Damaged copies: ThickGateOx over the LV gates, ThickGateOx shifted (kit DRC); island
  moved, island widened toward the edge, VDDIO NWell widened toward the island (our NW.b1); Via2 of the VDD stack cut,
  island tie cut, island merged into the VDDIO NWell, EN/Y swapped (LVS).
- Characterization: A swings 0..VDD in every bench (thresholds at VDD/2, input capacitance per VDD), the LV models
  are loaded beside the HV ones; Liberty with `is_level_shifter`, `level_shifter_type : LH`, pg_pins VDD / VDDIO / VSS,
  `std_cell_main_rail` on VDDIO, A `related_power_pin : VDD` with `input_voltage_range`, Y on VDDIO with
  `output_voltage_range`, a VDD internal_power group (`liberty.check_level_shifters`, with damaged copies).
- `make levelshifters` (`odslice/char/levelshift.py`, `odslice/reports/levelshifters.py`): function after extraction,
  delay, duty-cycle distortion at 100 MHz and the lowest VDD that still switches at the four corners, mos_sf / mos_fs
  and the supply skews VDD 1.08 / VDDIO 3.6 and 1.32 / 3.0; power sequencing with VDD off (output, VDDIO current at
  5 and 10 us, power-down, VDD-ramp glitch) -> `reports/levelshifters.md` and `.json` (the datasheets quote it).
  The post-extraction function check at the library's 2 ns step (every output within 10 % of its rail at 60 % of
  the step, 1.2 ns after the input edge, and at its end; 10 fF, LSUP_X4 40 fF) is missed at the slow corners
  (reports/unmet.md); every corner passes at the 100 MHz half period (5 ns).
- The demo block takes every input through a level shifter (LSUP_X4 for CK and TEST, LSUP_EN_X1 for D[4], D[5]
  gated by the bank enable), so its VDD stripes carry the core stage's current; a copy with a level shifter cut off
  the VDD stripe fails LVS. `reports/kit_comparison.md` compares LSUP_X1 with `sg13g2_LevelUp`.

## A design of your own: `odslice block PATH.v`

`odslice block PATH.v|.sv [--top NAME] [--period NS] [--out DIR]` takes RTL or a gate-level netlist of our
cells (decided by reading it with yosys: yosys-internal cells or processes mean RTL) to a strip one pad pitch
wide, signed off the same way as the demo. Outputs go to `build/block/TOP/` (or `--out`); only the committed
demo writes into `reports/`.

- RTL: yosys (`odslice/block/synth.py`, script `odslice/tcl/synth.ys.j2`): `read_slang` (fallback
  `read_verilog -sv`), hierarchy, flatten, `check -assert` (an undriven wire is an error naming it), `synth`,
  `abc -liberty views/odslice_ss_125.lib` with `-dont_use` on every cell that is not a single-output logic cell
  (PREDRV*, TAP, FILL*, TIEHI/TIELO, reference cells), `splitnets` before `opt_clean -purge` (alias bits
  left inside internal buses by arithmetic would otherwise get a buffer whose output nothing reads, a floating
  output that LVS reports as an extra layout pin; tested with a planted template without it), `hilomap`
  (TIEHI/TIELO), `insbuf` (BUF_X1 for feed-throughs). Registers map onto DFF_X1 / DFFR_X1 (`dfflibmap`); one
  with both an asynchronous set and reset has no cell and is an error.
- Netlists (including yosys's own output and OpenROAD's routed netlist) are read by yosys, then checked: every
  cell input driven, one driver per net, no unknown cell or pin, ports that differ only in case or are named
  like a supply rejected; inputs no cell reads are listed in the report.
- OpenROAD: after global placement `repair_design`, then `repair_timing -setup` (0.05 ns margin, no buffer
  removal) at ss_125 with the same dont_use list; LVS compares against a CDL written from the routed netlist.
- Timing: a clock of `--period` ns (default 10) on the ports that clock the flip-flops (ideal: no clock tree
  yet), or a virtual clock for a combinational strip; input/output delay 20 % of the period each. OpenSTA runs
  at tt_27, ss_125 and ff_m40 (`odslice/block/sta.py`, Tcl `odslice_report_corner_timing` in
  `odslice/tcl/util.tcl`) and prints, per corner and side, OpenSTA's own worst slack over every path group
  (`sta::worst_slack -max/-min -corner`), the worst path of each group (`find_timing_paths -path_group`: each
  clock group, `asynchronous` for recovery / removal, ...) and the max transition / capacitance violators.
  `read_timing` reads that as a whole: the worst setup-side and hold-side slack is the least over all groups,
  and it must equal OpenSTA's worst slack; a corner missing, a number that does not read, the two disagreeing or
  the violators not adding up to OpenSTA's count is exit 2 (never a pass). Exit 1 when the worst setup or hold
  slack is negative at any corner, when a corner times nothing, or on any max transition / capacitance
  violation; the last lines printed name the failing path with its group and check, and the report lists each
  group's worst path at every corner. DRC or LVS failures exit 1 as before. Tests: the reader and verdict on
  reports whose groups come in both orders, one corner and one side failing alone, the gate at 0 and -0.001 ns,
  and patched copies of the package (first group, best group, no cross-check, a tolerance below zero) that must
  fail them (`tests/block/test_timing_reader.py`); end to end, `tests/cases/rtl/areset_acc.v` at 2.5 ns (a
  register-to-register path fails, the recovery passes: exit 1 naming it), `areset_decode.v` at 1.5 ns (the
  decoded clear's recovery fails, every register path passes: exit 1) and `areset_acc.v` at 4.5 ns (every group
  met: exit 0), each also timed by OpenSTA's plain `report_checks` read by the test's own parser, which must give
  the verdict's worst slacks (`tests/block/test_timing_groups.py`).
- Power grid: `pdngen -skip_trim` (the trim removed the VDDIO straps of one- and two-row strips, whose single
  VDDIO rail made them look like stubs); one row gets one Metal3 VDD stripe.
- LVS pins are compared case-insensitively (the kit's CDL reader upper-cases the schematic), so lower-case
  ports match; a renamed port still fails (tested).
- Installed from a wheel (`pip install .`), the package carries `cells/`, `views/` (LEF, Liberty, Verilog)
  and `blocks/` as package data (`setup.py`), and `odslice/paths.py` finds them there; the build folder is then
  `./build` of the working directory (the cell GDS come from `odslice build --all` there, or `ODSLICE_BUILD`).
  Tested by building a wheel and installing it into a fresh venv without any registry.

| design (tests/cases/rtl) | what | cells | rows | period | slack tt_27 / ss_125 |
|---|---|---|---|---|---|
| padbank_ctrl.v | two modules, lower-case ports, buses, constant output, feed-through | 19 | 2 | 10 ns | 5.03 / 4.51 ns |
| test_mux.sv | SystemVerilog mux + parity (run from the installed wheel in the test) | 23 | 2 | 10 ns | 4.71 / 4.01 ns |
| parity_row.v | 8-bit parity tree on XOR2 cells, fan-out to five outputs; -0.17 ns at ss_125 as placed, repair_timing buffers it to >= 0 | 13 | 2 | 4.0 ns | 0.93 / 0.19 ns |
| parity_row.v | the same at a period it cannot make: exit 1 | 13 | 2 | 2.0 ns | - / -0.99 ns |
| gate_row.v | 4-bit parity gating six outputs: the one-row design | 9 | 1 | 5.0 ns | 1.47 / 0.61 ns |
| areset_acc.v | 4-bit accumulator acc <= 3 acc + d, asynchronous reset from its port; register path -0.97 ns at ss_125, recovery +2.40 ns: exit 1 | 28 | 5 | 2.5 ns | 0.21 / -0.97 ns |
| areset_acc.v | the same, every group met: exit 0 | 28 | 5 | 4.5 ns | 2.12 / 0.92 ns |
| areset_decode.v | 4-stage shift register cleared by the parity of a 32-bit word; recovery -0.55 ns at ss_125, register paths met: exit 1 | 35 | 6 | 1.5 ns | 0.05 / -0.55 ns |

Times per design (8-core machine at load 19-28, so several times slower than a quiet machine): synthesis 1-4 s,
OpenROAD (place, repair, route) 5-25 s, sign-off (kit DRC with every rule set, LVS, STA in parallel) 113-148 s,
almost all of it the kit DRC; the demo at load 14-22: 0.2 s, 11 s, 85 s.

## OpenROAD-flow-scripts: a platform folder generated from the library

`odslice orfs-platform [--out DIR]` (`make orfs-platform`; `odslice/views/orfs.py`, templates
`odslice/tcl/orfs_*.j2`) writes an ORFS platform into `build/orfs/platform` (never committed; regenerate it after
the views change):

| file | from |
|---|---|
| `config.mk` | `TECH_LEF` (the kit's `sg13g2_tech.lef`), `SC_LEF` (`views/odslice.lef`), `TYP/SLOW/FAST_LIB_FILES` (tt_27 / ss_125 / ff_m40; `LIB_FILES` = slow, as `odslice block`), `GDS_FILES` (every LEF macro's GDS, checked against its LEF MACRO first), `PLACE_SITE odslice_hvSite`, `TIEHI/TIELO Y`, `BUF_X1` as the minimum buffer and ABC driver, `FILL8..FILL1`, `DONT_USE_CELLS` (every cell that is not a single-output logic cell or a flip-flop / latch: TAP, FILL, TIEHI/TIELO, PREDRV*), `DONT_BUFFER_PORTS 1`, Metal2-Metal5 routing, IO pins on Metal2/Metal3 |
| `tapcell.tcl` | TAP at both row ends and every 39.5 um (`tapcell -distance 19.75`), then the block flow's TAP corner fix |
| `pdn.tcl` | the block flow's grid: VSS / VDDIO Metal1 followpins, the 1.2 V VDD Metal3 stripe of every row, Metal4 VSS/VDDIO/VDD straps joining the rows (the straps are the block's supply pins, so ORFS's GDS labels them for LVS); `pdngen` gets `-skip_trim` (one- and two-row strips lose their VDDIO straps without it) |
| `make_tracks.tcl`, `setRC.tcl`, `odslice_util.tcl`, `cells_latch.v` | the template's tracks; Metal3 wire RC; the block flow's Tcl helpers (template check: site, whole rows, lowest row R0); yosys latch map onto DLATCH_X1 |
| `odslice.lyt`, `sg13g2.map`, `sg13g2.lyp` | the kit's KLayout technology with the kit's layer map (ORFS's DEF + GDS merge) |
| `platform.json` | every file's sha256: `orfs-run` refuses a platform that is incomplete or was edited, with one line |

A user runs their design with it as with any ORFS platform:

```
make -f $FLOW_HOME/Makefile PLATFORM_DIR=build/orfs/platform DESIGN_CONFIG=my/config.mk WORK_HOME=my/work
```

where the design config sets `PLATFORM = odslice` and a `DIE_AREA` / `CORE_AREA` one pad pitch (80 um) wide with the
core a whole number of 5.88 um rows (tapcell.tcl and pdn.tcl stop with `ODSLICE_ERROR` otherwise).
`odslice orfs-run PATH.v` does exactly that (`make orfs` runs `tests/cases/rtl/gate_row.v`): it sizes the strip
as `odslice block` does (odslice's yosys step, for the row count and the SDC only; ORFS synthesizes the RTL
itself), writes `config.mk` (`odslice/tcl/orfs_design.mk.j2`), runs ORFS to `6_final.gds` with `WORK_HOME` under
`build/orfs/runs/TOP/work` (nothing is written under `$FLOW_HOME`; tested), then the kit DRC (every rule set,
`--no_density`, the parsed `_full.lyrdb`) and the kit LVS (`--run_mode=deep`, the parsed lvsdb) of that GDS
against a CDL written from ORFS's `6_final.v`, and OpenSTA on ORFS's `6_final.odb` with the SDC of its last step
(`6_final.sdc`, or `6_1_fill.sdc` when the final report is skipped) at
tt_27, ss_125 and ff_m40, read and judged exactly as `odslice block` does (worst setup and hold slack over every
path group, max transition, max capacitance; the report lists each group's worst path). ORFS's own `make drc` /
`make lvs` are not used. Exit 1 when DRC, LVS or timing fail, with the report path; a copy of the final SDC with
a twentieth of the period fails the timing verdict at every corner (tested).

| design | ORFS (synthesis to final GDS) | kit DRC + LVS | result |
|---|---|---|---|
| gate_row.v, 1 row, 5 ns | 59 s (6 cores, quiet machine); 110 s on 2 cores with other jobs running | 25 s; 52 s on 2 cores | DRC 0, LVS match |

ORFS's steps themselves take about 45 s of it (CTS 10 s with no clock to build, the final report 10 s); the rest
is ORFS's make start-up per step. Tests: `tests/views/test_orfs_platform.py` (contents against the library and
template; a missing LEF, a wrong `PLACE_SITE`, a missing TAP cell and an edited `pdn.tcl` are each refused with
one line, exit 2) and `tests/block/test_orfs.py` (gate_row through ORFS: DRC 0, LVS match, pad-pitch width, TAP and
fillers placed, supply labels on Metal4, nothing under `$FLOW_HOME`; a damaged copy of the final GDS with VDD
shorted to VDDIO and a Metal1 sliver fails both DRC and LVS): 189 s on 2 cores.

## Output drivers (hard blocks)

`odslice/layout/drivers.py` draws the pad output stages with klayout.db (the CML loads are the kit's rppd PCell,
run in `klayout -zz`); hand CDLs in `cells/drivers/`; kit DRC (all rule sets) zero and kit LVS match in CI
(`tests/layout/test_drivers.py`, with damaged copies: PAD label moved, drain vias removed, load terminal cut,
OUTP/OUTN swapped, mirror diode cut, Metal1 sliver):

| block | what | devices | load (stated) | predriver |
|---|---|---|---|---|
| INVDRV_X1 | CMOS push-pull | sg13_hv_pmos 40/0.40 (8 x 5u), sg13_hv_nmos 20/0.45 (4 x 5u) | 50 ohm to VTT = 1.65 V + 5 pF | PREDRV_X1 |
| INVDRV_X4 | CMOS push-pull | pmos 160/0.40 (16 x 10u), nmos 80/0.45 (8 x 10u) | 50 ohm to VTT + 5 pF | PREDRV_X4 |
| INVDRV_X8 | CMOS push-pull | pmos 320/0.40 (32 x 10u), nmos 160/0.45 (16 x 10u) | 50 ohm to VTT + 5 pF | PREDRV_X8 |
| ODDRV_X1 | open-drain pull-down | nmos 20/0.45 (4 x 5u) | 1 kohm off-chip pull-up to VDDIO + 5 pF | PREDRV_X1 (NG) |
| ODDRV_X4 | open-drain pull-down | nmos 80/0.45 (8 x 10u) | 250 ohm off-chip pull-up to VDDIO + 5 pF | PREDRV_X4 (NG) |
| CMLDRV | class A current-mode: NMOS pair + tail, rppd loads, on-chip bias | pair 2 x 40/0.45, tail 80/1.0 mirrored from a diode-connected 9.8/1.0 on pin IREF (8.16:1, centred for the tail's lower Vds), rppd 10u x 3.6u = 100 ohm | on-chip loads + 2 pF per output; IREF = 0.5 mA (stated reference current) | differential input |

Views: `views/odslice_drivers.lef` (CLASS BLOCK macros written from the GDS, prBoundary at the origin, pins on
the labelled metal, OBS for all other Metal1/Metal2; every block narrower than one pad pitch, 80 um from the kit
IO LEF; `tests/views/test_driver_lef.py` compares every LEF pin with the GDS pin shape, with moved-pin,
moved-label and too-wide copies) and `views/odslice_drivers_{tt_27,ss_125}.lib` (`make driver-lib`,
`odslice/char/driverlib.py`: input pin capacitances, the arcs input -> PAD over 3 input slews x 3 load
capacitances with the stated termination, the output pin's load range as min/max_capacitance; OpenSTA reads them
without a warning and times PREDRV_Xn + INVDRV_Xn from A to PAD, `tests/char/test_driverlib.py`).

`make drivers` (CI regenerates and compares) measures on the extracted blocks at tt_27 and ss_125
(`make drivers-ff`, `make drivers-150` for the others, into build/): settled VOL/VOH and swing, average supply
current at 50 Mb/s, delay, 10-90 % edge, the PRBS5 eye on a sqrt(2) rate grid until it closes (the maximum rate
with the eye open to 60 % of the swing and the next rate, measured closed), and the supply sensitivity
S = (dVo/dVDD)/(Vo/VDD) (the current-mode text's eq. 1.12) of the swing for a 1 % VDDIO step; CMLDRV's tail
current and swing at all four corners; the stated targets (INVDRV_X8 swing >= 80 % of the ideal VDDIO/2 into
50 ohm at ss_125; INVDRV_X8 with PREDRV_X8 at least as fast as INVDRV_X4 at ss_125, 10-90 % edge and max rate; CMLDRV tail 4 mA +/- 5 % and swing 0.81 V +/- 10 % at four corners) with their verdict:
`reports/drivers.md`. Misses stand in `reports/unmet.md`. The bench costs about 4 minutes of CPU (236 s user+sys
measured on the loaded 8-core machine, 140 s wall), i.e. about 2 minutes of wall time on CI's 2 cores.

### Pad slice (`make padslice`, `odslice/block/padslice.py`)

A block of its own, one pad pitch wide (80 um from the kit IO LEF): INVDRV_X8 (the LEF block from
`views/odslice_drivers.lef`) fixed at the bottom of the core, towards the pad, and PREDRV_X8 in the rows above
(rows over the block and its 2 um halo are cut; TAPs at x = 0, 39, 78 um in every row: at most the tap pitch
apart, aligned in all rows). The Metal4 PDN straps cross the block's VSS and VDDIO tie-ring pins, where a macro
grid (`add_pdn_connect Metal1 Metal4`) drops the via stacks; OpenROAD routes pg, ng, A, OE and PAD. The merged
GDS (cells and block GDS) passes the kit DRC (every rule set, --no_density, parsed DB: 0) and the kit LVS (deep,
parsed lvsdb: match) against a flat CDL from cells/PREDRV_X8.cdl and cells/drivers/INVDRV_X8.cdl; OpenSTA times
every input (A, OE) -> pre -> drv -> PAD path (5 pF), both PAD edges, with views/odslice_CORNER.lib and
views/odslice_drivers_CORNER.lib at tt_27 and ss_125 (Tcl `odslice_report_pad_paths`, one line per input and
edge, read whole by `padslice.read_pad_paths`): the slice's delay is the latest of them, each must run through
the predriver and the driver, and an input and edge with no path fails the slice (tested in both orders and
against patched copies that take the first or the earliest path). `tests/block/test_padslice.py` runs it once and cuts the driver's PG pin from its route in a damaged copy,
which fails LVS. Outputs in build/padslice/ only (nothing committed).

The crowbar report (`reports/crowbar.md`) also benches each predriver with its extracted output stage
(PREDRV_X1 + INVDRV_X1, PREDRV_X4 + INVDRV_X4, PREDRV_X8 + INVDRV_X8 at tt_27, ss_125, ff_m40), the output
devices' currents sensed at their supply-side terminals inside the extracted block; a damaged pair with the
block's NG tied to PG (overlapping gate commands) is flagged by a test.

## Measured times

December 2026, this project's `chip` machines (8 CPUs; other jobs running):

| step | figure |
|---|---|
| `make all` (34 cells, before the X8/X16 drives, MUX2, XOR2/XNOR2 and the sequential cells, and before the state-dependent arcs) | 8.7 min on 8 cores (18 min before the batching) |
| `make all` (50 cells, four corners, level-shifter report, drivers) | 39 min on 6 cores (207 CPU-minutes; the level-shifter report alone 11 min) |
| build + kit DRC + kit LVS of the 34 cells, clean clone, `taskset -c 0,1` | 364 s (before: build 1080 s, DRC batch 1121 s, LVS 282 s) |
| characterization tt_27 + ss_125, 45 cells, 286 ngspice runs, 1000 fixed steps per window | 850 s on 6 processes, about 85 CPU-minutes (sequential cells 24 % of it) |
| characterization tt_27 + ss_125, 50 cells, 314 ngspice runs, edges by truncation-error control | 643 s on 6 processes, ngspice CPU 3775 s (63 CPU-minutes) |
| characterization ff_m40 / ss_150 (one corner each) | 310 s / 294 s on 6 processes, ngspice CPU 1845 s / 1753 s |
| `pytest tests` (what CI runs), 578 tests, 6 cores | 23 min (35 min before the arc-bench steps and the background regeneration) |
| `.ci/run` on 2 cores, clean clone, empty HOME (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`), 620 tests | 39.5 min (2369 s); the background Liberty regeneration is waited for 1076 s of it (see `reports/unmet.md`, CI time row) |
| the same, 693 tests (every path group judged, clocked async-reset strips, report-parser audit), another day on a slower machine | 58.5-60.1 min (3507 s on 6d16653, 3606 s on 037bcdf) alone, the regeneration waited for 1552-1664 s; side by side with the previous commit's CI on two other cores: 81.9 min against its 79.1 min (+3.5 %) |
| the same, 693 tests, with the CPU of each stage counted (27ae04b; the other cores busy with the lever studies of the CI budget) | 79.0 min (4738 s), 8395 CPU s, 1.80 CPUs busy on average; the regeneration 4710 CPU s (3095 s in the background at nice 19) |
| the same after the CI-budget changes (71ea8a8: regeneration at the tests' priority, its waiting tests last, the new abutment array), 698 tests, quiet cores | 58.5 min (3511 s), 6780 CPU s, 1.96 CPUs busy on average; the regeneration 3822 CPU s |
| characterization tt_27 + ss_125 (50 cells) on 2 cores, each core shared with a CPU-bound process of our own (`taskset -c 6,7`, two `while True` loops pinned one per core) | 2742 s, Liberty byte-identical to the committed files (slower, never failed: no wall-clock limit) |

CI's dominant cost is regenerating both committed Liberty corners byte for byte (required): it runs as
`odslice char` in a background process (a session of its own, at the tests' priority: CI waits for it, and a
job niced below CI starves on a busy machine) from the moment the cells are extracted, and the tests that wait
for it run last, so every other test shares the two CPUs with it. Then come the first build, the block flows
and the re-simulation of every arc state. Kit DRC and LVS cost grows far slower than the cell count (batched
rows, one verdict per byte-identical row); characterization grows with arc states x devices.

## CI budget

A cost model of the CI session (`odslice/reports/budget.py`): each stage's CPU seconds as a coefficient times a
count of today's library (cells, arc states x CDL devices per kind, sequential searches, pairs of row cells), or
fixed. The coefficients are CPU seconds measured on this project's `chip` machines: characterization split by
kind from the per-job CPU of `odslice char --corner tt_27` (50 cells), at the scale of the regeneration in a
quiet 2-core CI run (71ea8a8: 3822 CPU s), the rest from the per-stage CPU of that run.
Every CI run prints its own CPU by stage beside the model (`tests/cpu_stages.py`, after the test summary:
stage, CPU s, model s, ratio, wall s), so the model is checked on each run; the tables below are generated
(`make readme`) and a test keeps them equal to the model.

<!-- budget-table:begin -->
| stage | grows with | units today | CPU s per unit | CPU s today |
|---|---|---|---|---|
| char regeneration | arc states x devices, two corners (combinational) | 1552 | 1.66 | 2576 |
| char regeneration | arc states x devices, two corners (level shifters) | 72 | 1.94 | 140 |
| char regeneration | sequential devices: clock-to-Q grid, two corners | 64 | 4.64 | 297 |
| char regeneration | sequential devices x clear / data arcs, two corners | 40 | 3.88 | 155 |
| char regeneration | sequential devices x constraint searches, two corners | 1248 | 0.48 | 599 |
| char regeneration | sequential devices x pulse-width searches, two corners | 144 | 0.38 | 55 |
| char regeneration | cells with leakage states, two corners | 45 | 0.34 | 15 |
| build | cells (draw, kit DRC in context, kit LVS) | 50 | 14.7 | 735 |
| drc | ordered pairs of row cells (abutment array) | 2401 | 0.042 | 101 |
| pex | cells | 50 | 0.84 | 42 |
| verify | cells (function walk, two corners) | 50 | 3.5 | 175 |
| verify | cells with a clear x corners (the clear cases) | 4 | 31 | 124 |
| char | arc states x two corners (independent re-simulation) | 266 | 0.88 | 234 |
| block | flows: demo_predrv strip, padbank, parity_met, one_row, wheel_mux, ORFS gate_row, pad slice, reg_fails, recovery_fails, all_met | 10 | 67.1 | 671 |
| reports | reports regenerated: crowbar, kit comparison, level shifters (off-row), temperature (one cell) | 4 | 47.8 | 191 |
| char | fixed | - | - | 297 |
| drc | fixed | - | - | 22 |
| layout | fixed | - | - | 229 |
| tech | fixed | - | - | 9 |
| top | fixed | - | - | 30 |
| verify | fixed | - | - | 235 |
| views | fixed | - | - | 15 |
| all | | | | 6947 CPU s = 57.9 min on 2 cores |

| cells (today's mix) | CPU s | CI minutes on 2 cores |
|---|---|---|
| 50 | 6947 | 57.9 |
| 70 | 9103 | 75.9 |
| 90 | 11291 | 94.1 |
| 110 | 13511 | 112.6 |
<!-- budget-table:end -->

CI minutes = total CPU / 2 cores (the session keeps both CPUs busy: 1.96 on average in that run, 58.5 min
against the model's 56.6). On faster cores every figure shrinks in proportion: the project's CI platform ran
27ae04b in 2005 s (33.4 min), where the same code took 3606 s alone here. With every corner, cell, arc and state
characterized again, today's library cannot meet 35 minutes on these machines: the regeneration alone is 32 of
them (README's cost model, and reports/unmet.md).

Levers measured against the 35-minute budget (each with its largest change of any Liberty value over all tables,
tt_27, every combinational arc state or every sequential task; a lever that moves a value by more than 0.5 % is
not taken):

| lever | CPU | largest change of a Liberty value | taken |
|---|---|---|---|
| arc benches: reltol 1e-4 -> 1e-3 (ngspice default) | -34 % of the combinational characterization | input capacitance 6.8 % (LSUP_EN_X1), transition 3.7 % (OAI21_X1 at 2 ns / 2 fF), cell_rise 22 % of a -9 ps delay | no: > 0.5 % |
| arc benches: 75 instead of 150 steps per window (chgtol 1e-17 kept) | +8 % | cell_rise 2.5 % (AOI211_X1 at 0.02 ns / 2 fF), input capacitance 7.1 % | no: slower and less accurate |
| extracted RC network size (extresist tolerance, rthresh): the bound measured by simulating the schematic netlist, no R or C at all | no change (PREDRV_X8 A -> NG 70.4 s against 69.0 s per corner, INV_X8 12.5 against 12.6 s) | - | no: the devices (PSP), not the RC nodes, set the cost |
| sequential grids (clock-to-Q, clear, data) with the arc benches' step control (chgtol 1e-17, 150 steps instead of 1500) | +13 % | input capacitance 30 % (DFFR_X1 clear at 2.5 pF), rise_power 8.2 % | no: slower and less accurate |
| constraint search: regula falsi on the clock-to-Q push-out where both bracket ends measured one, bisection elsewhere, to the same resolution (range / 2^11) | -1 % of the search cases (774 against 784) | within the search resolution (0.7 ps at most) | no: the push-out band is tens of ps wide, so bisection still does most steps |
| abutment array: each pair's row once (a, a, a, b, a, c, ...), a pair that a TAP parts placed again after it | kit DRC 145 s against 186 s (-22 %) | - (DRC only); every ordered pair that fits between TAPs now abuts (218 did not) | yes |
| background regeneration at the tests' priority (was nice 19) and the tests waiting for it last | none; both CPUs busy 1.96 on average (1.80 before), the tests waited 383 s for the regeneration at the end (2142 s before) | - | yes |
| one kit LVS run for many cells (the runner's start-up is about 5.5 of 8.5 s per cell, about 275 CPU s per CI) | not measured | - | not tried: a port swap must still fail each cell in a batched run |
| one kit DRC run for many damaged copies | already so (the damaged copies are one batch) | - | - |

## Packages

All named packages are served and used: lclayout 0.0.18 (with klayout<0.30 in the venv, as lclayout needs),
klayout, numpy, networkx, jinja2, liberty-parser, pytest, plus matplotlib for the sweep plot.
