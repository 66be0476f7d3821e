# Mux flop routing probe

The layout engine of commit 62398c0 routes sg13seq_dfsbp_1 but not a mux flop built from it. The probe puts a description of that mux flop, sg13seq_edfsbp_1, into a clone of 62398c0. It is sg13seq_dfsbp_1 with an inverter `einv` making `en` from E and a mux stage `emux` of two transmission gates in front. One gate passes D when E = 1, the other passes the slave's `sb` when E = 0, and their output `dmux` drives the existing input inverter `din`. The name exists only in the probe's patch.

The router is left as it is. A subclass only keeps a reference to itself and counts the shared moves after each round. When a build ends, the probe sorts the moves that still share a wire and the 40 grid nodes of highest history cost by band (below the N strip, over it, the channel, over the P strip, above it), by layer and by what they serve. It counts the split gate columns, whose N and P gates carry different nets, and the stubs by which each of their gates can be reached. It also measures every vertical cut through the cell: the nets that must cross it, the rows on which a wire of another net could cross it past the fixed shapes, and the rows in use.

## What was run

The script and its patch are in the same folder as this note. From the repository's root we ran

    taskset -c 0,1 doc/review/mux_routing.sh /tmp/muxprobe/run

which clones commit 62398c0 of this repository into `/tmp/muxprobe/run/src`, applies `mux_routing.patch` (the description in the circuit module and the new module `sg13seq.layout.congestion`) and runs `python -m sg13seq.layout.congestion --workers 2` there with the project's venv. The script stops with a message if the clone, the checkout, the patch or the run fails, or if sg13seq_dfsbp_1 does not route or the mux flop routes at room 2 or 4. The run took 269 s on two cores (422 s of CPU time). The patch and script were those now in this folder, not yet committed.

| run | cell | room at each break between trails | mux stage |
|---|---|---|---|
| 1 | sg13seq_dfsbp_1 | its own, [0, 2, 2, 1, 1, 2, 2, 2, 2, 0, 0] | none |
| 2 | sg13seq_edfsbp_1 | 2 | as described |
| 3 | sg13seq_edfsbp_1 | 4 | as described |
| 4 | sg13seq_edfsbp_1 | 2 | N and P devices paired by select, so no mux column is split |
| 5 | sg13seq_edfsbp_1 | 2 | held state taken from the master's `m` instead of `sb` |

A unit of room is half a contacted gate pitch. The engine's `spacing` list counts every break between trails, not every stage boundary. Each of the 14 stages here is one trail, so the 13 entries fall on the 13 stage boundaries. `m` has the polarity of `sb`, so run 5 is meant to keep the function, but no logic check was run on it. It is a routing experiment, not a proposed circuit.

## Results

The figures are from the run above.

| tally | run 1 | run 2 | run 3 | run 4 | run 5 |
|---|---|---|---|---|---|
| width (µm) | 17.76 | 24.00 | 30.72 | 24.00 | 24.00 |
| routes | yes, 16 rounds | no, 100 rounds | no, 100 rounds | no, 100 rounds | yes, 12 rounds |
| grid columns, of them free routing columns | 51, 8 | 65, 13 | 65, 13 | 65, 13 | 65, 13 |
| split gate columns | 4 | 6 | 6 | 4 | 6 |
| shared moves after the last round | 0 | 22 | 25 | 22 | 0 |
| of them in the channel | | 14 | 14 | 8 | |
| of them on a split gate's stub or contact | | 0 | 0 | 1 | |
| hottest 40 nodes in the channel | | 29 | 29 | 21 | |
| hottest 40 nodes on a split gate | | 0 | 0 | 1 | |
| nets that must cross mkeep, mdrive, clkinv, clkbuf | 5, 5, 4, 4 | 6, 6, 5, 5 | 6, 6, 5, 5 | 6, 6, 5, 5 | 5, 5, 4, 4 |
| Metal2 rows in use there, of 5 | 5, 4, 4, 4 | 5, 5, 5, 5 | 5, 5, 4, 5 | 5, 5, 5, 5 | 5, 4, 4, 4 |

The moves that still share a wire in runs 2 and 3 fall into these bands and layers.

| band | room 2 | room 4 |
|---|---|---|
| below N | 1 | 0 |
| over N | 6 | 3 |
| channel | 14 | 14 |
| over P | 1 | 8 |
| above P | 0 | 0 |

| layer | room 2 | room 4 |
|---|---|---|
| GatPoly | 0 | 0 |
| Metal1 | 12 | 11 |
| Metal2 | 8 | 9 |
| Via1 | 1 | 3 |
| contact | 1 | 2 |

All of them are plain wires except one pin landing of CLK and one contact bar at room 2, and one contact bar at room 4. At room 2 they lie between x = 10.34 and 16.46 µm and pair clkn with clkp, clkn with sb, CLK with SET_B and m with mb. At room 4 they lie between 12.89 and 20.54 µm with the same nets, SET_B meeting clkn instead of CLK. In both runs that is the stretch from mkeep over mdrive, clkinv and clkbuf to spass.

The six split columns of the mux flop are those of mpass, mkeep, spass and skeep, which sg13seq_dfsbp_1 has too, and the two of emux. No split gate can be reached from the channel, only from the side of its strip away from it.

| split gate access points, 6 columns | below N | over N | channel | over P | above P |
|---|---|---|---|---|---|
| N gates | 6 | 6 | 0 | 0 | 0 |
| P gates | 0 | 0 | 0 | 7 | 6 |

Each N gate has one stub to the row below N and one to the lowest row of the N band, which lies below these narrow devices. Each P gate has the mirror pair, and one of them has a third. The four split columns of sg13seq_dfsbp_1 have 4, 4, 5 and 4 stubs in the same bands.

The end of the script's output, with the five runs' sections above it left out:

```
summary
  run 1: sg13seq_dfsbp_1, own room
  run 2: sg13seq_edfsbp_1, room 2
  run 3: sg13seq_edfsbp_1, room 4
  run 4: sg13seq_edfsbp_1, room 2, paired by select
  run 5: sg13seq_edfsbp_1, room 2, held from master
  
                            run 1    run 2    run 3    run 4    run 5
    width (um)              17.76    24.00    30.72    24.00    24.00
    routes                    yes       no       no       no      yes
    rounds                     16      100      100      100       12
    grid columns               51       65       65       65       65
    free routing columns        8       13       13       13       13
    split gate columns          4        6        6        4        6
    split access, N below N        4        6        6        4        6
    split access, N over N        4        6        6        4        6
    split access, P over P        5        7        7        5        7
    split access, P above P        4        6        6        4        6
    shared moves                0       22       25       22        0
      below N                   0        1        0        7        0
      over N                    0        6        3        1        0
      channel                   0       14       14        8        0
      over P                    0        1        8        6        0
      above P                   0        0        0        0        0
      split gate access         0        0        0        1        0
      gate access               0        0        0        0        0
      pin landing               0        1        0        1        0
      contact bar               0        1        1        1        0
      plain wire                0       20       24       19        0
      poly                      0        0        0        0        0
      m1                        0       12       11       11        0
      m2                        0        8        9        7        0
      via                       0        1        3        3        0
      contact                   0        1        2        1        0
    hottest 40, channel         0       29       29       21        0
    hottest 40, split access        0        0        0        1        0
    mkeep through nets          5        6        6        6        5
    mkeep M2 rows used     5 of 5   5 of 5   5 of 5   5 of 5   5 of 5
    mkeep free tracks           2        2        2        2        2
    mdrive through nets         5        6        6        6        5
    mdrive M2 rows used    4 of 5   5 of 5   5 of 5   5 of 5   4 of 5
    mdrive free tracks          2        1        2        1        2
    clkinv through nets         4        5        5        5        4
    clkinv M2 rows used    4 of 5   5 of 5   4 of 5   5 of 5   4 of 5
    clkinv free tracks          3        2        3        2        3
    clkbuf through nets         4        5        5        5        4
    clkbuf M2 rows used    4 of 5   5 of 5   5 of 5   5 of 5   4 of 5
    clkbuf free tracks          2        1        2        1        2
probe run on 62398c0 with mux_routing.patch: 269 s
```

A stage's figures are taken over the gaps between grid columns nearest its gates. Through nets and rows in use are the most at any of those gaps, free tracks the fewest, so the two need not come from the same gap.

## What this shows and what it does not

The mux flop runs out of horizontal tracks across the stretch from the master keeper to the clock buffers. Across mkeep, mdrive, clkinv and clkbuf only the three channel rows of Metal1 pass every column, because the rail straps of those gates cut the rows outside the strips and their contact bars cover the rows over them. With the five Metal2 rows that makes eight tracks. sg13seq_dfsbp_1 must take SET_B, clkn, clkp and mb across that stretch, and m too over mkeep, and it routes with all five Metal2 rows taken over mkeep. The mux flop adds sb, which runs from the slave back to the mux and so crosses the whole stretch. Then all five Metal2 rows are in use over mkeep, mdrive and clkbuf at both rooms, and the router stays at 20 to 27 shared moves through its last ten rounds.

Room does not help because it adds no routing resource. The grid gets one free column per break whatever the room, so at room 2 and room 4 it has the same 65 columns and 10 rows. More room only stretches the same graph. The figures that do not fall from room 2 to room 4 are the nets that must cross each stage, the Metal2 rows in use over mkeep, mdrive and clkbuf, the 14 shared moves in the channel and the 29 hottest nodes in the channel.

Split gate columns are not what runs out. No shared move of runs 2 and 3 and none of their hottest nodes serves a split gate, and pairing the mux by select (run 4) removes two split columns and still fails, with clkn, clkp, sb, CLK, SET_B, m and mb sharing from mkeep onwards. Taking the held state from `m` (run 5) keeps all six split columns but brings the nets that must cross the stretch back to those of sg13seq_dfsbp_1, and the cell routes in 12 rounds at 24.00 µm.

The probe does not show what the replacement engine will need. That engine draws no Metal2, so this stretch would lose its five Metal2 rows, and whether latch stages that pair each phase in one column leave enough GatPoly and Metal1 there is outside this probe. The negotiated router is a heuristic, so a run that stops after 100 rounds shows congestion, not that no routing exists. Each run uses the one placement that the placer picks for its room, and the room was the same at every break. Run 5 was not run at room 4, no fit search was run, and no run went through sign-off. Two other variants were tried while the probe was built and are not in it. Drive 1 for mdrive, clkinv and clkbuf still failed, as their rail straps close the outer rows at any width, and an extra channel row at 2.23 µm left a P contact bar of sb with no legal exit, so it tested nothing.
