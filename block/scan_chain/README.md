# Scan chain block

This is the block in which a library user first meets our cells. An 8-bit counter of sg13seq_edfrbp_1 counts while its enable is high, four sg13seq_dfsbp_1 hold the enable's synchroniser and the terminal count, and twelve sg13seq_sdfsbp_1 form one scan chain that captures all twelve of those bits and shifts them out. Kit gates form the counter's next state, and OpenROAD-flow-scripts adds the clock tree and the port buffers from kit cells, so our cells sit in rows beside kit logic and fillers as they will in a user's block.

## Design

| port | direction | function |
|---|---|---|
| clk | input | clock, rising edge |
| rst_n | input | asynchronous reset of the counter, active low |
| set_n | input | asynchronous set of the control flops and the scan chain, active low |
| count_en | input | count enable, taken through a three-stage synchroniser |
| scan_en | input | shifts the chain while high and captures while low |
| scan_in | input | scan data into the first link |
| scan_out | output | the last link |
| tc | output | terminal count, high for the cycle after the counter wraps |
| count[7:0] | output | the counter |

| instances | cell | role |
|---|---|---|
| count_reg0 to count_reg7 | sg13seq_edfrbp_1 | the counter; E is the synchronised enable, RESET_B is rst_n |
| sum1 to sum7 | sg13g2_xor2_1 | next state of bits 1 to 7; bit 0 takes its own Q_N |
| carry_gate2 to carry_gate7, all_ones_gate, wrap_gate | sg13g2_and2_1 | ripple carry and the wrap |
| sync_reg0 to sync_reg2 | sg13seq_dfsbp_1 | synchroniser of count_en, set by set_n so that the counter counts after a set |
| tc_reg | sg13seq_dfsbp_1 | terminal count |
| link0 to link11 | sg13seq_sdfsbp_1 | the scan chain from scan_in to scan_out; D captures count[0] to count[7], sync0, sync1, the enable and tc in that order |

`scan_chain.v` is a structural netlist that no synthesis has touched. It has no clock buffer of its own, because the flow removes buffers before it places and builds its own tree of sg13g2_buf_4.

## Flow

`make block` from the repository's root runs OpenROAD-flow-scripts with `config.mk` into `build/block`, always from an empty folder. The configuration adds our committed LEF and Liberty and our built GDS to the platform's through `ADDITIONAL_LEFS`, `ADDITIONAL_GDS`, `ADDITIONAL_TYP_LIBS` and `ADDITIONAL_SLOW_LIBS`, and `CORNERS = typ slow` makes every timing step read both. `constraint.sdc` states a 5.0 ns clock with 20 % of the period as input and output delay. The core is sized for 20 % utilisation, 97.9 by 94.5 µm inside the platform's power ring, and the placer packs the cells at a density of 0.65 in its middle. The rows are filled with sg13g2_fill_1 to sg13g2_fill_8 only. The kit's decap cells have been seen elsewhere to break M1.b in the kit's DRC, and we have not tried them here. `OR_SEED = 1` fixes the router's seed.

`make block-report` runs `slack.tcl` in OpenROAD on the final database, with both corners' Liberty and the flow's extracted parasitics, and then `python -m sg13seq.blockreport build/block`, which prints the table below from the flow's metrics, the routed netlist and the slack. It also works three figures out again. The standard-cell area is summed from the LEF sizes of the netlist's instances, the wire length from the routed segments of the DEF, and the hold slack of one flop-to-flop path from our typical Liberty tables at the slews and loads that OpenSTA printed for it. A disagreement fails the step.

`signoff run` judges the routed block through `[routed]`: it checks that every drawn cell is used as it is now drawn and runs the kit's DRC and LVS on the flow's GDS. It does not time the block, so the slack below is OpenSTA's alone.

## Figures

The figures below are those that `make block-report` printed in `.ci/run` on a clean clone of commit dff3950, on all 8 cores. Slack is in ns at the stated 5.0 ns period, with the flow's extracted parasitics.

| figure | value |
|---|---|
| die | 133.6 µm square, 17,853 µm² |
| core | 25 rows of 204 sites, 9,253 µm² |
| standard-cell area, fillers excluded | 2,177 µm² |
| utilisation | 23.5 % |
| fillers | 547 |
| detailed-route wire length | 2,073 µm |
| worst setup slack, typical and slow | 3.336 and 2.843 |
| worst hold slack, typical and slow | 0.261 and 0.417 |

| cell | instances |
|---|---|
| sg13seq_sdfsbp_1 | 12 |
| sg13seq_edfrbp_1 | 8 |
| sg13seq_dfsbp_1 | 4 |
| sg13g2_buf_1, port buffers and timing repair | 22 |
| sg13g2_and2_1 | 8 |
| sg13g2_xor2_1 | 7 |
| sg13g2_buf_4, the clock tree | 5 |

At the typical corner the worst setup-type slack is the recovery of set_n at link0's SET_B, and at the slow corner it is the counter's ripple carry from count_reg0 into tc_reg, which arrives 2.22 ns after the clock. The worst hold path is the synchroniser's sync_reg0 to sync_reg1 at both corners. We read these paths with OpenSTA's `report_checks` on the database of the 2-core run below, which is the same commit. In the same run, the standard-cell area summed from LEF sizes came out equal to the flow's, the wire length counted from the DEF's segments came within 0.041 % of the router's, and the hold slack of sync_reg0 to sync_reg1 worked out from our Liberty came within 0.1 ps of OpenSTA's. Our 24 flops are 1,771 µm² of the 2,177 µm².

The flow's time is dominated by pin access, which OpenROAD runs before global and again before detailed routing, and which takes longest on our cells.

| run | wall | CPU |
|---|---|---|
| `make block` in `.ci/run` of dff3950, 8 cores | 112 s | 5.8 CPU-minutes |
| `taskset -c 0,1 make block` on a clean clone of dff3950 | 181 s | 5.0 CPU-minutes |

The flow's own picture of the routed block, scaled to 800 pixels, is `routed.png`.

![The routed scan chain block](routed.png)

## Bench

`scan_chain_tb.v` runs in Icarus Verilog on any netlist of the block, with our cells' Verilog models and the kit's. `python -m sg13seq.scanbench NETLIST` compiles it under `-gspecify`, so each of our flops changes its outputs a clock-to-Q after the edge and the chain does not race through the clock tree's buffers in zero delay. The kit's models have only zero delays in their specify blocks, which Icarus refuses, so the runner strips them in a copy. `make block-bench` runs the bench on the flow's `6_final.v`. Icarus Verilog 13 does not run the models' timing checks (`$setuphold`, `$recrem`, `$width`) and warns so at compile time, so the bench judges function and order only, and the block's timing rests on OpenSTA's slack.

The clock runs at the constraint's 5.0 ns, and the inputs change after each falling edge.

| step | checked |
|---|---|
| rst_n and then set_n low from power-up, with no clock edge | count is 0, and tc and scan_out are 1, 2 ns after each |
| count_en high | the count rises by one on each edge for 20 edges |
| count_en low | the count rises on three more edges, through the synchroniser, then holds for 10 |
| count_en high again | it holds for three edges, then counts to 255, wraps to 0 with tc high for one cycle |
| rst_n and set_n low between two edges | count is 0, and tc and scan_out are 1, 0.9 ns after each, and both hold through an edge |
| capture with scan_en low, then twelve shifts | the chain gives tc, the enable, sync1, sync0 and the count, which stopped at 12 |
| a fixed 24-bit pattern through the chain | each bit reaches scan_out after twelve edges |

The bench prints one line per failed check and a last line `scan_chain_tb: PASS, N checks` or `FAIL, M of N checks failed`, and the runner fails on anything else.

`tests/cases/scan_chain/swap_two_links.patch` is a deliberate test bug that swaps the scan inputs of link4 and link6. `make block-bench` applies it to a copy of the routed netlist with `--planted`, and the step fails unless the bench fails on the copy. Its hunks carry no context, so `tests/test_scanbench.py` applies the same patch to `scan_chain.v`. The same tests also cut rst_n from the counter and tie its enable high, and the bench fails on each.

## What the block found

The first runs of the block put the LEF port of each cell's first input 0.115 µm from the cell's left side. In a run of `make block` on the netlist and configuration of commit dff3950 with the LEF of 129d39f, on 8 cores, the router landed a Via1 on the end of sg13seq_edfrbp_1's E port, and the landing came 0.145 µm from the output pin of an sg13g2_xor2_1 beside it, under M1.b's 0.18 µm. Detailed routing then spent 752 s and 64 iterations on three Metal1 spacing violations that it could not remove, and OpenROAD-flow-scripts finished without an error. Our LEF now gives a pin's Metal1 within 0.235 µm of a side as obstruction, and the same netlist routes clean in `.ci/run` of dff3950. The section on layout in the library's README explains the band.
