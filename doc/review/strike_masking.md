# Strike masking probe

This probe tests whether the held level of D can hide an upset that a strike on a local clock phase causes. The circuit is the kit's sg13g2_dfrbp_1 with 1 stored and CLK held low. In that state the first clock inverter holds `clkneg` high, the master is transparent and follows D, and the slave's transmission gate is off. A current to VSS on `clkneg` pulls it low for a moment. That opens the slave gate and opens the slave's C2MOS feedback, so the slave copies the master for as long as the dip lasts. The master holds D, so with D = 1 the slave is rewritten with the value it already holds, and only with D = 0 can the strike flip Q.

## What was run

The deck and its script are in the same folder as this note. From the repository's root we ran

    doc/review/strike_masking.sh /tmp/probe

which copies the deck and the kit's ngspice `.spiceinit` into `/tmp/probe` and runs `PDK=ihp-sg13g2 ngspice -b strike_masking.sp` there (ngspice-45, one thread). The whole run took about 16 s. The figures below are from that run, with the deck as it was committed in 02a47e7. A second run of the same command at a later commit, with the deck unchanged, printed the same values.

| setting | value |
|---|---|
| netlist | the kit's schematic SPICE, subcircuit sg13g2_dfrbp_1 of `libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`, not an extracted one |
| models and corner | `cornerMOSlv.lib` section `mos_tt`, 25 °C, VDD 1.2 V |
| held inputs | CLK = 0, RESET_B = 1.2 V, D = 1.2 V or 0 V |
| outputs | Q and Q_N unloaded |
| stored state | `.ic` on the slave node (`net5` = 1.2 V, `net2` = 0 V), the rest from the operating point |
| strike | I(t) = Q/(τf − τr) · (exp(−t/τf) − exp(−t/τr)), τr = 5 ps, τf = 50 ps, from `clkneg` to VSS, starting at 100 ps |
| run length | 1.5 ns after the strike |
| upset | Q at the end differs from the stored 1 |

## Results

Q before the strike was 1.2 V in every run. The table gives the lowest voltage that `clkneg` reached and Q at the end of the run.

| charge (fC) | `clkneg` minimum, D = 1 (V) | Q at end, D = 1 (V) | `clkneg` minimum, D = 0 (V) | Q at end, D = 0 (V) |
|---|---|---|---|---|
| 4 | 1.11 | 1.20 | 1.11 | 1.20 |
| 8 | 1.02 | 1.20 | 1.01 | 1.20 |
| 16 | 0.77 | 1.20 | 0.76 | 1.20 |
| 24 | 0.43 | 1.20 | 0.41 | 1.20 |
| 28 | 0.24 | 1.20 | 0.21 | 1.20 |
| 29 | 0.19 | 1.20 | 0.16 | 0.00 |
| 32 | 0.05 | 1.20 | 0.00 | 0.00 |
| 64 | −0.93 | 1.20 | −0.94 | 0.00 |

With D held at the stored value, no charge up to 64 fC flipped Q, and in each of those runs Q stayed within 3 mV of 1.2 V throughout. The upset study would report this node as above 64 fC. With D held at the complement, Q flipped at 29 fC and above and held at 28 fC. A copy of the deck with D = 0 only and the charge list changed to every whole number from 25 to 31 fC, run the same way, gave the same step between 28 and 29 fC.

## What this shows and what it does not

At this one corner, on this one node and condition, the held level of D decides whether the node is reported near 29 fC or above 64 fC. The probe does not show whether `clkneg` is the lowest node of sg13g2_dfrbp_1 or of any of our cells, and so it does not show that the masking changes a cell's margin. It was not run on an extracted netlist, at the slow corner, on `clkpos`, with CLK held high, or on a cell with an enable.
