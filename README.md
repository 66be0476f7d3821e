# sg13seq

sg13seq is a library of flip-flops for IHP SG13G2 that sits beside the kit's sg13g2_stdcell in a block. It adds the enable, set and scan flops that the kit lacks, for a group that runs single-event upset studies, and it reports each cell's critical charge on its extracted netlist.

Every cell is generated from a transistor-level description by the Python package `sg13seq`. The description gives the CDL schematic directly. The same description is placed and routed into the layout: the gates of each stage are ordered along a shared Euler path of its pull-down and pull-up graphs, the stages sit in one N strip and one P strip on the kit's 3.78 µm row template, and the cell is routed on GatPoly and Metal1 alone. No cell draws Metal2, so a block's router has the whole of Metal2 above it. The LEF is written from the generated shapes, and LVS compares two independent products of one source.

## Cells

| cell | function | nearest shipped flop | state |
|---|---|---|---|
| sg13seq_dfsbp_1 | D flop with active-low set | sg13g2_dfrbp_1 | drawn and characterised |
| sg13seq_edfrbp_1 | D flop with enable E and active-low reset | sg13g2_dfrbp_1 | drawn and characterised |
| sg13seq_sdfsbp_1 | scan flop with active-low set | sg13g2_sdfrbp_1 | drawn and characterised |

The other six cells of the first release are rows of `signoff/pending` until they are drawn.

All three flops are master-slave pairs of transmission-gate latches on a positive clock edge. Two local inverters make the clock phases `clkn` and `clkp`, and each latch closes through a clocked keeper that is off while its transmission gate is on. The outputs have their own inverters, so a load on Q or Q_N never touches a storage node.

### sg13seq_dfsbp_1

| pin | direction | function |
|---|---|---|
| CLK | input | clock, rising edge |
| D | input | data |
| SET_B | input | asynchronous set, active low |
| Q | output | stored value |
| Q_N | output | its complement |

SET_B acts on the master's forward NAND (`mgate`) and on the keeper of the slave node `s`. In either clock phase it forces the node that the next stage reads, and no node is driven both ways, so D needs no gate of its own. The slave has two nodes, `s` and `t`, each written by its own transmission gate from a driven master node (`mb`, and `mbb` from the buffer `mbuf`) and held by a keeper from the other. Q is one inverter from `t` and Q_N one inverter from `s`, so both outputs switch one gate after the slave.

### sg13seq_edfrbp_1

| pin | direction | function |
|---|---|---|
| CLK | input | clock, rising edge |
| D | input | data, taken while E is high |
| E | input | enable, active high |
| RESET_B | input | asynchronous reset, active low |
| Q | output | stored value |
| Q_N | output | its complement |

The enable mux is two transmission gates with E and its complement `en`. It passes D while E is high and Q while E is low, and its output `x` drives the input NAND, so no mux diffusion loads a storage node. RESET_B gates the input NAND, the master's clocked keeper and the slave's storage NAND `sgate`, as in the kit's sg13g2_dfrbp_1. The slave keeps the kit's single written node `s`. Q_N is one inverter from `s`, and Q a buffer of two inverters from it.

We chose the single-node slave for the enable flop because the mux's feedback, RESET_B and both clock phases already cross the slave. In trials that we did not keep, the enable flop with the two-node slave of sg13seq_dfsbp_1 still had clashes after 300 rounds of negotiated congestion with two contacted pitches of room at every stage boundary (58 sites).

### sg13seq_sdfsbp_1

| pin | direction | function |
|---|---|---|
| CLK | input | clock, rising edge |
| D | input | data, taken while SCE is low |
| SCD | input | scan data, taken while SCE is high |
| SCE | input | scan enable, active high |
| SET_B | input | asynchronous set, active low |
| Q | output | stored value |
| Q_N | output | its complement |

The scan mux `smux` is two transmission gates with SCE and its complement `sceb`, and its output `x` drives the input NOR `dgate`. The NOR's second input is `set`, the complement of SET_B from the local inverter `setinv`, so while SET_B is low the master's input `d1` is held low and set never fights the data. SET_B also acts on the master's forward NAND `mgate` and on the slave's keeper, so it wins in either clock phase. The slave has the kit's single written node `s`, held through the inverter `sinv`. Q_N is one inverter from `s` and Q one inverter from `sinv`'s output `sb`, so both outputs are as far from the slave as in sg13seq_edfrbp_1.

The kit's flops with reset gate the input stage with a NAND, because a reset drives the inverted data low and a NAND's output goes high. A set must drive the inverted data low instead, which takes a NOR and an active-high set, so the scan flop pays two devices for `setinv`. sg13seq_dfsbp_1 saves them by leaving its input stage ungated.

Devices are sized by the first-order rule of the reference chapter "CMOS 2-Input NAND Gate and Inverter Equivalent" (kn = 2 kp per device, a stack of m devices m times wider), with the mobility ratio from one ngspice run of the kit's models, `tech/mobility.sp`, kept in `tech/devices.toml`. Keepers take the smallest devices. A device wider than its strip is folded into fingers of equal width, both devices of a pair into the same count, and the CDL gives it as one instance whose `w` is the total width and whose `ng` is the finger count.

## Layout

The strips are as tall as the widest single fingers of sg13g2_dfrbp_1 (0.74 µm of N and 1.12 µm of P), which `tech/measure_kit.py` measures into the rule table together with the rest of the row template. Every build compares the template with the kit first and stops on a difference.

A latch is one stage for the gate-order search. Its transmission gate's N device shares a column with its keeper's clocked P device of the same phase, and the other way round, so every gate column carries one net on both its gates and is one straight poly line through the channel. N devices sit against the channel and P devices against the VDD rail, which in trials that we did not keep gave the narrowest sg13seq_dfsbp_1 of the choices of edge, so long nets run in the gap above the VSS rail and in the channel rather than along the top of the P band as in the kit's flops. The engine can put each finger against either edge of its strip, but both cells use one edge per strip so far. A supply diffusion reaches its rail's tap through a neck of Activ, as the kit's clock inverters do, so it needs neither a contact nor a Metal1 strap, and the outer tracks stay open for long nets.

The router works on a grid with a column at every gate and every contacted diffusion and a row every half Metal1 pitch. Every wire, poly contact, diffusion contact and pin pad on it is an element that knows which nets may use it against the fixed shapes and which elements it clashes with when another net holds them, so a routed cell keeps the kit's spacing by construction. Nets are routed by negotiated congestion. Where clashes remain, the nets around them are routed again as one exact CP-SAT model (the ortools package, one worker, a fixed seed and a deterministic-time limit) in a window with all else fixed, and then all nets as one model. A cell that still does not route is widened by one contacted pitch at the stage boundary nearest the clashes, up to six times, and each widening is printed with its reason. Each cell's description holds the room at its stage boundaries that a search by widening and then narrowing one boundary at a time found, so that an ordinary build routes at the first try.

Pins are Metal1 pads at least as large as the block's Via1 landing (0.29 µm wide and two rows tall), with the whole Metal1 of the net as the LEF port.

## Figures

| figure | sg13seq_dfsbp_1 | sg13seq_edfrbp_1 | sg13seq_sdfsbp_1 | sg13g2_dfrbp_1 | sg13g2_sdfrbp_1 |
|---|---|---|---|---|---|
| width | 36 sites, 17.28 µm | 44 sites, 21.12 µm | 40 sites, 19.20 µm | 29 sites, 13.92 µm | 38 sites, 18.24 µm |
| area | 65.3 µm² | 79.8 µm² | 72.6 µm² | 52.6 µm² | 68.9 µm² |
| anchor | sg13g2_dfrbp_1 | sg13g2_sdfrbp_1 | sg13g2_sdfrbp_1 | | |
| area over the anchor's | 1.24 | 1.16 | 1.05 | | |
| area goal, 1.10 times the anchor | 57.9 µm², not met | 75.8 µm², not met | 75.8 µm², met | | |
| room between stages | 10 contacted pitches | 14 contacted pitches | 7 contacted pitches | | |
| generation time | 22.3 s | 21.0 s | 26.2 s | | |

Our widths and areas are those that `signoff run signoff/sg13seq.toml` reported in `.ci/run` on a clean clone of commit e4f5654, and the kit's are its LEF sizes. The generation times are those that `python -m sg13seq all` printed in the same run, which builds one cell after another on one core. The two unmet goals are rows of `signoff/pending` with the width.

The scan flop is narrower than the enable flop although it has as many devices, because its long nets are shorter. The enable mux takes Q back from the far end of the cell, and in the scan flop only SET_B, which the pin needs anyway, crosses the whole cell. Its room was found by the same widening and narrowing over five stage orders, in trials on the layout engine as it stands since d1bf450, whose scripts we did not keep. The order that is committed, with `qdrive` before `qndrive`, came out two sites narrower than the same order with `qndrive` first.

## Pin access

The pin-access probe, `block/pin_access/run.sh`, places a 24-flop shift register of one cell with a kit sg13g2_buf_1 before each D at 70 % utilisation and routes it with OpenROAD to the end of detailed routing. Its README tells how. We ran

    block/pin_access/run.sh SCRATCH sg13seq_dfsbp_1 sg13seq_edfrbp_1 sg13g2_dfrbp_1

on commit cf570d3, and

    block/pin_access/run.sh SCRATCH sg13g2_sdfrbp_1
    block/pin_access/run.sh SCRATCH sg13seq_sdfsbp_1

with the LEF of sg13seq_sdfsbp_1 as it is committed at e4f5654. Times are in seconds on one thread. The detailed-routing times of the two scan flops were taken while other jobs ran on the machine's other cores.

| cell | pins without access point | violations after detailed routing | iterations | detailed routing, wall |
|---|---|---|---|---|
| sg13seq_dfsbp_1 | 0 | 0 | 4 | 6.6 |
| sg13seq_edfrbp_1 | 0 | 0 | 2 | 5.6 |
| sg13g2_dfrbp_1 | 0 | 0 | 2 | 2.3 |
| sg13seq_sdfsbp_1 | 0 | 0 | 2 | 7.7 |
| sg13g2_sdfrbp_1 | 0 | 0 | 2 | 4.8 |

The probe is a measurement for this README until the scan chain block exists, and `make test` does not run it.

## Kit-overlap check

We add a flop to the library only where the kit does not already ship it, and `python -m sg13seq.kitcheck` holds us to that. It reads the kit's typical Liberty with the liberty-parser package and compares every cell of the proposed-cell table `sg13seq/cells.toml`, which lists the nine cells of the first release, with every kit cell. `make test` runs it before the build, and `make kitcheck` runs it alone.

A proposed cell fails when a kit cell has its name. It also fails when a kit cell of the same drive has the same kind of sequential group and the same function under some one-to-one renaming of its input pins. The function is the clock, next-state, clear and preset expressions, the two `clear_preset_var` values and the output functions, compared as exhaustive truth tables over the input pins and both state variables, so `(SCE*SCD)+(!SCE*D)` and `SCE SCD + SCE' D` are one function. Drive is the number after the last underscore of the name. That is why sg13seq_sdfbbp_2 passes although sg13g2_sdfbbp_1 stores the same function. Only a cell's own ff or latch group is read, and the second ff inside the `test_cell` group of a kit scan flop is left out.

Each proposed cell gets one line with its verdict and its nearest shipped flop, which must be a flop of the kit. A failing line names the kit cell and the pin mapping. Our test case of sg13g2_sdfrbp_1 under other pin names, for example, fails with `same function as sg13g2_sdfrbp_1 (TE=SCE, TI=SCD, CK=CLK, RN=RESET_B, DATA=D)`. The state variables are free in the tables, so an output written `IQN` is not the same as one written `!IQ`. A test checks that the table and the circuit descriptions agree for every drawn cell.

| exit code | meaning |
|---|---|
| 0 | every proposed cell is new to the kit |
| 1 | a cell has a kit cell's name or function, or its nearest shipped flop is not a flop of the kit |
| 2 | the check could not run: an unknown kit, `PDK_ROOT` not set, a missing or unparsable Liberty file, a malformed cell table or a bad expression, told in one line that starts with `kitcheck:` |

## Setting up

Two commands do all of it, from the repository's root on a machine with the kit under `PDK_ROOT`:

    make         # builds the library: a Python environment in .venv, the GDS in build/gds, CDL and LEF
    make test    # runs the tests and the kit-overlap check, rebuilds everything, runs the sign-off and prints signoff/pending

`make` also copies the freshly built CDL, LEF and `tech/devices.toml` into the committed folders. `make cell CELL=sg13seq_dfsbp_1` rebuilds one cell's GDS, CDL and LEF. `.ci/run` is what CI runs.

## Sign-off

The project needs the machine's sign-off command `signoff`, which runs the kit's KLayout DRC deck, Magic and netgen LVS, abutment with the kit's own cells, the LEF checks and the rest. We write no check that it makes. Its configuration is `signoff/sg13seq.toml`, which includes the locked specification `signoff/sg13seq.limits.toml`.

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything which failed is a row of `signoff/pending`, the list of what is not built or not met yet, and no release is cut while that list holds a row.

## Repository

| folder | contents |
|---|---|
| sg13seq/ | the package: rule table and template check, circuit descriptions, Euler search, layout (template, strips, placement, routing grid, negotiated and exact routing, finishing), CDL, LEF and GDS writers, the kit-overlap check and its table of proposed cells |
| tech/ | rules.toml with the kit's rule names, measure_kit.py for the row template, mobility.sp and devices.toml for sizing |
| cdl/, lef/ | committed views, generated |
| block/pin_access/ | the pin-access probe |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest tests, with inputs in tests/cases/ |
| doc/ | design_review.rst, the project's table of review findings, and doc/review/ with the probes it cites |
