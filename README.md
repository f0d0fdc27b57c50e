# ogive-drift

ogive-drift re-characterises standard cells of sky130_fd_sc_hd and sg13g2_stdcell at a fresh corner and after 1 and 10 years of threshold-shift ageing. It reads each kit's cell netlists, device models and shipped Liberty header, simulates every cell in ngspice at each corner, with each transistor's threshold shifted by a power law weighted by its own duty factor, and writes Liberty files that OpenSTA and Yosys read. Every number in a written library comes from the project's own ngspice runs. No table is copied from a kit Liberty file.

The flow is one C++17 command, `ogive`, driven by make. What is built and what is still open is listed in `signoff/pending`.

## 1. Set-up

Two commands cover normal use. The first characterises the CI sample of both kits at the fresh, age1y and age10y corners and writes the merged libraries under `build/KIT/CORNER/`, with the ageing report in `build/KIT/ageing.md`:

    make -j$(nproc) sample

The second is the test command. It builds the tool, runs the GoogleTest suite, characterises the sample, runs the own checks of CCS data, energy, leakage, pin capacitance and constraints and the timed path of each kit (`make checks`, which prints the worst item of each kit and corner and the misses that `signoff/pending` lists) and runs `signoff run` on both sample configurations:

    make check

`make -j$(nproc) all` characterises every cell named in `kits/KIT/kit.toml`. `make bench` runs the sample from an empty cache in `build/bench` and writes `build/bench.md`, a table of transients, model loads, ngspice core-seconds, peak memory and written table points for each kit and corner. It measures the flow and is never part of a test. `make two-stage` times inv_1 driving each kit's largest sample cell in OpenSTA and in ngspice at every corner and writes `build/two_stage.md`, also a measurement. `make paths` runs the timed path designs of `sta/paths` alone, and writes `build/KIT/paths/paths.md`. `make pin-capacitance` repeats them on sample libraries built with each definition of the pin capacitance, and `make three-state-load` times them with and without the driver-off capacitance of the three-state output; both are measurements. `.ci/run` installs the Debian packages, runs `make check`, prints the stage times and `signoff/pending`, and fails when a pending row names an accuracy check.

## 2. Tools

The table below lists what the flow uses. The Debian packages are installed by `.ci/run`. The EDA tools and the kits are those of the machine.

| Tool or package | Use |
|---|---|
| `signoff` | the project's sign-off (configured in `signoff/NAME.toml`); only its last line `SIGNOFF PASS` means signed off, while `SIGNOFF OPEN` means that all that failed stands in `signoff/pending` |
| ngspice (45) | every simulation, one thread per run |
| OpenSTA (`sta`), Yosys | read the written Liberty (inside `signoff`); OpenSTA also times the path designs of `sta/paths` and the CCS net of `sta/ccs_net.v` |
| cmake, g++, ccache | build (no `-march=native`) |
| libboost-dev (Spirit X3), libeigen3-dev, libtomlplusplus-dev, libssl-dev, libgtest-dev | Liberty reader, numerics, kit files, SHA-256 cache keys, unit tests |
| gnuplot-nox | report plots |
| `$PDK_ROOT` (`/opt/pdk`) | sky130A and ihp-sg13g2 kits |

Every package that the specification names is served by Debian here, so none is replaced.

## 3. Layout

The folders follow the flow.

| Folder | Contents |
|---|---|
| `src/liberty` | Liberty reader, kit header, functions, LEF area, tables |
| `src/spice` | netlist reader, deck rendering, ngspice runner and cache |
| `src/arcs` | vector search |
| `src/characterise` | NLDM tables, grid refinement, capacitance, power, leakage, constraints and pulse widths, cell writer |
| `src/ageing` | power laws, duty factor, shifted netlists, Id-Vg confirmation, lifetime fit |
| `src/ccs` | current waveforms, their reduction, receiver capacitance and the vector check |
| `src/report` | benchmark table of the run ledger |
| `src/paths` | timed paths: design and SPEF reader and writer, ngspice deck, OpenSTA report reader, path gate |
| `src/solve` | nodal transient solver and the voltage-controlled CCS driver (its nets and comparisons are not built yet) |
| `src/main` | the `ogive` command |
| `decks` | ngspice deck templates |
| `kits/KIT` | kit file (paths, supplies, device models, cells, CI sample, stress times) and ageing laws |
| `sta` | OpenSTA Tcl, the net on which `ccs_ceff` and `prima` are shown to read the CCS data (not that `prima` times it correctly: it does not, method sheet section 11), and the timed path designs in `sta/paths` (Verilog, SPEF written by `ogive path-spef`, stimulus) |
| `signoff` | sign-off configurations, locked limits, `pending` |
| `tests/unit`, `tests/cases` | GoogleTest sources and the project's own test inputs |
| `doc` | method, ageing sheet, changes to the architecture and design review |
| `tests/faults` | deliberate test bugs that signoff plants in a copy |
| `liberty` | committed sample libraries, compared with the rebuilt ones by signoff |
