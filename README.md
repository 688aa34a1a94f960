# baud-slice

baud-slice is a cell library for the IHP SG13G2 kit (`ihp-sg13g2`), drawn with the low-voltage devices sg13_lv_nmos and sg13_lv_pmos at 1.2 V. It is planned to hold serialiser, deserialiser and PRBS bit-slices that tile at a fixed pitch, and the leaf cells they are built from. Every layout is generated from source by a C++17 geometry core and is signed off by `signoff` against the kit's own DRC and LVS.

Every cell sits on the kit's CoreSite of 0.48 um by 3.78 um, with Metal1 VSS and VDD rails on its lower and upper edges and a tap strip under each rail, so it abuts the kit's sg13g2_stdcell cells in flipped rows. Devices stand in two rows with vertical gates, PMOS above the NWell edge and NMOS below it, and pins lie on vertical Metal2 tracks while inner wiring stays in GatPoly and Metal1. The edges and dimensions are fixed in the Slice template document in doc/.

The library now holds the layout engine with its command-line tool `baudgen`, the fingered LVS through the kit's deck, and two cells, INV_X1 and XOR2_X1, each with its reference CDL, LEF and Verilog function model. Every other part of the plan is not built yet and has a row in signoff/pending.

## Getting started

Two commands do all the set-up on a fresh machine.

```
make
make test
```

`make` installs what is missing with apt-get and with pip for $PYTHON_EXE, builds the core, and generates every cell and its LEF into build/. `make test` runs the ctest unit tests of the core, the pytest tests in tests/python, `make fingers`, `make lvs-fingers`, `signoff run signoff/baud_slice.toml` and then `make signoff-fingers`.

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
| KLayout's Python module in $PYTHON_EXE | reading written GDS back in tests, and the normaliser of the fingered LVS |
| the kit's LVS deck (libs.tech/klayout/tech/lvs/run_lvs.py) | extraction and comparison in the fingered LVS |
| pytest | tests of the Python code |
| signoff | sign-off of every cell |
| Magic, netgen, KLayout | DRC, LVS and extraction, run by signoff |

## Other targets

| target | result |
|---|---|
| `make picture` | renders every cell that `baudgen list` names into build/ with `klayout -zz` |
| `make lef` | regenerates the committed LEF in lef/ from the core |
| `make fingers` | draws every cell at nf = 1, 2 and 4 through the own check, and keeps what baudgen printed beside each GDS as build/fingers/nfK/NAME.txt |
| `make lvs-fingers` | runs the fingered LVS on every cell at nf = 1, 2 and 4, writes the report to build/lvs/fingers.txt and prints it, and fails unless every run matches |
| `make lvs-cell CELL=NAME NF=K` | runs the fingered LVS on build/fingers/nfK/NAME.gds alone, with nothing rebuilt, and fails unless it matches |
| `make fault-cell CELL=NAME` | draws NAME at nf = 1 into build/gds through a fresh core tree in build/fault, for a planted fault |
| `make fault-fingers CELL=NAME NF=K` | draws NAME at nf = K into build/fingers/nfK with its counts through a fresh core tree in build/fault, for a planted fault |
| `make signoff-fingers` | runs signoff/baud_slice_fingers.toml at nf = 2 and at nf = 4, and fails when either run fails |

signoff's rebuilt check compares lef/ with the LEF just built, so a change to the core or to a generator is committed together with the output of `make lef`.

## baudgen

```
baudgen cell NAME [--nf K] [--shapes FILE] [-o DIR]
baudgen primitive NAME [--PARAMETER VALUE ...] [--shapes FILE] [-o DIR]
baudgen site [-o DIR]
baudgen list
```

`baudgen primitive` writes DIR/NAME.gds for one primitive (MosStack, ContactColumn or TapStrip) drawn alone, with the parameters that the PCells show. Lengths are in um and must be whole nm. Every Metal1 piece of a pin net carries a Metal1 text label with the net's name, so that an extraction that joins same-named nets sees one net for each name.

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

`make fingers` draws every cell at nf = 1, 2 and 4 through the own check, prints the counts and keeps them beside each GDS.

## Fingered LVS

The fingered LVS compares each cell as `make fingers` draws it with the cell's hand-written reference, through the kit's own LVS deck. The reference has one M line for each finger, with source and drain in either order. The deck combines the fingers of the layout into one device for each position, and the normaliser lvs/normalise.py combines the reference in the same way, so that one reference serves every finger count.

The driver lvs/fingered.py runs three stages for one cell, each through `$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py` or the normaliser, and each in its own folder under the run folder.

| stage | folder | command | result |
|---|---|---|---|
| extract | extract/ | run_lvs.py --layout GDS --topcell NAME --net_only, with the deck's default simplification | the combined layout netlist |
| normalise | normalise/ | normalise.py REFERENCE NAME normalise/NAME.cir | the combined reference |
| compare | compare/ | run_lvs.py --layout_netlist EXTRACTED --netlist COMBINED --topcell NAME --no_simplify | the deck's log with its verdict |

The normaliser deletes every circuit of the reference except the cell's, calls Circuit#combine_devices on that circuit inside its own netlist, and writes the result with its net names. It never copies the circuit into a new netlist, because the copy keeps its device classes in the old one and combine_devices then combines nothing and raises no error (KLayout forum thread "LVS of fingered MOS devices against combined devices"). Devices of unequal L stay apart, as they do in the layout.

run_lvs.py exits 0 whether the netlists match or not, so a run matches only when the compare log holds the deck's verdict line "Congratulations! Netlists match.". The driver removes the stage folders of an earlier run first, so that an old log never counts. Every other outcome is a failure.

| outcome | found by |
|---|---|
| the log holds "Netlists don't match" | the deck |
| a net-only run, an empty or missing log, or a log without a verdict line | the driver |
| a stage exits non-zero or runs longer than 300 s | the driver |
| two devices of one class with equal L still share gate, bulk and the pair of source and drain after combining | the normaliser, with the message "uncombined parallel fingers" |
| the reference is missing, empty or unreadable, lacks the cell, or instantiates subcircuits in the cell | the normaliser, naming the file or cell |

```
fingered.py --cell NAME --gds GDS --reference CDL --run-dir DIR [--fingers FILE] [--nf K]
```

The driver prints one line and exits 0 on a match and 1 otherwise. FILE holds what baudgen printed when it drew the GDS, and the line then gives the requested nf and the count that each device took. A line of FILE that baudgen does not print, a line about another cell and a device named twice are errors, and so is an --nf that differs from the nf in FILE. Without a fingers file, --nf gives the nf of the line.

| outcome | line |
|---|---|
| match | `INV_X1 nf=4: match, MN 4, MP 4` |
| mismatch | `INV_X1 nf=2: mismatch, MN 2, MP 2` |
| any other failure | `INV_X1 nf=2: failed, REASON, MN 2, MP 2`, with the run folder named on stderr |

A group that baudgen reports as one count keeps its name, as in `XOR2_X1 nf=4: match, all ten devices 2`.

`make lvs-fingers` runs the driver on every cell that `baudgen list` names at nf = 1, 2 and 4, in parallel, with the run folder build/lvs/nfK/NAME. It writes the lines in the order of the list to build/lvs/fingers.txt, prints them, and fails unless every run matches. `make lvs-cell CELL=NAME NF=K` reads only build/fingers/nfK/NAME.gds and the cell's reference, so a fault build that regenerates one cell can run it directly.

## Planted faults

signoff/baud_slice.toml lists five faults. signoff's faults check applies each patch of tests/faults/ to a copy of the project in another folder, runs the entry's build there, and counts the fault as caught when the named check or command, which passes on a clean copy, fails on the patched one. The CMake tree in the copied build/core still names the original sources, so each build is `make fault-cell` or `make fault-fingers`, which configure a fresh tree in build/fault, build only baudgen and draw only the patched cell into the place that the check or command reads. signoff runs a command on the clean copy without the build, so the command reads what `make fingers` drew, and `make signoff` runs `make fingers` first.

| entry | patch | planted fault | build | caught by |
|---|---|---|---|---|
| finger_length_lvs | finger_length.patch | INV_X1's last gate column at L = 0.135 um, placed with that length | `make fault-cell CELL=INV_X1` | signoff's lvs |
| finger_length_fingered | finger_length.patch | the same | `make fault-fingers CELL=INV_X1 NF=2` | `make lvs-cell CELL=INV_X1 NF=2`, with "INV_X1 nf=2: mismatch" |
| finger_gate_lvs | finger_gate.patch | one AOI finger of XOR2_X1 on B where the reference has A, its gate column joined to the B poly line | `make fault-cell CELL=XOR2_X1` | signoff's lvs |
| finger_gate_fingered | finger_gate.patch | the same | `make fault-fingers CELL=XOR2_X1 NF=2` | `make lvs-cell CELL=XOR2_X1 NF=2`, with "XOR2_X1 nf=2: mismatch" |
| normaliser_copy | normaliser_copy.patch | the normaliser combines a copy of the cell's circuit in a fresh netlist | none | `make lvs-cell CELL=INV_X1 NF=2`, with "uncombined parallel fingers" |

## Repository

| folder | content |
|---|---|
| core/ | C++17 layout engine, `baudgen`, CMake, Catch2 tests |
| cells/NAME/ | generator source, hand-written reference CDL with split fingers, cell description (pins, directions, function) |
| lef/ | committed LEF of every cell, with site.lef defining CoreSite |
| verilog/ | committed function models |
| doc/ | slice template, design review table, descriptions of parts not built yet |
| signoff/ | signoff configurations at nf = 1 and for the fingered forms, locked limits, pending list |
| lvs/ | normaliser and driver of the fingered LVS |
| tests/python | pytest tests of baudgen, the GDS read-back, the picture script, the cell lists of the signoff configurations, and the normaliser and driver of the fingered LVS |
| tests/cases | the project's own test inputs, such as signoff configurations with a wrong cell list and the references of the fingered LVS tests |
| tests/faults | the patches that signoff plants as deliberate faults |

The Catch2 tests write their own inputs to a temporary folder. tests/fixtures (inputs from elsewhere) comes with the first tests that need it.
