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

Pins are Metal1 pads at least as large as the block's Via1 landing (0.29 µm wide and two rows tall). The LEF port is the net's whole Metal1 except a band of 0.235 µm along each side, which the LEF gives as obstruction. A block's router may land a Via1 with its centre on a port's edge, so the landing reaches 0.145 µm past the port. On a port that starts 0.115 µm from a side, as the first input of each of our cells does, such a landing came 0.145 µm from the output pin of the kit cell beside it, against M1.b's 0.18 µm, and neither shape could move. That was in a run of `make block` on the netlist and configuration of commit dff3950 with the LEF of 129d39f, on 8 cores, which the scan chain block's README describes. The band is half of M1.b plus half the landing, so a landing on what is left of the port keeps 0.09 µm inside our side. The layout is unchanged by it.

### Sides

A row cell meets whatever the placer puts beside it, so the NWell edge at our sides comes from every row cell of the kit, not from one flop. All 84 row cells of sg13g2_stdcell start their NWell at 1.75 µm where it crosses a side, and it reaches 0.24 to 0.30 µm past the side. `tech/measure_kit.py` measures both on the whole set, fails when the sides do not share one edge, and keeps 1.75 µm and the least reach, 0.24 µm, in the rule table with the count of cells. Our NWell is one rectangle at that height across the whole cell. The figures in this section are those that `tech/measure_kit.py --check` and `make neighbours` printed on commit 8fb60bd.

Twelve kit cells, most of them flops and latches, lower the edge inside the cell, down to 1.595 µm in sg13g2_dlhq_1. No flop does so nearer a side than 0.87 µm (sg13g2_dfrbpq_2), and no cell nearer than 0.74 µm (sg13g2_mux4_1). Our cells have no need to, because their P strip starts more than NW.c's 0.31 µm above 1.75 µm, and drc passed on all three in the CI run of 8fb60bd.

The template used to take 1.74 µm, the lowest edge of sg13g2_dfrbp_1, which that cell has only inside. Beside a kit cell whose N-type Activ stops exactly NW.d (0.31 µm) below the shared edge, such as sg13g2_a21o_1, our overhang then came 10 nm too near, and between two of our cells an sg13g2_fill_2 was left with a 10 nm notch, which NW.b forbids. `signoff run --only abutment` with a first version of the neighbour list below (sg13g2_inv_4 in place of sg13g2_inv_8), on the cells as generated at commit 31e74f0, found NW.d 402 times and NW.b 13 times. With the edge at 1.75 µm, the whole `signoff run` in `.ci/run` on a clean clone of 8fb60bd passed abutment on 489 junctions in 27 rows, and drc.

### Neighbours in the abutment check

`signoff`'s abutment check pairs our cells with three kit cells unless `[library] abuts` names others. We name the kit cells that come nearest to a side, found by

    .venv/bin/python -m sg13seq.neighbours [build/gds/CELL.gds ...]

It places a neighbour that draws only our template's NWell against both sides of every kit row cell and measures how near each cell's N-type Activ comes to it. It also reads how far each cell's own NWell reaches past a side. The fillers sg13g2_fill_1 and sg13g2_fill_2 come first, then the cells whose NWell reaches further than ours (sg13g2_dlhq_1 and sg13g2_slgcp_1 at 0.30 µm, sg13g2_o21ai_1 at 0.29 µm, sg13g2_nor2b_1 and sg13g2_nor2b_2 at 0.27 µm), then the cells in order of their N-type Activ's distance. The list stops where the check's limit of 500 junctions would be passed. The check pairs n cells of ours in 2n² + n junctions among themselves and in 4n with each kit cell, which fits the 57 and 489 junctions that it reported for our three cells with 3 and with 39 kit cells, so three cells leave room for 39 kit cells. A test keeps `[library] abuts` equal to the command's choice. The wider set costs time. `taskset -c 0,1 signoff run signoff/sg13seq.toml --only abutment` took 138 s of wall time and 3.0 CPU-minutes on commit f04ecdf, where the three default neighbours had taken 24 s and 0.75 CPU-minutes on all 8 cores at 31e74f0.

The list and its distances below are those that `make neighbours` printed on commit 8fb60bd.

| kit cells in the list | chosen for | N-type Activ to our NWell |
|---|---|---|
| sg13g2_fill_1, sg13g2_fill_2 | fillers | 0.720 µm |
| sg13g2_dlhq_1, sg13g2_slgcp_1 | NWell 0.30 µm past a side | 0.439 and 0.420 µm |
| sg13g2_o21ai_1 | NWell 0.29 µm past a side | 0.460 µm |
| sg13g2_nor2b_1, sg13g2_nor2b_2 | NWell 0.27 µm past a side | 0.420 and 0.310 µm |
| sg13g2_a21o_1, sg13g2_a21o_2, sg13g2_a21oi_2, sg13g2_a221oi_1, sg13g2_and2_1, sg13g2_and2_2, sg13g2_and3_2, sg13g2_nor3_2, sg13g2_nor4_2 | N-type Activ | 0.310 µm |
| sg13g2_a21oi_1, sg13g2_xnor2_1 | N-type Activ | 0.311 and 0.314 µm |
| sg13g2_and3_1, sg13g2_xor2_1, sg13g2_mux4_1, sg13g2_nor3_1, sg13g2_dlhr_1, sg13g2_dllrq_1, sg13g2_ebufn_8, sg13g2_tielo | N-type Activ | 0.340 to 0.394 µm |
| sg13g2_nand3_1, sg13g2_nand4_1, sg13g2_nand3b_1 | N-type Activ | 0.400 to 0.403 µm |
| sg13g2_and4_2, sg13g2_buf_16, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8, sg13g2_dlhrq_1, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_einvn_4, sg13g2_inv_8 | N-type Activ | 0.420 µm |

The 45 row cells left out all keep their N-type Activ 0.420 µm or more from our NWell, and their NWell reaches 0.24 µm past a side, as ours does. As the library grows the list shortens: nine cells leave room for nine kit cells.

Given our GDS, the command also measures each of our cells against every one of the 84 kit row cells in all four ways of abutting. For all three cells the nearest kit N-type Activ is that of sg13g2_a21o_1 at its right side, 0.310 µm from our NWell, against NW.d's 0.31 µm, and the nearest kit NWell, also sg13g2_a21o_1's, is 0.400 µm from our N-type Activ.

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

These runs predate the side band of the LEF ports. We ran `block/pin_access/run.sh SCRATCH sg13seq_dfsbp_1 sg13seq_edfrbp_1 sg13seq_sdfsbp_1` again with the band, on the LEF of commit dff3950, while other jobs ran on the machine's other cores, and got the figures below. Pin access alone took 1 to 3 minutes on one thread, which is most of what the block costs.

| cell | pins without access point | violations after detailed routing | iterations | pin access, wall | detailed routing, wall |
|---|---|---|---|---|---|
| sg13seq_dfsbp_1 | 0 | 0 | 4 | 57.2 | 8.8 |
| sg13seq_edfrbp_1 | 0 | 0 | 4 | 142.3 | 10.2 |
| sg13seq_sdfsbp_1 | 0 | 0 | 2 | 177.8 | 4.1 |

The scan chain block is now the test of pin access in `make test`, and the probe is a measurement for this README.

## Characterisation

Each cell is characterised on the netlist that `signoff extract` writes, `build/extracted/CELL.spice`, with the kit's ngspice models at the two corners of the specification, typ_1p20V_25C (tt, 1.20 V, 25 °C) and slow_1p08V_125C (ss, 1.08 V, 125 °C). `make characterise` runs three steps. `python -m sg13seq.characterise` measures every table into `build/characterise/CORNER/CELL.json`, `python -m sg13seq.liberty` writes `build/lib/sg13seq_CORNER.lib` from those results, and `python -m sg13seq.verilog` writes `build/verilog/CELL.v` from the typical Liberty. `make` copies both into `lib/` and `verilog/`, which are committed, and `signoff run` rebuilds and compares them through `[[rebuilt]]`. `make cell CELL=NAME` never characterises, so a planted fault in a circuit description is judged against the committed Liberty and Verilog.

We use the kit's index grids and thresholds, so our tables and the kit's mean the same thing in one timing run. Delay is measured at 50 % of VDD and slew from 20 % to 80 %, and every input is a straight ramp whose 20 to 80 % time is the index, so the whole ramp lasts the slew over 0.6.

| table | index | how |
|---|---|---|
| CLK to Q and Q_N, delay, slew and internal energy | 7 × 7, input slew by load | one transient per point, in which Q rises on one clock edge and falls on the next |
| SET_B or RESET_B to Q and Q_N | 7 × 7 | one transient per point with the clock held low and one held high, the data opposing the pin, and the slower kept |
| setup and hold of D, SCD, E and SCE | 4 × 4, data slew by clock slew | a search at every point, a select pin once for each stored level with the worse kept |
| recovery and removal of SET_B and RESET_B | 4 × 4 | a search at every point |
| minimum pulse width of CLK high, CLK low and the asynchronous pin | 4 points | a search at every point, the asynchronous pin at both clock levels |
| pin capacitance and passive energy | 7 slews | each input rises and falls where the outputs stay, the data pins at both clock levels |
| leakage | every input vector with each stored value it allows | an operating point |

A constraint is the offset at which clock-to-Q grows by 10 % over its value at the longest offset, or at which the wrong value is stored, whichever comes first. Where Q must stay still, as when E falls before the clock, the offset also fails when Q or Q_N leaves its rail by more than 10 % of VDD. A pulse width only has to leave the right value. Internal energy is the supply energy of an event less VDD times the charge that raised the loaded output, counted from that output's own swing in the window. Leakage over the window is left in, because at heavy loads the current still flowing at the end of the window is the output's charging tail. In the tables of the CI run of ae95665 that is under 1 % of every clock and asynchronous event, but it is of the order of the smallest passive energies, which are under 0.2 fJ for a rising E or SCE, so those entries are partly leakage. Some inner stack nodes of a held flop settle through leakage alone over microseconds, so each leakage state is an operating point seeded with every node voltage from a transient that loads the state.

### Searches

All the searches of one table run in one ngspice process, with the search in its control loop, so the models load once. The deck's inputs are PWL sources whose every edge time, ramp and level is a parameter, and each step of a search sets them with `alterparam`, runs `tran` and judges the result in ngspice. A search starts from a guess taken from its neighbours on the grid (a plane through three of them inside the grid, a line along one slew on its edges) with a first step as large as that guess's likely error. It steps outwards, doubling the step, until it holds a passing and a failing offset, and then halves the bracket until it is no wider than 2 ps or 2 % of the value, whichever is larger. The table gets the passing end. A search that has not converged after 12 transients, or that reaches an end of its bracket without finding both outcomes, stops the characteriser with an error, as does any measurement that ngspice could not make.

Every ngspice process runs single-threaded in its own folder under `build/characterise/runs`, and a pool of as many workers as the process may use cores runs them. ngspice holds its time step under the print step, which is 10 ps for delays and slews. A search, a passive energy or a leakage state reads only a pass, a level or a charge, so its print step is a 300th of its window. In a trial on the extracted sg13seq_dfsbp_1 at the slowest input ramp and 1 fF, made on the characteriser before ae95665 with a script that we did not keep, a 33 ps slew read with a 67 ps step came out as 71 ps. That is why the delay tables keep 10 ps.

### Against the kit's flops

These are the committed Liberty files, which the CI run of commit ae95665 rebuilt from source and matched through `[[rebuilt]]`, beside the kit's Liberty of the same corner for each cell's nearest shipped flop. `python -m sg13seq.compare lib/sg13seq_typ_1p20V_25C.lib lib/sg13seq_slow_1p08V_125C.lib` prints them, one table per corner, and they are merged here. Delays are at the middle of the grid (0.3294 ns clock slew, 0.0648 pF), and setup is at 0.51636 ns on both pins.

| cell | figure | typical, ours | typical, kit's | slow, ours | slow, kit's |
|---|---|---|---|---|---|
| sg13seq_dfsbp_1 | CLK to Q rise (ps) | 549 | 465 | 826 | 697 |
| sg13seq_dfsbp_1 | CLK to Q fall (ps) | 519 | 415 | 786 | 638 |
| sg13seq_dfsbp_1 | CLK to Q_N rise (ps) | 556 | 435 | 835 | 655 |
| sg13seq_dfsbp_1 | CLK to Q_N fall (ps) | 514 | 441 | 773 | 667 |
| sg13seq_dfsbp_1 | setup of D rise (ps) | 150 | 186 | 240 | 285 |
| sg13seq_dfsbp_1 | setup of D fall (ps) | 143 | 171 | 226 | 237 |
| sg13seq_dfsbp_1 | CLK capacitance (fF) | 3.18 | 2.80 | 3.07 | 2.61 |
| sg13seq_edfrbp_1 | CLK to Q rise (ps) | 577 | 465 | 869 | 697 |
| sg13seq_edfrbp_1 | CLK to Q fall (ps) | 500 | 415 | 767 | 638 |
| sg13seq_edfrbp_1 | CLK to Q_N rise (ps) | 519 | 435 | 781 | 655 |
| sg13seq_edfrbp_1 | CLK to Q_N fall (ps) | 508 | 441 | 766 | 667 |
| sg13seq_edfrbp_1 | setup of D rise (ps) | 214 | 186 | 320 | 285 |
| sg13seq_edfrbp_1 | setup of D fall (ps) | 217 | 171 | 301 | 237 |
| sg13seq_edfrbp_1 | CLK capacitance (fF) | 3.08 | 2.80 | 2.98 | 2.61 |
| sg13seq_sdfsbp_1 | CLK to Q rise (ps) | 570 | 467 | 864 | 698 |
| sg13seq_sdfsbp_1 | CLK to Q fall (ps) | 502 | 416 | 773 | 638 |
| sg13seq_sdfsbp_1 | CLK to Q_N rise (ps) | 517 | 432 | 781 | 649 |
| sg13seq_sdfsbp_1 | CLK to Q_N fall (ps) | 511 | 435 | 776 | 657 |
| sg13seq_sdfsbp_1 | setup of D rise (ps) | 254 | 252 | 362 | 395 |
| sg13seq_sdfsbp_1 | setup of D fall (ps) | 160 | 224 | 242 | 346 |
| sg13seq_sdfsbp_1 | CLK capacitance (fF) | 3.29 | 2.94 | 3.18 | 2.75 |

The nearest shipped flop of sg13seq_dfsbp_1 and sg13seq_edfrbp_1 is sg13g2_dfrbp_1, and that of sg13seq_sdfsbp_1 is sg13g2_sdfrbp_1. Our clock-to-Q is 15 to 28 % longer than the kit's at both corners. The devices still have their first-order sizes, and the model-versus-extraction report, a row of `signoff/pending`, is where clock-to-Q will be set beside the model's prediction. Setup is shorter than the kit's for the D flop and for the scan flop's falling D, and longer for the enable flop, whose mux and input NAND stand before the master.

### Verilog

`verilog/CELL.v` is a behavioural model of the Liberty function. Asynchronous set and reset act at once, as levels, and an unknown clock or select gives an unknown state only where the two choices differ. The specify block takes every delay from the middle of the typical 7 × 7 grid (0.3294 ns slew, 0.0648 pF), every setup, hold, recovery and removal from point (1, 1) of the 4 × 4 grid (0.51636 ns on both pins), and every pulse width from the second point of its index, as the first line of each file says. Negative holds and removals are written as they are, with the delayed-signal form of `$setuphold` and `$recrem`. Yosys cannot read that form and Verilator does not drive every delayed signal, so under either one the model falls back to the bare checks with the same limits.

### Checks

`signoff run` simulates the tables again. In the CI run of ae95665, logic passed 25 of 25 items, liberty 41 of 41 and arcs 234 of 234, at both corners. The arcs check re-simulates one point of each delay and slew table, the setups, holds, recoveries, removals and pulse widths at one point, and the pin capacitance, leakage and energy within a factor of 1.35.

`python -m sg13seq.crosscheck build/characterise` checks once more what `signoff` does not re-simulate, with decks and pass criteria written separately from the characteriser. Each setup, hold, recovery and removal at grid point (1, 1) and each pulse width at its second index must pass at its table value plus 5 ps or 5 %, whichever is larger, and fail at the value less the same margin, for a select pin at both stored levels. The internal energy of the clock-to-Q rising event is integrated again at two grid points and must agree within 10 %, and the step in supply energy from the lightest to the heaviest load must match ΔC·VDD² within 10 %. In the CI run of ae95665 all 48 rows agreed at the typical corner. `python -m sg13seq.crosscheck --corner slow_1p08V_125C`, run once outside CI on tables characterised with the code of ae95665, agreed in all 48 rows as well. `make test` runs it at the typical corner.

This cross-check found one fault before anything was committed. The PWL source clipped its last two edges as a pulse whenever they were closer than the ramp, so a searched edge that followed a spare edge by less than its own ramp started late and ran steep. A run of the cross-check on the characteriser before the fix, whose tables we did not keep, put the error at up to about 0.6 ns at the slowest data slews, and `signoff run --only logic,liberty,arcs` on those tables had failed ten arcs items. The source now clips only where the two ramps overlap, and `tests/test_characterise.py` holds a case of each.

The searches themselves are tested on an ideal flop of switches, `tests/cases/characterise/ideal_flop.sp`. Its setup must come out as the hand calculation gives it, ln 16 master time constants, within 2 %. A search one transient past its limit must fail, a bracket with only passing or only failing offsets must fail, a glitch of 10.5 % of VDD below some offset and 9.5 % above it must put the constraint at that offset for either stored value, the worse of two stored levels must be taken whichever comes first, and a missing or garbled ngspice output must fail.

### Run time and budget

`.ci/run` prints the wall and CPU time of every stage, and the characteriser prints the transients, searches and CPU time of every job and the totals of every cell and corner. Two runs of `.ci/run` on clean clones give the figures below: `HOME=$(mktemp -d) bash .ci/run` of commit ae95665 on all 8 cores, and `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` of commit e64c9dd, whose code differs from ae95665 only in printing each job's figures. Times are in seconds.

| stage | 8 cores, wall | 8 cores, CPU | 2 cores, wall | 2 cores, CPU |
|---|---|---|---|---|
| tests | 20.9 | 28.3 | 24.6 | 25.5 |
| kit-overlap check | 1.2 | 1.9 | 1.5 | 1.6 |
| generation | 21.1 | 21.8 | 27.0 | 27.1 |
| extraction | 0.9 | 2.2 | 1.5 | 1.8 |
| characterisation | 332.8 | 2570.9 | 1456.2 | 2908.6 |
| cross-check | 8.9 | 63.1 | 34.7 | 67.8 |
| sign-off | 44.2 | 272.4 | 102.4 | 199.5 |
| whole `.ci/run` | 458 | | 1682 | |

So CI takes 28.0 minutes on 2 cores today. The characteriser's own figures from the 2-core run are these.

| cell | corner | transients | searches | CPU minutes |
|---|---|---|---|---|
| sg13seq_dfsbp_1 | typ_1p20V_25C | 957 | 112 | 4.65 |
| sg13seq_dfsbp_1 | slow_1p08V_125C | 952 | 112 | 4.85 |
| sg13seq_edfrbp_1 | typ_1p20V_25C | 1,792 | 240 | 8.33 |
| sg13seq_edfrbp_1 | slow_1p08V_125C | 1,782 | 240 | 9.07 |
| sg13seq_sdfsbp_1 | typ_1p20V_25C | 2,303 | 304 | 10.55 |
| sg13seq_sdfsbp_1 | slow_1p08V_125C | 2,306 | 304 | 10.92 |

The 1,312 searches took 4 to 11 transients each, 6.4 on average, and none reached the limit of 12 (CI run of ae95665, counted from the run folders). With the reference runs of the push-out limit, the constraint tables took 6.6 transients a search.

The plan prices the whole of CI for nine cells at two corners. The next table sets its rows beside what the 2-core run measured for three cells, and beside what those measurements make of nine cells. For the nine cells we count the jobs from the pin lists (4,400 searches and 2,842 delay transients at two corners) and price them at the measured cost of a transient of their kind.

| step | plan, count | plan, CPU minutes | measured, three cells | nine cells at measured cost, CPU minutes |
|---|---|---|---|---|
| pytest, generation, extraction | 9 cells, 5 kit flops | 6 | 0.9 | about 2 |
| delay tables | about 1,800 transients of 3 ns | 7 | 882 transients at 0.70 s, 10.2 | 33 |
| constraint tables | about 2,160 searches per corner, 4 transients of 2 ns each | 42 | 1,312 searches, 8,622 transients at 0.25 s, 36.2 | 122 |
| capacitance, passive energy and leakage | not priced | | 588 runs, 1.9 | about 6 |
| cross-check | not priced | | 1.1 | about 3 |
| upset study of our cells | about 1,700 node-conditions | 27 | 752 node-conditions, 3,203 strikes, 12.6 | 38, for about 2,260 node-conditions |
| upset study of the kit flops | rerun only when the kit or the bench changes | 0 | 520 node-conditions, 2,427 strikes, 9.7 | 27, for about 1,460 node-conditions of five flops |
| block | one block | 5 | 5.0, in 181 s of wall (`taskset -c 0,1 make block` on dff3950) | about 5 |
| signoff run | drc, lvs, abutment, extraction, logic, arcs and the benches | about 20 | 3.3, without benches | about 20, as priced |
| planted faults | five | 5 | two, 110 s of wall in the faults check | 5, as priced |
| total | | about 112 | 53.9, and 22.2 for the study | about 261 |

The count of searches comes out as the plan has it. The delay transients number 2,842 rather than about 1,800, because each asynchronous arc is measured at both clock levels. What breaks the budget is the cost of each search. A search takes 6.6 transients against the plan's 4, because neighbouring points of a constraint table differ by 130 ps at the median and by up to 420 ps in the CI run of ae95665, and a transient takes 0.25 s against the 0.15 s that the plan's row implies, because a window must hold ramps of up to 4.2 ns. The delay tables cost 0.70 s a transient against 0.23 s, because their 10 ps print step runs over windows of up to 40 ns, which let the heaviest load settle before the energy is read. The upset rows come from the 2-core run of ccbd0fb below. A strike cost 0.24 s there, counting the transients that load each held state and the model loads, against the plan's 0.12 s, because ngspice's step is held at 10 ps over the whole 1.5 ns window. Nine cells at two corners would need about 261 CPU minutes, about 130 minutes on 2 cores, and the constraint tables alone, at 122 CPU minutes, would not fit in 60 minutes there. `release:ci:minutes` stays in `signoff/pending` with these figures.

The first whole runs with the study, the block and the faults were two runs of commit ccbd0fb on clean clones, `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` and `HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run`, which shared the machine with each other and with test runs on cores 2 to 7. Both passed. Sharing slowed them, so they bound CI's time from above: the characterisation took 99.7 CPU-minutes on 2 cores, where e64c9dd had taken 48.5. Times are in seconds, and CPU is user and system time together.

| stage | 6 cores, wall | 6 cores, CPU | 2 cores, wall | 2 cores, CPU |
|---|---|---|---|---|
| tests | 125.5 | 134.4 | 119.5 | 123.4 |
| kit-overlap check | 3.7 | 4.3 | 3.2 | 3.3 |
| generation | 65.0 | 65.5 | 62.3 | 62.3 |
| neighbours | 7.2 | 7.2 | 5.3 | 5.3 |
| extraction | 4.6 | 7.6 | 5.3 | 6.9 |
| characterisation | 1259.4 | 6313.3 | 3013.6 | 5984.0 |
| upset study | 279.9 | 1627.1 | 677.6 | 1339.6 |
| cross-check | 23.4 | 130.6 | 54.3 | 106.2 |
| block | 147.5 | 419.2 | 204.7 | 334.3 |
| block report and bench | 2.7 | 3.3 | 2.5 | 2.6 |
| sign-off | 286.9 | 1072.0 | 539.4 | 1009.8 |
| whole `.ci/run` | 2267 | | 4757 | |

The study prints its own figures for each cell and corner. These are from the 2-core run.

| cell | corner | node-conditions | strikes | CPU minutes |
|---|---|---|---|---|
| sg13seq_dfsbp_1 | typ_1p20V_25C | 72 | 330 | 1.18 |
| sg13seq_dfsbp_1 | slow_1p08V_125C | 72 | 337 | 1.26 |
| sg13seq_edfrbp_1 | typ_1p20V_25C | 152 | 603 | 2.35 |
| sg13seq_edfrbp_1 | slow_1p08V_125C | 152 | 599 | 2.40 |
| sg13seq_sdfsbp_1 | typ_1p20V_25C | 152 | 668 | 2.65 |
| sg13seq_sdfsbp_1 | slow_1p08V_125C | 152 | 666 | 2.71 |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 68 | 363 | 1.22 |
| sg13g2_dfrbp_1 | slow_1p08V_125C | 68 | 372 | 1.23 |
| sg13g2_sdfrbp_1 | typ_1p20V_25C | 192 | 836 | 3.60 |
| sg13g2_sdfrbp_1 | slow_1p08V_125C | 192 | 856 | 3.62 |

## Upset study

The group that uses this library runs single-event upset studies, so every cell comes with the critical charge of each of its nodes, measured the same way on the kit's nearest shipped flop. `make upset` runs `python -m sg13seq.upset` on the netlists that `signoff extract` writes, ours and sg13g2_dfrbp_1 and sg13g2_sdfrbp_1 from the kit's own GDS and CDL, and `python -m sg13seq.upsetreport` writes the report `build/upset/upset.md`. `make` copies it to `doc/upset.md`, and `signoff run` compares the two through `[[rebuilt]]`. The full node tables stay in `build/upset/CORNER/CELL.json`.

Each net of the extracted netlist other than the supplies and the input pins is struck by a current pulse I(t) = Q / (τf − τr) · (exp(−t/τf) − exp(−t/τr)), with τr = 5 ps and τf = 50 ps, while the flop holds a value with its inputs still. A node-condition is one net in one held state. The states are both clock phases (CLK high after a capturing edge, or low after the falling edge that follows it), each stored value, and both levels of E or SCE, with every data input at the complement of the stored value, because a data input equal to the stored value would restore a transparent master and hide its strikes. Each strike starts from the held state and runs 1.5 ns, and it upsets the flop when Q ends on the other side of VDD/2. A Q that ends within 10 % of VDD of VDD/2 stops the study as undecided. The outputs carry 5 fF each.

| net touches | strike |
|---|---|
| n+ diffusion only | a current to VSS |
| p+ diffusion only | a current from VDD |
| both | towards the other rail from its level |
| neither (a gate-only net) | both ways, as two node-conditions |

The critical charge comes from a bisection on a logarithmic scale. It strikes 64 fC first, and a node that holds there is reported as above 64 fC. Otherwise it halves the octaves between the smallest charge that upset and the largest that held (0.25 fC until one has) until they are within 5 % of the upper one, which takes seven more strikes, and one at 0.25 fC where nothing below has held. The critical charge is the smallest charge that upset. The bisection takes the diffusion kinds from the layout, through KLayout's LayoutToNetlist with the internal nets named by comparison with the schematic (`sg13seq/diffusion.py`), and the level of a net with both kinds from a switch-level evaluation of the schematic in the held state (`sg13seq/switchlevel.py`).

A second, independent run checks every node-condition. It strikes fixed charges from 64 fC down by halves until one holds, and then down by quarter octaves (19 % steps) from the smallest that upset. Its bracket is the largest charge that held and the smallest that upset. It takes the diffusion kinds from the extracted netlist's device terminals and the level from the node voltage that it measures in an unstruck window before its strikes, so a wrong direction in either run shows up. A critical charge outside the sweep's bracket widened by 5 % is a cross-check miss.

All strikes of a condition run in one single-threaded ngspice process, in its control loop with `alterparam`, after a transient that loads the state and seeds every node of an operating point. The sweep is one process for each cell and corner. The held state is checked by the unstruck window, in which Q must keep its value. ngspice's step is held at 10 ps. At 20 ps the critical charge of net6 of sg13g2_dfrbp_1 moved from between 10.0 and 10.5 fC to between 11 and 12 fC, in a trial deck at the typical corner that we did not keep.

### Results

The target is a lowest critical charge at least as high as that of the nearest shipped flop at both corners. The report lists the five lowest node-conditions of every cell and flop, and these are the lowest ones from the study in the CI run of ccbd0fb.

| cell | corner | lowest node-condition | critical charge, fC | nearest shipped flop, its lowest | critical charge, fC | margin, fC |
|---|---|---|---|---|---|---|
| sg13seq_dfsbp_1 | typ_1p20V_25C | m, CLK high, 0 stored | 9.11 | sg13g2_dfrbp_1, net6, CLK high, 0 stored | 10.4 | −1.26 |
| sg13seq_dfsbp_1 | slow_1p08V_125C | m, CLK high, 0 stored | 7.34 | sg13g2_dfrbp_1, net6, CLK high, 0 stored | 8.35 | −1.02 |
| sg13seq_edfrbp_1 | typ_1p20V_25C | m, CLK high, 0 stored, E low | 10.4 | sg13g2_dfrbp_1, net6, CLK high, 0 stored | 10.4 | 0 |
| sg13seq_edfrbp_1 | slow_1p08V_125C | m, CLK high, 0 stored, E low | 8.35 | sg13g2_dfrbp_1, net6, CLK high, 0 stored | 8.35 | 0 |
| sg13seq_sdfsbp_1 | typ_1p20V_25C | m, CLK high, 0 stored, SCE low | 9.51 | sg13g2_sdfrbp_1, net6, CLK high, 0 stored, SCE low | 10.4 | −0.861 |
| sg13seq_sdfsbp_1 | slow_1p08V_125C | m, CLK high, 0 stored, SCE low | 7.66 | sg13g2_sdfrbp_1, net6, CLK high, 0 stored, SCE low | 8.35 | −0.693 |

In every cell the weakest node is the master's storage node while the master is opaque, struck to VSS with 0 stored, as in the kit's flops. sg13seq_dfsbp_1 and sg13seq_sdfsbp_1 miss the target by about 1 fC, and their rows `sg13seq:spec:qcrit_dfsbp_1` and `sg13seq:spec:qcrit_sdfsbp_1` in `signoff/pending` carry the margins. sg13seq_edfrbp_1 meets it with a margin of 0. A bisection from a fixed start lands on a fixed set of charges, and its node and the kit's fell between the same two, 9.93 and 10.4 fC at the typical corner, so the true difference is within that 4.4 % step. Every node-condition of the five flops at both corners agreed with the sweep. The earlier bench on the same extracted netlist of sg13g2_dfrbp_1, with the same pulse and loads, put net6 at 9.8 to 10.0 fC at the typical corner and 7.8 to 8.0 fC at the slow one, and the study gives 10.4 and 8.35 fC there.

`signoff run` judges the margins through the locked spec rows qcrit_CELL and crosscheck_CELL. For each, the bench `python -m sg13seq.upsetbench CELL` strikes the study's lowest node-condition of the cell and of its nearest shipped flop again, with bisection and sweep, on the netlist that `signoff` extracted and with its models, and prints `qcrit_margin_fc` and `crosscheck_misses`, the study's misses of that cell and corner with the bench's own.

Two planted faults guard the study, and `signoff run` plants each in a copy of the project. `tests/faults/qcrit_report_largest.patch` makes the selection of the lowest node-conditions take the largest, and the test with unequal nodes in both orders fails on it. `tests/faults/pulse_polarity.patch` turns the bisection's strike on a net with both diffusion kinds towards the rail that the net sits at. Its build, `make upset-cell CELL=sg13seq_sdfsbp_1`, studies that cell again, and the sweep disagrees on 97 node-conditions at each corner, so the spec row crosscheck_sdfsbp_1 fails. Both were caught in the CI run of ccbd0fb, where the faults check took 110 s.

`tests/test_upset.py` holds the hand check of the charge scale. A 10 fF capacitor held at VDD by a 1 GΩ resistor, whose 10 µs time constant the pulse cannot see, and read through a steep comparator, must be brought to VDD/2 by C · VDD/2 = 6.0 fC at 1.2 V. The study's bisection gives it within 10 % of that and the sweep's bracket holds it, so a factor of 2 in the pulse's scale or a strike in the wrong direction fails the test.

## Scan chain block

`block/scan_chain/` is a small block in which our three cells sit beside kit logic, placed and routed by OpenROAD-flow-scripts on its ihp-sg13g2 platform. Twelve sg13seq_sdfsbp_1 form a scan chain that captures an 8-bit counter of sg13seq_edfrbp_1 with its enable, and four sg13seq_dfsbp_1 hold the counter's control. `make block` runs the flow from the repository's root into `build/block`, `make block-report` prints its figures, and `make block-bench` shifts a pattern through the routed netlist in Icarus Verilog. `signoff run` judges the routed block through `[routed]`, with the kit's DRC and LVS. Its README gives the figures and the run that made them.

## Using the library in a flow

A block on OpenROAD-flow-scripts' ihp-sg13g2 platform takes our views through the platform's own variables, as `block/scan_chain/config.mk` does. `SG13SEQ` stands for a clone of this repository after `make`.

    export ADDITIONAL_LEFS = $(wildcard $(SG13SEQ)/lef/sg13seq_*.lef)
    export ADDITIONAL_GDS = $(wildcard $(SG13SEQ)/build/gds/sg13seq_*.gds)
    export ADDITIONAL_TYP_LIBS = $(SG13SEQ)/lib/sg13seq_typ_1p20V_25C.lib
    export ADDITIONAL_SLOW_LIBS = $(SG13SEQ)/lib/sg13seq_slow_1p08V_125C.lib
    export CORNERS = typ slow
    export DFF_MAP_FILE = $(SG13SEQ)/lib/sg13seq_dff_map.v

The platform reads the slow Liberty only for a corner that `CORNERS` names, and without `CORNERS` it times the block at the typical corner alone.

Yosys's `dfflibmap` would put every register on a single flop and leave our enable flop unused. With `DFF_MAP_FILE` set, the flow legalises each register to the types of `lib/sg13seq_dff_map.v` and maps it by that file instead, and `DONT_USE_CELLS` no longer decides which flop a register gets.

| register | cell |
|---|---|
| enable, with or without active-low reset | sg13seq_edfrbp_1 |
| active-low set | sg13seq_dfsbp_1 |
| enable and active-low set | sg13seq_dfsbp_1 behind a kit mux |
| active-low reset, or none | the kit's sg13g2_dfrbp_1 |
| both set and reset | none; the synthesis stops |

A negative clock, enable or reset gets an inverter, and a synchronous reset becomes logic in front of D. `tests/test_dff_map.py` runs the flow's own synthesis step on an 8-bit counter with enable and reset and on a design with one group of registers of each kind, with every kit flop `dont_use`, and checks which cell each register took.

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

    make         # builds the library: a Python environment in .venv, the GDS in build/gds, CDL, LEF, Liberty, Verilog and the upset report
    make test    # runs the tests and the kit-overlap check, rebuilds and characterises everything, runs the upset study, cross-checks the tables, places and routes the scan chain block, runs the sign-off and prints signoff/pending

`make` also copies the freshly built CDL, LEF, Liberty, Verilog, upset report and `tech/devices.toml` into the committed folders. `make cell CELL=sg13seq_dfsbp_1` rebuilds one cell's GDS, CDL and LEF and nothing else. `make characterise` and `make upset` need the extracted netlists that `make extract` writes, and `make upset-cell CELL=NAME` studies one cell alone. `.ci/run` is what CI runs, and it ends with the time of every stage.

## Command-line tools

Every tool follows one exit rule. It exits with 0 when it ran and its checks pass, with 1 when a check that it makes fails, and with 2 when it could not run, for example on a missing or garbled input, an unknown cell or an unknown corner. A tool that could not run says why in one line on stderr that starts with its name, and a cell that no input describes is reported as `unknown cell NAME`, never as a missing file.

| command | entry point | cells it takes |
|---|---|---|
| `python -m sg13seq cell NAME`, `python -m sg13seq all` | `sg13seq/__main__.py` | one cell of the library, or all |
| `python -m sg13seq.kitcheck` | `sg13seq/kitcheck.py` | the proposed-cell table |
| `python -m sg13seq.characterise` | `sg13seq/characterise.py` | `--cells` |
| `python -m sg13seq.liberty` | `sg13seq/liberty.py` | `--cells` |
| `python -m sg13seq.verilog` | `sg13seq/verilog.py` | cells of the Liberty file |
| `python -m sg13seq.compare` | `sg13seq/compare.py` | every cell of each Liberty file |
| `python -m sg13seq.crosscheck` | `sg13seq/crosscheck.py` | `--cells` |
| `python -m sg13seq.diffusion` | `sg13seq/diffusion.py` | one cell |
| `python -m sg13seq.neighbours` | `sg13seq/neighbours.py` | GDS files, each named after its cell |
| `python -m sg13seq.upset` | `sg13seq/upset.py` | `--cells` |
| `python -m sg13seq.upsetbench` | `sg13seq/upsetbench.py` | one cell |
| `python -m sg13seq.upsetreport` | `sg13seq/upsetreport.py` | `--cells` |
| `python -m sg13seq.scanbench` | `sg13seq/scanbench.py` | none, it takes the block's netlist |
| `python -m sg13seq.blockreport` | `sg13seq/blockreport.py` | none, it takes the flow's results |
| `tech/measure_kit.py` | `tech/measure_kit.py` | the kit cells that the rule table names |
| `tech/measure_devices.py` | `tech/measure_devices.py` | none, it runs `tech/mobility.sp` |

The Liberty files are read in one place, `sg13seq/libertyfile.py`, and the Boolean functions of the cells are parsed and evaluated in `sg13seq/expression.py`. Every ngspice process is started by `run_ngspice` in `sg13seq/characterise.py`, single-threaded and in a fresh run folder of its own.

## Sign-off

`make test` needs OpenROAD-flow-scripts in `FLOW_HOME` for the block, and Icarus Verilog for its bench.

The project needs the machine's sign-off command `signoff`, which runs the kit's KLayout DRC deck, Magic and netgen LVS, abutment with the kit's own cells, the LEF checks and the rest. We write no check that it makes. Its configuration is `signoff/sg13seq.toml`, which includes the locked specification `signoff/sg13seq.limits.toml`.

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything which failed is a row of `signoff/pending`, the list of what is not built or not met yet, and no release is cut while that list holds a row.

## Repository

| folder | contents |
|---|---|
| sg13seq/ | the package: rule table and template check, circuit descriptions, Euler search, layout (template, strips, placement, routing grid, negotiated and exact routing, finishing), CDL, LEF and GDS writers, the characteriser with its timing roles, Liberty and Verilog writers, cross-check and kit comparison, the kit-overlap check with its table of proposed cells, the side measurement that chooses the abutment check's neighbours, the scan chain block's bench runner and figure report, and the upset study with its diffusion kinds, switch-level levels, report and signoff bench |
| tech/ | rules.toml with the kit's rule names, measure_kit.py for the row template, mobility.sp and devices.toml for sizing |
| cdl/, lef/, lib/, verilog/ | committed views, generated, and the flip-flop map file for Yosys in lib/ |
| block/scan_chain/ | the scan chain block: structural Verilog, flow configuration, constraints, slack script and bench |
| block/pin_access/ | the pin-access probe |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest tests, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | upset.md, the generated critical-charge report, design_review.rst, the project's table of review findings, and doc/review/ with the probes it cites |
