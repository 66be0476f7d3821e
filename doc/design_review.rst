Design review findings
======================

This table carries the sixteen findings of *Design review of the sg13seq plan* of its first two rounds (numbers 1 to 16), one row each, and the two findings of its third round that the upset study answers (numbers 19 and 21). Two more cases found on a second reading of *sg13seq architecture* are rows R1 and R2, the three cases of the first generated cell that led to the new layout engine are rows E1 to E3, the NWell edge that a routed block found at our cells' sides is row E4, the pin ports that the scan chain block found too near a side are row E5, and two Liberty figures that probes of the characterised cells found wrong are rows L1 and L2. Each row says in short how the plan failed, how much harm that would have done, what we changed and what covers it. A cover is a run, named by its command, a test, or a row of the project's pending list (``signoff/pending``) that stands until that run exists and passes. The layout engine and the three central cells, sg13seq_dfsbp_1, sg13seq_edfrbp_1 and sg13seq_sdfsbp_1, are built and characterised at both corners. The drawn checks of ``signoff`` and its logic, liberty and arcs checks pass on all three, and they cover rows E1 and E2 in part and rows 1, 3 and 8. The scan chain block is placed and routed in ``make test``. The upset study runs in ``make test`` too, and ``signoff`` judges its margins and cross-check through the spec rows, while the static retention bench and the datasheets are still pending rows.

We rate a case high when it would lose a cell or a view or let a check pass on a wrong cell, medium when a run would fail or stall where it should pass, and low when only the bookkeeping would be wrong.

.. list-table::
   :header-rows: 1
   :widths: 4 12 38 8 26 12

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - Transient cap per cell
     - The characteriser stopped at 600 transients per cell, and the scan cell needs more. sg13seq_sdfsbp_1 has 98 delay runs and 138 to 300 constraint searches per corner, which at 5 to 8 transients per search come to 788 to 1,202 (*Design review of the sg13seq plan*, finding 1). It would have shipped without Liberty.
     - high
     - The cap is 12 transients per search, and a search that reaches it stops the characteriser with an error. The characteriser prints the transients, searches and CPU time of every job, cell and corner, and the CI budget is priced from those counts.
     - the CI run of ae95665 (``HOME=$(mktemp -d) bash .ci/run`` on a clean clone): 10,092 transients for the three central cells at both corners, 1,312 searches of 4 to 11 transients, and logic, liberty and arcs passed; ``tests/test_characterise.py`` (a search one transient past its limit fails)
   * - 2
     - CI time
     - About 14,500 characterisation and 25,000 upset transients, each loading its own models at 1 to 2 s, put a landing with ``signoff run`` at 110 minutes or more on 8 cores, where 60 are allowed (*Design review of the sg13seq plan*, finding 2).
     - medium
     - Each search and each strike series runs in one ngspice process, strikes start from a held state and last 1.5 ns, the sweep runs downward and stops early, and the study runs once per build. The priced total is still about 63 minutes (*Design review of the sg13seq plan*, finding 2), so the first characterisation work measures every step and brings it under 50 minutes on 8 cores. With three cells characterised at both corners, the whole of CI took 7.6 minutes on 8 cores on commit ae95665.
     - ``release:ci:minutes``
   * - 3
     - Slew thresholds
     - The plan took slew from 30 % to 70 % of VDD as the kit's, but the kit's Liberty states 20 % and 80 %. On the Q edge of sg13g2_dfrbp_1 at 65 fF the two give 171 and 269 ps, so tables measured the first way under the kit's header would be 36 % short on every slew (*Design review of the sg13seq plan*, finding 3).
     - medium
     - 20 % and 80 % in the Liberty header, in every measurement and in the input ramps, whose full length is the slew over 0.6.
     - the arcs check in the CI run of ae95665, which re-simulated one point of every delay and slew table with the library's thresholds and passed 234 of 234 items; ``tests/test_characterise.py`` (the ramp and the slew of both senses)
   * - 4
     - Datasheet one landing behind
     - ``make`` built the datasheet from the committed upset report, while the study ran only inside ``signoff run``. After a change such as a wider slave keeper, the rebuilt datasheet was the old one, ``[[rebuilt]]`` matched it, and the release carried the previous cell's critical charge.
     - high
     - The study is a ``make`` step that runs once per build, and the report and datasheets are made from its output. The ``signoff`` benches re-simulate each cell's lowest node and its kit flop's, and print the study's cross-check misses.
     - ``make upset`` in ``make test``, which writes the report that ``[[rebuilt]]`` compares with the committed one, and the spec rows qcrit and crosscheck of the three central cells in ``signoff run``, whose benches strike the lowest node-conditions again (CI run of ccbd0fb); ``release:view:datasheet`` for the datasheets
   * - 5
     - Set and reset in two-input gates
     - With RESET_B in the master's NAND2 and SET_B only in the slave's, asserting SET_B while CLK is high and 0 is stored leaves the master driving the slave through the open gate. Q stays 0 until CLK falls.
     - high
     - Both latches of sg13seq_dfbbp_1 and sg13seq_sdfbbp_2 have three-input storage gates, as in the kit's sg13g2_sdfbbp_1.
     - ``sg13seq:logic``, ``release:cell:sg13seq_dfbbp_1``, ``release:cell:sg13seq_sdfbbp_2``
   * - 6
     - Benches and fault builds against signoff's limits
     - ``signoff run`` starts 8 bench runs at once and stops each at 30 minutes. Benches that opened a pool as large as the core count put 64 ngspice processes on 8 cores and timed out. The planted faults built the whole library with ``make`` on the one core that each copy gets, and timed out too.
     - medium
     - Each bench runs with one worker and states its ``minutes``. A fault's build regenerates only the cell that its patch touches.
     - the spec check in the CI run of ccbd0fb, whose six runs of the three upset benches each struck two node-conditions in one process after another; the pulse polarity fault, whose build ``make upset-cell CELL=sg13seq_sdfsbp_1`` studies that one cell; ``release:fault:d_e_swap``, ``release:fault:d_scd_swap``
   * - 7
     - Slave-feedback fault on an unsure row
     - The fault was to be caught by the critical-charge margin of sg13seq_edfrbp_1. On the kit's sg13g2_dfrbp_1 at the slow corner the lowest node is at 7.0 fC, and cutting the slave feedback takes the slave node from 10.4 to 5.4 fC (*Design review of the sg13seq plan*, finding 7). If our margin row already failed on the clean copy the fault would prove nothing, and with a slave node 30 % heavier the cut would stay above 7.0 fC and pass unseen.
     - high
     - A static retention bench stops the clock for 100 µs in each phase with each stored value and binds every storage node to within 10 % of its rail, one row per cell. The fault is caught by static_edfrbp_1.
     - ``sg13seq:spec``, ``release:fault:slave_feedback_cut``
   * - 8
     - Constraint grid of 3 × 3
     - Setup and hold taken on a 3 × 3 grid come out optimistic between its points. Rebuilt from any 3 × 3 subset of their 4 × 4 points, the kit's sg13g2_sdfrbp_1 D tables at the slow corner are off by 30 to 98 ps on the optimistic side, for example 551 ps against 649 ps for falling D at 1.263 ns data slew (*Design review of the sg13seq plan*, finding 8). The arcs check simulates at our own grid points, so it would pass.
     - high
     - All 16 points of the kit's constraint grid, each found by its own search, and counted in the budget.
     - the committed Liberty (every constraint table is 4 × 4), the arcs check in the CI run of ae95665, and the budget in *Run records and budget*, which ``release:ci:minutes`` keeps open
   * - 9
     - Next-release rows
     - Drive 4 and the retention-friendly variant belong to the next release. Keyed to a ``signoff`` check that nothing fails under, their rows would draw a demand for removal on every run, and yet they must stand so that the release waits for them.
     - low
     - Their rows use the project's own ``release:`` keys, which ``signoff`` does not judge. The first release waits for them, which is a decision and not an easing.
     - ``release:next:drive_4``, ``release:next:retention``
   * - R1
     - Data input left open during strikes
     - The upset bench left D and E open. With CLK low and 1 stored, a strike on an internal clock phase opens the slave gate for a moment, and the slave copies the master, which follows D. With D = 1 Q stays 1 and the node is reported as above 64 fC. The strike masking probe shows this on sg13g2_dfrbp_1 at the typical corner with a strike on ``clkneg``. No charge up to 64 fC upset it with D held at 1, and 29 fC did with D held at 0.
     - high
     - During every strike every data input is held at the complement of the stored value, for our cells and the kit's. Enable flops are struck at both levels of E and scan flops at both levels of SCE, and each node-condition stands in the study on its own.
     - the strike masking probe (``doc/review/strike_masking.sh /tmp/probe``) for the case; ``tests/test_upset.py`` (every data input at the complement in all eight conditions of sg13seq_sdfsbp_1, both levels of E for sg13seq_edfrbp_1) and the study in the CI run of ccbd0fb for the fix
   * - R2
     - Glitch at a hold-still constraint
     - Constraints where Q must not change were placed at the point of failure with no margin. With E falling just before CLK, Q = 0 and D = 1, the master starts near its metastable point close to the failing offset, and Q can glitch before it settles to the right value. A test of the final state alone misses the glitch.
     - high
     - Where Q should stay still, the search also fails any offset at which Q or Q_N leaves its rail by more than 10 % of VDD after the inputs are set.
     - ``tests/test_characterise.py`` (a bump of 10.5 % of VDD below an offset and 9.5 % above it puts the constraint at that offset, for either stored value), and the cross-check in the CI run of ae95665, whose select-pin rows judge the still case with their own criteria
   * - 10
     - CI budget
     - The revised budget summed to 121 CPU-minutes against its own 120, counted 200 constraint searches per cell and corner where the pin lists give 108 to 392, priced an upsetting node at 0.8 s where bisection and sweep take about 1.8 s, and left out about 24 minutes of fault builds that characterised. The recount of 135 to 160 CPU-minutes does not fit 60 minutes on 2 cores (*Design review of the sg13seq plan*, finding 10).
     - medium
     - The table is recounted to about 112 CPU-minutes and fault builds never characterise. The kit flops are struck in every CI run like ours, since their study costs about as much as one of our cells. The fit on 2 cores is measured, not assumed. The whole of CI with three cells characterised at both corners took 28.0 minutes under ``taskset -c 0,1`` on commit e64c9dd, 48.5 CPU-minutes of it characterisation. Priced at the measured cost of each kind of transient, nine cells at two corners come to about 223 CPU-minutes, because a search takes 6.6 transients where the plan counted 4 and a transient 0.25 s where it counted about 0.15 s. With the upset study at the cost that the 2-core CI run of ccbd0fb measured, they come to about 261.
     - ``release:ci:minutes``, with the measured budget in *Run records and budget*
   * - 11
     - Planted faults that crash their build
     - With D and E swapped in sg13seq_edfrbp_1, a ``make cell`` that characterised never stored 0 in the setup search of falling D, hit its 12-transient cap and crashed, and ``signoff`` counts a crash as no catch. D and SCD swapped in sg13seq_sdfsbp_1 failed the same way (*Design review of the sg13seq plan*, finding 11).
     - high
     - ``make cell CELL=NAME`` builds the GDS, CDL and LEF only, and the logic check judges the faulty netlist against the committed Liberty and Verilog. The Makefile's ``cell`` target runs ``python -m sg13seq cell`` and copies the CDL and LEF, nothing more.
     - ``release:fault:d_e_swap``, ``release:fault:d_scd_swap``
   * - 12
     - Folding and strip heights
     - A drive-1 NAND2 has 0.84 µm of N, which folds to the gate order A, B, B, A while its P devices stay A, B, so no order serves both strips. Folding P to match gives 0.21 µm fingers, narrower than a contact needs. The strips were sized from the first cell's widest devices, 0.735 and 0.995 µm, below sg13g2_dfrbp_1's own single fingers of 0.74 and 1.12 µm (*Design review of the sg13seq plan*, finding 12).
     - high
     - Both devices of a pair fold into the same finger count, no finger is narrower than Cnt.a plus twice Cnt.c (0.30 µm), the strip heights are template values measured from the kit, and the CDL gives ``w`` as the total width with ``ng`` fingers.
     - ``tests/test_place.py`` (the folded NAND2: two fingers each, four columns in one order shared by both strips, 0.84 and 0.60 µm with ``ng=2``), ``tests/test_measure_kit.py`` (the strip heights)
   * - 13
     - Undecided routing model
     - The exact model runs only on the cells that negotiated congestion could not route, the hardest ones, where an undecided result at the limit is likely. With widening allowed only on a proven infeasibility, such a cell could never be built (*Design review of the sg13seq plan*, finding 13).
     - medium
     - An infeasible or undecided model widens the cell by one contacted pitch at the stage boundary nearest the clashes, up to six times, and the build prints each widening with its reason. ortools is pinned at 9.15.6755.
     - ``tests/test_build.py`` (a model that is infeasible or undecided widens once and says why, and the widening stops at its count naming the nets left), ``tests/test_exact.py`` (a limit too small is undecided)
   * - 14
     - The routed block after characterisation
     - The requirements put the central cells and the routed block first in CI, while the plan placed the block after characterisation (*Design review of the sg13seq plan*, finding 14).
     - low
     - None to the order, with the reason stated. OpenROAD-flow-scripts needs Liberty for every cell, so the block came after the three central cells were characterised. It now runs in ``make test`` on every landing.
     - ``make block`` and ``signoff run`` (routed: every drawn cell used, the kit's DRC and LVS on the block's GDS), ``make block-bench`` (the shift and count bench on the routed netlist and its planted copy)
   * - 15
     - A pin one track pitch wide
     - The platform's Metal2 tracks are 0.42 µm apart and the site is 0.48 µm, so a cell meets the tracks at seven offsets, and a 0.42 µm pin has an on-track Via1 inside it at only about half of them (*Design review of the sg13seq plan*, finding 15).
     - medium
     - None to the pins' size rule, with the reason stated: OpenROAD also takes access points off the track grid. Our pins are pads at least as large as a Via1 landing, two rows tall, and every pin's net is its LEF port outside a band along the sides (row E5). The pin-access probe places each cell at many offsets. On commit cf570d3 it found no pin without an access point and no violation for sg13seq_dfsbp_1 and sg13seq_edfrbp_1.
     - the pin-access probe (``block/pin_access/run.sh SCRATCH CELL``)
   * - 16
     - Strike polarity and the collecting junction
     - In sg13g2_dfrbp_1 the net between MP10 and MP11 has only p+ diffusion, floats near VDD with net2 and clkpos at 1, and the plan struck it with a current to VSS, which it cannot collect. The bisection and the sweep could then disagree on a clean build (*Design review of the sg13seq plan*, finding 16).
     - high
     - The strike's direction follows the diffusion kinds of the net: n+ only to VSS, p+ only from VDD, both towards the other rail from its level, none both ways. The bisection reads the kinds from the layout with KLayout's LayoutToNetlist and the level from a switch-level evaluation of the schematic. The sweep reads the kinds from the extracted netlist's device terminals and the level from the node voltage that it measures before the strike.
     - ``tests/test_upset.py`` (each kind and level), ``tests/test_diffusion.py`` (layout and netlist agree on every net of the five flops, and net3 of sg13g2_dfrbp_1 is p+ only), ``tests/test_switchlevel.py``; the study's cross-check in the CI run of ccbd0fb, and the pulse polarity fault, which inverts the bisection's direction on nets with both kinds and fails crosscheck_sdfsbp_1 in ``signoff run`` (faults)
   * - 19
     - Upset rows below what the method needs
     - Three CDLs of 18 and 19 struck nets, at 4 and 8 conditions a corner, give 752 node-conditions at two corners, each needing the 64 fC strike of both methods, and about 2,300 strikes against the plan's 1,800. A sweep run for each node-condition would load the models 752 times (*Design review of the sg13seq plan*, finding 19).
     - medium
     - The study's cost is counted from nets times conditions, and the sweep is one ngspice process for each cell and corner. The study prints its node-conditions, strikes and CPU time for each cell and corner.
     - the study in the CI run of ccbd0fb, and the budget table in *Run records and budget*
   * - 21
     - A sweep bracket of three octaves
     - A sweep downward by halves from 64 fC on a 10 fC node upsets at 64, 32 and 16 fC and holds at 8 fC. Read as the last charge that held and the first that upset, its bracket was 8 to 64 fC, so a bisection two or four times too high was no miss (*Design review of the sg13seq plan*, finding 21).
     - high
     - After the halving the sweep steps down by quarter octaves (19 %) from the smallest charge that upset, its bracket is the largest charge that held and the smallest that upset, and a miss is a result outside that bracket widened by 5 %.
     - ``tests/test_upset.py`` (a bisection twice the sweep's bracket is a miss and one inside is not, the widened edges just inside and just past, and the capacitor of known value whose sweep brackets C times VDD/2)
   * - E1
     - The first cell did not route in a block
     - A 24-flop shift register of the first sg13seq_dfsbp_1, placed by OpenROAD at 70 % utilisation, stopped in detailed routing with no access point for SET_B on every instance, because SET_B's own Metal2 strap covered every Via1 landing of the pin. With SET_B left open, Metal2 violations stayed at the D pins after 20 iterations, and detailed routing took about 40 times as long as for sg13g2_dfrbp_1.
     - high
     - No cell draws Metal2. Every signal is routed on GatPoly and Metal1, supplies reach their taps through necks of Activ, and pins are Metal1 pads as large as a Via1 landing at least.
     - the pin-access probe on commit cf570d3 (``block/pin_access/run.sh SCRATCH sg13seq_dfsbp_1 sg13g2_dfrbp_1``): no pin without an access point, no violation, 4 iterations and 6.6 s of detailed routing against sg13g2_dfrbp_1's 2 and 2.3 s; ``signoff run`` (lef, and no Metal2 in any LEF)
   * - E2
     - A mux flop did not route
     - sg13seq_dfsbp_1 with an enable mux in front did not route with 2 or 4 units of room at every stage boundary. The mux routing probe shows what ran out: horizontal tracks across the middle stages, where rail straps and contact bars closed every Metal1 row but the three of the channel, while the nets to cross rose from 5 to 6. More width added no track.
     - high
     - Supply necks in place of rail straps, contact rows chosen by the router, latch stages paired by clock phase, and an exact repair of the clashes that negotiated congestion leaves. The enable flop keeps the kit's single-node slave, which has fewer nets across it.
     - the mux routing probe (``doc/review/mux_routing.sh SCRATCH``) for the case; ``signoff run`` (drc, lvs, abutment, lef, pex, original) on sg13seq_edfrbp_1 for the fix
   * - E3
     - No device wider than its strip
     - Every device was one finger, and the strips held at most 0.735 µm of N and 0.995 µm of P, so a drive-1 NAND2 under kn = 2 kp or a drive-2 output inverter could not be drawn.
     - high
     - Folding as in row 12, with strips as tall as the kit's widest fingers.
     - ``tests/test_place.py``, ``tests/test_device.py``
   * - E5
     - A Via1 landing against the cell beside
     - The first input of each cell had its LEF port 0.115 µm from the left side. In a run of ``make block`` on the netlist and configuration of commit dff3950 with the LEF of 129d39f, OpenROAD's detailed router landed a Via1 for E of sg13seq_edfrbp_1 with its centre on that end of the port, 0.015 µm from the side, and the landing came 0.145 µm from the X pin of the sg13g2_xor2_1 beside it. That is under M1.b's 0.18 µm, neither shape could move, and detailed routing ended after 64 iterations and 752 s with three Metal1 spacing violations, which the flow did not fail on. An earlier version of the netlist, whose unused Q_N outputs drove named wires, had placed differently and routed clean.
     - high
     - The LEF gives a pin's Metal1 within 0.235 µm of a side, half of M1.b plus half a Via1 landing, as obstruction, so a landing on the rest of the port stays 0.09 µm inside our side. The layout is unchanged.
     - ``tests/test_lef.py``; ``make block`` and ``signoff run`` (routed, lef); the pin-access probe on the three cells with the band
   * - E4
     - NWell edge at the sides
     - The template took its NWell edge, 1.74 µm, from the lowest edge of sg13g2_dfrbp_1, which that flop draws only inside the cell. Every row cell of the kit crosses its sides at 1.75 µm. A block placed and routed by OpenROAD-flow-scripts with the cells of commit 31e74f0 beside kit logic, whose scripts are not in the repository, failed the kit's DRC 23 times on NW.d, where our overhang came within 0.300 µm of the N-type Activ of sg13g2_a21o_1, sg13g2_a21oi_1 and sg13g2_xnor2_1, and once on NW.b, a 10 nm notch over an sg13g2_fill_2 between two of our cells. The abutment check did not see it, because its three default neighbours keep their N-type Activ further down.
     - high
     - The side edge and the overhang are measured on all 84 row cells of the kit, which must share one edge, and our NWell keeps that edge across the cell. The abutment check's neighbours are the fillers and the kit cells whose N-type Activ or NWell comes nearest a side, as many as its junction limit allows.
     - ``tests/test_neighbours.py`` and ``tests/test_measure_kit.py``; ``signoff run`` (abutment with the 39 kit cells that ``python -m sg13seq.neighbours`` chooses, and drc)
   * - L1
     - SCD load in scan shift
     - In ``make liberty-cases`` on a2697ac, SCD of sg13seq_sdfsbp_1 loaded 6.17 fF with SCE high, against the Liberty's 2.17 fF.
     - high
     - Capacitance at every select and clock level, the largest kept.
     - ``make liberty-cases``
   * - L2
     - Setup after a reset
     - In ``make liberty-cases`` on a2697ac, sg13seq_edfrbp_1 failed a setup after RESET_B, and sg13seq_dfsbp_1 a hold at a 1 ps step.
     - high
     - Priors stored by the pin, and timed searches at 10 ps.
     - ``make liberty-cases``
