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

We chose the single-node slave for the enable flop because the mux's feedback, RESET_B and both clock phases already cross the slave.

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

A latch is one stage for the gate-order search. Its transmission gate's N device shares a column with its keeper's clocked P device of the same phase, and the other way round, so every gate column carries one net on both its gates and is one straight poly line through the channel. N devices sit against the channel and P devices against the VDD rail, so long nets run in the gap above the VSS rail and in the channel rather than along the top of the P band as in the kit's flops. The engine can put each finger against either edge of its strip, but our cells use one edge per strip so far. A supply diffusion reaches its rail's tap through a neck of Activ, as the kit's clock inverters do, so it needs neither a contact nor a Metal1 strap, and the outer tracks stay open for long nets.

The router works on a grid with a column at every gate and every contacted diffusion and a row every half Metal1 pitch. Every wire, poly contact, diffusion contact and pin pad on it is an element that knows which nets may use it against the fixed shapes and which elements it clashes with when another net holds them, so a routed cell keeps the kit's spacing by construction. Nets are routed by negotiated congestion. Where clashes remain, the nets around them are routed again as one exact CP-SAT model (the ortools package, one worker, a fixed seed and a deterministic-time limit) in a window with all else fixed, and then all nets as one model. A cell that still does not route is widened by one contacted pitch at the stage boundary nearest the clashes, up to six times, and each widening is printed with its reason. Each cell's description holds the room at its stage boundaries that a search by widening and then narrowing one boundary at a time found, so that an ordinary build routes at the first try.

Pins are Metal1 pads at least as large as the block's Via1 landing (0.29 µm wide and two rows tall). The LEF port is the net's whole Metal1 except a band of 0.235 µm along each side, which the LEF gives as obstruction. A block's router may land a Via1 with its centre on a port's edge, so the landing reaches 0.145 µm past the port. On a port that ends near a side, as the first input of each of our cells does, such a landing can come nearer than M1.b's 0.18 µm to an output pin of the kit cell beside it, and neither shape can move. The band is half of M1.b plus half the landing, so a landing on what is left of the port keeps 0.09 µm inside our side. The band is in the LEF alone, and the drawn layout does not depend on it.

### Sides

A row cell meets whatever the placer puts beside it, so the NWell edge at our sides comes from every row cell of the kit, not from one flop. All 84 row cells of sg13g2_stdcell start their NWell at 1.75 µm where it crosses a side, and it reaches at least 0.24 µm past the side. `tech/measure_kit.py` measures both on the whole set, fails when the sides do not share one edge, and keeps 1.75 µm and the least reach, 0.24 µm, in the rule table with the count of cells. Our NWell is one rectangle at that height across the whole cell.

Some kit cells, most of them flops and latches, lower the edge inside the cell, but never at a side. Our cells have no need to, because their P strip starts more than NW.c's 0.31 µm above 1.75 µm.

The edge has to be exactly the kit's. Several kit cells, such as sg13g2_a21o_1, stop their N-type Activ exactly NW.d (0.31 µm) below the shared edge, so any lower edge would bring our overhang nearer to that Activ than NW.d allows. An edge 10 nm lower would also leave a 10 nm notch of NWell over an sg13g2_fill_2 between two of our cells, which NW.b forbids. The edge cannot be read from sg13g2_dfrbp_1 alone, because that flop lowers it inside the cell.

### Neighbours in the abutment check

`signoff`'s abutment check pairs our cells with three kit cells unless `[library] abuts` names others. We name the kit cells that come nearest to a side, found by

    .venv/bin/python -m sg13seq.neighbours [build/gds/CELL.gds ...]

It places a neighbour that draws only our template's NWell against both sides of every kit row cell and measures how near each cell's N-type Activ comes to it. It also reads how far each cell's own NWell reaches past a side. The fillers sg13g2_fill_1 and sg13g2_fill_2 come first, then the cells whose NWell reaches further past a side than ours, then the cells in order of their N-type Activ's distance. The list stops where the check's limit of 500 junctions would be passed. The check pairs n cells of ours in 2n² + n junctions among themselves and in 4n with each kit cell, so three cells leave room for 39 kit cells. A test keeps `[library] abuts` equal to the command's choice. The wider set makes the abutment check slower than with the three default neighbours.

As the library grows the list shortens, and nine cells leave room for nine kit cells.

Given our GDS, the command also measures each of our cells against every one of the 84 kit row cells in all four ways of abutting, and prints the nearest kit N-type Activ to our NWell and the nearest kit NWell to our N-type Activ.

## Size

| figure | sg13seq_dfsbp_1 | sg13seq_edfrbp_1 | sg13seq_sdfsbp_1 | sg13g2_dfrbp_1 | sg13g2_sdfrbp_1 |
|---|---|---|---|---|---|
| width | 36 sites, 17.28 µm | 44 sites, 21.12 µm | 40 sites, 19.20 µm | 29 sites, 13.92 µm | 38 sites, 18.24 µm |
| area | 65.3 µm² | 79.8 µm² | 72.6 µm² | 52.6 µm² | 68.9 µm² |
| anchor | sg13g2_dfrbp_1 | sg13g2_sdfrbp_1 | sg13g2_sdfrbp_1 | | |
| area over the anchor's | 1.24 | 1.16 | 1.05 | | |
| area goal, 1.10 times the anchor | 57.9 µm², not met | 75.8 µm², not met | 75.8 µm², met | | |
| room between stages | 10 contacted pitches | 14 contacted pitches | 7 contacted pitches | | |

All widths are LEF sizes, ours from the committed LEF and the kit's from its own. The two unmet goals are rows of `signoff/pending` with the width.

The scan flop is narrower than the enable flop although it has as many devices, because its long nets are shorter. The enable mux takes Q back from the far end of the cell, and in the scan flop only SET_B, which the pin needs anyway, crosses the whole cell.

## Pin access

The pin-access probe, `block/pin_access/run.sh`, places a 24-flop shift register of one cell with a kit sg13g2_buf_1 before each D at 70 % utilisation and routes it with OpenROAD to the end of detailed routing. Its README tells how. It takes a scratch folder and any number of cells, ours and the kit's alike, for example

    block/pin_access/run.sh SCRATCH sg13seq_dfsbp_1 sg13seq_edfrbp_1 sg13g2_dfrbp_1

and gives for each cell the pins without an access point, the violations left after detailed routing, the iterations and the wall time of pin access and of detailed routing.

The scan chain block is the test of pin access in `make test`, and the probe is a separate measurement that `make test` does not run.

## Characterisation

Each cell is characterised on the netlist that `signoff extract` writes, `build/extracted/CELL.spice`, with the kit's ngspice models at the two corners of the specification, typ_1p20V_25C (tt, 1.20 V, 25 °C) and slow_1p08V_125C (ss, 1.08 V, 125 °C). `make characterise` runs three steps. `python -m sg13seq.characterise` measures every table into `build/characterise/CORNER/CELL.json`, `python -m sg13seq.liberty` writes `build/lib/sg13seq_CORNER.lib` from those results, and `python -m sg13seq.verilog` writes `build/verilog/CELL.v` from the typical Liberty. `make` copies both into `lib/` and `verilog/`, which are committed, and `signoff run` rebuilds and compares them through `[[rebuilt]]`. `make cell CELL=NAME` never characterises, so a planted fault in a circuit description is judged against the committed Liberty and Verilog.

We use the kit's index grids and thresholds, so our tables and the kit's mean the same thing in one timing run. Delay is measured at 50 % of VDD and slew from 20 % to 80 %, and every input is a straight ramp whose 20 to 80 % time is the index, so the whole ramp lasts the slew over 0.6.

| table | index | how |
|---|---|---|
| CLK to Q and Q_N, delay, slew and internal energy | 7 × 7, input slew by load | one transient per point, in which Q rises on one clock edge and falls on the next |
| SET_B or RESET_B to Q and Q_N | 7 × 7 | one transient per point with the clock held low and one held high, the data opposing the pin, and the slower kept |
| setup and hold of D, SCD, E and SCE | 4 × 4, data slew by clock slew | a search at every point, a select pin once for each stored level, and a prior value that SET_B or RESET_B forces once stored by the clock and once by that pin, with the worse kept |
| recovery and removal of SET_B and RESET_B | 4 × 4 | a search at every point |
| minimum pulse width of CLK high, CLK low and the asynchronous pin | 4 points | a search at every point, CLK once with each value stored and the wider kept, the asynchronous pin at both clock levels with the opposite value stored |
| pin capacitance | the middle slew, 0.3294 ns | each input rises and falls where the outputs stay, at both levels of every select pin other than itself, the data and select pins also at both clock levels, and the largest charge is kept |
| passive energy | 7 slews | the same edges with the select pins at the levels that load the stored value |
| leakage | every input vector with each stored value it allows | an operating point |

A constraint is the offset at which clock-to-Q or clock-to-Q_N grows by 10 % over its value at the longest offset, or at which the wrong value is stored, whichever comes first. Where Q must stay still, as when E falls before the clock, the offset also fails when Q or Q_N leaves its rail by more than 10 % of VDD. Before a search the clock stores the prior value. Where that value is the one that SET_B or RESET_B forces, the search runs once more with the prior stored by a pulse on that pin, after the clock has stored the complement, and the table takes the worse of the two. They differ in sg13seq_edfrbp_1, whose master keeper has an inner node that floats while CLK is low and is left higher by a reset than by a clocked load, so the first capture of a 1 after a reset is the slower.

A pulse width only has to leave the right value. The narrowest CLK pulse differs by a few picoseconds between the two stored values, and either may be the wider, so both are searched. A pulse of SET_B or RESET_B is searched against the opposite stored value only, because a pulse that leaves the state as it was has no failing width.

Internal energy is the supply energy of an event less VDD times the charge that raised the loaded output, counted from that output's own swing in the window. Leakage over the window is left in, because at heavy loads the current still flowing at the end of the window is the output's charging tail. It is a small part of every clock and asynchronous event, but it is of the order of the smallest passive energies, such as that of a rising E or SCE, so those entries are partly leakage. Some inner stack nodes of a held flop settle through leakage alone over microseconds, so each leakage state is an operating point seeded with every node voltage from a transient that loads the state.

### Searches

All the searches of one table run in one ngspice process, with the search in its control loop, so the models load once. The deck's inputs are PWL sources whose every edge time, ramp and level is a parameter, and each step of a search sets them with `alterparam`, runs `tran` and judges the result in ngspice. A search starts from a guess taken from its neighbours on the grid (a plane through three of them inside the grid, a line along one slew on its edges) with a first step as large as that guess's likely error. It steps outwards, doubling the step, until it holds a passing and a failing offset, and then halves the bracket until it is no wider than 2 ps or 2 % of the value, whichever is larger. The table gets the passing end. A search that has not converged after 12 transients, or that reaches an end of its bracket without finding both outcomes, stops the characteriser with an error, as does any measurement that ngspice could not make.

Every ngspice process runs single-threaded in its own folder under `build/characterise/runs`, and a pool of as many workers as the process may use cores runs them. ngspice holds its time step under the print step, which is 10 ps wherever an output edge is timed, in the delay tables and in the searches of setup, hold and recovery with their reference transients. An output edge at a light load lasts only a few tens of picoseconds, and a coarser step reads its slew too long and moves its crossing by picoseconds. A removal, a pulse width, a select-pin search in which Q stays, a passive energy or a leakage state reads only a pass, a level or a charge, so its print step is a 300th of its window. The characteriser prints the transients, searches and CPU time of every job and the totals of every cell and corner.

### Against the kit's flops

Each cell is compared with its nearest shipped flop, sg13g2_dfrbp_1 for sg13seq_dfsbp_1 and sg13seq_edfrbp_1, and sg13g2_sdfrbp_1 for sg13seq_sdfsbp_1. The kit's Liberty was made by another bench, with its own stimulus and measurement, so our Liberty against the kit's would mix the difference of the cells with the difference of the benches. We therefore characterise the kit's two flops on our own bench as well, on the netlists that `signoff extract` writes from the kit's GDS and CDL, with a reduced plan.

    python -m sg13seq.characterise --kit-flops sg13g2_dfrbp_1 sg13g2_sdfrbp_1

| figure | where |
|---|---|
| CLK to Q and Q_N | the whole 7 × 7 delay grid |
| setup and hold of D | the comparison's constraint point |
| CLK capacitance | the middle slew, with the scan flop's SCE at both levels |
| leakage | every input vector with each stored value it allows |

The pin roles come from the kit's Liberty rather than from our cell table. The results go to `build/characterise/kit/CORNER/`, apart from our own, because the cross-check takes every file in a corner's folder for one of our cells. Each state of a kit flop is loaded for one settle time longer than ours before its leakage operating point, because sg13g2_sdfrbp_1 at the slow corner settles slowly after its scan inputs are set, and an operating point seeded too early loses the stored value.

`make compare`, which `make` and `make test` run, does that and then

    python -m sg13seq.compare lib/sg13seq_typ_1p20V_25C.lib lib/sg13seq_slow_1p08V_125C.lib --out build/compare/kit_comparison.md

which writes one table per corner. `make` copies the report to `doc/kit_comparison.md`, and `signoff run` compares the two through `[[rebuilt]]`. Each figure has three columns side by side, our Liberty, the kit flop on our bench, and the kit's own Liberty. The ratio is taken between the first two only, because only those come from one bench, and the kit's Liberty stands beside them for reference. Delays are read at the middle of the grid (0.3294 ns clock slew, 0.0648 pF) and at a fast point (0.0966 ns, 0.0234 pF), setup at 0.51636 ns on both pins, and leakage as the mean of the states that each source lists. The figures are in *Kit comparison*.

The devices still have their first-order sizes, and the model-versus-extraction report, a row of `signoff/pending`, is where clock-to-Q will be set beside the model's prediction.

### Verilog

`verilog/CELL.v` is a behavioural model of the Liberty function. Asynchronous set and reset act at once, as levels, and an unknown clock or select gives an unknown state only where the two choices differ. The specify block takes every delay from the middle of the typical 7 × 7 grid (0.3294 ns slew, 0.0648 pF), every setup, hold, recovery and removal from point (1, 1) of the 4 × 4 grid (0.51636 ns on both pins), and every pulse width from the second point of its index, as the first line of each file says. Negative holds and removals are written as they are, with the delayed-signal form of `$setuphold` and `$recrem`. Yosys cannot read that form and Verilator does not drive every delayed signal, so under either one the model falls back to the bare checks with the same limits.

### Checks

`signoff run` simulates the tables again in its logic, liberty and arcs checks. The arcs check re-simulates one point of each delay and slew table, the setups, holds, recoveries, removals and pulse widths at one point, and the pin capacitance, leakage and energy within a factor of 1.35.

`python -m sg13seq.crosscheck build/characterise` checks once more what `signoff` does not re-simulate, with decks and pass criteria written separately from the characteriser. Each setup, hold, recovery and removal at grid point (1, 1) and each pulse width at its second index must pass at its table value plus 5 ps or 5 %, whichever is larger, and fail at the value less the same margin, for a select pin at both stored levels, for a setup or hold whose prior value SET_B or RESET_B forces with that value stored by the clock and by the pin, and for a CLK pulse with each value stored. The internal energy of the clock-to-Q rising event is integrated again at two grid points and must agree within 10 %, and the step in supply energy from the lightest to the heaviest load must match ΔC·VDD² within 10 %. `make test` runs it at the typical corner, and `--corner slow_1p08V_125C` runs it at the slow one.

`make liberty-cases`, which `make test` runs after the build, measures figures of the committed Liberty again in conditions where a probe once found them wrong. The cases are in `tests/extracted/` and use the cross-check's benches on the extracted netlists.

| case | cell and corner | figure | condition |
|---|---|---|---|
| `test_scan_data_capacitance_in_shift` | sg13seq_sdfsbp_1, both corners | rise and fall capacitance of SCD | SCE high, 0 stored, CLK held low and held high, a 0.3294 ns ramp |
| `test_setup_after_reset` | sg13seq_edfrbp_1, typ_1p20V_25C | setup of D rising at (0, 3) | the 0 that the capture replaces stored by a RESET_B pulse, a 1 ps print step |
| `test_hold_at_a_fine_step` | sg13seq_dfsbp_1, typ_1p20V_25C | hold of D falling at (3, 3) | a 1 ps print step |

A capacitance agrees within 5 % of the larger charge over swing of the two clock levels. A setup or hold agrees when its table value plus 2 ps or 5 %, whichever is larger, passes and the value less that margin fails. A case marked with a row of `signoff/pending` is a listed miss while that row stands: its disagreement counts as an expected failure, its agreement fails so that the row is taken out, and a bench that cannot run fails either way. `tests/test_pending_cases.py` holds a case of each, and the capacitance bench reads a plain 10 fF capacitor within 1 % in `tests/test_crosscheck.py`.

The PWL sources of both benches clip two edges only where their ramps overlap. An edge that follows another by less than its own ramp therefore still starts on time and runs at its own slope, and only a pulse narrower than its ramp is cut at the crossing of its two ramps. `tests/test_characterise.py` holds a case of each.

The searches themselves are tested on an ideal flop of switches, `tests/cases/characterise/ideal_flop.sp`. Its setup must come out as the hand calculation gives it, ln 16 master time constants, within 2 %. A search one transient past its limit must fail, a bracket with only passing or only failing offsets must fail, a glitch of 10.5 % of VDD below some offset and 9.5 % above it must put the constraint at that offset for either stored value, the worse of two stored levels must be taken whichever comes first, and a missing or garbled ngspice output must fail.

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

All strikes of a condition run in one single-threaded ngspice process, in its control loop with `alterparam`, after a transient that loads the state and seeds every node of an operating point. The sweep is one process for each cell and corner. The held state is checked by the unstruck window, in which Q must keep its value. ngspice's step is held at 10 ps. The study prints its node-conditions, strikes and CPU time for each cell and corner.

### Results

The target is a lowest critical charge at least as high as that of the nearest shipped flop at both corners. The report lists the five lowest node-conditions of every cell and flop, and the margin of each of our cells against its flop at each corner. A cell that misses the target keeps its row `sg13seq:spec:qcrit_CELL` in `signoff/pending`, with its margins. A bisection from a fixed start lands on a fixed set of charges, so two nodes that fall between the same two charges report the same critical charge, and a margin of 0 says only that the difference is within one step, which the bisection's stopping rule keeps under 5 %.

`signoff run` judges the margins through the locked spec rows qcrit_CELL and crosscheck_CELL. For each, the bench `python -m sg13seq.upsetbench CELL` strikes the study's lowest node-condition of the cell and of its nearest shipped flop again, with bisection and sweep, on the netlist that `signoff` extracted and with its models, and prints `qcrit_margin_fc` and `crosscheck_misses`, the study's misses of that cell and corner with the bench's own.

Two planted faults guard the study, and `signoff run` plants each in a copy of the project. `tests/faults/qcrit_report_largest.patch` makes the selection of the lowest node-conditions take the largest, and the test with unequal nodes in both orders fails on it. `tests/faults/pulse_polarity.patch` turns the bisection's strike on a net with both diffusion kinds towards the rail that the net sits at. Its build, `make upset-cell CELL=sg13seq_sdfsbp_1`, studies that cell again, and the sweep disagrees with it, so the spec row crosscheck_sdfsbp_1 fails.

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

The scan flop's Liberty carries a `test_cell` group, which describes the flop with scan off and marks its scan pins with the same `signal_type` values as the kit's scan flops. OpenROAD's `scan_replace` and its DFT planning find sg13seq_sdfsbp_1 as a scan cell through it.

| pin | signal_type |
|---|---|
| SCD | test_scan_in |
| SCE | test_scan_enable |
| Q | test_scan_out |
| Q_N | test_scan_out_inverted |

`block/scan_cell/read_test_cell.tcl` reads both Liberty files into OpenROAD, prints the scan role of every pin that the `test_cell` group marks, and runs `scan_replace` on a design of one sg13seq_dfsbp_1. A test runs it and checks that only sg13seq_sdfsbp_1 is a scan cell, with the four roles above, and that `scan_replace` turns the sg13seq_dfsbp_1 into it.

## Kit-overlap check

We add a flop to the library only where the kit does not already ship it, and `python -m sg13seq.kitcheck` holds us to that. It reads the kit's typical Liberty with the liberty-parser package and compares every cell of the proposed-cell table `sg13seq/cells.toml`, which lists the nine cells of the first release, with every kit cell. `make test` runs it before the build, and `make kitcheck` runs it alone.

A proposed cell fails when a kit cell has its name. It also fails when a kit cell of the same drive has the same kind of sequential group and the same function under some one-to-one renaming of its input pins. The function is the clock, next-state, clear and preset expressions, the two `clear_preset_var` values and the output functions, compared as exhaustive truth tables over the input pins and both state variables, so `(SCE*SCD)+(!SCE*D)` and `SCE SCD + SCE' D` are one function. Drive is the number after the last underscore of the name. That is why sg13seq_sdfbbp_2 passes although sg13g2_sdfbbp_1 stores the same function. Only a cell's own ff or latch group is read, and the second ff inside the `test_cell` group of a scan flop, the kit's or ours, is left out.

Each proposed cell gets one line with its verdict and its nearest shipped flop, which must be a flop of the kit. A failing line names the kit cell and the pin mapping. Our test case of sg13g2_sdfrbp_1 under other pin names, for example, fails with `same function as sg13g2_sdfrbp_1 (TE=SCE, TI=SCD, CK=CLK, RN=RESET_B, DATA=D)`. The state variables are free in the tables, so an output written `IQN` is not the same as one written `!IQ`. A test checks that the table and the circuit descriptions agree for every drawn cell.

| exit code | meaning |
|---|---|
| 0 | every proposed cell is new to the kit |
| 1 | a cell has a kit cell's name or function, or its nearest shipped flop is not a flop of the kit |
| 2 | the check could not run: an unknown kit, `PDK_ROOT` not set, a missing or unparsable Liberty file, a malformed cell table or a bad expression, told in one line that starts with `kitcheck:` |

## Setting up

Two commands do all of it, from the repository's root on a machine with the kit under `PDK_ROOT`:

    make         # builds the library: a Python environment in .venv, the GDS in build/gds, CDL, LEF, Liberty, Verilog, the kit comparison and the upset report
    make test    # runs the tests and the kit-overlap check, rebuilds and characterises everything, compares with the kit's flops, runs the upset study, cross-checks the tables, runs the Liberty cases, places and routes the scan chain block, runs the sign-off and prints signoff/pending

`make` also copies the freshly built CDL, LEF, Liberty, Verilog, upset report, kit comparison and `tech/devices.toml` into the committed folders. `make cell CELL=sg13seq_dfsbp_1` rebuilds one cell's GDS, CDL and LEF and nothing else. `make characterise`, `make compare` and `make upset` need the extracted netlists that `make extract` writes, and `make upset-cell CELL=NAME` studies one cell alone. `.ci/run` is what CI runs, and it ends with the wall and CPU time of every stage. The figures that runs gave, with the commands and commits that made them, are in *Run records and budget*.

## Command-line tools

Every tool follows one exit rule. It exits with 0 when it ran and its checks pass, with 1 when a check that it makes fails, and with 2 when it could not run, for example on a missing or garbled input, an unknown cell or an unknown corner. A tool that could not run says why in one line on stderr that starts with its name, and a cell that no input describes is reported as `unknown cell NAME`, never as a missing file.

| command | entry point | cells it takes |
|---|---|---|
| `python -m sg13seq cell NAME`, `python -m sg13seq all` | `sg13seq/__main__.py` | one cell of the library, or all |
| `python -m sg13seq.kitcheck` | `sg13seq/kitcheck.py` | the proposed-cell table |
| `python -m sg13seq.characterise` | `sg13seq/characterise.py` | `--cells` for ours, `--kit-flops` for the kit's flops on the reduced plan |
| `python -m sg13seq.liberty` | `sg13seq/liberty.py` | `--cells`, each described in `--cells-file` |
| `python -m sg13seq.verilog` | `sg13seq/verilog.py` | cells of the Liberty file |
| `python -m sg13seq.compare` | `sg13seq/compare.py` | every cell of each Liberty file, with the kit flops' results from `--kit-results` and the report to `--out` |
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
| block/scan_cell/ | the OpenROAD script that reads the scan flop's `test_cell` group |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest tests, with inputs in tests/cases/, the cases that run on the extracted netlists after the build in tests/extracted/, and the planted faults in tests/faults/ |
| doc/ | the generated reports upset.md, on critical charge, and kit_comparison.md, design_review.rst with the project's table of review findings, doc/review/ with the probes it cites, and the run records |
