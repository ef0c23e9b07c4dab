# hitox33

hitox33 is a library of 3.3 V standard cells for IHP SG13G2, drawn in the thick-oxide devices sg13_hv_nmos and sg13_hv_pmos. It exists to compare four ways of building AOI221 (Y = !(A·B + C·D + E)) for the slow-control logic of a detector front end, where upset tolerance matters more than speed. Every cell is generated from Python sources on one cell frame (tech/template.toml) and judged by the sign-off command.

## Cells

| Cell | Function | State |
|---|---|---|
| INV_X1 | Y = !A | drawn, CDL, LEF, Liberty at tt and ss, Verilog with specify, datasheet |
| TAP | ntap under VDD, ptap under both VSS rails | drawn, CDL, LEF, Liberty (area), Verilog, datasheet |
| TIEL | Y = 0, through an nMOS whose gate is held high by a pMOS that Y turns on | drawn, CDL, LEF, Liberty at tt and ss, Verilog, datasheet |
| FILL1 | one site of rails, NWell, pSD and ThickGateOx | drawn, CDL, LEF, Liberty (area), Verilog, datasheet |
| AOI221_X1 | Y = !(A·B + C·D + E), single stage in the chapter's best order with one diffusion break (doc/cells.rst) | drawn, CDL, LEF, Liberty at tt and ss, Verilog with specify, datasheet |
| AOI221_SPLIT_X1 | Y = !(A·B + C·D + E), single stage with E split in two halves and moved to the middle of the pull-up chain, no diffusion break (doc/cells.rst) | drawn, CDL, LEF, Liberty at tt and ss, Verilog with specify, datasheet |
| AOI221_NAND_X1 | Y = !(A·B + C·D + E), from NAND2(A, B), NAND2(C, D) and an inverter of E into a NAND3 and an output inverter, each pin at AOI221_X1's capacitance (doc/cells.rst) | drawn, CDL, LEF with Metal2 obstructions, Liberty at tt and ss, Verilog with specify, datasheet |
| AOI221_HARD_X1 | Y = !(A·B + C·D + E), the circuit of AOI221_X1 with the nMOS devices inside a closed ptap ring and the pMOS devices inside a closed ntap ring, every gate a straight poly bar inside one ring (doc/cells.rst) | drawn, CDL, LEF with Metal2 obstructions, Liberty at tt and ss, Verilog with specify, datasheet |

The other cells of the plan (BUF_X2, TIEH and FILL4) and every view that is not built yet are listed in signoff/pending.

## Ordering tool

`python -m hitox.euler "A*B + C*D + E" --mode chapter` builds the pull-down and pull-up networks of Y = !F and prints the least number of diffusion breaks over every gate order, every order that reaches it and a stick diagram of the best. `--first` prints the first order alone, which the listing cannot reach in useful time at four fingers a pull-up. doc/ordering.rst describes the method, the options and the results for AOI21, AOI22 and AOI221.

## Tie distance

`python -m hitox.spacing GDS [--top CELL]` gives a cell's least distance between drain diffusions of different nets across field oxide or a diffusion break. It joins the diffusion to the labelled nets through Cont, Metal1, Via1 and Metal2, leaves out VDD and VSS, and lists apart the pairs that face each other across one channel. doc/cells.rst gives its figures for AOI221_X1, AOI221_SPLIT_X1 and AOI221_HARD_X1.

`python -m hitox.ties GDS [--top CELL]` measures, for every point of N+ Activ outside NWell, the straight distance to the nearest ptap, and fails beyond the 20 um of LU.b in the SG13G2 layout rules. The kit's own LU.b, which sign-off runs, flags only an N+ shape that no grown ptap touches, so `make ties` runs this check on the routed block. N+ Activ is Activ outside pSD, and a ptap is Activ under pSD outside NWell, as in the kit's deck. It prints the greatest distance and where it lies, then `ties: PASS` or `ties: FAIL`. The figure is found to within 1 nm, and a diagonal offset counts its full Euclidean length. `--limit` moves the limit for tests.

| Exit status | Meaning |
|---|---|
| 0 | every point lies within the limit of a ptap |
| 1 | a point lies beyond the limit, or N+ Activ has no ptap in the layout |
| 2 | the file is missing or unreadable, the top cell is missing or ambiguous, or the layout has no Activ, or no N+ Activ outside NWell to measure |

## Characterisation

`make liberty` extracts every cell with `signoff extract` and runs hitox.char on the extracted netlists at tt (3.3 V, 25 C) and ss (3.0 V, 125 C), which writes build/lib/hitox33_tt_3p30V_25C.lib and build/lib/hitox33_ss_3p00V_125C.lib and the Verilog view with specify delays. doc/characterisation.rst gives the conventions, the step control and the results. `pytest -m survey tests/test_step_built.py`, after `make liberty`, compares every grid point of five arcs with transients at a 0.25 ps step (doc/characterisation.rst, section Step control and windows), and CI runs only the worst points. `pytest -m survey tests/test_between_slews_built.py` reads every table of the shipped Liberty between grid points and compares it with the characteriser's runs there, and CI runs two arcs at the slew midpoints (doc/characterisation.rst, section Interpolation between grid points).

## Study

`make study` derives a bench-only netlist with E moved and whole from AOI221_SPLIT_X1's extracted netlist (`python -m hitox.study moved`), characterises it at the nominal point at both corners and writes doc/split_gain.rst, which sets it between AOI221_X1 and AOI221_SPLIT_X1 (`python -m hitox.study gain`). doc/cells.rst reads the figures.

## Routed block

`make block` places and routes block/hitox33_demo.v, a small block of the row cells, with OpenROAD (block/flow.tcl) on double-height rows with a TAP at both ends of every row, and streams it with the cells' layouts into build/block/6_final.gds (block/stream.py). Sign-off's routed check runs the kit's DRC and LVS on it. doc/block.rst describes the flow and its results.

## Use

Two commands do all set-up on a fresh machine and build from source.

| Command | What it does |
|---|---|
| `make` | creates the Python 3.12 environment (.venv) on first use, builds every view into build/, measures mu, routes the block and runs `signoff run signoff/hitox33.toml` |
| `make test` | runs the unit tests on every core and then everything CI runs: the views, characterisation, the routed block and the tests that read them, the tie distance, the datasheets, the study's derived point, sign-off, and prints signoff/pending |

After a change that moves a committed view, `make update-views` copies the rebuilt CDL, LEF, Liberty, Verilog, tech/mu.toml and doc/split_gain.rst over the committed ones and writes the datasheets into doc/datasheets from them. Sign-off's rebuilt check fails while a view differs.

Each cell has a one-page datasheet, doc/datasheets/CELL.rst, written by `python -m hitox.datasheet` from the recipe, the committed LEF and the Liberty files of both corners. `make datasheets` builds the pages and the layout pictures into build/datasheets and fails while a committed page differs from its rebuilt one. The pictures are rendered from build/gds with KLayout and are never committed.

## Tools

The project needs these tools on the PATH: ngspice 45, KLayout 0.30, Magic, Netgen, OpenROAD, GNU Make and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. The kit is read from $PDK_ROOT/ihp-sg13g2 (default /opt/pdk), and the kit's DRC script runs under $PYTHON_EXE, a Python with the klayout module.

Python 3.12 (/root/.pyenv/versions/3.12.1) carries the environment. uv and the pinned packages of requirements.txt come from PyPI. Layouts are drawn with gdsfactory 9.51 on a layer map read from the kit's own layer properties file (sg13g2.lyp). ihp-gdsfactory 2.0.1 is not used, because importing it loads its circuit models and their simulation packages, which took 23 s for each process here, while the project needs only the layer numbers.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one recipe for each cell: pins, function, devices and layout |
| hitox | the generators, views, template and benches |
| tech | the cell frame (template.toml) and the measured mu (mu.toml) |
| cdl, lef | committed views, written by `python -m hitox.build` |
| lib, verilog | committed Liberty and Verilog, written by `python -m hitox.char` and `python -m hitox.views.verilog` |
| signoff | the sign-off configuration, the locked limits and the pending list |
| benches | sign-off decks |
| block | the routed block: netlist, OpenROAD scripts and the stream script |
| doc | reference manual, with a datasheet for each cell in doc/datasheets |
| tests | unit tests, own cases in tests/cases, files from elsewhere in tests/fixtures |

DEVELOPERS.md holds the rules that the project's own checks and tests follow.
