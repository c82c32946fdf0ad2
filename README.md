# cotter-check

A small dual mode logic (DML) cell library for IHP SG13G2, with its characterisation and QA.
The cells sit in the rows of sg13g2_stdcell and are drawn by our own Python generators.
doc/design.rst describes the cells and the flow, doc/specification.rst the limits, and doc/datasheets
holds one datasheet for each cell and one for the routed delay line dml_line16.

## Building and checking

    make          # rules file, layout, LEF, extraction, Liberty, Verilog, datasheets, the routed block, its datasheet and the deck runs, under build/
    make check    # tests (with the deck verdicts), testbenches, then the sign-off

Both use every core that `nproc` gives, or JOBS=N cores: the runs of each stage share them, stages that do not
read each other's files run side by side, and pytest-xdist spreads the tests over them.

`make block` places and routes blocks/dml_line16, a 16-stage delay line of the library's cells, with
OpenROAD-flow-scripts from $FLOW_HOME into build/block/.
`make line` writes dml_line16's datasheet: OpenSTA on the routed block at tt and ss with the flow's SPEF, then
transistor-level runs of the line's extracted cells in series for its delays, its minimum high pulse width and its
precharge time (cotter/linesheet, set up by rules/line_runs.toml), and a picture of the routed layout.
`make decks` extracts each cell, the block and the kit's core cells with the kit's KLayout LVS in
netlist-only mode, and runs the QA deck dml_topology on each. It also runs the QA deck row_qa on the
GDS and LEF of each cell and of the kit's library (doc/decks.rst). tests/test_decks.py and
tests/test_row_qa.py judge the verdicts.
`make datasheets` runs each cell in dynamic mode (cotter/dynamic, set up by rules/dynamic.toml) and writes
its datasheet and layout picture into build/datasheets/. For the hold-fix cell dml_dlyhold it first runs
cotter/hold, which measures the cell and the kit's delay cells at the reference point and fails unless the
cell's faster edge lies at or below that of the nearest kit cell, and at most 10 % below it (rules/hold.toml).
`make update` copies the LEF, Liberty, Verilog, datasheets, rules file and kit deck table just built over the committed ones.
`make benches` runs the ngspice testbenches in benches/design and benches/review on the extracted cells, each in its own folder
under build/benches/, with the model and OSDI lines taken from $PDK_ROOT. benches/signoff holds the benches that signoff runs itself.
Sign-off compares the committed views with the ones just built, so run it after a change to a cell.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/dml.toml` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which CI prints at the end.

## Tools

| tool | used for |
|---|---|
| signoff | sign-off of the library (DRC, abutment, LVS, extraction, LEF, Liberty, arcs, faults), and the extracted netlists |
| IHP SG13G2 kit in $PDK_ROOT | cells, LEF, GDS, device models, Magic and KLayout decks |
| Magic 8.3 | the kit's transistor generators |
| KLayout (Python module `klayout`) | layout assembly, LEF writing and the datasheets' layout pictures |
| OpenSTA (`sta`) | static timing of the routed dml_line16 at tt and ss, for its datasheet |
| KLayout 0.30 (`klayout -b`) | the QA decks dml_topology and row_qa, and the kit's LVS in netlist-only mode |
| ngspice 45 with the PSP OSDI model | characterisation, the dynamic-mode runs and the line's transistor-level runs |
| Icarus Verilog 13 | gate-level tests of the Verilog models and of dml_line16 |
| OpenROAD-flow-scripts in $FLOW_HOME (OpenROAD, Yosys, KLayout), ihp-sg13g2 platform | place and route of dml_line16 |
| Python 3.11, make | the rest; Python packages come from requirements.txt into .venv |

CI runs `bash .ci/run`, which installs what it needs and runs the two commands above.
