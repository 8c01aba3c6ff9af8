Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given
only the specification and the plan. A second reading of the plan against the specification
followed. Each finding below is a case that was worked through the plan by hand, the change made,
and the bench or run in this project that now covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The clock gate sampled the registered enable, which settles well after the edge that
       closes the gate latch. The first write of the pattern was lost, and a single-cycle en
       pulse became an access one cycle late with the next cycle's address and command.
     - Serious
     - The gate input of the kit's clock-gate cell takes the en pin itself, ANDed only with rst_n,
       and is sampled at the same edge as addr_q, rd and wr.
     - pattern bench: idle cycles with en low, we high and a moving address, followed by reads
       of every word and a compare of all 256 storage nodes. The controller's own bench with
       single-cycle en pulses is not built yet and is listed as pending.
   * - R2
     - The column strobes followed acc while rd, wr and din_q were still settling. In a read
       after a write the write drivers pulled the bit lines to the old data before the word line
       opened, and in a write after a read sae fired and dout changed.
     - Serious
     - Every strobe except pre_n starts from the settled enable en_s, which rises after the
       address-settle delay. The write word line waits for the driven bit line. sae fires only
       in reads.
     - pattern bench: write then read and read then write between different rows, and every
       dout bit held within 10% of its rail through every write and idle cycle (hold_errors).
   * - R3
     - A DC butterfly lets the bridged high node creep above the level that a write leaves,
       which overstates the drive of the pull-down that holds the stored low.
     - Serious
     - The SNM is taken in a transient that starts from a write, with Seevinck's series noise
       sources ramped slowly.
     - snm bench, read_snm row, every corner at -40 C and 125 C.
   * - R4
     - The first access budget used an unloaded flop, a slow clock edge and minimum cells and
       reached 3.3 ns at ss.
     - Serious
     - Budget recomputed with real loads, a buffered clock, upsized output flops, a
       transistor-level predecoder, and a row NOR gated by the settled enable with a
       two-stage word-line driver.
     - pattern bench, read_access row at ss, with the read path's stage delays printed.
   * - R5
     - In this kit fs is the slow-nFET corner, where the inverter chain runs fastest against
       the cell current, and it had been set at the benign supply.
     - Serious
     - fs is held at 1.62 V and -40 C, and the tap of the sense-enable chain is checked at every
       corner for the smallest differential.
     - pattern bench, bitline_differential row at fs.
   * - R6
     - Sizing the sense-amplifier pair from the mismatch constant alone ignored the kit's
       geometry dependence and gave about 17 mV of offset sigma.
     - Serious
     - Input pair and latch nFETs W = 4 um, L = 0.5 um, because the latch nFETs refer to the
       input at more than their own threshold shift. Latch pFETs stay short so the latch
       resolves at ss.
     - offset bench, sa_offset_sigma row, 30 seeded samples.
   * - R7
     - Array leakage at ff and 125 C exceeds 1.6 uA with minimum-length cell pFETs.
     - Serious for a stretch row
     - Cell pFETs lengthened, leakage taken from a transient after written cells settle.
     - leakage bench, array_leakage row.
   * - R8
     - Word lines held open until clk falls discharge every read bit line fully.
     - Minor
     - Read word lines close a fixed number of tracking stages after sae.
     - power bench.
   * - R9
     - A uniform start leaves one write direction and the read-then-write change untested,
       and the power bench checked no data.
     - Minor
     - Cells start at the complement of their first write, the sequence holds every change
       between rows, and the power bench checks each read.
     - pattern and power benches.
   * - R10
     - Five long pattern runs leave little of the CI time for every other bench.
     - Minor
     - A 100 ns slice at ss is timed before the first full run, the time step is 50 ps and only
       measured nodes are saved.
     - CPU time of the pattern bench at each corner, in the README.
   * - R11
     - The offset row has no corner list, which reads as five corners while one is run.
     - Not a fault
     - signoff judges a sampled row at the typical corner. The offset bench is also run at ss
       and fs outside CI.
     - offset bench at ss and fs, recorded in the design notes.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The benches simulate the synthesized controller, not the routed one. A clock tree and
       port buffers that delay addr_q, rd and wr against acc by more than the settle margin at
       ss would let en_s rise on the previous command, and nothing ties these outputs to acc.
     - Serious
     - The transistor controller must be written from the routed netlist with its wire
       capacitance, and the flow must constrain clk to addr_q, rd, wr and din_q to the
       clock-to-output budget and their skew against acc.
     - Not built yet: the controller flow is listed as pending with this rule.
   * - S2
     - No word was read twice, so a read that destroys the cell after sae (for example a bridge
       line that falls in a read) passed every row.
     - Serious
     - At the end of the pattern every one of the 256 storage nodes is compared with the
       expected contents, and each difference counts in bit_errors.
     - pattern bench (cell_errors, part of bit_errors).
   * - S3
     - The address-latch fallback for read access saves only the predecoder, because en_s must
       still wait for rd, wr and din_q from flops, and latches that open when clk falls can
       feed a new address to the decoder while a write is closing.
     - Serious for the fallback
     - If the fallback is taken, the command and data are latched with the address, and the
       latches open only after every word line is below 10% of vdd and wd_en is low.
     - Not built: the fallback has not been needed so far.

Review after the first landing
------------------------------

The schematic macro was read again after it first wrote and read at every corner, with runs at
the crossings of the supply and temperature ranges and a waveform of one read at ss and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The slow corner was cold, but the read path is slower hot (2.80 ns at ss, 1.62 V, 125 C
       against 2.71 ns at -40 C), so the read access row was not held where it is worst.
     - Serious
     - ss is 1.62 V and 125 C; fs keeps the slow-nFET cold case, and the read SNM is still run at
       both temperature ends.
     - pattern bench, read_access row at ss.
   * - L2
     - The settle margin is smallest at ff, 1.98 V, -40 C (0.097 ns), where nothing ran, and a
       read right after a write would return old data if it shrank further. The operating point
       there took 15 minutes.
     - Serious
     - ff is 1.98 V and -40 C and the leakage row keeps 125 C. The pattern reads row 10 right after
       writing its complement into row 5, and row 6 after row 9, pairs that share no predecode
       line. The settle margin must stay above two inverter delays (0.041 ns at ff). The benches
       start from their initial conditions, which removed the slow operating point.
     - pattern bench, write_read row at ff; the settle margin is now the race margin
       (race_margin row at every corner), since the inputs are captured in latches.
   * - L3
     - The sense enable fired 7 to 18 times later than needed and the read word line stayed open
       1.2 ns after it, which cost access time and bit-line power.
     - Serious
     - sae has a delay stage of its own whose pull-down is the cell's read stack, set for about
       0.2 ns of lead at fs and ss, where the read margin of L5 reaches 6 sigma. The read word line
       closes at the second tracking stage. The differential is 300 to 670 mV, above the 150 to
       250 mV first planned, because the L5 margin needs that lead.
     - pattern bench, bitline_differential row and wl_sae_lead_ns at every corner.
   * - L4
     - Row lines and strobes had no resistance, and every column shared one node per line.
     - Serious
     - The drawn column runs wl1, wl2, br, pre_n and sae in metal 1 with one contact a cell.
       scripts/gen_macro.py puts a metal-1 resistance of one 4.52 um pitch between columns on every
       row line and strobe, and the coupling between neighbouring bit lines. The pattern bench
       takes the lead at the near and the far column, the differential at every column's own sae,
       and the read-path stages at the far column.
     - pattern bench on the extracted column (wl_sae_lead_ns, bl_diff_mv, stage_*).
   * - L5
     - Counting errors in 100 samples sees only the 2.5 sigma point of a read path whose cell
       current spreads by about 20%.
     - Serious
     - The read path is judged by mean over sigma of the differential at sae less the sample's own
       offset, at least 6, at fs and ss on the far cell.
     - make readpath_mismatch, recorded in the design notes.
   * - L6
     - The offset row takes the sigma of the schematic amplifier, which hides a mean from the
       drawn wiring.
     - Serious
     - The offset is also measured on the amplifier inside the extracted column, in both
       previous-result states, and a mean above 3 mV is mended in the layout.
     - offset_column bench.
   * - L7
     - The offset sigma was 10.1 mV at tt against the 12 mV limit, one draw away.
     - Serious
     - Offset budget 9 mV: larger latch nFETs and a wider tail give 6.33 mV at tt.
     - offset bench, sa_offset_sigma row.

Findings of the controller flow and the model
---------------------------------------------

These cases were found by runs while the controller went through the stock flow and the model and
its benches were built. They were not put to reviewers.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The kit's standard-cell netlists carry no junction areas and no capacitors, so a dfrtp_2
       into 15 fF at tt switched in 0.27 to 0.29 ns in ngspice against 0.41 to 0.46 ns from its
       extracted layout, and the settle margin of every whole-macro run was optimistic.
     - Serious
     - The controller's view instantiates the kit's cell layouts extracted by Magic with their
       capacitance.
     - pattern bench, race_margin and read_access rows at every corner.
   * - F2
     - The 0.85 ns bound from clk to addr_q, rd, wr and din_q cannot be met at the
       ss_n40C_1v60 Liberty, where the fastest reset flop alone takes 0.87 ns.
     - Serious
     - None in this landing. Three attempts with other output flops are recorded, and the row
       stands in signoff/pending with its best figure. Address latches open while clk is low
       would take the arc out of the access path.
     - ctrl_flow bench, ctrl_setup_slack_slow row.
   * - F3
     - The DC butterfly's largest square is below the transient read SNM at every corner
       (165.0 mV against 183.7 mV at ss and -40 C), so the premise of R3 does not hold on this
       cell and the row's margin is about 15 mV in DC.
     - Minor, both above 150 mV
     - The row keeps the transient, and the snm bench prints the DC square beside it.
     - snm bench, butterfly_snm_mv.
   * - F4
     - The model first treated every move of en or we in the setup and hold window as a
       possible read and write, so it lost words and dout that the macro keeps.
     - Minor
     - The model keeps the values that en and we may have held at the edge.
     - ctrl_bench window cases.
   * - F5
     - With the controller on the kit's extracted cell layouts the supply power at tt rose from
       0.934 mW to 1.069 mW, over the 1 mW row; the controller alone draws 0.24 mW, mostly in
       the clock of its 23 flops.
     - Serious
     - None in this landing. Three attempts (no hold buffers, a write-only clock gate on the data
       flops, a smaller clock buffer) reached 1.028 mW at best; the row stands in
       signoff/pending.
     - power bench, power row.

Review after the model and the controller flow
----------------------------------------------

The landed netlists and waveforms were read again, with the pattern bench run at ss and -40 C,
the power bench run with each block's supply measured on its own, and the CPU time of CI
measured. The plan was then read for faults between the parts. The findings that concern the
16-word macro are below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At ss, 1.62 V and -40 C the predecode lines of addr_q[1:0] crossed 50% only 12.5 to 34 ps
       before en_s, because the settle delay was a chain of inverters racing a flop's
       clock-to-output, and the two part with temperature.
     - Serious
     - ss is locked at -40 C again. addr, en, we and din are captured in reset latches that are
       open only while clk is low and pre_n is low, so the predecoders settle during precharge
       and en_s follows acc by two inverters. The pattern bench prints the race margin on both
       edges, and a row of the project's own holds it to two inverter delays at every corner.
     - pattern bench, race_margin row at every corner; read access at ss.
   * - M2
     - The read-path mismatch bench started its sampled cell with the pull-down's gate at vdd,
       where a written cell leaves it a threshold lower, so the 6-sigma margin that set the
       sense enable was overstated at cold.
     - Serious
     - The bench writes its far cell before every read and prints the pull-down's gate at the
       word line. 100 seeds at fs and ss (both -40 C) need 179 ps and 215 ps from word line to
       sae, and the macro's leads are longer at both corners.
     - make readpath_mismatch, recorded in doc/design_notes.md. Its agreement with the pattern
       bench is 6.5% at fs but 12.8% at ss, and the ss case is listed in signoff/pending.
   * - M3
     - Supply power at tt was 1.069 mW against the 1 mW row and the 0.9 mW budget.
     - Serious
     - Partial-swing writes are not used. The power bench splits the supply by block and prints
       each block's energy per read and per write, and the levers are chosen from that split.
       The latch capture and a shorter tracking chain were kept. Closing the read word line
       from sae raised the power and a smaller amplifier stalled the whole-macro transient, so
       both were dropped.
     - power bench with its split, power row.
   * - M4
     - The flow's 0.85 ns bound from clk to the outputs came from a budget that left out the
       clock buffer, so the slow setup slack failed a bound that the macro does not need.
     - Serious
     - Every bound of the controller's constraints is derived from the model bench's row deck
       at the matching corner, pre_n is a clock of its own with its measured edges, and the
       hold includes the capture gate. The slow Liberty is 35 to 52% slower than the extracted
       cells on the same arcs, and the comparison is recorded.
     - ctrl_flow bench, the four slack rows and the route row.
   * - M5
     - CI took about 200 CPU minutes on a quiet machine, over what a two-core machine can run
       within its limit.
     - Serious
     - A shorter pattern (35 cycles), a windowed offset search, a power window that starts at
       the first write, and pytest on every core. The README keeps each bench's CPU minutes.
     - .ci/run under /usr/bin/time, recorded in the README.
   * - M9
     - With en_s at acc plus its own gates, the precharge release came after en_s and only about
       0.07 ns before wd_en, so a write driver could briefly fight the precharge.
     - Minor
     - wd_en waits for pre_n high (a NAND3 with wr and the hold). The pattern bench prints the
       time from pre_n rising to wd_en rising (0.315 ns at ss) and from pre_n at 90% to the
       read word line at 10%.
     - pattern bench, pre_wd_ns and pre_wl_ns at every corner.
   * - M10
     - A reset in the high phase of a write clears addr_q, wr and din_q under an open window,
       while the model kept every word.
     - Minor
     - The datasheet requires rst_n to fall and rise only while en is low. The model marks the
       word of an access that a reset cuts, and word 0, as unknown, and dout after a cut read.
     - ctrl_bench reset cases in a write and in a read.

Review after the latch capture
------------------------------

The landed netlists and design notes were read again. The pattern and power benches were run at
tt on the latch capture and on the flop design side by side with ngspice's own statistics, the
power bench once more with each block's supply as its own source to ground, a longer pattern at
ss, fs, ff and the ss 125 C crossing, and `.ci/run` confined to two cores. The changes that follow
are a sizing and a measurement, not an architecture, so the plan was not put to reviewers again.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Supply power at tt was 1.004 mW against 1 mW. The amplifier was sized for 6.3 mV of offset
       sigma against the 9 mV budget, and sixteen of them were about 3.8 pJ of a read. The one
       smaller amplifier tried had stalled the power transient 0.207 ns after its start.
     - Serious
     - The amplifier is sized to the budget (input pair 2.4/0.5, latch nFETs 4.8/0.3, tail 4/0.15,
       8.85 mV at tt) and redrawn, and the sae driver is scaled to its load. The stall came from
       the start from uic, whose first step lifted the cells and bit lines above vdd, with a
       0 V source in series with each block's supply. With each block's supply its own source
       (N2) the same start runs through.
     - power row at tt in CI, offset row, column configuration, ``make readpath_mismatch`` at fs
       and ss (design notes, Sense amplifier at the offset budget).
   * - N2
     - Each block's supply in the power bench passed through a 0 V source in series with vdd,
       which doubled KLU's fill-in and cost 2.5 times the CPU of a plain macro run.
     - Serious
     - The split copy gives each block a supply port, and the bench drives each port from its own
       source to ground. Each cycle's charge is read from the running integral of the block's
       current, so the blocks add up to avg_mw within 0.05%.
     - power bench (split_gap_pct) and tests/test_power_split.py; its CPU minutes in the README.
   * - N3
     - CI's CPU minutes were taken with eight cores busy, which says neither whether CI fits a
       two-core machine nor what slowed it. A pattern run at tt costs 2.62 CPU s a simulated ns
       on the latch capture (commit caa1dc1) and 2.78 on the flop design (commit 955f48a), side
       by side on one machine, so the design did not get slower.
     - Serious
     - ``.ci/run`` is timed on a clean clone confined to two cores with an empty HOME, and the
       README records its wall time, CPU minutes and each bench's share.
     - ``.ci/run`` under taskset and /usr/bin/time, recorded in the README.
   * - N4
     - The datasheet's waveform and read-access plots were runs of the flop design.
     - Serious
     - The datasheet's runs and plots are made again on the final design, each caption naming its
       run, and the datasheet adds the supply power at 1.98 V at tt and ff.
     - ``make datasheet_runs``, ``datasheet_sweep`` and ``datasheet_plots``, recorded in the
       datasheet.
   * - N5
     - At ff the read word line reaches 10% of vdd 14 ps before pre_n reaches 90%. Both devices
       are off at those thresholds and no bit is wrong.
     - Minor
     - Listed in signoff/pending as it is.
     - pattern bench, pre_wl_ns at every corner.

Findings on the datasheet
-------------------------

Found by reading the datasheet against the cycle lists of the power and pattern benches.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The supply power did not name its one-word pattern, and the 339 mV differential was not
       the least: a read right after a write to its row gives less.
     - Minor
     - Both figures name the reads they cover.
     - The datasheet and the README.

Findings on the 64-word variant
-------------------------------

Three findings of the review after the model and the controller flow concern the 64-word variant.
They were taken up when the variant was built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 24 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M6
     - The variant's read word lines closed at the second tracking stage (0.89 ns open at ss),
       while the replica takes about 1.1 ns to fire sae, so the replica line would never reach
       its trip, or sae would read a frozen differential.
     - Serious
     - The read window of row_decoder64 is a NOR2 of rd_n and the sae driver's first stage, so the
       read word lines and rwl close a fixed number of gates after sae at every corner. The
       tracking chain keeps only the write window (from t3) and the bridge release (t6). The
       read-path bench closes its word line from its own sae in the same way.
     - pattern64's wl_close_after_sae_ns, a row of the project's own at every corner (0.226 ns
       at ff to 0.501 ns at ss in the CI run of commit 396713c).
   * - M7
     - The variant's read access sums to about 3.15 ns at ss on the measured stages, and a check
       at tt alone would let a miss at ss land.
     - Serious
     - pattern64 runs in CI at all five corners on a reduced deck typed out by the macro
       generator: the controller, row_decoder64, the replica, the extracted 64-row column at the
       near and the far position, and the other fourteen columns as their measured loads on each
       row line and strobe. The whole variant runs outside CI by ``make bacsen64_whole``. Read
       access is a stretch row at 3.0 ns, and it is missed at ss (3.38 ns in the CI run of commit
       396713c), where the replica gives 0.85 V of differential at the far cell.
     - pattern64 rows at every corner in CI; ``make bacsen64_whole``, recorded in the README.
   * - M8
     - A replica cell with its storage tied puts vdd on its pull-down's gate, so it runs about 1.9
       times as fast as a written cell when cold, and a k sized cold over-delays sae hot.
     - Serious
     - The replica cell's pull-down gate is fed from vdd through a bridge-sized nFET. That node
       draws no current, so it climbs 180 to 285 mV above the level that a fresh write leaves,
       and the replica is still 1.84 times a written cell at ss and 2.31 times at fs, cold. The
       ratio is printed at every corner and both temperature ends, and the gap stays open in
       signoff/pending. Of two more attempts recorded in the design notes, a gate emptied on done
       and recharged from rbl each cycle holds the ratio at 0.77 to 0.99, but needs k chosen
       again before it is built.
     - benches/replica_ratio.sp; ``make readpath64_mismatch``, recorded in the design notes.
