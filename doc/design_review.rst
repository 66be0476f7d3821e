Design review findings
======================

This table carries the nine findings of *Design review of the sg13seq plan*, one row each, and two more cases found on a second reading of *sg13seq architecture*. Each row says in short how the plan failed, how much harm that would have done, what we changed and what covers it. A cover is either a run, named by its command, or a row of the project's pending list (``signoff/pending``) that stands until that run exists and passes. So far only the layout generator and sg13seq_dfsbp_1 are built, and the drawn checks that run on it (drc, lvs, abutment, lef, pex and original) bear on none of these cases, so every cover below is still a pending row.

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
     - The cap is 12 transients per search. The characteriser prints each cell's transient count and time, and the CI budget is priced from those counts.
     - ``sg13seq:liberty``, ``sg13seq:arcs``
   * - 2
     - CI time
     - About 14,500 characterisation and 25,000 upset transients, each loading its own models at 1 to 2 s, put a landing with ``signoff run`` at 110 minutes or more on 8 cores, where 60 are allowed (*Design review of the sg13seq plan*, finding 2).
     - medium
     - Each search and each strike series runs in one ngspice process, strikes start from a held state and last 1.5 ns, the sweep runs downward and stops early, and the study runs once per build. The priced total is still about 63 minutes (*Design review of the sg13seq plan*, finding 2), so the first characterisation work measures every step and brings it under 50 minutes on 8 cores.
     - ``release:ci:minutes``
   * - 3
     - Slew thresholds
     - The plan took slew from 30 % to 70 % of VDD as the kit's, but the kit's Liberty states 20 % and 80 %. On the Q edge of sg13g2_dfrbp_1 at 65 fF the two give 171 and 269 ps, so tables measured the first way under the kit's header would be 36 % short on every slew (*Design review of the sg13seq plan*, finding 3).
     - medium
     - 20 % and 80 % in the Liberty header, in every measurement and in the input ramps. This is decided for the characteriser, which is not built yet.
     - ``sg13seq:arcs``, ``release:view:liberty``
   * - 4
     - Datasheet one landing behind
     - ``make`` built the datasheet from the committed upset report, while the study ran only inside ``signoff run``. After a change such as a wider slave keeper, the rebuilt datasheet was the old one, ``[[rebuilt]]`` matched it, and the release carried the previous cell's critical charge.
     - high
     - The study is a ``make`` step that runs once per build, and the report and datasheets are made from its output. The ``signoff`` benches re-simulate each cell's lowest node and its kit flop's, and print the study's cross-check misses.
     - ``release:study:upset``, ``release:view:datasheet``, ``sg13seq:spec``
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
     - ``sg13seq:spec``, ``release:fault:d_e_swap``, ``release:fault:d_scd_swap``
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
     - All 16 points of the kit's constraint grid, counted in the budget. This is decided for the characteriser, which is not built yet.
     - ``release:view:liberty``, ``release:ci:minutes``
   * - 9
     - Next-release rows
     - Drive 4 and the retention-friendly variant belong to the next release. Keyed to a ``signoff`` check that nothing fails under, their rows would draw a demand for removal on every run, and yet they must stand so that the release waits for them.
     - low
     - Their rows use the project's own ``release:`` keys, which ``signoff`` does not judge. The first release waits for them, which is a decision and not an easing.
     - ``release:next:drive_4``, ``release:next:retention``
   * - 10
     - Data input left open during strikes
     - The upset bench left D and E open. With CLK low and 1 stored, a strike on an internal clock phase opens the slave gate for a moment, and the slave copies the master, which follows D. With D = 1 Q stays 1 and the node is reported as above 64 fC. The strike masking probe shows this on sg13g2_dfrbp_1 at the typical corner with a strike on ``clkneg``. No charge up to 64 fC upset it with D held at 1, and 29 fC did with D held at 0.
     - high
     - During every strike the selected data input is held at the complement of the stored value, for our cells and the kit's. Enable flops are struck at both levels of E, and the lower critical charge is kept.
     - the strike masking probe (``doc/review/strike_masking.sh /tmp/probe``) for the case, and ``release:study:upset``, whose reason states the rule, for the fix
   * - 11
     - Glitch at a hold-still constraint
     - Constraints where Q must not change were placed at the point of failure with no margin. With E falling just before CLK, Q = 0 and D = 1, the master starts near its metastable point close to the failing offset, and Q can glitch before it settles to the right value. A test of the final state alone misses the glitch.
     - high
     - Where Q should stay still, the search also fails any offset at which Q or Q_N leaves its rail by more than 10 % of VDD. This is decided for the characteriser, which is not built yet.
     - ``release:view:liberty``, whose reason states the rule
