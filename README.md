# slicecount

slicecount is a MOS current-mode logic (MCML) cell library for the IHP SG13G2 process kit, with div10, a decade counter tiled from its cells. Every layout is drawn by the project's Rust code and every schematic is written by hand. Every figure comes from ngspice runs on the netlists that `signoff extract` writes.

## Commands

| command | action |
|---|---|
| `make` | draws every cell, extracts it through `signoff extract`, characterises the cells, writes the abstracts, places and routes the block c2c_block, runs `signoff run signoff/cml.toml` and writes the data sheet doc/datasheet.rst |
| `make routed` | places and routes c2c_block alone, in build/flow |
| `make check` | runs `cargo test`, `signoff run signoff/cml.toml` unless `make` has just run it on the same sources, and then `pytest`, whose hand checks read the figures of that run |

Both commands install what they use on a fresh machine: the first run of either calls `.ci/install`, which installs the Debian packages (make, patch, time, git, python3-venv) and stops if a tool below is missing, and `make check` builds the Python venv in build/venv.

After a layout or schematic change, `make views` copies the new LEF, Liberty and Verilog over views/, and signoff's rebuilt check compares the committed views with every build.

## Calling slicecount

`make` builds the command as `target/release/slicecount`. It can also be installed on the PATH with `cargo install --path crates/slicecount`. It runs from the project's root.

| command | action |
|---|---|
| `slicecount cell NAME` | writes build/gds/NAME.gds and its polygon manifest |
| `slicecount lvs NAME` | draws the cell and runs `signoff extract`, which writes build/extracted/NAME.spice |
| `slicecount char NAME --corner typ --corner slow` | runs the decks of char/NAME on the extracted netlists, one ngspice run per deck and one per core at a time, and writes build/char/NAME/CORNER.json: Liberty tables for cml2cmos, and delay against a fanout of one to eight cml_buf_x1 inputs for cml_buf_x1, cml_latch and cml_dff |
| `slicecount datasheet` | writes doc/datasheet.rst and its plots from the last sign-off run, the char results and the kit's Liberty |
| `slicecount abstract NAME` | writes the LEF abstract build/lef/NAME.lef, and for a characterised cell its Liberty build/lib/NAME_CORNER.lib and its Verilog with specify build/verilog/NAME.v |
| `slicecount rails FILE` | sums the tail currents on every segment of a rail description and fails past the limit |
| `slicecount list` | lists the cells it can draw |
| `slicecount rules` | prints the rule table the generators draw from |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A whole run takes minutes. After it, `.ci/spec_times signoff/cml.toml build/signoff/cml/spec` sums the run time of the spec benches per cell against the budget of the characterisation page, and CI prints that table after the time of each stage.

## Tools

- Rust with cargo
- Python 3 with pytest and klayout
- ngspice
- Magic and netgen
- KLayout
- the IHP SG13G2 kit under `$PDK_ROOT`
- OpenROAD-flow-scripts under `$FLOW_HOME`, with its ihp-sg13g2 platform, OpenROAD and Yosys
- `signoff`, the project's sign-off command

## LVS

LVS is signoff's. `slicecount lvs NAME` calls `signoff extract`, in which Magic extracts the layout and netgen matches it with the schematic. ptap1 and ntap1 are treated as wires, so the schematics carry no tap devices. The kit's KLayout LVS deck, which extracts taps as devices, is not run by the project.

## Folders

| folder | contents |
|---|---|
| crates/ | the Rust workspace, with the crates geom and slicecount |
| cells/ | hand-written schematics and Verilog models |
| benches/ | ngspice decks for the specification rows |
| char/ | deck templates for characterisation |
| views/ | committed LEF, Liberty and Verilog, each equal to a rebuild |
| flow/ | OpenROAD-flow-scripts designs |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | the reference manual in reStructuredText |
| studies/ | probe scripts of the design studies, whose runs the manual cites |
| tests/ | pytest and cargo tests, with inputs in tests/cases, outside files in tests/fixtures and planted faults in tests/faults |

Built files (GDS, extracted netlists, waveforms, routed results) stay in build/ and are not committed.

## Open items

Every item not met yet has a row with its reason in signoff/pending, and CI prints that list after each run.
