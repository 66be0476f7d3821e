# sg13seq

sg13seq is a library of flip-flops for IHP SG13G2 that sits beside the kit's sg13g2_stdcell in a block. It adds the enable, set and scan flops that the kit lacks, for a group that runs single-event upset studies, and it reports each cell's critical charge on its extracted netlist.

Every cell is generated from a transistor-level description by the Python package `sg13seq`. The description gives the CDL schematic directly. The same description is placed and routed into the layout: the gates of each stage are ordered along a shared Euler path of its pull-down and pull-up graphs, the stages sit in one N strip and one P strip on the kit's 3.78 µm row template, and a grid router joins them on GatPoly, Metal1 and short Metal2 straps. The LEF is written from the generated shapes. LVS therefore compares two independent products of one source.

## Cells

| cell | function | nearest shipped flop | state |
|---|---|---|---|
| sg13seq_dfsbp_1 | D flop with active-low set, outputs Q and Q_N | sg13g2_dfrbp_1 | drawn, through drc, lvs, abutment, lef and pex |

The other eight cells of the first release are rows of `signoff/pending` until they are drawn.

### sg13seq_dfsbp_1

The flop is a master-slave pair of transmission-gate latches on a positive clock edge. Two local inverters make the clock phases, and each latch closes through a clocked inverter that is off while its transmission gate is on. SET_B is in the input stage and in both latches, so it wins in either clock phase. The outputs have their own inverters, so a load on Q or Q_N never touches a storage node.

| pin | direction | function |
|---|---|---|
| CLK | input | clock, rising edge |
| D | input | data |
| SET_B | input | asynchronous set, active low |
| Q | output | stored value |
| Q_N | output | its complement |

Devices are sized by the first-order rule of the reference chapter "CMOS 2-Input NAND Gate and Inverter Equivalent" (kn = 2 kp per device, a stack of m devices m times wider). The mobility ratio comes from one ngspice run of the kit's models, `tech/mobility.sp`, whose result is kept in `tech/devices.toml`.

| figure | sg13seq_dfsbp_1 | sg13g2_dfrbp_1 |
|---|---|---|
| width | 37 sites, 17.76 µm | 29 sites, 13.92 µm |
| area | 67.1 µm² | 52.6 µm² |

Our figures come from `make` (the generator prints the width) and from the area that `signoff run signoff/sg13seq.toml` reports, both run on commit 0aaf96c. The kit's are its LEF size. Our cell is 28 % larger.

## Open points

The router needs room between some stages. `python -m sg13seq fit sg13seq_dfsbp_1` finds the least room that routes by trial, and its result is the cell's `spacing` in the circuit description. The router also carries long horizontal runs on Metal2, where we meant to use short straps. In the LEF that `make` wrote on commit 0aaf96c, the Metal2 obstruction covers 12.7 µm² of the cell's 67.1 µm², and its longest piece is 9.8 µm. Both weigh on the block's routing, and both are ours to improve.

## Setting up

Two commands do all of it, from the repository's root on a machine with the kit under `PDK_ROOT`:

    make         # builds the library: a Python environment in .venv, the GDS in build/gds, CDL and LEF
    make test    # runs the tests, rebuilds everything, runs the sign-off and prints signoff/pending

`make` also copies the freshly built CDL, LEF and `tech/devices.toml` into the committed folders. `make cell CELL=sg13seq_dfsbp_1` rebuilds one cell. `.ci/run` is what CI runs.

## Sign-off

The project needs the machine's sign-off command `signoff`, which runs the kit's KLayout DRC deck, Magic and netgen LVS, abutment with the kit's own cells, the LEF checks and the rest. We write no check that it makes. Its configuration is `signoff/sg13seq.toml`, which includes the locked specification `signoff/sg13seq.limits.toml`.

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything which failed is a row of `signoff/pending`, the list of what is not built or not met yet, and no release is cut while that list holds a row.

## Repository

| folder | contents |
|---|---|
| sg13seq/ | the package: rule table loader, circuit descriptions, Euler search, layout (template, strips, placement, routing), CDL, LEF and GDS writers |
| tech/ | rules.toml with the kit's rule names, measure_kit.py for the row template, mobility.sp and devices.toml for sizing |
| cdl/, lef/ | committed views, generated |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest tests, with inputs in tests/cases/ |
| doc/ | design_review.rst, the project's table of review findings, and doc/review/ with the probes it cites |
