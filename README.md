# ovtempo

ovtempo is a SKY130 library of tunable delay and oscillator stages (C-elements, a WCHB,
current-starved and switched-load inverters) drawn to abut the kit's sky130_fd_sc_hd cells,
with a routed macro of rings and a study of which stage holds its period across corners and
mismatch. The design is described in `doc/`, starting with `doc/design_notes.rst`.

## Commands

| command | what it does |
|---|---|
| `make` | builds every view from source (layouts, GDS and LEF under `build/`) and the ring macro |
| `make test` | builds as `make` does, runs pytest and then `signoff run signoff/ovtempo.toml` |

`make lef` copies freshly written LEF into `lef/` for committing. Only a last line of
`SIGNOFF PASS` from `signoff run` means the library is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which also names every cell, bench,
ring and fault not built yet.

## Tools

The build expects these on `PATH`, with the sky130A PDK in `$PDK_ROOT` (default `/opt/pdk`):

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, routed-block and model checks |
| Magic | layout generation, GDS and LEF |
| OpenROAD | placement and routing of the ring macro |
| KLayout (Python module in `$PYTHON_EXE`) | merging the macro's GDS |
| ngspice | characterisation and testbenches |
| Python 3 with pytest and numpy | own checks and their tests |

`.ci/run` installs what it needs and runs `make test` on a clean clone.
