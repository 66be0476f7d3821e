# Pin-access probe

Until we have a real block, this probe is how we find out whether OpenROAD's detailed router can reach the pins of a cell on the ihp-sg13g2 platform of OpenROAD-flow-scripts. It writes a 24-flop shift register of the cell, places and routes it with the platform's settings, and reports the pins that have no access point, the violations left after detailed routing, the iterations it took and the time it spent. The kit's sg13g2_dfrbp_1 is the reference, and it routes clean in 2 iterations.

## The block

Each flop's D is driven by a kit sg13g2_buf_1, and the buffer's input is the previous flop's Q, so every data net runs from one flop to the next through a buffer.

| instance | cell | connections |
|---|---|---|
| buf_N | sg13g2_buf_1 | A from port d for N = 0 and from ff_(N-1)/Q otherwise, X drives ff_N/D |
| ff_N | the probed cell | D from buf_N, Q to buf_(N+1), or to port q for ff_23 |
| ff_N | the probed cell | every other input (CLK, SET_B, RESET_B, E, SCE, SCD as the cell has them) from one input port named after the pin and shared by all flops |
| ff_N | the probed cell | every other output (Q_N) to bit N of an output bus named after the pin |

The pins come from the cell's LEF as OpenROAD reads it, never from a list kept here, so a new cell needs no change to the probe. The cell must have D and Q. Power pins are left to the rails.

## The flow

The steps follow the platform's own flow as closely as a block without timing allows.

| step | what is done |
|---|---|
| libraries | the platform's technology LEF and the kit's cell LEF, then our LEF when the cell is ours. No Liberty is read, so OpenROAD warns ORD-2011 for each master and nothing is timing driven. |
| floorplan | `initialize_floorplan` at the chosen utilisation on CoreSite, with aspect ratio 1 and a 5 µm core margin. The tracks come from the platform's `make_tracks.tcl`, and the routing layers Metal2 to Metal5 are set through the platform's `fastroute.tcl`, as its `config.mk` does. |
| rails | VDD and VSS connected globally and drawn as 0.44 µm Metal1 follow-pin rails, as the platform's power grid draws them. The upper straps and rings are left out. |
| placement | `global_placement` without the ports at the uniform density plus 0.01, `place_pins` on Metal2 and Metal3, `global_placement` again, `detailed_placement` and `check_placement` |
| pin access | `pin_access`, which OpenROAD-flow-scripts also runs on its own before global routing |
| routing | `global_route`, then `detailed_route -no_pin_access -droute_end_iter 20 -or_seed 42` |

OpenROAD runs on one thread. It is started with `-threads 1`, the script calls `set_thread_count 1` and `OMP_NUM_THREADS` is 1. Detailed routing has the fixed seed 42. Global placement and pin placement have no seed in this OpenROAD. Beware that `place_pins -random_seed` is obsolete here, and when it is given, `place_pins` places no pins at all.

### Pins without an access point

When a pin has no access point, `pin_access` stops with `ERROR DRT-0073`. The router checks one instance of each group of instances that share master, orientation and offset to the preferred tracks of the pin layer and the layer above it, and it names only that instance and only its first pin without access. So the log alone undercounts. The probe forms the same groups, disconnects the named pin on every instance of the group and runs `pin_access` again, until it passes. It then routes what is left. A cell with unreachable pins therefore gets both answers: how many instance pins have no access point, and how the rest of the block routes without them.

## Running it

    block/pin_access/run.sh [-u PERCENT[,PERCENT...]] [-i ITERATIONS] [-t SECONDS] SCRATCH CELL [CELL ...]

| option | meaning | default |
|---|---|---|
| -u | core utilisation in percent, one run each | 70 |
| -i | the last detailed-routing iteration | 20 |
| -t | time limit of one OpenROAD run in seconds | 3600 |

A CELL is a cell name or the path of a LEF file named after its cell. A name is looked up in our `lef/` first and in the kit's cell LEF second. `FLOW_HOME` must point at OpenROAD-flow-scripts and `openroad` must be on the path. Each cell and utilisation gets its own run folder `SCRATCH/CELL_uPERCENT`, with the netlist, the OpenROAD log, the placed and routed databases, the router's violation report and `result.txt`.

For each run the script prints a line that starts with `RESULT`, the violations by kind and by the probed cell's pin whose net they touch, and the access points that pin access chose for each pin of the probed cell, counted as on or off the Metal2 track (x) and the Metal1 track (y). At the end comes a table of all runs. The pin-access time is that of the last `pin_access` round, the one whose result is routed. The iteration count is what the router ran up to the cap. It skips some numbers of its schedule, so fewer than 21 iterations can reach the cap of 20. A missing tool or file, an OpenROAD error other than DRT-0073, a time-out or a result it cannot read stops the script with a message and a non-zero status. It is a measurement, so `make test` does not call it.

## Results

Two commands probed the first cell and the redraw, both run side by side on commit 3a429ed with the probe as it is in this folder. Our LEF was given as a file taken from a commit with `git show COMMIT:lef/sg13seq_dfsbp_1.lef`. The first command probed the reference and the LEF committed at 3a429ed, a redraw without Metal2. The second probed the LEF committed at 62398c0, the first cell, which still has Metal2 obstructions.

    block/pin_access/run.sh -u 70,50 /tmp/pinprobe/runs-3a429ed sg13g2_dfrbp_1 /tmp/pinprobe/lef-3a429ed/sg13seq_dfsbp_1.lef
    block/pin_access/run.sh -u 70,50 -t 7200 /tmp/pinprobe/runs-62398c0 /tmp/pinprobe/lef-62398c0/sg13seq_dfsbp_1.lef

OpenROAD reported its version as 26Q2. Times are in seconds on one thread.

| cell | LEF of | utilisation | pins without access point | violations | iterations | pin access wall / CPU | detailed routing wall / CPU |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | kit | 70 % | 0 | 0 | 2 | 60.5 / 60.4 | 3.2 / 3.2 |
| sg13g2_dfrbp_1 | kit | 50 % | 0 | 0 | 2 | 75.3 / 74.8 | 3.4 / 3.3 |
| sg13seq_dfsbp_1 | 3a429ed | 70 % | 0 | 0 | 2 | 77.4 / 77.3 | 4.7 / 4.7 |
| sg13seq_dfsbp_1 | 3a429ed | 50 % | 0 | 0 | 2 | 53.4 / 53.4 | 4.3 / 4.3 |
| sg13seq_dfsbp_1 | 62398c0 | 70 % | 24, all SET_B | 19 | 18 | 141.8 / 140.9 | 764.9 / 763.6 |
| sg13seq_dfsbp_1 | 62398c0 | 50 % | 24, all SET_B | 20 | 16 | 100.9 / 100.8 | 3404.5 / 3402.2 |

The first command took 4 min 45 s and the second 81 min 48 s. Pin access takes about a minute for each of these blocks and moves with the placement. Detailed routing takes seconds when every pin can be left cleanly.

The redraw of 3a429ed routes like the kit's flop, clean in 2 iterations with every pin reached, at both utilisations. The cell of 62398c0 leaves all 24 SET_B pins without an access point, and detailed routing of the rest does not converge. Its remaining violations are Metal2 shorts and spacing violations between a D net and the flop's own Metal2 obstruction, all 19 at 70 % and 19 of the 20 at 50 %, where one more touches a CLK net. At 70 % their count falls from 110 to 13 by the ninth iteration and ends at 19 at the cap.

The cells drawn on GatPoly and Metal1 alone were probed with

    block/pin_access/run.sh SCRATCH sg13seq_dfsbp_1 sg13seq_edfrbp_1 sg13g2_dfrbp_1

on commit cf570d3, with our LEF files as committed there.

| cell | utilisation | pins without access point | violations | iterations | pin access wall / CPU | detailed routing wall / CPU |
|---|---|---|---|---|---|---|
| sg13seq_dfsbp_1 | 70 % | 0 | 0 | 4 | 41.4 / 41.4 | 6.6 / 6.6 |
| sg13seq_edfrbp_1 | 70 % | 0 | 0 | 2 | 131.1 / 131.0 | 5.6 / 5.6 |
| sg13g2_dfrbp_1 | 70 % | 0 | 0 | 2 | 54.3 / 54.3 | 2.3 / 2.3 |

Those runs were made at 70 % only.

## What the router expects of a cell

All of this was seen in the runs above, read against the router's pin-access code.

Metal1 pins are reached only from above, through a Via1. Pin access counted no valid planar access point in any run, as the router gives a standard cell's Metal1 pin via access only. A pin is therefore reachable where a Via1 fits. Its Metal1 landing is 0.29 by 0.21 µm in either orientation and its Metal2 landing 0.20 by 0.29 µm, and both must lie inside the cell and clear the cell's own Metal1 and Metal2 shapes. Beyond the via only a short Metal2 stub is checked.

Pin access first tries via centres where a Metal2 track (x, 0.42 µm pitch from the die origin) crosses a Metal1 track (y, 0.48 µm pitch) within the pin. Next come the pin's centre, the points where the via landing touches the pin's edge, and finally track points just outside the pin. The 0.48 µm site is not a multiple of the 0.42 µm Metal2 pitch and the 3.78 µm row is not a multiple of 0.48 µm, so a cell meets seven column offsets and eight row offsets to the tracks, and the router checks each offset that occurs in the block on its own. Among the 48 instances of the 70 % block of the 62398c0 cell it formed 42 groups. A pin has to be reachable at every offset. A pad no larger than the via landing still is, since the router falls back to the pad's centre, which does not depend on the tracks, but the via then sits off the track.

Off-track access routes well. The kit's D got most of its access points off the Metal2 track, the Q and Q_N of the 62398c0 cell about half of theirs, and none of these nets had a violation. The kit's inputs are single Metal1 rectangles of at least 0.32 µm each way (CLK 0.54 by 0.32 µm, D 0.345 by 0.82 µm), and sg13g2_dfrbp_1 has no Metal2. The pins of the 3a429ed cell are built from 0.16 µm Metal1 lines and pads 0.29 µm wide and 0.34 µm or more tall, with no Metal2 in the cell, and most of their access points land on both tracks, for example 22 of the 24 on SET_B at 70 %.

Two things failed in the 62398c0 cell. Each of the three SET_B pads lies under the cell's Metal2 obstruction, so no Via1 fits anywhere on SET_B. D does get access points, but its pad sits in a Metal2 enclosure of the cell's own obstruction whose openings are 0.31 µm wide, while a Metal2 wire needs 0.20 µm plus 0.21 µm spacing on each side. Pin access accepts D because it checks only the via and its stub, and detailed routing then cannot leave the pad without a violation. Keeping Metal2 out of the cell avoids both, because the router then has the whole Metal2 layer above the pins.
