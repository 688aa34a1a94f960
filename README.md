# baud-slice

baud-slice is a cell library for the IHP SG13G2 kit (`ihp-sg13g2`), drawn with the low-voltage devices sg13_lv_nmos and sg13_lv_pmos at 1.2 V. It is planned to hold serialiser, deserialiser and PRBS bit-slices that tile at a fixed pitch, and the leaf cells they are built from. Every layout is generated from source by a C++17 geometry core and is signed off by `signoff` against the kit's own DRC and LVS.

Every cell sits on the kit's CoreSite of 0.48 um by 3.78 um, with Metal1 VSS and VDD rails on its lower and upper edges and a tap strip under each rail, so it abuts the kit's sg13g2_stdcell cells in flipped rows. Devices stand in two rows with vertical gates, PMOS above the NWell edge and NMOS below it, and pins lie on vertical Metal2 tracks while inner wiring stays in GatPoly and Metal1. The edges and dimensions are fixed in the Slice template document in doc/.

The library now holds the layout engine with its command-line tool `baudgen` and its row builder, the fingered LVS through the kit's deck, the characteriser, and three cells. INV_X1 and XOR2_X1 each have their reference CDL, LEF, Liberty at the typical and the slow 125 C corner, Verilog model and datasheet. DFFR_X1, the flip-flop, has its reference CDL, LEF, layout drawn by the row builder, the schematic study that chose its circuit, Liberty at both corners with its constraint tables, Verilog model with timing checks and datasheet. Every other part of the plan is not built yet and has a row in signoff/pending.

## Getting started

Two commands do all the set-up on a fresh machine.

```
make
make test
```

`make` installs what is missing with apt-get and with pip for $PYTHON_EXE, builds the core, generates every cell and its LEF into build/, extracts every cell with `signoff extract` and characterises it at the two CI corners into build/lib/. `make test` runs the ctest unit tests of the core, the pytest tests in tests/python, `make pcells`, `make fingers`, `make lvs-fingers`, `make probe`, `signoff run signoff/baud_slice.toml` and then `make signoff-fingers`.

CI runs .ci/run, which installs every apt and pip package it uses, runs `make` and `make test`, and prints signoff/pending. It fails when a step fails, and also when signoff/pending is missing or cannot be read, because that list is the record of every open item.

PDK_ROOT names the folder that holds `ihp-sg13g2`, and PYTHON_EXE a Python 3 interpreter with KLayout's `klayout.db` module. The core reads the kit's rule values and layer numbers at run time, so a missing PDK_ROOT, kit file or key, or a rule value that is not a positive number, stops it with that name and a non-zero exit.

The project needs `signoff`, which is installed on the machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is listed in signoff/pending.

signoff/baud_slice.toml judges every cell as `make` draws it, at nf = 1, and runs whole. It is the library's sign-off. signoff/baud_slice_fingers.toml judges the forms that `make fingers` draws at nf = 2, its default, and at nf = 4 with `-D nf=4`. Both take the same cell list, reference CDL and Verilog.

The fingered forms are the generator's test articles, not shipped cells. They have no Liberty, no specification bench and no place in the routed block, and the area goals are those of the nf = 1 forms. `make signoff-fingers` therefore runs them with `--only drc,abutment,lvs,pex,lef,original,logic`, the checks of the drawn layout, and leaves out lock, routed, liberty, arcs, spec, rebuilt, goals and faults, which the library's configuration runs on the nf = 1 forms. Such a run ends SIGNOFF PARTIAL when the seven checks pass. A failing check still ends it SIGNOFF FAIL with exit 1, and `make signoff-fingers` then fails.

| tool | used for |
|---|---|
| cmake, make | building the core |
| g++ with C++17 | compiling the core |
| Boost.Polygon (libboost-dev) | merging and sizing in the own check and the LEF obstructions |
| nlohmann-json (nlohmann-json3-dev) | reading the kit's tech JSON |
| Catch2 (catch2) | unit tests of the core under ctest |
| KLayout's Python module in $PYTHON_EXE | reading written GDS back in tests, and the normaliser of the fingered LVS |
| the kit's LVS deck (libs.tech/klayout/tech/lvs/run_lvs.py) | extraction and comparison in the fingered LVS |
| KLayout, run as `klayout -zz` | the PCell test and example, and `make picture` |
| pytest | tests of the Python code |
| ngspice | the characteriser and the hand check |
| liberty-parser (PyPI) | reading every Liberty file, and the function of every cell description |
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
| `make char` | characterises every cell at typ_1p20V_27C and slow_1p08V_125C and writes build/lib/baud_slice_CORNER.lib |
| `make dffr-study` | runs the DFFR_X1 study bench on the kit's flip-flop, every candidate and the cell's CDL at slow_1p08V_125C, and prints the table of doc/cells/DFFR_X1.rst |
| `make lib` | runs `make char` and copies both Liberty files into lib/ |
| `make extract` | runs `signoff extract signoff/baud_slice.toml`, which writes the extracted netlist of every cell to build/extracted |
| `make hand-check` | runs the hand check of INV_X1's delays on lib/baud_slice_typ_1p20V_27C.lib |
| `make probe` | runs the nf-variant probe at seed 1 and count 40 into build/lvs/probe, writes its misses to build/lvs/probe/misses.txt, and fails only when the probe cannot run |
| `make pcells` | runs the PCell test in tests/klayout against `baudgen primitive` and writes build/pcells/example.gds |
| `make fault-cell CELL=NAME` | draws NAME at nf = 1 into build/gds through a fresh core tree in build/fault, for a planted fault |
| `make fault-fingers CELL=NAME NF=K` | draws NAME at nf = K into build/fingers/nfK with its counts through a fresh core tree in build/fault, for a planted fault |
| `make bench-core` | times `baudgen primitive MosStack` at nf = 250, 500, 1000 and 2000 and prints each time with its ratio to the one before, as a benchmark and not a test |
| `make signoff-fingers` | runs the seven layout checks of signoff/baud_slice_fingers.toml at nf = 2 and at nf = 4, and fails when either run fails |

signoff's rebuilt check compares lef/ with the LEF just built and lib/ with the Liberty just built, so a change to the core, to a generator or to the characteriser is committed together with the output of `make lef` and `make lib`.

## baudgen

```
baudgen cell NAME [--nf K] [--shapes FILE] [-o DIR]
baudgen primitive NAME [--PARAMETER VALUE ...] [--shapes FILE] [-o DIR]
baudgen site [-o DIR]
baudgen list
```

`baudgen primitive` writes DIR/NAME.gds for one primitive (MosStack, ContactColumn or TapStrip) drawn alone, with the parameters that the PCells show, and prints its size and the number of shapes drawn. Lengths are in um and must be whole nm. Every Metal1 piece of a pin net carries a Metal1 text label with the net's name, so that an extraction that joins same-named nets sees one net for each name.

`baudgen cell` writes DIR/NAME.gds and DIR/NAME.lef, in the current folder when no DIR is given, and `baudgen site` writes DIR/site.lef in the same way. `--shapes` also lists every drawn shape as text, for the GDS read-back test, and `baudgen list` names the cells.

Each device has a base count, the fewest fingers that fit its row, and keeps its total W at every count. Devices that share gate columns or diffusion take one count as a group, the largest from their base count up to K times it that gives every one of them a finger on the 5 nm grid, no narrower than the smallest contactable width and no taller than its row. Every device of INV_X1 shares its gates with the other, and so does every device of XOR2_X1, so each cell takes one count. baudgen prints the count that each device took, and the first line of the LEF names the `--nf` that draws the same form again.

Every cell passes the engine's own spacing check before it is written. In a cell drawn on the slice template it also refuses every Metal2 shape inside the Metal2 keep-out that the Slice template document gives beside both rails, naming its net, the rail and its place. A pin whose Via1 lies near a rail slides away from it to keep clear, as DFFR_X1's RESET_B does. The outputs are written under unique names beside their targets and moved into place together once all are complete, so a run that fails leaves every earlier file as it was, and two runs that write the same cell into one folder at the same time both succeed.

| input | refused when | exit |
|---|---|---|
| command line | a command or option that baudgen does not take, an option given twice or without a value | 2 |
| `--nf K` | K is not written in digits alone, is below 1 or is above 2147483647 | 1 |
| `-o DIR`, `--shapes FILE` | the value is empty, DIR is a file, FILE is a folder or one of the run's outputs, or a target cannot be written | 1 |
| cell | NAME is not in the library, the row builder refuses its declaration, CDL or description (see Row builder), or no finger count is legal for a group | 1 |
| primitive | NAME is not a primitive, a parameter is refused, or the primitive would hold more shapes than the limit in Primitives | 1 |
| kit | PDK_ROOT is unset, a kit file is missing, unreadable or a folder, or a rule is missing, not a number or not positive (an enclosure may be zero) | 1 |

Each refusal names the option, key or file, and writes nothing.

| cell | function | sites | area (um2) | finger counts built |
|---|---|---|---|---|
| INV_X1 | Y = !A | 3 | 5.4432 | 1, 2, 4 (nf = 3 falls back to 2, and nf = 5 and above to 4) |
| XOR2_X1 | Y = A ^ B, as AOI21(A, B, NOR(A, B)) | 8 | 14.5152 | 1, 2 |
| DFFR_X1 | Q = D at the rising edge of CLK, Q = 0 while RESET_B is low | 25 | 45.36 | 1 (nf = 2 and 4 are held at 1, see Row builder) |

The areas are those that `signoff run signoff/baud_slice.toml` measured on the committed generators at nf = 1. INV_X1 and XOR2_X1 equal sg13g2_inv_1 and sg13g2_xor2_1, and DFFR_X1 is two sites narrower than sg13g2_dfrbpq_1 (48.9888 um2). Its 0.55 um NMOS cannot be split in four on the 5 nm grid, so nf = 4 falls back to 2 fingers, in 15 sites.

`make fingers` draws every cell at nf = 1, 2 and 4 through the own check, prints the counts and keeps them beside each GDS.

## Primitives

The cells are built from three primitives, which the PCells and `baudgen primitive` also place alone. A primitive drawn alone sits at the origin and passes the own check before any shape leaves the core. Lengths are in um and must be whole nm.

| primitive | parameter | values | initial |
|---|---|---|---|
| MosStack | device | sg13_lv_nmos or sg13_lv_pmos | sg13_lv_nmos |
| | w | total width, the same at every nf | 0.74 |
| | l | gate length, at least Gat.a | 0.13 |
| | nf | fingers, from 1 | 1 |
| | mode | parallel or series | parallel |
| | gates | gate nets, one for a parallel stack, one for each position of a series stack | G |
| | diffusion | the two outer nets, source then drain | S,D |
| | gate_contacts | none, or alternate for a contacted pad on every gate | none |
| ContactColumn | bottom | Activ or GatPoly, drawn under the cuts | Activ |
| | top | Metal1, or Metal2 with Via1 | Metal1 |
| | length | length of the bottom layer, from one cut with its enclosure | 0.74 |
| TapStrip | kind | ptap1 or ntap1 | ptap1 |
| | length | a whole number of 0.48 um sites, from one | 0.96 |

A MosStack refuses a finger w/nf off the 5 nm grid, below 0.15 um or taller than its device's row in the slice, a diffusion net that is also a gate net, and a source that is its own drain. A series stack of k gates with nf above 1 is nf branches, every other one mirrored, with each inner node strapped in Metal1. The stack does not join the pieces of its outer nets or its gates, which is the wiring's work in a cell. With gate_contacts = alternate, even gates take a pad above the stack and odd gates below it, each clear of the stack's poly, Activ and Metal1.

In a cell, the rails and the rows give a short tap strip or contact column the minimum areas of its layers. Drawn alone, a TapStrip of one site widens its Metal1 to M1.d and its pSD to pSD.k, and a ContactColumn of one cut widens its bottom layer to Act.d or Gat.e with its length kept and lengthens its Metal1 to M1.d. Longer strips and columns are drawn as they are in a cell.

Drawn alone, a primitive has no tie beside it. tests/python/test_primitive_drc.py runs the kit's DRC deck on ten primitives, among them both TapStrip kinds of one site and three ContactColumns of one cut, and allows only the latch-up rules LU.a and LU.b, which need a tie within 20 um.

### Shape limit and drawing time

A primitive holds at most 100000 shapes. The core counts the shapes from the parameters before it draws any, and refuses a primitive past the limit with its count and the limit named, in `baudgen primitive` and in the PCell alike. A MosStack of 25000 fingers of 0.74 um holds 100004 shapes and is refused, and one of 24999 fingers holds exactly the limit and is drawn. The largest primitives allowed are drawn and checked in a few seconds, and tests/klayout/test_pcells.py places a ContactColumn at the limit as a PCell.

The own check files the shapes of each layer in square buckets of 1 um and measures each shape only against the shapes in the buckets within a rule's reach of it, so drawing and checking grow about linearly with the number of shapes. The check reports the same violations in the same order as the pairwise check that it replaced, which core/tests/brute_check.cpp keeps as the reference for large clean and planted draws.

`make bench-core` draws MosStack through `baudgen primitive` at nf = 250, 500, 1000 and 2000, each finger 0.74 um wide, and prints the least time of three runs of each and its ratio to the one before. It is a benchmark and not a test. It fails only when a draw fails or when the timing line that bash writes for a run is missing or garbled. The figures below come from one machine of 8 cores. The bucketed check is `make bench-core` at commit 47897a7, and the pairwise check is the same script with `--baudgen` naming a baudgen built from commit 1b8ded3.

| nf | pairwise check (s) | ratio | bucketed check (s) | ratio |
|---|---|---|---|---|
| 250 | 0.378 | | 0.024 | |
| 500 | 1.570 | 4.15 | 0.036 | 1.50 |
| 1000 | 6.945 | 4.42 | 0.064 | 1.78 |
| 2000 | 29.267 | 4.21 | 0.121 | 1.89 |

The ratios of the bucketed check stay below 2 because every run also starts baudgen and reads the kit. The same script gives 0.011 s for a MosStack of one finger.

## Row builder

A cell source can declare its rows instead of drawing them, as a stick diagram in code, and the row builder (core/src/rows.*) draws it on the slice template. DFFR_X1 is drawn this way, and INV_X1 and XOR2_X1 are still drawn by hand. Widths, lengths and kinds come from the reference CDL and base counts from the cell description, which the core builds in when it is compiled, so the declaration holds nets only.

```cpp
Rows cell("DFFR_X1", t, nf);
cell.nmos("D cn/vss m . m CLK/below x4 mb VSS");
cell.pmos("D CLK/above m ~m/above/band m cn/vdd x3 mb VDD");
cell.channel("m", Channel::band);
cell.pin("D", Direction::input);
return cell.draw();
```

Each `nmos` and `pmos` call adds diffusion and gate nets in turn, left to right, and both rows share the gate columns. A stretch ends with `diffusion_break()`, and its two rows must hold the same number of gates.

| token | meaning |
|---|---|
| a net between gates | the diffusion node there, shared by the devices on either side |
| `\|` between two nets | a break in that row's diffusion |
| `.` as a gate | no device and no poly in that row |
| `~NET` as a gate | the poly of NET passes the row without a device |
| `-` as diffusion | nothing, beside a column with no device |
| `/below`, `/above` after a gate | its poly joins the line below the NMOS row or above the PMOS row |
| `/band`, `/vss`, `/vdd` after a gate | a contact in the band or in the rail-side channel, which needs the device to stand against the band |

A gate with no mark takes a contact in the band, and a split column (different gate nets in the two rows) must mark both gates. A row run stands against the band unless `Stand::rail` is given. `channel(NET, ...)` names the channels that NET's diffusion reaches, and `pin(NET, ...)` puts a Metal2 pin on a routing track over the first wire of NET.

The builder matches every declared device to the reference by kind, gate and diffusion nets, and refuses a missing device, an extra one or one on a wrong net, naming it. It places the columns by the kit's rules, widens a gap wherever two nets' wires or a wire and a contact come closer than M1.b or Gat.b, and refuses a net whose pieces no channel joins, naming the net and the net that cut it. Devices that share a column or diffusion take one finger count, and a stretch whose groups take more than their base count is drawn as mirrored copies, which serve only where every net still reaches its channels. `finger_limit(K, reason)` holds every group at K fingers for a written reason, which the count lines print. DFFR_X1 uses it because its mirrored form leaves x4 without a channel.

The declared pins are the `[[pin]]` entries of the description with their directions, and these are the ports of the CDL's .SUBCKT line less VDD and VSS. Every CDL names the supplies as ports, and every cell draws them as its Metal1 rails, which are its VDD and VSS pins, so neither the description nor the declaration lists them. The rows draw every gate at Gat.a, 0.13 um, the length of every device in the library, because a shorter gate breaks Gat.a and the poly lines beside the rows and the gate contacts in the rail-side channels are placed for that length.

Each refusal is one line that names the cell and the device, pin, port or line, and the reference, the description and the pins are checked before any placement.

| input | refused when |
|---|---|
| CDL or description | it holds a control byte other than tab, LF and CR, named with its line |
| CDL | a device is named twice without finger numbers, or the .SUBCKT line lacks VDD or VSS |
| description | a `[[pin]]` is not a port of the CDL, is VDD or VSS, is given twice or has a direction other than input or output, a port other than VDD and VSS has no `[[pin]]`, or a `w_um` is not exactly the total W of the device's fingers in the CDL, such as 0.962 against 0.96 |
| reference device | its L is not Gat.a, or its W is taller than its row even at the most fingers it may take, named with the row height |
| declaration | a `pin()` is on a net that is not a port, on VDD or VSS, given twice, or with a direction other than the description's, or a port has no `pin()` |

The CDL and the description are built into the library byte for byte, because CMake's text reading ends a file at its first NUL, so a NUL in cells/NAME/ is refused with its line like any other control byte.

## Fingered LVS

The fingered LVS compares each cell as `make fingers` draws it with the cell's hand-written reference, through the kit's own LVS deck. The reference has one M line for each finger, with source and drain in either order. The deck combines the fingers of the layout into one device for each position, and the normaliser lvs/normalise.py combines the reference in the same way, so that one reference serves every finger count.

The driver lvs/fingered.py runs four stages for one cell, each through `$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py` or the normaliser, and each in its own folder under the run folder. The count stage runs only when a fingers file is given.

| stage | folder | command | result |
|---|---|---|---|
| normalise | normalise/ | normalise.py REFERENCE NAME normalise/NAME.cir | the combined reference |
| extract | extract/ | run_lvs.py --layout GDS --topcell NAME --net_only, with the deck's default simplification | the combined layout netlist |
| count | count/ | run_lvs.py --layout GDS --topcell NAME --net_only --no_simplify | the layout netlist with one device for each finger |
| compare | compare/ | run_lvs.py --layout_netlist EXTRACTED --netlist COMBINED --topcell NAME --no_simplify | the deck's log with its verdict |

The normaliser deletes every circuit of the reference except the cell's, calls Circuit#combine_devices on that circuit inside its own netlist, and writes the result with its net names. It never copies the circuit into a new netlist, because the copy keeps its device classes in the old one and combine_devices then combines nothing and raises no error (KLayout forum thread "LVS of fingered MOS devices against combined devices"). Devices of unequal L stay apart, as they do in the layout.

The kit's compare judges only the sg13_lv_nmos and sg13_lv_pmos transistors of these cells. It reported a match for a reference that held a capacitor the layout lacks, so the normaliser refuses every other element of the cell, such as a capacitor, a resistor, a diode or a transistor of another model, and names each one with the cell and the file. It also refuses a subcircuit instance, because the flow flattens none.

The deck reported a match, too, for a reference whose .SUBCKT line left out VSS. Before the compare, the driver therefore compares the ports of the combined reference with the pins of the extracted layout, which are the nets that carry a text label. A pin or port on one side only is a mismatch that names it.

run_lvs.py exits 0 whether the netlists match or not, so a run matches only when the ports agree and the compare log holds the deck's verdict line "Congratulations! Netlists match.". The driver removes the stage folders of an earlier run first, so that an old log never counts. Every other outcome is a failure.

| outcome | found by |
|---|---|
| the log holds "Netlists don't match" | the deck |
| a pin of the layout is not a port of the reference, a port of the reference is not a pin of the layout, or a port is named twice | the driver, naming the pin or port |
| a net-only run, an empty or missing log, or a log without a verdict line | the driver |
| a stage exits non-zero or runs longer than 300 s | the driver |
| the run folder or one of its stage folders is a file | the driver, naming it, before any stage |
| a fingers file that disagrees with the layout | the driver, naming each line with its count in the file and in the layout |
| two devices of one class with equal L still share gate, bulk and the pair of source and drain after combining | the normaliser, with the message "uncombined parallel fingers" |
| an element of the cell other than an sg13_lv_nmos or sg13_lv_pmos transistor, or a subcircuit instance | the normaliser, naming each element, the cell and the file |
| the reference is missing, empty, binary or unreadable, or lacks the cell | the normaliser, naming the file or cell |

```
fingered.py --cell NAME --gds GDS --reference CDL --run-dir DIR [--fingers FILE] [--nf K]
```

The driver prints one line and exits 0 on a match and 1 otherwise. FILE holds what baudgen printed when it drew the GDS, and the line then gives the requested nf and the count of each device or group of FILE, counted in the layout. A line of FILE that baudgen does not print, a line about another cell and a device named twice are errors, and so is an --nf that differs from the nf in FILE. Without a fingers file, --nf gives the nf of the line.

The count stage groups the fingers of the layout by class, gate, bulk, L and the pair of source and drain, as combining would, and finds each device of FILE among the groups by kind and total W. A device line of FILE gives its kind and W, a group line names devices whose kind and W the reference gives, with the reference's fingers MN0_1, MN0_2 and so on taken together as MN0, and a line about all devices covers every group. Where several devices share kind and W, their counts are compared as a whole. A count that differs from the layout, a device of FILE that the layout lacks and a device of the layout that FILE leaves out refuse FILE, so that `build/fingers/nf4/INV_X1.txt` against `build/fingers/nf2/INV_X1.gds` fails with `MN 4 in the file and 2 in the layout`.

| outcome | line |
|---|---|
| match | `INV_X1 nf=4: match, MN 4, MP 4` |
| mismatch | `INV_X1 nf=2: mismatch, MN 2, MP 2` |
| ports that differ | `INV_X1 nf=2: mismatch, layout pin VSS is not a port of the reference, MN 2, MP 2` |
| any other failure | `INV_X1 nf=2: failed, REASON`, with the counts once they agree with the layout and the run folder named on stderr |

A group that baudgen reports as one count keeps its name, as in `XOR2_X1 nf=4: match, all ten devices 2`.

`make lvs-fingers` runs the driver on every cell that `baudgen list` names at nf = 1, 2 and 4, in parallel, with the run folder build/lvs/nfK/NAME. It writes the lines in the order of the list to build/lvs/fingers.txt, prints them, and fails unless every run matches. `make lvs-cell CELL=NAME NF=K` reads only build/fingers/nfK/NAME.gds and the cell's reference, so a fault build that regenerates one cell can run it directly.

## nf-variant probe

The probe lvs/probe.py scores the fingered LVS on MosStack drawn alone over a range of parameters. It draws every case from random.Random(SEED), so that a seed and a count always give the same cases. A case takes a device, nf from 1 to 8, a finger width on the 5 nm grid from 0.15 um to 1.2 um with W as nf times that width, L of 0.13 um or one of 0.15, 0.18, 0.25, 0.5 and 1 um, and a parallel stack or a series stack of two or three gates. The widest fingers are taller than the NMOS row, so some cases are refused by baudgen.

The probe writes each reference from the parameters alone. It has one M line for each gate position of each branch, in a random order and with source and drain in a random order on each line, the inner nodes of a series stack named N1 and N2 by position, and the bulk on a net of its own. The kit's deck makes a pin of every net that carries a text label in the top cell, and baudgen labels the gate nets and the two diffusion nets, so these are the pins of the reference and the bulk and inner nodes stay inside.

Each case is drawn with `baudgen primitive MosStack` and `--gate_contacts alternate`, and runs the three stages of the fingered LVS in its own folder DIR/case_K. The extract stage gets the pin nets as --implicit_nets, through the optional implicit_nets keyword of fingered_lvs, so that the pieces of each pin net are joined.

```
probe.py --seed S --count N --run-dir DIR [--jobs J] [--misses FILE]
```

| outcome of a case | counted as |
|---|---|
| the deck's verdict line "Congratulations! Netlists match." | pass |
| baudgen refuses the parameters with exit 1 | refused, listed with baudgen's message |
| a mismatch, a failed or timed-out stage, or any other exit of baudgen | miss, listed with its parameters and reason |

The first line printed is `nf-variant LVS: P of N passed (R %)`, where N counts the cases that baudgen drew. A refused case is counted apart on the next line and is neither a pass nor a miss, and one line follows for each refusal and for each miss. With --misses the probe writes the miss lines to FILE below a first line that names the seed and the count. J defaults to the number of processors. The probe exits 0 when it ran every case and drew at least one, 1 when baudgen or the kit's deck is missing, baudgen cannot read the kit or baudgen refuses every case, and 2 on a bad argument.

The probe is a score, and its misses fail neither `make probe` nor `make test`. lvs/probe_misses.txt is a copy of the misses file of `make probe`, and it now lists no miss: 35 of the 35 cases that baudgen drew pass and 5 are refused, each an NMOS finger taller than the 0.96 um row.

Its first run at seed 1 missed four cases, every one a series stack of three gates at nf of 2 or more. The vertical strap of the second inner node crossed the horizontal strap of the first in Metal1 and shorted the two nodes. The primitive now takes each inner net of such a stack up to its own Metal2 bar, and the own check reports any piece of GatPoly, Metal1 or Metal2 that joins two named nets, which refuses the old drawing of these cases.

## Characterisation

The characteriser char/characterise.py simulates each cell as `signoff extract` writes it to build/extracted/NAME.spice, with ngspice and the kit's models, and writes one Liberty file for each corner. The corners are read from signoff/baud_slice.limits.toml, so their process, supply, temperature and parasitic corners are written only there. Each deck has the header that signoff writes for its own decks, the same corner sections of cornerMOSlv.lib, cornerMOShv.lib, cornerRES.lib, cornerCAP.lib, cornerHBT.lib and cornerDIO.lib in the same order, and each run folder has signoff's .spiceinit lines with `set num_threads=1` first. A test compares both with copies of signoff's in tests/fixtures/signoff_header.

| corner | process | VDD (V) | temperature (C) | res, cap | Liberty |
|---|---|---|---|---|---|
| typ_1p20V_27C | tt | 1.20 | 27 | typ | lib/baud_slice_typ_1p20V_27C.lib |
| slow_1p08V_125C | ss | 1.08 | 125 | wcs | lib/baud_slice_slow_1p08V_125C.lib |

The arcs come from the function in the cell description. For each input, every state of the other inputs under which the input moves an output is a side state, and each has a deck of its own. The input is a straight ramp from rail to rail whose 20 to 80 % slew is the table's slew, so the ramp lasts the slew divided by 0.6. It rises 0.1 ns into the run and falls 4 ns later, so both output edges come from one transient. Delays are taken at 50 % of VDD and slews between 20 % and 80 %. The deck runs the 36 points of the grid in its .control block, changing the ramp and the load with alter, with one transient of 8.1 ns a point at a 2 ps maximum step, and writes each point's waveforms with wrdata. The characteriser measures them in Python.

| table | index | values |
|---|---|---|
| index_1, input slew | ns | 0.01, 0.025, 0.05, 0.1, 0.2, 0.4 |
| index_2, output load of a X1 cell | pF | 0.001, 0.005, 0.01, 0.02, 0.04, 0.08, multiplied by k for a Xk cell |

| figure | how it is taken |
|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition | at every grid point, from the edge that each input edge causes |
| rise_power, fall_power | energy that VDD gives during the edge, less the leakage at the settled end and, for a rising output, the load's C times VDD squared |
| capacitance of an input | charge that its source gives over the edge, divided by VDD, at 0.05 ns and the second load, the greater of the two edges and of the side states |
| leakage_power | power that all sources give in an operating point of every input state, the supply and the inputs held high |

Where an input has more than one side state, as each input of XOR2_X1 has, the Liberty holds one timing group for each with `when` and `sdf_cond`, and one group without a condition whose every entry is the greater over the side states, as the kit's own Liberty does. Its sense is the side states' sense where they agree, and non_unate where they differ. The internal_power group of an input takes the greater energy over its side states.

Each deck runs in a folder of its own under build/char/CORNER/CELL/, which is removed once its figures are read. A pool with one worker for each processor that the process may use runs the decks, and the results are put together in a fixed order, so every machine writes the same Liberty from the same netlists. Grid sizes, run lengths and the step limit are fixed in char/decks.py. Characterisation stops and writes no Liberty, naming the cell, the corner and the deck and keeping its folder, when ngspice exits non-zero, prints an error line or runs longer than 600 s, when a deck prints another count or order of points than it ran, when a waveform or leakage line is garbled, when an output does not start or end within 2 % of its rail, when a crossing is missing inside its window, or when an extracted netlist is missing or its ports differ from the description.

### Delays of a flip-flop

A cell whose description has an [ff] table is characterised by char/sequential.py, with the same slew and load grid, the same thresholds and one transient a grid point. Every run starts from an operating point with RESET_B low and Q low, and RESET_B rises at 0.1 ns.

| deck | stimulus | Liberty |
|---|---|---|
| clock | D rises at 0.4 ns, CLK rises with the grid's slew at 1 ns and 9 ns, and D falls between the two edges, so one transient holds Q rising and Q falling | rising_edge arc of CLK to Q, and the internal_power of Q related to CLK |
| clear, one for each level of CLK and D | CLK loads a one at 1 ns, CLK and D take the side state by 2.5 ns, and RESET_B falls with the grid's slew at 5 ns | clear arc of RESET_B to Q, the greater over the four side states at every point |
| capacitance | a walk of input edges 2 ns apart from the cleared state that makes every edge of every input in every state that the edges reach | rise and fall capacitance of each input, the greatest over its edges |
| leakage | the same walk with each state held 10 ms, under gear integration | leakage_power of each of the 12 reachable states of D, CLK, RESET_B and Q, and their mean as cell_leakage_power |

Inner nodes of a stack whose two devices are both off charge through leakage alone. In the same walk run with a 100 us hold at typ_1p20V_27C, one state's leakage still moved by 1.7 % between the middle and the end of its hold, so the leakage walk holds each state for 10 ms. The characteriser reads each state's leakage half way through its hold and at 99 %, and fails when the two reads, or two visits to one state, differ by more than 1 %. It checks Q at the end of every step of both walks against the level that the [ff] table gives. The times and run lengths of these decks are fixed in char/sequential.py.

### Constraints of a flip-flop

A cell whose description has an [ff] table gets setup and hold of D for each D edge, recovery and removal of RESET_B, and the minimum pulse width of CLK high, CLK low and RESET_B low, all against the rising edge of CLK. char/constraint.py finds each by bisection on a 2 x 2 grid of constrained and related pin slew, 0.05 and 0.4 ns, with 5 fF on Q. The grid points are searched in an order in which each point is next to the one before, and each search after the first starts from a bracket 40 ps either side of its neighbour's result. A bracket whose passing end fails, or whose failing end passes, is widened to twice its width on that side, at most four times. A search stops when the bracket is below 0.5 ps or 2 % of the value, whichever is smaller and never below 0.1 ps, or after 16 bisection steps, and reports the passing side.

| search | the pin that moves | works when |
|---|---|---|
| setup, recovery | D or RESET_B, x ps before the tested CLK edge | Q takes the new level, with a clock-to-Q no more than 10 % over a reference step in which the pin moved 1.5 ns earlier |
| hold | D returns to its old level x ps after the tested edge | as for setup, with the reference 1 ns after the edge |
| removal | RESET_B rises x ps after the tested edge, D high | Q stays below 10 % of VDD from 0.2 ns before the edge until the read time |
| pulse width of CLK | a high or a low pulse of x ps, D high | Q rises at the edge that ends the low pulse or starts the high pulse, within the push-out limit, and the pulse changes the state |
| pulse width of RESET_B | a low pulse of x ps after CLK has loaded a one, CLK held low and held high in two searches | the pulse changes the state |

Q and the pulsed pin are read where the pulse's first ramp begins and again at the read time, where the pin must be back at the level that it had before the pulse. A level is below 10 % or above 90 % of VDD, and a value between the two is neither. A RESET_B pulse changes the state when Q is high before it and low after it. A CLK pulse changes the state when Q after it differs from Q before it and equals D, so the new bit is the opposite of the stored one, and an output that only follows the clock, as a mux on CLK does, cannot pass (the Design review of the baud-slice plan, R35). The first step of every grid point is a wide pulse, of 1200 ps on CLK and 1000 ps on RESET_B, and a search whose wide pulse does not change the state fails with the search named, as one on a DFFR_X1 whose Q is tied low does (R32).

Each search is one ngspice run. Its .control block moves the sources with alter and runs the bisection itself, one transient of 5.1 ns a step, and the capture is read from Q at 5 ns. ngspice keeps the old value of a vector whose measure failed and still exits 0, so every step first sets its measure vectors to a failing value, then measures, and prints one line. The characteriser replays each run: it checks that the run reports one thread, that every printed step stands where the same search in Python puts it, that the count of steps matches the closing line of each point, and that ngspice's verdict of each step agrees with the one read from its waveform. Where a search has two side states, as the RESET_B pulse has, the Liberty takes the greater.

A pulse is a full-swing trapezoid, and it cannot be narrower than its own ramp and still reach the rail. The narrowest pulse that a search tries is therefore the ramp and 1 ps of flat top, the stimulus floor, and at a large slew a search that passes there reports the floor, as the kit's own tables follow their ramp (sg13g2_dfrbpq_1's CLK high pulse is 0.852 ns at 0.516 ns slew). A floor is a passing figure, and the cell's own limit is no greater. The characteriser prints one line for each entry at the floor, such as `DFFR_X1 at typ_1p20V_27C: the CLK high pulse width at 0.4 ns slew is the stimulus floor, 0.667667 ns`. The Liberty table of that entry carries a comment that names the slew, because OpenSTA warns on an attribute that it does not know and skips a comment, and the datasheet marks a pulse width at the floor of its slew with (floor). A RESET_B width is at the floor only when the greater of its side states is.

`make char` characterises every cell that `baudgen list` names and writes build/lib/. `make lib` copies both files into lib/, where they are committed, and their first line names the command. signoff's rebuilt check compares them with the files just built, and its liberty and arcs checks read them through the [[corner]] entries of signoff/baud_slice.toml.

```
characterise.py --cells NAME ... --corners CORNER ... -o DIR [--lef DIR] [--runs DIR] [--jobs J]
```

Each cell and corner is named once, because two runs of one name would share a run folder. A repeated name is refused, and so is a name that has no description in cells/, as one that is not a cell of the library, and a cell whose name gives a drive below 1 or with a leading zero, because the load grid is scaled by the drive. An extracted netlist that is not text is refused with the cell and corner named, and so is a LEF that is missing or lacks the cell's size.

The outputs are checked before any deck runs as well. An `-o` or `--runs` folder, or a run folder under it, that is a file, lies under a file or cannot be written is refused, and so is a corner's Liberty in `-o` that is a folder, each naming the path. Every refusal comes before any deck runs, is one line ending "no Liberty written", and leaves no run folder and no Liberty. Once every corner is characterised, each corner's Liberty is written under a name of its own beside its target, and all are renamed into place only when every one is written. A run that fails therefore leaves every earlier Liberty as it was and no part file beside it (R34).

## Hand check of the characteriser

The hand check compares one delay of the characterised Liberty with a second, independent simulation. The bench benches/inv_delay/inv_delay.sp is a hand-written ngspice deck of INV_X1 as `signoff extract` writes it to build/extracted/INV_X1.spice, at the typical corner of tt, 1.2 V and 27 C with the kit's corner sections as signoff loads them. It drives A with a straight ramp whose 20-80 % slew is 0.05 ns, so the ramp runs from rail to rail in 0.05/0.6 ns, and loads Y with 0.02 pF. One transient of 7 ns with a maximum step of 1 ps holds a rising input edge at 1 ns and a falling one at 4 ns, and each leaves 3 ns for Y to settle.

| measure | trigger | target |
|---|---|---|
| rise_delay | A falling through 50 % | Y rising through 50 % |
| fall_delay | A rising through 50 % | Y falling through 50 % |
| rise_slew | Y rising through 20 % | Y rising through 80 % |
| fall_slew | Y falling through 80 % | Y falling through 20 % |

The input slew and the load are grid points of the characteriser's tables, so neither side interpolates. The checker benches/inv_delay/check.py takes them from the deck's `.param slew` and `.param load` lines and refuses a Liberty whose cell_rise or cell_fall of INV_X1's A to Y arc has no entry at that point. It also refuses one whose time and capacitance units, delay thresholds, slew thresholds or slew derating differ from those of the bench.

The checker runs the deck once, with one ngspice thread, in a fresh folder under build/hand_check. It writes the folder's .spiceinit with the characteriser's lines, which repeat signoff's, and one more sourcepath that holds the kit's ngspice models under $PDK_ROOT and the folder of the extracted netlist, so the deck names no path of its own. The environment variable NGSPICE names another ngspice executable, as the tests do. It reads the tables through views/library.py, the reader of the view generators, and compares the bench's rise delay with cell_rise and its fall delay with cell_fall. An edge agrees when the table value lies within 3 % of the bench value. The output slews are printed beside the delays and are not compared.

```
make hand-check
check.py LIBERTY [--deck DECK] [--netlist NETLIST] [--run-dir DIR]
```

`make hand-check` runs `make extract` first and checks lib/baud_slice_typ_1p20V_27C.lib. The checker prints one line for each edge, for example `INV_X1 A->Y rise: bench 0.08665 ns (output slew 0.08775 ns), cell_rise 0.08664 ns, error -0.01 %, within 3 %`.

| outcome | exit | run folder |
|---|---|---|
| both edges agree | 0 | removed |
| an edge differs, and its line ends with "outside 3 %" | 1 | removed |
| the Liberty is missing, unreadable or refused | 1 | not made |
| the netlist or a kit file is missing, or PDK_ROOT is unset | 1 | not made |
| ngspice exits non-zero or runs longer than 300 s, or a measure is missing, failed, not a number or not positive | 1, with a message that names the deck | kept |

The bench and the characteriser simulate the same extracted netlist with the same models in ngspice, so the check finds faults in the characteriser's stimulus, measurement, edge and sense assignment, table placement and units, and not in the netlist or the models. tests/python/test_hand_check.py shows that the check fails when the edges are swapped, when the bench triggers the rise delay on the rising input edge, on values just past 3 % of either sign, on bad ngspice output and on a missing netlist. Its two tests of the committed lib/baud_slice_typ_1p20V_27C.lib fail while that file is missing.

## The dffr bench

signoff runs benches/dffr/signoff_bench.py as the [[bench]] dffr once at each corner, on the netlist that it extracted, and judges the rows dffr_clk_to_q, dffr_setup and dffr_hold with the figures it prints. The bench runs the setup and hold searches of char/constraint.py for both edges of D at 50 ps data and clock slews and 5 fF on Q, with signoff's header in place of the characteriser's. It prints the worse edge of clock-to-Q, setup and hold in ps, taking clock-to-Q from the unpushed reference step of the setup search.

The bench checks every input before any ngspice run. A refusal is one line that names the variable, and its file where it names one, exits 1 and writes nothing into SIGNOFF_DIR. Values are compared as numbers, so 1.080 equals 1.08 and 1.0801 is refused.

| input | refused when |
|---|---|
| SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR | unset or empty |
| SIGNOFF_CORNER | no [[corner]] of signoff/baud_slice.limits.toml has that name |
| SIGNOFF_VDD, SIGNOFF_TEMP | not a number, or different from the corner's or from the header's .param vdd and .temp |
| SIGNOFF_PROCESS | set and different from the corner's process |
| SIGNOFF_NETLIST | missing, a folder or not text, without .subckt DFFR_X1, or with ports other than the pins of cells/DFFR_X1/DFFR_X1.toml with VDD and VSS, naming each missing, unknown or repeated port |
| SIGNOFF_HEADER | missing, a folder or not text, without exactly one .param vdd, .temp and .lib line of cornerMOSlv.lib, or a value that is not a number, or a MOS section other than the corner's process |
| SIGNOFF_DIR | it, or the folder of one of the four searches in it, is a file |
| PDK_ROOT | unset, or the kit's ngspice OSDI models are missing |
| --jobs | not a whole number of at least 1, with exit 2 |

tests/python/test_dffr_bench.py runs the bench on the netlists of tests/cases/dffr_bench and on copies of signoff's headers in tests/fixtures/signoff_header, with an ngspice on PATH that only leaves a mark. Each refusal must come without the mark, and good inputs must reach it.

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

A script adds pcells/ to sys.path, calls `baudslice.load()` and places a primitive with `layout.create_cell(NAME, "BaudSlice", PARAMETERS)`, as pcells/example.py does. It may give a length as a number or as text. The C interface writes a number with the fewest digits that read back to the same double and then reads it exactly, so 0.1 + 0.2 in Python is refused where the text "0.3" is drawn. `klayout -zz` knows the technology sg13g2 only when KLAYOUT_PATH names the kit's folder, but a layout whose technology_name is set to sg13g2 is served in either case.

`make pcells` builds the core and runs two scripts in `klayout -zz`.

| script | result |
|---|---|
| tests/klayout/test_pcells.py | one PASS or FAIL line for each check, a count of failures, and a non-zero exit on any failure |
| pcells/example.py | build/pcells/example.gds with MosStack in parallel and in series, ContactColumn to Metal2, and TapStrip as ntap1 and ptap1 |

The test places a MosStack at nf = 2, a ContactColumn to Metal2 and an ntap1 TapStrip, and compares each with the GDS that `baudgen primitive` writes for the same parameters. Every layer that either side holds must have an empty XOR and the same number of shapes on both sides. It also checks that the parameters match the core's list, that a layout of another technology gets no BaudSlice PCell, that w = 0.7405 um and nf = 0 draw nothing and show the core's message, and that a missing libbaudcore.so is refused with its path. KLayout logs the two refused placements as ERROR lines, and these lines are expected.

## Verilog and datasheets

views/verilog.py writes the Verilog model of one cell and views/datasheet.py its datasheet. Both read the cell's description cells/NAME/NAME.toml through char/description.py, and they read every Liberty file through liberty-parser (PyPI package liberty-parser).

```
verilog.py --cell NAME --liberty FILE -o DIR [--root DIR]
datasheet.py --cell NAME --liberty FILE [--liberty FILE ...] --lef FILE -o DIR [--kit-liberty DIR] [--root DIR]
```

| generator | reads | writes |
|---|---|---|
| views/verilog.py | the description and the typical Liberty, baud_slice_typ_1p20V_27C.lib | DIR/NAME.v |
| views/datasheet.py | the description, the Liberty of each corner given, lef/NAME.lef and the kit's sg13g2_stdcell Liberty | DIR/NAME.md |

The model keeps the port order of the description and gives each output its function as a continuous assignment. Its specify block holds one path for each input that an output's function reads, with the rise and fall delays of cell_rise and cell_fall at the nominal point of 0.05 ns input slew and 0.005 pF load, in ns with four decimals. A path takes the timing group without a `when` condition, or the worst of the input's groups when it has none. A point that is not on a table's grid is interpolated bilinearly.

A flip-flop's model follows the [ff] table of its description, which must agree with the ff group of the Liberty. A register IQ takes next_state at the clocked_on edge and is cleared when clear becomes true and at every clocked_on edge while it is true, and every output is assigned from it. A clear that is true from time zero without an edge, such as a RESET_B tied or declared low, fails to clear IQ, which stays x until the first clocked_on edge. The specify block holds an edge-sensitive path from the clock edge, with cell_rise and cell_fall of the rising_edge group, and one from the edge that asserts the clear, with cell_fall of the clear group. Its limits are the Liberty's at 0.05 ns on every pin: a $setuphold for each edge of each data pin, a $recrem for the release of the clear, and a $width for the clock high, the clock low and the asserted clear. Negative holds and removals keep their sign.

Every timing check passes the register notifier, which a simulator that runs timing checks toggles on a violation. A change of notifier sets IQ to x, as the notifier of the kit's sg13g2_dfrbpq_1 does, and IQ keeps x until the next clock edge or clear. The notifier is read in the process that stores IQ, so a violation found at a clock edge leaves x whichever of the two events the simulator takes first. No simulator on this machine runs timing checks. Icarus Verilog prints "Timing checks are not supported" for each one and ignores it, and Verilator ignores them with or without --timing. tests/python/test_views.py therefore reads the model for a notifier in every timing check and a process that sets IQ to x on it, and toggles the notifier from an Icarus testbench at a clock edge, before and after the clock in the same time step, and alone.

signoff's liberty check compares each path delay, setup and hold of the model with the range of the Liberty's tables. Its description names no other timing check, so the rest is the project's to judge.

| part of the model | judged by |
|---|---|
| each path delay, and the setup and hold of each $setuphold, within the range of the Liberty's tables | signoff's liberty check |
| each $recrem and $width | tests/python/test_views.py |
| every delay and limit against the Liberty's entry at the nominal point | tests/python/test_views.py |
| the notifier of every timing check, and its path to IQ | tests/python/test_views.py |

The datasheet gives the function, the pins with their capacitance at each corner, the area from the LEF, the delay and output slew of each arc at 50 ps input slew and loads of 5 fF and 20 fF, the leakage of the cell and of each state, the internal energy of each arc, and a comparison of area and delay with the kit cell that the description names. Each corner is compared with the kit's corner of the same process that is nearest in voltage, then in temperature, so typ_1p20V_27C meets the kit's typ_1p20V_25C. The datasheet takes the worst of an arc's timing groups on both sides, because the group without `when` of the kit's sg13g2_xor2_1 is its faster side state. Every table names the Liberty file that it comes from and the command on that file's first line, and marks each figure that is interpolated.

A flip-flop's datasheet gives the ff table, the pins and the area, and at each corner the clock to output rise and fall delays, the clear to output delay, setup and hold for each edge of each data pin, recovery and removal of the clear and the minimum pulse widths, at 50 ps slews and 5 fF, with the kit cell's figure beside each. The kit cell's pins are matched by their part in its ff group, and a kit corner other than the cell's is named under its table. Leakage and internal energy are not given for a flip-flop.

A missing or unreadable Liberty, a cell that the Liberty lacks, an input without a timing arc, a function that names an unknown pin, a flip-flop's missing ff group, timing group or table, an ff group that differs from the description, a garbled table, a nominal point outside a table and an attribute given twice in one group each stop the generator with a message that names the cell and the file, exit 1, and leave every file as it was.

| target | result |
|---|---|
| `make views` | characterises every cell that `baudgen list` names with `make char`, runs both generators on build/lib/ and lef/, and writes build/views/verilog and build/views/datasheets |
| `make update-views` | copies the Liberty into lib/ with `make lib`, runs both generators on lib/ and copies the results into verilog/ and doc/datasheets/ |

`make views LIBERTY=DIR` reads the Liberty from another folder. The committed views are written from the committed Liberty, which their tables name, and tests/python/test_views.py fails when they differ from what the generators write from lib/ now. The same file runs the generators on the Liberty files of tests/cases/views, which have the characteriser's form and made-up figures, and simulates each model in Icarus Verilog over every input state. trial_flop_typ_1p20V_27C.lib and trial_flop_slow_1p08V_125C.lib add DFFR_X1 in the flip-flop's Liberty form with made-up figures.

## Using the cells in a block

Each cell's Liberty carries a footprint of the library's own, named after its family without the drive, such as baud_slice_inv for INV_X1. A resizer that matches footprints therefore sizes a cell only among this library's drives of the same function and never swaps it for a kit cell. OpenROAD matches footprints only when repair_design and repair_timing are given -match_cell_footprint, and OpenROAD-flow-scripts passes that option when MATCH_CELL_FOOTPRINT is 1. Its default is 0, so by default the floorplan, resize, clock tree and global route steps may replace INV_X1 by sg13g2_inv_1 or sg13g2_inv_2 and DFFR_X1 by sg13g2_dfrbpq_1 or sg13g2_dfrbpq_2, and the optional place_repair_timing target calls repair_timing without the option in any case.

To keep every cell of a slice as drawn whatever the settings, apply set_dont_touch to the slice's instances in a script named by PRE_FLOORPLAN_TCL, before the floorplan step removes or renames anything. The mark is stored with each instance in the design database, so the later steps honour it. Instances with a pin on a clock net that clock tree synthesis rebuilds are left unmarked, because clock_tree_synthesis stops on a marked instance there (the Design review of the baud-slice plan, R27).

The power tables use the axes of power tables, input_transition_time and total_output_net_capacitance. tests/python/test_power_sta.py runs OpenSTA's report_power on a netlist of every cell with each committed Liberty and fails on an error, warning or critical line, a crash or a missing power row.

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
| pcells/ | the KLayout PCell library BaudSlice and its example script |
| cells/NAME/ | generator source or row declaration, hand-written reference CDL with split fingers, cell description (pins, directions, function, a flip-flop's ff table, device widths and base counts) |
| lef/ | committed LEF of every cell, with site.lef defining CoreSite |
| verilog/ | committed Verilog models with specify delays, written by `make update-views` |
| views/ | the Verilog and datasheet generators |
| doc/ | slice template, design review table, characterisation corners, datasheets of every cell written by `make update-views`, cell documents with circuit, study and stick diagram in doc/cells, descriptions of parts not built yet |
| signoff/ | signoff configurations at nf = 1 and for the fingered forms, locked limits, pending list |
| lvs/ | normaliser and driver of the fingered LVS, the nf-variant probe and its listed misses |
| char/ | the characteriser: corners, deck writer, runner, measurement and Liberty writer |
| lib/ | committed Liberty of the two CI corners, written by `make lib` |
| benches/ | hand-written ngspice benches and their checkers, such as the hand check of INV_X1's delays and the DFFR_X1 study in benches/dffr |
| tests/python | pytest tests of baudgen and its primitives, the GDS read-back, the picture script, the cell lists of the signoff configurations, the kit's DRC on primitives drawn alone, the normaliser and driver of the fingered LVS, the probe, and the hand check |
| tests/klayout | the PCell test, run in `klayout -zz` |
| tests/cases | the project's own test inputs, such as signoff configurations with a wrong cell list and the references of the fingered LVS tests |
| tests/faults | the patches that signoff plants as deliberate faults |

The Catch2 tests write their own inputs to a temporary folder. tests/fixtures holds inputs from elsewhere, such as the header lines of signoff's own decks, against which the characteriser's header is tested.
