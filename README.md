# baud-slice

baud-slice is a cell library for the IHP SG13G2 kit (`ihp-sg13g2`), drawn with the low-voltage devices sg13_lv_nmos and sg13_lv_pmos at 1.2 V. It is planned to hold serialiser, deserialiser and PRBS bit-slices that tile at a fixed pitch, and the leaf cells they are built from. Every layout is generated from source by a C++17 geometry core and is signed off by `signoff` against the kit's own DRC and LVS.

Every cell sits on the kit's CoreSite of 0.48 um by 3.78 um, with Metal1 VSS and VDD rails on its lower and upper edges and a tap strip under each rail, so it abuts the kit's sg13g2_stdcell cells in flipped rows. Devices stand in two rows with vertical gates, PMOS above the NWell edge and NMOS below it, and pins lie on vertical Metal2 tracks while inner wiring stays in GatPoly and Metal1. The edges and dimensions are fixed in the Slice template document in doc/.

The library now holds the layout engine with its command-line tool `baudgen` and two cells, INV_X1 and XOR2_X1, each with its reference CDL, LEF and Verilog function model. Every other part of the plan is not built yet and has a row in signoff/pending.

## Getting started

Two commands do all the set-up on a fresh machine.

```
make
make test
```

`make` installs what is missing with apt-get and with pip for $PYTHON_EXE, builds the core, and generates every cell and its LEF into build/. `make test` runs the ctest unit tests of the core, the pytest tests in tests/python, `make pcells`, `make fingers`, `signoff run signoff/baud_slice.toml` and then `make signoff-fingers`.

PDK_ROOT names the folder that holds `ihp-sg13g2`, and PYTHON_EXE a Python 3 interpreter with KLayout's `klayout.db` module. The core reads the kit's rule values and layer numbers at run time, so a missing PDK_ROOT, kit file or key, or a rule value that is not a positive number, stops it with that name and a non-zero exit.

The project needs `signoff`, which is installed on the machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is listed in signoff/pending.

signoff/baud_slice.toml judges every cell as `make` draws it, at nf = 1. signoff/baud_slice_fingers.toml judges the forms that `make fingers` draws at nf = 2, its default, and at nf = 4 with `-D nf=4`. Both take the same cell list, reference CDL and Verilog. The fingered forms go through drc, abutment, lvs, pex, lef, original and logic. The area goals are those of the nf = 1 forms, and the specification benches, the Liberty and the routed block are not built for the fingered forms, so those items stay open with their reasons in signoff/pending under baud_slice_fingers.

| tool | used for |
|---|---|
| cmake, make | building the core |
| g++ with C++17 | compiling the core |
| Boost.Polygon (libboost-dev) | merging and sizing in the own check and the LEF obstructions |
| nlohmann-json (nlohmann-json3-dev) | reading the kit's tech JSON |
| Catch2 (catch2) | unit tests of the core under ctest |
| KLayout's Python module in $PYTHON_EXE | reading written GDS back in tests |
| KLayout, run as `klayout -zz` | the PCell test and example, and `make picture` |
| pytest | tests of the Python code |
| signoff | sign-off of every cell |
| Magic, netgen, KLayout | DRC, LVS and extraction, run by signoff |

## Other targets

| target | result |
|---|---|
| `make picture` | renders every cell that `baudgen list` names into build/ with `klayout -zz` |
| `make lef` | regenerates the committed LEF in lef/ from the core |
| `make fingers` | draws every cell at nf = 1, 2 and 4 through the own check |
| `make pcells` | runs the PCell test in tests/klayout against `baudgen primitive` and writes build/pcells/example.gds |
| `make signoff-fingers` | runs signoff/baud_slice_fingers.toml at nf = 2 and at nf = 4, and fails when either run fails |

signoff's rebuilt check compares lef/ with the LEF just built, so a change to the core or to a generator is committed together with the output of `make lef`.

## baudgen

```
baudgen cell NAME [--nf K] [--shapes FILE] [-o DIR]
baudgen site [-o DIR]
baudgen list
```

`baudgen cell` writes DIR/NAME.gds and DIR/NAME.lef, in the current folder when no DIR is given, and `baudgen site` writes DIR/site.lef in the same way. `--shapes` also lists every drawn shape as text, for the GDS read-back test, and `baudgen list` names the cells.

Each device has a base count, the fewest fingers that fit its row, and keeps its total W at every count. Devices that share gate columns or diffusion take one count as a group, the largest from their base count up to K times it that gives every one of them a finger on the 5 nm grid, no narrower than the smallest contactable width and no taller than its row. Every device of INV_X1 shares its gates with the other, and so does every device of XOR2_X1, so each cell takes one count. baudgen prints the count that each device took, and the first line of the LEF names the `--nf` that draws the same form again.

Every cell passes the engine's own spacing check before it is written. The outputs are written under unique names beside their targets and moved into place together once all are complete, so a run that fails leaves every earlier file as it was, and two runs that write the same cell into one folder at the same time both succeed.

| input | refused when | exit |
|---|---|---|
| command line | a command or option that baudgen does not take, an option given twice or without a value | 2 |
| `--nf K` | K is not written in digits alone, is below 1 or is above 2147483647 | 1 |
| `-o DIR`, `--shapes FILE` | the value is empty, DIR is a file, FILE is a folder or one of the run's outputs, or a target cannot be written | 1 |
| cell | NAME is not in the library, or no finger count is legal for a group | 1 |
| kit | PDK_ROOT is unset, a kit file is missing, unreadable or a folder, or a rule is missing, not a number or not positive (an enclosure may be zero) | 1 |

Each refusal names the option, key or file, and writes nothing.

| cell | function | sites | area (um2) | finger counts built |
|---|---|---|---|---|
| INV_X1 | Y = !A | 3 | 5.4432 | 1, 2, 4 (nf = 3 falls back to 2, and nf = 5 and above to 4) |
| XOR2_X1 | Y = A ^ B, as AOI21(A, B, NOR(A, B)) | 8 | 14.5152 | 1, 2 |

The areas are those that `signoff run signoff/baud_slice.toml` measured on the committed generators at nf = 1, and equal those of sg13g2_inv_1 and sg13g2_xor2_1. Its 0.55 um NMOS cannot be split in four on the 5 nm grid, so nf = 4 falls back to 2 fingers, in 15 sites.

`make fingers` draws every cell at nf = 1, 2 and 4 through the own check and prints the counts.

## PCells in KLayout

The KLayout library BaudSlice (pcells/baudslice.py) offers the primitives MosStack, ContactColumn and TapStrip as PCells. It takes each PCell's parameters, their order, initial values and choices from libbaudcore.so, and every shape comes from the core through its C interface. A PCell therefore draws the shapes that `baudgen primitive NAME` draws with the same parameters, less the Metal1 pin labels that baudgen adds. Lengths are entered as text in um and reach the core unchanged, so a length that is not a whole number of nm is refused, not rounded.

The library serves layouts of technology sg13g2 only. It loads libbaudcore.so from the path in BAUD_CORE, or else from build/core/ of the repository that holds pcells/. A missing library stops the loading with a message that names the path.

### Placing primitives by hand

1. Build the core with `make core`.
2. Start KLayout in edit mode with the kit's technology and the library.
   ```
   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -e -rm pcells/baudslice.py
   ```
   KLAYOUT_PATH brings the kit's technology sg13g2 with its layer properties and its own PCell libraries, and `-rm` registers BaudSlice before the main window opens.
3. Create a layout of technology sg13g2 with File > New Layout, or open one.
4. Choose the instance tool, select library BaudSlice and a primitive, set its parameters on the PCell page and place it.

A parameter that the core refuses leaves the instance without shapes. KLayout writes the core's message into its log and as a text on its error layer at the instance origin, for example "CoreError: MosStack: w = 0.7405 um is not a whole number of nm".

### Scripts and the test

A script adds pcells/ to sys.path, calls `baudslice.load()` and places a primitive with `layout.create_cell(NAME, "BaudSlice", PARAMETERS)`, as pcells/example.py does. It gives lengths as strings too, because the C interface rounds a number to nine significant digits before it reads the length. `klayout -zz` knows the technology sg13g2 only when KLAYOUT_PATH names the kit's folder, but a layout whose technology_name is set to sg13g2 is served in either case.

`make pcells` builds the core and runs two scripts in `klayout -zz`.

| script | result |
|---|---|
| tests/klayout/test_pcells.py | one PASS or FAIL line for each check, a count of failures, and a non-zero exit on any failure |
| pcells/example.py | build/pcells/example.gds with MosStack in parallel and in series, ContactColumn to Metal2, and TapStrip as ntap1 and ptap1 |

The test places a MosStack at nf = 2, a ContactColumn to Metal2 and an ntap1 TapStrip, and compares each with the GDS that `baudgen primitive` writes for the same parameters. Every layer that either side holds must have an empty XOR and the same number of shapes on both sides. It also checks that the parameters match the core's list, that a layout of another technology gets no BaudSlice PCell, that w = 0.7405 um and nf = 0 draw nothing and show the core's message, and that a missing libbaudcore.so is refused with its path. KLayout logs the two refused placements as ERROR lines, and these lines are expected.

## Repository

| folder | content |
|---|---|
| core/ | C++17 layout engine, `baudgen`, CMake, Catch2 tests |
| pcells/ | the KLayout PCell library BaudSlice and its example script |
| cells/NAME/ | generator source, hand-written reference CDL with split fingers, cell description (pins, directions, function) |
| lef/ | committed LEF of every cell, with site.lef defining CoreSite |
| verilog/ | committed function models |
| doc/ | slice template, design review table, descriptions of parts not built yet |
| signoff/ | signoff configurations at nf = 1 and for the fingered forms, locked limits, pending list |
| tests/python | pytest tests of baudgen, the GDS read-back, the picture script and the cell lists of the signoff configurations |
| tests/klayout | the PCell test, run in `klayout -zz` |
| tests/cases | the project's own test inputs, such as signoff configurations with a wrong cell list |

The Catch2 tests write their own inputs to a temporary folder. tests/fixtures (inputs from elsewhere) and tests/faults (deliberate faults for signoff) come with the first tests that need them.
