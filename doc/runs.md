# Run records and budget

This document holds the figures that runs of the project gave, each with the command and the commit that made it. The design and the methods behind the figures are in the README, and the CI budget is set against the plan at the end.

## Cell widths and generation time

Our widths and areas in the README are those that `signoff run signoff/sg13seq.toml` reported in `.ci/run` on a clean clone of commit e4f5654. The generation times are those that `python -m sg13seq all` printed in the same run, which builds one cell after another on one core.

| cell | width | area | generation time |
|---|---|---|---|
| sg13seq_dfsbp_1 | 36 sites, 17.28 µm | 65.3 µm² | 22.3 s |
| sg13seq_edfrbp_1 | 44 sites, 21.12 µm | 79.8 µm² | 21.0 s |
| sg13seq_sdfsbp_1 | 40 sites, 19.20 µm | 72.6 µm² | 26.2 s |

## Sides and abutment

### NWell at the sides

The figures in this section are those that `tech/measure_kit.py --check` and `make neighbours` printed on commit 8fb60bd. All 84 row cells of sg13g2_stdcell started their NWell at 1.75 µm where it crossed a side, and it reached 0.24 to 0.30 µm past the side.

Twelve kit cells, most of them flops and latches, lowered the edge inside the cell, down to 1.595 µm in sg13g2_dlhq_1. No flop did so nearer a side than 0.87 µm (sg13g2_dfrbpq_2), and no cell nearer than 0.74 µm (sg13g2_mux4_1). drc passed on all three of our cells in the CI run of 8fb60bd.

### Abutment runs

On commit 31e74f0 the template took 1.74 µm, the lowest edge of sg13g2_dfrbp_1, which that cell has only inside. Beside a kit cell whose N-type Activ stops exactly NW.d (0.31 µm) below the shared edge, such as sg13g2_a21o_1, our overhang then came 10 nm too near, and between two of our cells an sg13g2_fill_2 was left with a 10 nm notch, which NW.b forbids. `signoff run --only abutment` with a first version of the neighbour list below (sg13g2_inv_4 in place of sg13g2_inv_8), on the cells as generated at commit 31e74f0, found NW.d 402 times and NW.b 13 times. With the edge at 1.75 µm, the whole `signoff run` in `.ci/run` on a clean clone of 8fb60bd passed abutment on 489 junctions in 27 rows, and drc.

The check reported 57 junctions for our three cells with 3 kit cells and 489 with 39 kit cells, as its count of 2n² + n among our cells and 4n with each kit cell gives. `taskset -c 0,1 signoff run signoff/sg13seq.toml --only abutment` took 138 s of wall time and 3.0 CPU-minutes on commit f04ecdf, where the three default neighbours had taken 24 s and 0.75 CPU-minutes on all 8 cores at 31e74f0.

### Neighbour list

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

The 45 row cells left out all kept their N-type Activ 0.420 µm or more from our NWell, and their NWell reached 0.24 µm past a side, as ours does.

Measured against every kit row cell in all four ways of abutting, the nearest kit N-type Activ for all three of our cells was that of sg13g2_a21o_1 at its right side, 0.310 µm from our NWell, against NW.d's 0.31 µm. The nearest kit NWell, also sg13g2_a21o_1's, was 0.400 µm from our N-type Activ.

## Pin access

### The probe

We ran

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

### The Via1 landing beside a side

In a run of `make block` on the netlist and configuration of commit dff3950 with the LEF of 129d39f, on 8 cores, which the scan chain block's README describes, the port of our first input started 0.115 µm from a side. A Via1 landing with its centre on that port's edge came 0.145 µm from the output pin of the kit cell beside it, against M1.b's 0.18 µm, and neither shape could move. The side band of the LEF ports was added for it.

## Characterisation

### Checks

In the CI run of ae95665, logic passed 25 of 25 items, liberty 41 of 41 and arcs 234 of 234, at both corners. In the same run all 48 rows of the cross-check agreed at the typical corner. `python -m sg13seq.crosscheck --corner slow_1p08V_125C`, run once outside CI on tables characterised with the code of ae95665, agreed in all 48 rows as well.

### Internal energy

In the tables of the CI run of ae95665 the leakage over the window was under 1 % of every clock and asynchronous event. The smallest passive energies were under 0.2 fJ, for a rising E or SCE, so leakage was of their order.

### Searches

The 1,312 searches took 4 to 11 transients each, 6.4 on average, and none reached the limit of 12 (CI run of ae95665, counted from the run folders). With the reference runs of the push-out limit, the constraint tables took 6.6 transients a search.

## Upset study

### Results

The target is a lowest critical charge at least as high as that of the nearest shipped flop at both corners. These are the lowest node-conditions from the study in the CI run of ccbd0fb.

| cell | corner | lowest node-condition | critical charge, fC | nearest shipped flop, its lowest | critical charge, fC | margin, fC |
|---|---|---|---|---|---|---|
| sg13seq_dfsbp_1 | typ_1p20V_25C | m, CLK high, 0 stored | 9.11 | sg13g2_dfrbp_1, net6, CLK high, 0 stored | 10.4 | −1.26 |
| sg13seq_dfsbp_1 | slow_1p08V_125C | m, CLK high, 0 stored | 7.34 | sg13g2_dfrbp_1, net6, CLK high, 0 stored | 8.35 | −1.02 |
| sg13seq_edfrbp_1 | typ_1p20V_25C | m, CLK high, 0 stored, E low | 10.4 | sg13g2_dfrbp_1, net6, CLK high, 0 stored | 10.4 | 0 |
| sg13seq_edfrbp_1 | slow_1p08V_125C | m, CLK high, 0 stored, E low | 8.35 | sg13g2_dfrbp_1, net6, CLK high, 0 stored | 8.35 | 0 |
| sg13seq_sdfsbp_1 | typ_1p20V_25C | m, CLK high, 0 stored, SCE low | 9.51 | sg13g2_sdfrbp_1, net6, CLK high, 0 stored, SCE low | 10.4 | −0.861 |
| sg13seq_sdfsbp_1 | slow_1p08V_125C | m, CLK high, 0 stored, SCE low | 7.66 | sg13g2_sdfrbp_1, net6, CLK high, 0 stored, SCE low | 8.35 | −0.693 |

In every cell the weakest node was the master's storage node while the master is opaque, struck to VSS with 0 stored, as in the kit's flops. sg13seq_dfsbp_1 and sg13seq_sdfsbp_1 missed the target by about 1 fC, and their rows `sg13seq:spec:qcrit_dfsbp_1` and `sg13seq:spec:qcrit_sdfsbp_1` in `signoff/pending` carry the margins. sg13seq_edfrbp_1 met it with a margin of 0. Its node and the kit's fell between the same two charges of the bisection, 9.93 and 10.4 fC at the typical corner, so the true difference is within that 4.4 % step. Every node-condition of the five flops at both corners agreed with the sweep.

### Planted faults

With `tests/faults/pulse_polarity.patch` planted, the sweep disagreed on 97 node-conditions at each corner, so the spec row crosscheck_sdfsbp_1 failed. Both planted faults were caught in the CI run of ccbd0fb, where the faults check took 110 s.

## Stage times of CI

`.ci/run` prints the wall and CPU time of every stage. The characteriser prints the transients, searches and CPU time of every job and the totals of every cell and corner, and the study prints its node-conditions, strikes and CPU time for each cell and corner.

### Three cells characterised, ae95665 and e64c9dd

Two runs of `.ci/run` on clean clones gave the figures below: `HOME=$(mktemp -d) bash .ci/run` of commit ae95665 on all 8 cores, and `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` of commit e64c9dd, whose code differs from ae95665 only in printing each job's figures. Times are in seconds.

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

So CI took 28.0 minutes on 2 cores at e64c9dd. The characteriser's own figures from the 2-core run are these.

| cell | corner | transients | searches | CPU minutes |
|---|---|---|---|---|
| sg13seq_dfsbp_1 | typ_1p20V_25C | 957 | 112 | 4.65 |
| sg13seq_dfsbp_1 | slow_1p08V_125C | 952 | 112 | 4.85 |
| sg13seq_edfrbp_1 | typ_1p20V_25C | 1,792 | 240 | 8.33 |
| sg13seq_edfrbp_1 | slow_1p08V_125C | 1,782 | 240 | 9.07 |
| sg13seq_sdfsbp_1 | typ_1p20V_25C | 2,303 | 304 | 10.55 |
| sg13seq_sdfsbp_1 | slow_1p08V_125C | 2,306 | 304 | 10.92 |

### With the study, the block and the faults, ccbd0fb

The first whole runs with the study, the block and the faults were two runs of commit ccbd0fb on clean clones, `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` and `HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run`, which shared the machine with each other and with test runs on cores 2 to 7. Both passed. Sharing slowed them, so they bound CI's time from above. The characterisation took 99.7 CPU-minutes on 2 cores, where e64c9dd had taken 48.5. Times are in seconds, and CPU is user and system time together.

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

The study's own figures for each cell and corner, from the 2-core run, are these.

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

### Select levels, priors after a reset and timed searches at 10 ps, 2507299

Commit 2507299 toggles every input at both levels of every other select pin, searches each setup and hold whose prior value SET_B or RESET_B forces once more after a pulse on that pin, and prints every timed search at 10 ps. `HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run` on a clean clone of 2507299 passed in 4009 s, while a run of the same commit under `taskset -c 0,1` shared the machine. The 6-core run of ccbd0fb above ran in the same setting. Times are in seconds, and CPU is user and system time together.

| stage | ccbd0fb, wall | ccbd0fb, CPU | 2507299, wall | 2507299, CPU |
|---|---|---|---|---|
| tests | 125.5 | 134.4 | 154.2 | 162.3 |
| generation | 65.0 | 65.5 | 84.9 | 83.1 |
| characterisation | 1259.4 | 6313.3 | 2473.1 | 14116.6 |
| kit comparison | not built | | 160.5 | 829.3 |
| upset study | 279.9 | 1627.1 | 287.3 | 1648.7 |
| cross-check | 23.4 | 130.6 | 52.8 | 295.5 |
| Liberty cases | not built | | 43.0 | 106.1 |
| block | 147.5 | 419.2 | 221.2 | 556.0 |
| sign-off | 286.9 | 1072.0 | 457.5 | 1492.2 |
| whole `.ci/run` | 2267 | | 4009 | |

The characterisation took 2.24 times the CPU time of ccbd0fb. Its own figures, summed over the three cells and both corners, are these.

| job kind | transients | searches | CPU minutes | CPU seconds a transient |
|---|---|---|---|---|
| setup and hold | 10,020 | 1,536 | 176.6 | 1.06 |
| recovery and removal | 1,271 | 192 | 19.0 | 0.90 |
| pulse widths | 935 | 144 | 9.4 | 0.60 |
| clock and asynchronous arcs | 882 | | 25.0 | 1.70 |
| capacitance, passive energy and leakage | 608 | | 4.9 | 0.49 |
| all | 13,716 | 1,872 | 234.9 | 1.03 |

A third of the setup and hold searches are the searches after a pin pulse, and a timed transient at the slowest ramps runs about 10 ns at a 10 ps step. CPU seconds grow with the machine's load, so these figures compare with ccbd0fb's and not with the idle 2-core figures of e64c9dd.

`make liberty-cases` gave these verdicts on the Liberty before and after the change, on a2697ac and 2507299. A setup or hold is shown by the offsets at which the bench passed and failed, 2 ps or 5 % either side of the table value.

| case | Liberty of a2697ac | bench on a2697ac | Liberty of 2507299 | bench on 2507299 |
|---|---|---|---|---|
| SCD of sg13seq_sdfsbp_1 with SCE high, typ_1p20V_25C | 2.169 fF | 6.171 fF rising, 6.169 fF falling | 6.165 and 6.168 fF | agrees |
| the same at slow_1p08V_125C | 2.211 and 2.219 fF | 6.121 fF both | 6.108 and 6.121 fF | agrees |
| setup of D rising of sg13seq_edfrbp_1 at (0,3) after RESET_B | -55.4 ps | fails at -52.6 and -58.2 ps | -40.3 ps | passes at -38.2 ps, fails at -42.3 ps |
| hold of D falling of sg13seq_dfsbp_1 at (3,3), 1 ps step | -10.2 ps | fails at -8.2 and -12.2 ps | -5.6 ps | passes at -3.6 ps, fails at -7.6 ps |

## Budget against the plan

The plan prices the whole of CI for nine cells at two corners. The next table sets its rows beside what the 2-core run of e64c9dd measured for three cells, and beside what those measurements make of nine cells. For the nine cells we count the jobs from the pin lists (4,400 searches and 2,842 delay transients at two corners) and price them at the measured cost of a transient of their kind.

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

The count of searches comes out as the plan has it. The delay transients number 2,842 rather than about 1,800, because each asynchronous arc is measured at both clock levels. What breaks the budget is the cost of each search. A search takes 6.6 transients against the plan's 4, because neighbouring points of a constraint table differ by 130 ps at the median and by up to 420 ps in the CI run of ae95665, and a transient takes 0.25 s against the 0.15 s that the plan's row implies, because a window must hold ramps of up to 4.2 ns. The delay tables cost 0.70 s a transient against 0.23 s, because their 10 ps print step runs over windows of up to 40 ns, which let the heaviest load settle before the energy is read.

The upset rows come from the 2-core run of ccbd0fb above, and the planted faults' 110 s from the CI run of ccbd0fb. A strike cost 0.24 s there, counting the transients that load each held state and the model loads, against the plan's 0.12 s, because ngspice's step is held at 10 ps over the whole 1.5 ns window.

Nine cells at two corners would need about 261 CPU minutes, about 130 minutes on 2 cores, and the constraint tables alone, at 122 CPU minutes, would not fit in 60 minutes there. Since 2507299 the searches cost about 2.7 times as much as in the run of ccbd0fb, if its clock, asynchronous and static jobs cost what they did in 2507299. At that rate the constraint row grows to about 330 CPU minutes and the nine-cell total to about 470. `release:ci:minutes` stays in `signoff/pending` with these figures.

## Kit comparison and clock pulse widths

The CI run of aef22ed (`HOME=$(mktemp -d) bash .ci/run` on a clean clone, 8 cores) ran `make compare` in 109.6 s of wall time and 473.2 s of CPU time, user and system together. The kit flops on our bench took these, and *Kit comparison* holds the figures that came out. There, our clock-to-Q is 1.22 to 1.34 times that of the kit flop on our bench at the middle of the grid and 1.27 to 1.51 times at the fast point, over the three cells, both corners and the four edges.

| kit flop | corner | transients | CPU minutes |
|---|---|---|---|
| sg13g2_dfrbp_1 | typ_1p20V_25C | 123 | 1.37 |
| sg13g2_sdfrbp_1 | typ_1p20V_25C | 198 | 2.12 |
| sg13g2_dfrbp_1 | slow_1p08V_125C | 125 | 1.52 |
| sg13g2_sdfrbp_1 | slow_1p08V_125C | 199 | 2.71 |

In the same run the clock pulse widths of sg13seq_dfsbp_1 at typ_1p20V_25C and the first index, 0.0186 ns, came out as below, and the Liberty keeps the larger of each pair.

| pulse | storing 0 | storing 1 | Liberty |
|---|---|---|---|
| CLK low | 142 ps | 138 ps | 142 ps |
| CLK high | 112 ps | 108 ps | 112 ps |
