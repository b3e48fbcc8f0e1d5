# tunedgatecells

tunedgatecells builds complex CMOS gates for the IHP SG13G2 process and the kit's standard-cell template. A cell starts as a Boolean expression in the notation of the chapter "Transistor Networks and CMOS Logic Gates". We turn it into a pull-down and a pull-up network, check the pair vector by vector, lay it out so that it abuts sg13g2_stdcell, and write the views that a digital flow reads.

```
tunedgatecells net "!(a1*a2*a3 + b1*b2)" --style sp --name aoi32_1
tunedgatecells layout aoi32_1
tunedgatecells views aoi32_1 --corners typ,slow
```

The style is sp (series/parallel, from the factored form), bridge (each plane from the irredundant SOP of its own set, which may give a Wheatstone bridge, as for `tunedgatecells net "!(a*b + a*e*d + c*d + c*e*b)" --style bridge --name br5oi_1`) or bdd (each plane from the ROBDD of its own function, with the unateness wire substitutions that pass the whole plane's check, and an inverter inside the cell for each complemented input that remains, as in bd5oi_1). `python -m tunedgatecells.styles.compare` writes the table of the three styles on br5oi's function that doc/design.rst includes.

`net` writes build/net/aoi32_1.cdl and its check report, and creates cells/aoi32_1.toml and cells/aoi32_1.cdl when the cell is new. It exits with status 1 when the network's check fails, with the network still written, and 2 for anything else that stops it. `layout` writes build/layout/aoi32_1.gds, its LEF and its pin-access report, with the generator that cells/aoi32_1.toml names, or with the other one when that fails. A cell with a signal pin that has fewer than 2 on-grid access points is refused: no GDS, LEF or pin report is left in build/layout, and the command exits with status 1 when a generator drew it and 2 when none did. `views` extracts the layout with `signoff extract`, characterises it with ngspice at both corners, and writes build/views/lib/CORNER/aoi32_1.lib, build/views/verilog/aoi32_1.v and the datasheet build/views/datasheets/aoi32_1.md. For a cell of another style the datasheet also gives the transistor count and stack heights of the sp form of its function, from `net --style sp` on a scratch name in build/views/spform/NAME. `make allcells` places and routes every cell four times among kit cells with OpenROAD-flow-scripts and checks the router's work. `tunedgatecells block peakfind` routes the client's peak finder (rtl/peakfind.v) with the kit's cells alone, with ours added and in three spread runs of the kit's cells that each change one setting, and reports the slack, area, power and repair counts of each run and the gain of ours in build/blocks/peakfind/peakfind.md. It also ranks the complex gates that could each replace two or three kit cells on the kit run's setup paths, simulates the first of them once against its estimate, prints the top five and writes build/blocks/peakfind/peakfind-cuts.md.

## Commands

| command | does |
| --- | --- |
| `make` | the main job: rebuilds the network of every cells/N.toml and, for the cells of the sign-off list, the layout, extraction, Liberty, Verilog model and datasheet from cells/, the noise bench, allcells and peakfind |
| `make allcells` | the allcells block: its RTL from cells/, the flow on the installed ihp-sg13g2 platform in build/block/allcells, the router check and the report build/block/allcells/allcells.md (also part of `make`) |
| `make peakfind` | `tunedgatecells block peakfind` on the library as built, then a copy of its two reports in doc/blocks (also part of `make`, not of `make test`) |
| `make test` | the tests: set-up, the build above with allcells, lclayout's cells of the study networks in tests/cases/lclayout through `signoff run signoff/lclayout.toml --only drc,lvs,abutment,lef,original`, pytest and `signoff run signoff/tunedgatecells.toml`, with each step's time |
| `make accept` | copies the built CDL, LEF, Liberty, Verilog, datasheets, noise bench and allcells report to their committed places after a build (never in CI) |

Only a run of `signoff run signoff/tunedgatecells.toml` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on the list in signoff/pending, which also names every cell, fault and part that is not built yet.

## Tools

The project needs these on the machine:

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off (DRC, abutment, LVS, extraction, LEF, logic, Liberty, arcs, the noise bench, the routed block and the rebuilt views) |
| Python 3.11 (`python3`) | the package; `make setup` makes the virtual environments |
| `patch` | the tests and the sign-off faults that apply a deliberate test bug to a copy of the package |
| ngspice | characterisation, and the tests' second simulations |
| KLayout, Magic, Netgen | called by `signoff` |
| Icarus Verilog (`iverilog`, `vvp`) | the tests of the Verilog model and of the allcells RTL, and peakfind's testbench on its RTL and on the routed netlist |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with the OpenROAD, Yosys and KLayout that it calls | the allcells and peakfind blocks; OpenROAD alone for the test that compares our pin-access count with OpenROAD's on kit a21oi_1 |
| OpenSTA (`sta`) | peakfind's timing and power at typ and slow |
| the ihp-sg13g2 kit under `$PDK_ROOT` | rule values, layers, models and the kit's cells |

`make setup` installs the Python packages from PyPI into .venv (the package with klayout and networkx, and pytest and NumPy for the tests) and into .venv-lclayout (lclayout 0.0.18). lclayout crashes in notch filling under klayout 0.30, so its environment has klayout 0.28.17.post1, the last 0.28 release that PyPI serves for Python 3.11. lclayout needs `setarch` (util-linux) to run with a fixed address layout, because its placer iterates over sets whose order otherwise changes between runs.
