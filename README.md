# slicecount

slicecount is a MOS current-mode logic (MCML) cell library for the IHP SG13G2 process kit, with div10, a decade counter tiled from its cells. Every layout is drawn by the project's Rust code and every schematic is written by hand. Every figure comes from ngspice runs on the netlists that `signoff extract` writes.

## Commands

| command | action |
|---|---|
| `make` | draws every cell, extracts it through `signoff extract` and writes its LEF abstract |
| `make check` | runs `cargo test`, `pytest` and `signoff run signoff/cml.toml` |

After a layout change, `make views` copies the new abstracts over views/, and signoff's rebuilt check compares the committed views with every build.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A whole run takes minutes.

## Tools

- Rust with cargo
- Python 3 with pytest and klayout
- ngspice
- Magic and netgen
- KLayout
- the IHP SG13G2 kit under `$PDK_ROOT`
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
| tests/ | pytest and cargo tests, with inputs in tests/cases, outside files in tests/fixtures and planted faults in tests/faults |

Built files (GDS, extracted netlists, waveforms, routed results) stay in build/ and are not committed.

## Open items

Every item not met yet has a row with its reason in signoff/pending, and CI prints that list after each run.
