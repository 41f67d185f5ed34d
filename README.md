# dacprims

dacprims is a Python library of analog layout primitives for SKY130 and IHP SG13G2. Each primitive is drawn with klayout.db around devices that the kit's own generators make, and each has a test cell that is clean in DRC and LVS on its own. The primitives are a current mirror, a common-centroid differential pair with dummies, a matched resistor array, a MiM capacitor pair and a guard ring with deep n-well or buried-layer isolation. They are proved on the active-error feedforward OTA of "Phase compensation scheme for feedforward linearized CMOS operational transconductance amplifier", beside a plain differential pair at the same bias, for Gm-C receive filters that sit next to noisy digital logic.

## State

All five primitives are built on both kits, each with test cells that signoff judges on their own. The same sizes are used on both kits, from the schematics under `xschem/KIT/`. `doc/primitives.rst` gives each test cell's area and unit values.

| cell | content |
|---|---|
| diff_pair | NMOS, 4 units a side at 2.6/2 um, ABBA over BAAB, a dummy at each row end and a dummy row above and below, source strap on the axis, p-tap ring |
| current_mirror_n | NMOS, 1:2 at 2/1 um, two reference units interdigitated with four output units, a dummy at each end, p-tap ring |
| current_mirror_p | the same mirror in PMOS, n-tap ring in an n-well |
| guard_ring | a diff_pair of 2 units a side inside an inner p-tap ring (vss), an n-well ring with n-tap over the edge of the isolation (iso), and an outer p-tap ring on the substrate (vsub) |
| resistor_string | four resistor units in series with a tap at every joint, a dummy at each end |
| resistor_array | three independent resistors of two units each, ABCCBA, every terminal brought out |
| mim_pair | two capacitors of two MiM units each, AB over BA |
| mim_pair_series | two capacitors of two MiM units in series each, for values below one unit |

The devices come from Magic's generators on sky130 (nfet_01v8, pfet_01v8, res_xhigh_po_0p69, cap_mim_m3_1) and from the SG13_dev PCells on sg13g2 (sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh, cap_cmim). The isolation is deep n-well on sky130 and nBuLay on sg13g2. On sg13g2 the array draws a poly contact above each gate, because the PCells bring none.

The OTA, feedforward_ota, exists as a schematic on both kits with its own constant-gm bias, start-up and both common-mode loops (`doc/feedforward_ota.rst`). On both kits it is laid out from the primitives by `dacprims.blocks`, in one guard ring over deep n-well (sky130) or nBuLay (sg13g2), clean in DRC and LVS, and meets every row of the specification and the project's swing, replica-loop and mismatch-corner rows on the extracted netlist at the five corners and under 20 mismatch samples. The four faults of the specification and a fault of the replica common-mode loop are caught on both kits, and on sg13g2 a fault of the error gate strings too. The stretch area row is printed and missed. A copy of the block, feedforward_ota_rc, is extracted with wire resistance for the project row excess_phase_rc_mhz, which both kits meet. sky130 takes the lag that offsets the replica node's lead from C*c, capacitors from the cascode sources to vss; sg13g2 takes it from two rppd units a side before the error pairs' input gates, whose delay follows R over the corners as the lead does, and has no C*c. Every bench sets nodesets on the replica nodes and free outputs, writes its operating point, and fails its run through `dacprims.analysis.rails` when a node lies more than 0.1 V outside the rails.

On sg13g2, R and the bias resistor are rppd units, not the rhigh that the requirements name, because rhigh spreads 2.205 over the corners against the 1.67 that the gm band of 30 to 50 uA/V allows, while rppd spreads 1.246 (`studies/resistor_corners`). rhigh stays a primitive with its own test cells. The reference cell plain_pair, the OTA's main pair alone with its tail, cascodes, sources, common-mode loop and bias, is drawn in xschem for both kits (`doc/plain_pair.rst`). It was resized with the OTA on each kit and takes its bias from a copy of the same core. It is laid out on both kits from the same primitives. `dacprims.analysis` recomputes the reference paper's theory (`doc/theory.rst`) and measures THD and excess phase for the benches.

On sky130 the library that signoff loads gives res_xhigh_po no temperature coefficient, so the sky130 figures at -40 and 85 degC are of res_xhigh_po without it. The project's own check `make gm-generic` therefore runs the gm bench on the kit's libs.tech/ngspice models, with every res_xhigh_po as the generic model, and reads gm and the supply current at the five corners and at the crossings of passives against transistors and of slow and cold at high supply, beside signoff's gm and supply rows. `make gm-generic-extracted` runs it on the extracted netlist. CI runs both, and a row of the check that fails is open only while `signoff/pending` lists it.

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints.

## CI

`.ci/run` installs what it uses, runs `make test`, builds every netlist and layout from source, runs the own rule and gm checks and `signoff run` on both kits side by side, and prints `signoff/pending`. It prints the time of each stage. A run of 2026-12-25 at commit 7595df9 on a fresh clone with an empty HOME, under `taskset -c 0,1`, ended with SIGNOFF PASS on both kits and exit status 0, but took 75 min 45 s on two cores, over the hour that CI must keep to. Its sky130 figures are those of the signoff run that the datasheet tables name, to the printed digit.

| stage | time (s) |
|---|---|
| install | 20 |
| test | 178 |
| build | 12 |
| own rules | 1 |
| own gm (schematic and extracted) | 57 |
| signoff, both kits side by side | 4276 |

Of the signoff stage, the sky130 spec group took 3632 s and its faults 533 s, and the sg13g2 spec group 3516 s and its faults 759 s, the two kits sharing the two cores. The run of 2026-12-25 at commit 9bf16aa took 43 min 18 s, its sky130 spec group 1941 s and its sg13g2 spec group 2209 s. The sg13g2 design is the same in both runs, and one sky130 thd deck at fast_cold with two samples ran in 71.7 s on this design against 82.8 s on the design before it, so the longer run does not come from the sky130 change. Its cause is not found. A second run at commit cf097b8, with a copy of shared beside it and nothing else running, took 83 min 1 s and ended the same way, with the signoff stage at 4698 s.

Each kit's signoff run extracts both blocks and the copy feedforward_ota_rc, runs every bench at the five corners, the mismatch rows with 20 samples at tt and the project's mismatch rows with 20 samples at slow_hot and fast_cold on the extracted netlists, and builds and runs its faults: five on sky130, six on sg13g2.

## Requirements

The project runs on Linux with python3 (3.10 or later), make and these tools on the PATH.

| tool | used for |
|---|---|
| xschem | the netlists of the schematics under `xschem/KIT/` |
| magic | the sky130 devices from the kit's generators, and in signoff the sky130 DRC with Magic's full rules and the extraction for LVS |
| klayout | the sg13g2 devices from the SG13_dev PCells, and in signoff each kit's KLayout DRC deck |
| netgen | LVS in signoff |
| ngspice | the benches and the studies |
| signoff | judges what the project builds against the specification in `signoff/KIT.limits.toml` |

`PDK_ROOT` must name the folder that holds both kits, `sky130A` (SKY130) and `ihp-sg13g2` (IHP SG13G2). The Python packages (klayout, numpy and pytest) are installed by `make` into `.venv`.

## Use

Only a run of signoff whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

On a fresh machine of the chip kind, with `PDK_ROOT` set, these two commands do all the set-up themselves:

    make signoff    # netlists every schematic, draws every layout, runs signoff on each kit
    make test       # the library's tests

`make` alone builds the netlists under `build/netlist/KIT/` and the layouts under `build/gds/KIT/`. Device layouts from the kit's generators are cached under `build/devices/KIT/`. `make -j2 -O signoff` runs the two kits side by side. `make rules` measures LU.b and the wide-metal spacing rules again on every sg13g2 layout with the project's own KLayout script, beside the kit's whole deck that signoff runs.

The benches of `doc/feedforward_ota.rst` and `doc/plain_pair.rst` run with `signoff sim signoff/KIT.toml BENCH`. By default signoff extracts the layouts of `make layouts` and runs the bench on the extracted netlists, so the layouts must be built first; with `--schematic` it runs on the netlists of `make netlists` instead. Its decks and results go to `build/signoff/KIT.sim.BENCH`, or with `--out FOLDER` to that folder, which signoff empties first.

`make doc-tables` writes the datasheet tables of `doc/feedforward_ota.rst` from the `run.json` that the last `make signoff-KIT` (or `signoff run signoff/KIT.toml`) left for each kit, and names that run's date and commit in each table's header. `make doc` installs the `doc` extra of `pyproject.toml` (matplotlib) into `.venv` and draws the plots of `doc/theory.rst` again with `doc/theory_plots.py`.

### Studies

Each study runs as `studies/NAME/run` under the project's `.venv` (it stops and names `make .venv/ready` when that is not built) with `PDK_ROOT` set, and writes its runs under `build/studies/NAME` (coupling runs no simulation and only prints its table). What each needs first, and how long it took on two cores in the runs of 2026-12-24 at commit 94bb94b:

| study | kits | must run first | time |
|---|---|---|---|
| unit_values | both | nothing but the kits | 2.7 s |
| resistor_corners | both | nothing but the kits | 7.3 s |
| vcm_window | both, or one with `--kit KIT` | `make netlists` | 64 s |
| crossings | both, or one with `--kit KIT` | `make netlists`; with `--extracted`, `signoff extract signoff/KIT.toml feedforward_ota plain_pair` on the layouts of `make layouts` | 86 s on the schematic |
| plain_pair | both | `make layouts` (its decks run through `signoff sim`) | 61 s |
| thd_amplitude | sky130 | `make netlists` | 25 s |
| thd_null | sky130 | `make netlists`, then `signoff sim signoff/sky130.toml supply --schematic --corner tt`, whose tt deck it reads | about 21 s |
| cstar_sweep | sky130, named with `--kit sky130` (the sg13g2 block has no C*c, and the run stops on its netlist) | `signoff sim signoff/KIT.toml integrator`, or `integrator_rc` with `--bench integrator_rc`, on the extracted netlist (9 s on sky130) | 19 s on sky130 |
| coupling | the kit of the netlist it is given | `signoff extract signoff/KIT.toml feedforward_ota` (7 s on sky130), which writes `build/extracted/feedforward_ota.spice`, or `--to FOLDER` and the path `FOLDER/feedforward_ota.spice` given to the study | 0.35 s |

The times of thd_null and cstar_sweep's sg13g2 run were not measured in those runs; thd_null's is the one its own report gives.

### One kit

With only one kit under `PDK_ROOT`, the make variable `KITS` limits the build and signoff to it:

    make KITS=sky130 signoff-sky130
    make KITS=sg13g2 signoff-sg13g2 rules

The benches of that kit run with `signoff sim` on the layouts of `make KITS=KIT layouts`, or with `--schematic` on the netlists of `make KITS=KIT netlists`. Of the studies, thd_amplitude and thd_null are sky130 only, cstar_sweep takes one kit, coupling reads one extracted netlist, and vcm_window and crossings take `--kit KIT`; unit_values, resistor_corners and plain_pair run both kits in one call and need both. `make test` needs both kits too, because the tests build every cell of both kits before the first test runs. Plain `make` and `make signoff` stop at the first netlist of the missing kit.

In the runs of 2026-12-24 at commit 94bb94b on two cores, `make KITS=sky130 signoff-sky130` took 4 min 13 s with `.venv` already built and `make KITS=sg13g2 signoff-sg13g2` took 7 min 53 s; both ended `SIGNOFF PASS`. An earlier run of the same day on a fresh clone, set-up of `.venv` included, took 8 min 11 s for sky130.

## Layout

| path | content |
|---|---|
| dacprims/kits | layers, rules and device names of each kit |
| dacprims/devices.py | device requests of one build, generated in one batch and cached |
| dacprims/route.py | rectangles, via stacks, pins and labels |
| dacprims/primitives | diff_pair, current_mirror, guard_ring, resistor_string, mim_pair, and the shared unit array, tracks, straps and tap ring |
| dacprims/blocks | feedforward_ota and plain_pair laid out whole: parts read from the schematic, tiers, wiring channels and one guard ring |
| dacprims/build.py | the test cells and blocks, with sizes read from the schematic netlists |
| dacprims/checks | the own check of four sg13g2 rules and the own sky130 gm check on the generic resistor model |
| dacprims/analysis | theory of the reference paper, THD and excess-phase measurements |
| benches | ngspice decks of feedforward_ota shared by both kits, each kit's replica deck in benches/KIT and each kit's vcm |
| xschem/KIT | schematics of the test cells and blocks, `xschem/netlist` that netlists them, and `xschem/from_spice`, which placed the block schematics from SPICE drafts |
| signoff | the signoff configuration of each kit, the copied limits and the pending list |
| tests | pytest tests, with inputs written by the project in tests/cases and the fault patches in tests/faults |
| doc | datasheets of the primitives, feedforward_ota and plain_pair, the theory comparison and the project's design review table |
| studies | short simulation studies, each with its script and report |
