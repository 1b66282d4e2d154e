# hodgmcsizer

hodgmcsizer takes a low-pass filter specification and returns a fully differential gm-C filter on SKY130. It sizes the filter from gm/ID tables measured in the kit's ngspice models, writes its netlists and testbenches from Jinja2 templates, draws its layout with Magic Tcl through the kit's device generators, and hands the result to `signoff` for DRC, LVS, extraction and the specification table over corners and mismatch. Every block uses nfet_01v8_lvt and pfet_01v8_lvt (pfet L of at least 0.35 um), cap_mim_m3_1 and poly resistors, at a 1.2 V supply.

The first block is `rxlpf`, the receiver's 1.5 MHz third-order Butterworth channel-select filter. Today the repository measures the gm/ID tables and the passive spread of the kit (see `doc/tables.rst`), sizes the unit transconductor `rxlpf_gm` from them and takes it through schematic, layout and sign-off (see `doc/rxlpf_gm.rst`). It maps the Butterworth prototype onto a leapfrog ladder of units, sizes the load cells, predistorts the node capacitances and the termination cell `rxlpf_gmt` for the node losses, and runs the transistor-level `rxlpf_core` against its lcapy model (see `doc/ladder.rst`). It gives each load cell a common-mode amplifier, sets the fixed loads' gate line with the replica `rxlpf_replica`, and measures every node's common-mode loop with a loop-break bench (see `doc/rxlpf_load.rst`). It draws the load cells, the replica and the bias cell from rows of the kit generator's devices with their matched sets in common centroid, and places and routes `rxlpf_core` from the units, the load cells and the replica in two rows about one axis (see `doc/layout.rst`). The bias cell `rxlpf_bias` sets every tail current from a constant-gm beta multiplier with its start-up circuit and makes `vcm` (see `doc/rxlpf_bias.rst`), the capacitor array `rxlpf_caps` carries the 3-bit cutoff trim (see `doc/rxlpf_caps.rst`), and the top cell `rxlpf` joins them with the core on the schematic. Its ac, noise, hd3, psrr, supply and start-up benches search the trim code and measure the cutoff, the attenuation, the input-referred noise, the third harmonic, the supply rejection, the supply current and the start-up at tt, ss and ff and over mismatch, each from the tool's operating point as a starting guess and with a check of the block's state after every operating point (see `doc/rxlpf_benches.rst`). A study deck takes the supply path apart at the worst mismatch samples, and the tool predicts the supply gain from the matched devices' sensitivities and mismatch (see `doc/rxlpf_bias.rst`). The sizing stage sizes the unit for the worst third harmonic that it predicts over every corner and crossing. Everything of the filter that is not built yet, and every specification row that is not met yet, stands in `signoff/pending`.

## Commands

You need the machine's tools and the SKY130 PDK under `PDK_ROOT`. Two commands set up a fresh checkout.

| command | what it does |
|---|---|
| `make rxlpf` | makes a Python environment in `build/venv`, then builds rxlpf as far as it exists: the gm/ID tables and passive spread, the ladder prototype, the sizing of `rxlpf_gm` with its report, the ladder with its loss report and lcapy check, the bias cell with its report, the schematics of the units, load cells, `rxlpf_replica`, `rxlpf_core`, `rxlpf_bias`, `rxlpf_caps` and `rxlpf`, the benches that signoff runs, the Magic layouts and GDS of `rxlpf_gm`, `rxlpf_gmt`, the load cells, `rxlpf_replica`, `rxlpf_bias` and `rxlpf_core`, each cell's drawn area against the area budget, the unit's checking runs on the schematic and on the extracted netlist, the core's AC runs at tt, ss and ff with every node's conductance at every corner and crossing, the common mode at rest at every corner and crossing, the core's AC and node conductances and the loop bench on the extracted cells at tt, ss and ff, the supply gain at DC that it predicts from mismatch at tt, and the noise budget at tt |
| `make test` | runs `make rxlpf`, the pytest tests, and `signoff run signoff/rxlpf.toml` whole, then prints `signoff/pending`; it fails when pytest or signoff fails |

`.ci/run` installs what the build uses and calls `make test`.

`make crossings` runs `make rxlpf` and then the loop-break, ac, supply, noise, hd3 (at 300 kHz and at node 1's peak), start-up benches and the psrr bench on 30 mismatch samples at every corner and crossing, and writes the committed reports `doc/reports/rxlpf_crossings.txt` and `doc/reports/rxlpf_trim.txt` (the trim study). It then runs the supply path study (`python -m hodgmcsizer supplypath specs/rxlpf.toml`): the psrr bench on the same 30 samples at ss, ss_rclow and ff_hot, and at the least of each a study deck that holds `vbn`, `vcm` and both at their operating values, into `doc/reports/rxlpf_supply_path.txt` (see `doc/rxlpf_bias.rst`). CI does not run either.

The stages can also be run one at a time, each reading the files of the one before under `build/rxlpf/`:

```
python3 -m hodgmcsizer tables specs/rxlpf.toml
python3 -m hodgmcsizer prototype specs/rxlpf.toml
python3 -m hodgmcsizer sizing specs/rxlpf.toml
python3 -m hodgmcsizer ladder specs/rxlpf.toml
python3 -m hodgmcsizer bias specs/rxlpf.toml
python3 -m hodgmcsizer netlist specs/rxlpf.toml
python3 -m hodgmcsizer benches specs/rxlpf.toml
python3 -m hodgmcsizer layout specs/rxlpf.toml
python3 -m hodgmcsizer area specs/rxlpf.toml
python3 -m hodgmcsizer op specs/rxlpf.toml
python3 -m hodgmcsizer core specs/rxlpf.toml
python3 -m hodgmcsizer loops specs/rxlpf.toml
python3 -m hodgmcsizer extracted specs/rxlpf.toml
python3 -m hodgmcsizer rejection specs/rxlpf.toml
python3 -m hodgmcsizer budget specs/rxlpf.toml
python3 -m hodgmcsizer crossings specs/rxlpf.toml
python3 -m hodgmcsizer supplypath specs/rxlpf.toml
```

`python3 -m hodgmcsizer build specs/rxlpf.toml` runs the stages from tables to area in one call, as `make rxlpf` does. The area stage reads each drawn cell's bounding box and device boxes from its GDS with KLayout and prints them against the area budget in the sizing report, and `python3 -m hodgmcsizer pictures specs/rxlpf.toml` (not part of the build) draws each cell into `doc/pictures` (see `doc/layout.rst`). The benches stage writes `cmloop.sp`, `ac.sp`, `noise.sp`, `hd3.sp`, `psrr.sp`, `supply.sp`, `startup.sp` and `startup_forced.sp` into `build/rxlpf/`, and signoff runs the committed copies in `benches/`. A test fails when a pair differs, so copy a new bench over after a change. The bias stage writes `build/rxlpf/bias_report.txt`, whose committed copy is `doc/reports/rxlpf_bias.txt`. The loops stage appends the common mode at rest to the sizing report, and the rejection stage then appends the supply gain at DC that it predicts from the sensitivities and the mismatch of the matched devices at tt (see `doc/rxlpf_benches.rst`). The extracted stage runs `signoff extract` on the units, the load cells, `rxlpf_replica`, `rxlpf_bias` and `rxlpf_core`, and then runs the core's AC, its node conductances and the loop bench at tt, ss and ff on the schematic and on the extracted netlists, into the committed `doc/reports/rxlpf_extracted.txt` (see `doc/rxlpf_benches.rst`). The budget stage runs the noise bench at tt and every device's noise at the code it chose, and writes `build/rxlpf/noise_budget.txt`, whose committed copy is `doc/reports/rxlpf_noise.txt`.

The tables stage runs its ngspice decks in parallel, one thread each, and keeps each result with a key of its deck and model files, so a second run simulates nothing. `python3 scripts/bench_tables.py` times the whole set. `python3 -m hodgmcsizer firstcut specs/rxlpf.toml` prints the hand calculation that the tests hold the sizing stage to.

## Sign-off

The project needs `signoff`, the machine's sign-off command. It judges what hodgmcsizer builds against `signoff/rxlpf.toml`, which includes the specification's limits in `signoff/rxlpf.limits.toml` (a copy of the project's lock, never edited). The configuration lists every cell and adds the benches `ac`, `noise`, `hd3` (with its post step `hodgmcsizer.benches.hd3`), `psrr` and `supply` for the specification's rows `f3db`, `stopband`, `noise`, `hd3`, `idd` (each also over mismatch), `psrr` and `gain`, the bench `cmloop` with its post step `hodgmcsizer.benches.cmloop` and six rows of the project's own for the common-mode loops (`cm_pm`, `cm_pm_mc`, `cm_ugf`, `cm_ugf_mc`, `cm_error` and `cm_error_mc`), and the benches `startup` and `startup_forced` with their post step `hodgmcsizer.benches.startup` and sixteen rows of the project's own (`start_*`). It declares two planted faults: `tests/faults/quarter_reference.patch`, which row `f3db` must catch, and `tests/faults/one_sense_tail.patch`, which row `cm_ugf` must catch. Only a last line of `SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which is not a sign-off.

## Tools

| tool | used for |
|---|---|
| ngspice | gm/ID, noise and passive tables, hand-calculation decks, operating-point and characterisation runs, the linear ladder check, the core's AC and node conductance runs, the bias cell's runs, and the benches |
| lcapy | the ladder's RLC model, checked against ngspice |
| Magic | layout through the kit's device generators, GDS, extraction (through signoff) |
| netgen | LVS (through signoff) |
| KLayout | the kit's DRC deck (through signoff), the cells' drawn area and their pictures |
| OpenVAF | the Verilog-A model, once it is built |
| signoff | DRC, LVS, extraction and the specification table |

## Layout of the repository

| path | contents |
|---|---|
| `hodgmcsizer/` | the Python package: the command line and one module for each flow stage |
| `hodgmcsizer/cells/` | one module for each cell: its sizes, schematic and placement |
| `hodgmcsizer/benches/` | one module for each bench: the deck it writes and the post step that reads its run |
| `hodgmcsizer/layout/` | the drawing primitives, the row and common-centroid placer, the Magic Tcl writer that the cells share, and the KLayout scripts of the area stage and the pictures |
| `hodgmcsizer/templates/` | Jinja2 templates for netlists, testbenches and Magic Tcl |
| `specs/` | filter specifications, the tool's input |
| `benches/` | the committed benches that signoff runs, each a copy of a fresh build |
| `signoff/` | sign-off configuration, the copied limits and `pending` |
| `tests/` | pytest tests, with `tests/cases/` for inputs the project writes and `tests/faults/` for planted faults |
| `scripts/` | the benchmark of the tables stage |
| `doc/` | user guides, cell descriptions, `design_review.rst`, the hand-calculation decks and the generated reports in `doc/reports/` |
| `build/` | everything generated, never committed |
