# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix that was made.

## Row decoder

**Precharge stayed on during the access.** The first pre_n driver put three inverters after the
NAND that forms acc or h4, so pre_n was low (precharge on) for the whole access. It was found in a
decoder-only bench with loaded outputs. The driver now has two stages, so pre_n is high from acc
until the hold chain lets go.

**Word line 0.40 ns after en_s at tt.** The first read edge went through a NAND3, a NAND2, a
three-stage buffer, the row NOR3 and a two-stage driver. The read and write windows are now formed
before en_s rises (rd and not t6, wr and t2) and merged with en_s in one OAI21 that drives the enable
input of all sixteen row NOR3 gates directly, on the pFET next to the output. The edge is 0.46 ns at
tt in a decoder-only bench, and 0.28 ns at tt and 0.40 ns at ss in the whole macro. A NOR2 predecoder with a NAND3 row gate reached 0.28 ns, but the
decoder is kept as NAND2 predecoders and a row NOR gated by the settled enable, and gating the
enable into the predecoder instead (0.53 ns) was slower still.

**Settle delay far longer than the rule needs.** Three long-channel delay pairs gave 1.04 ns from
acc to en_s at tt, about 1.45 ns at ss, while the controller's slowest output (din_q rising,
0.64 ns at ss) less the clock-gate delay (0.40 ns) plus the predecoder and two inverter delays needs
about 0.55 ns at ss. The delay was cut to one long-channel pair and one plain pair, and the pattern
bench now prints the margin between en_s and the last registered output or predecode line that
changes in each cycle (settle_margin_ns).

**Settle margin below two inverter delays at ss.** With one long-channel pair and one plain pair the
pattern bench gave a settle margin of 0.066 ns at ss and 0.088 ns at fs, less than two inverter
delays (about 0.09 ns at ss). A second plain pair was added, and the signoff run of commit 4b45774
gave margins of 0.14 ns (ff) to 0.19 ns (sf), and with the row NOR of commit ff10b2a 0.13 ns (ff)
to 0.22 ns (sf).

**Sense enable far later than the bit lines need.** The first tap (five tracking stages) left
0.80 ns from word line to sae at tt, where the cell pulls about 108 uA and the bit line had moved by
more than 1 V. With the faster NAND3 row gate the tap moved to the first stage, which gave 244 mV at
fs and 321 mV at ss. The slower row NOR then put the word line later than sae at tt, because the
tracking chain starts at en_s and not at the word line.

**Chain tap after the row NOR.** The row NOR moved the word line about 0.17 ns later relative to
en_s, so the tap moved back to the second tracking stage, and the read word lines now close at the
fifth. In a decoder-only bench with loaded outputs the word line led sae by 67 ps at ff, 137 ps at
tt, 202 ps at fs, 321 ps at ss and 336 ps at sf. The chain follows the pFET more than the nFET, so it
runs fastest against the row path at ff, where the cell current is highest. A replica word line
driving sae was tried and dropped, because the sense enable is specified as an inverter-chain
delay. In the whole macro (the CI run of commit ff10b2a) the word line led sae by 0.31 ns at ff to
0.46 ns at sf, and the smallest differential was 507 mV at fs. The first tap would give back about
0.15 ns of read access, but the decoder-only bench showed it too close at ff, so it was left for the
drawn column, whose wiring will move both paths.

**Read access of 2.80 ns at ss, 1.62 V, 125 C.** With ss moved to 125 C the read took 0.41 ns from
clk to acc, 0.81 ns to en_s, 0.38 ns to the word line, 0.51 ns to sae and 0.57 ns to dout, and the
read word line stayed open 1.2 ns after sae, so the low bit line discharged fully on every read.
The sense enable now has a delay stage of its own, and the read word line closes at the second
tracking stage instead of the fifth. Each attempt below was run with `signoff sim` on a six-cycle
cut of the pattern (reset, writes of rows 3 and 12 with complementary words, reads of rows 3 and
12, a write of row 5 and a read of row 12), typed out by scripts/gen_benches.py from that cycle
list, with the decoder of the attempt in place of circuits/row_decoder.spice.

| Attempt | Sense-enable stage | Column | ss access | ss lead, differential | fs lead, differential | ff lead, differential |
|---|---|---|---|---|---|---|
| 1 | inverter pair, 0.5 um nFET | schematic, estimated wire | 2.42 ns | 0.12 ns, 204 mV | 0.068 ns, 91 mV | not run |
| 2 | inverter pair, 0.75 um nFET | schematic, estimated wire | 2.46 ns | 0.15 ns, 253 mV | 0.086 ns, 123 mV | not run |
| 3 | cell read stack into 2 um of gate | extracted | not read | 0.35 ns, 554 mV | 0.28 ns, 402 mV | not run |
| 4 | cell read stack into 1.4 um of gate | extracted | 2.81 ns | 0.29 ns, 431 mV | 0.22 ns, 303 mV | 0.12 ns, 666 mV |

Attempts 1 and 2 ran on commit 6c34da3 with the sense amplifier of that commit, attempts 3 and 4 on
commit 144e0eb with the column drawn before the sense amplifier was resized, so their ss access
carries the old amplifier's sae to dout. The inverter pair ran fastest against the cell at fs (cold),
where the long nFET gains more from the low temperature than the cell's stack of short devices. A
stage whose pull-down is the cell's own read stack (access, bridge and pull-down sizes in series)
into a gate capacitance follows the cell much better (fs lead 0.8 of ss against 0.56 for the pair).
The read-path mismatch runs under Column bench and read path showed that a lead of about 0.2 ns is
needed for 6 sigma at fs and ss, because the differential's spread is set by the access device while
the word line is still rising, so the tap was set for that and not for 150 to 250 mV. The
differential at sae is then 300 to 670 mV over the corners.

On the schematic, with the resized sense amplifier and the macro's estimated bit-line wire, attempt 4
gave 2.50 ns at ss on the same six-cycle cut (`signoff sim ... pattern --corner ss --schematic`,
commit 8229792), within the 2.5 ns planned for the schematic. The whole pattern on the extracted
column (`signoff sim signoff/bacsen.toml pattern --corner ss`) gave 2.82 ns with the first drawing of
the amplifier on commit 4fd7df7, where sae to dout took 0.86 ns, and 2.78 ns with the redrawn
amplifier on commit 7c0ba7b (sae to dout 0.80 ns, lead 0.31 ns, 454 mV), against 2.8 ns planned
for the extracted column. The drawn amplifier's wiring costs about 0.25 ns of sae to dout at ss
against its schematic, and the settle delay is kept, since at ff its margin of 0.100 ns is the
only one that the routed controller will shrink.

**Supply power up from 0.715 mW to 0.934 mW at tt.** The CI run of commit 4443722 gave 0.934 mW,
against 0.715 mW before the drawn column, the new decoder timing and the resized sense amplifier. The
power bench was then run on the schematic macro with the estimated wire, by a copy of the deck that
names the schematic's nodes (`signoff sim ... power --corner tt --schematic`, commit 4443722): 0.771 mW
with the resized amplifier and 0.715 mW with the amplifier of commit 6c34da3. So the new decoder
timing leaves the power where it was (the writes of opposite data, which discharge a bit line fully
in every column, dominate it), the larger amplifier that the 9 mV offset budget needs adds 0.057 mW,
and the extracted column's wire and junctions add 0.16 mW. The 1 mW of the specification is met; the
rise above the first figure is listed in signoff/pending.

## Controller

**Slow flop clock.** clkbuf_8 driving 22 flops and the clock gate gave a 0.119 ns edge at ss. A
clkbuf_16 gives 0.073 ns.

**Larger output flops were slower.** dfrtp_4 on a 15 fF load fell in 0.777 ns at ss, slower than
dfrtp_1, because at that load its large output stage loads its own latch node. dfrtp_2 gives
0.623 ns, the worst output at ss.

## Sense amplifier

**Systematic offset of 67 mV.** The NAND SR latch loaded set_n and reset_n unequally, depending on
the stored state, which pulled the trip point toward the last result. Two equal inverters on each
side now isolate the StrongARM from the latch, and the offset without mismatch is 0.02 mV in either
starting state.

**Offset sigma 18.5 mV with the first sizes.** A threshold shift on each device in turn showed that
the latch nFETs refer to the input at 1.3 to 1.45 times their own shift. The input pair and the
latch nFETs are now W = 4 um, L = 0.5 um.

**No decision at ss.** With latch pFETs at L = 0.3 um both outputs settled near 0.62 V at ss and
would not resolve small inputs. The latch pFETs are now L = 0.15 um and the tail W = 4 um, which
costs some matching (10.1 mV sigma at tt against 7.5 mV).

**Offset bench quirks.** The control language reads > and < as redirection, so comparisons are
spelled gt and lt. Vectors made after the first transient vanish at the next one, so every vector is
made before the first. An echoed error message does not fail a run, so a run that fails a check
prints no figure and its row fails as not measured.

## Bitcell

**Leakage of 2.1 uA at ff and 125 C.** The bridged high node sits about 0.3 V below vdd, so the pFET
that it drives is partly on. At L = 0.35 um that pFET carried 10.8 nA of the cell's 11.6 nA.

**Longer pFETs cost SNM and write time.** At L = 1.0 um the ss SNM fell to 153 mV and the write time
rose to 0.85 ns. L = 0.5 um with 1.2 um pull-downs and bridges gives 184 mV and 0.56 ns at ss, -40 C,
and 0.45 uA of array leakage at ff.

**Longer access devices lowered the SNM.** At L = 0.25 um the kit's reverse short-channel effect
raised the access current, so the access devices stay at minimum length.

**Wider bridges slowed the write.** 2 um bridges gained about 3 mV of SNM and added enough storage
node capacitance to slow the write to 0.81 ns at ss.

**SNM and leakage bench quirks.** A parameter in the tran line inside .control fails, so the stop
time is written out. The bit-line ammeters ring under trapezoidal integration, so the leakage bench
reports only averages over a window.

## Benches

**Bit-line differential capped at 1000 mV.** The pattern bench started its running minimum at 1 V, so
the first tt run reported exactly 1000 mV. The minimum now starts at 10 V, and a test with a planted
1.5 V swing guards it.

**Void run from unsaved nodes.** The first run with the settle check measured rd, wr, din_q and the
predecode lines without saving them, so every measure failed and signoff voided the run. They are
now saved with the other measured nodes.

**Pattern bench run time.** The operating point of the whole macro takes about 150 s of the run,
most of it in device loads, and the 100 ns slice at ss took 355 s in all (175 s of transient). A
full pattern run at tt took 12.6 minutes.

**Operating point of 15 minutes at ff.** At ff (1.98 V, -40 C) the whole-macro operating point fell
into dynamic gmin stepping for about 15 minutes, against about 2.5 minutes at the hot corners, and
once the column was extracted it did so at ss as well. Operating points of the ff deck alone, each
from a deck that differed only in its starting cards, located the cause in the 1,024 storage-node
initial conditions of the cells: with none of them (the cells then settle at their metastable point,
0.71 V on all four nodes) or with only the sense-latch conditions, the operating point took 65 s and
115 s; with the cells' conditions, or only q and qb of each cell, it was still in gmin stepping after
5 minutes. The cells were then given as .nodeset (302 s, and every cell came out metastable), and
the solver options itl1 = 1000, rshunt = 1e12, pivrel = 0.1 and the Sparse solver in place of KLU
were each left running for 4 to 12 minutes without an answer. ngspice's transient operating point
(optran) failed with a time step too small. The pattern and power benches now start the transient
from their initial conditions (uic): the cells, the sense latches and the bit lines are given, and
every other node settles from 0 V in the reset cycle, 5 ns before the first clock edge. The ff deck
then starts in 77 s, most of it loading the models.

**Whole-macro runs killed for memory.** Each device of the kit's continuous models carries its own
model copy, about 1.6 MB, so one whole-macro run holds about 3.5 GB. A CI run with five pattern
corners and the power bench beside two more pattern runs was killed by the kernel at sf. `make test`
now runs signoff with five jobs at most.

## Runs outside CI

The offset bench was run with 30 seeded mismatch samples at ss and fs as well as at tt
(`signoff sim signoff/bacsen.toml offset --corner ss --samples 30`, and likewise for fs), on the
sense amplifier of commit 4b45774. The sigma was 7.23 mV at ss and 8.04 mV at fs, against 10.09 mV at
tt, where the row is judged.


## Column layout

The column is drawn by the Magic scripts in layout/, one for each block (bitcell.tcl, precharge.tcl,
sense_amp.tcl) and column.tcl, which places them. `make layout` runs them in one Magic session and
writes build/layout/column.gds with the .mag files beside it. From the bottom up the column holds the
sense amplifier, cells 0 to 7, a row of well and substrate taps, cells 8 to 15 and the precharge.
Every shape is painted under the logic rules, and no PDK cell is read. doc/bitcell.png and
doc/column.png are made from the GDS by layout/plot.py.

The bitcell is point symmetric. Each half holds a vertical n-diffusion strip (pull-down, bridge and
access in series) on its outer side, and the two pull-ups share an n-well stripe down the middle of
the column, where the vdd ends of neighbouring cells meet. The bridge gate runs across the cell in
poly and is contacted once in the middle. The sense amplifier of the first drawing, at the sizes
before the resize, shared one diffusion strip between the input pair and the latch nFETs. It is now
drawn as under Sense amplifier drawn at the new sizes, and the figures below that depend on it are
those of the first drawing.

| Item | Drawn |
|---|---|
| Bitcell | 4.52 um by 2.84 um, 12.84 um2 |
| Column pitch | 4.52 um |
| Column, first drawing | 4.52 um by 85.70 um, 387.3 um2 (sense amplifier 33.51 um, tap row 1.40 um, precharge 5.35 um) |
| Column, now | 4.52 um by 95.905 um, 433.49 um2 (sense amplifier 43.72 um) |
| wl1, wl2, br | met1, 0.23 um wide, one contact a cell, 19.7 squares a pitch |
| pre_n, sae | met1, 0.23 um and 0.32 um wide |
| bl, blb | met2, 0.30 um wide on 2.02 um centres, with vdd between and vss outside them, 9.5 squares a cell |

The extracted netlist of the first drawing (build/extracted/column.spice, capacitance only) gave
these wire capacitances; with the redrawn sense amplifier bl and blb carry 17.25 fF and 17.20 fF. Device junctions are not included, since the models take them from ad, as, pd and ps.

| Net | Wire capacitance |
|---|---|
| bl | 15.43 fF |
| blb | 15.45 fF |
| bl to blb | 0.14 fF |
| wl1_0, wl2_0, br_0 | 1.16 fF, 1.16 fF, 1.39 fF |
| pre_n, sae | 1.22 fF, 5.08 fF |

`signoff run signoff/column.toml -j 2` on commit ac159c7 gave DRC with no errors (the PDK's KLayout
deck and Magic's full rules, antennas and density not run), an LVS match, the pex netlist, and the
layout fault missing_tail_via caught by LVS. The verdict was SIGNOFF OPEN, because the row
column_write_read had no bench yet. The column as now drawn is 15.9 um taller than the 80 um of the
architecture, Budgets, because the resized sense amplifier is 10.21 um taller.

**A block named after a PDK cell.** The sense amplifier was first called sense_amp, and Magic loaded
the cell of that name from the PDK's SRAM library on its search path, then wrote its extraction into
the PDK. Every block is now named bacsen_*, the search path holds only the build folder, and each
cell is created empty in memory.

**Stale cells from the last build.** Loading column read the column.mag of the previous build, so the
old instances stayed under the new ones and the bit lines were shorted. make layout now removes the
.mag files first.

**Cells placed by their bounding box.** getcell put the tap row's bounding box, not its origin, at
the given point, which moved it 0.29 um to the right. Cells are now placed by their origin.

**Latch-up distance in the middle of the array.** With taps only in the sense amplifier and the
precharge, Magic's LU.2 and LU.3 found diffusion in the upper half of the array more than 15 um from
a tap. The tap row between cells 7 and 8 was added.

**Implant sliver at the tap row.** The first tap row put its substrate taps 0.34 um from the n-well
tap, which left psdm narrower than 0.38 um (psdm.2). The substrate taps were shortened to leave
0.52 um.

**NAND output tied to vdd.** The first extraction of the sense amplifier showed q and q_n on vdd,
because a supply strap had been drawn on the NAND's output contact rather than its pull-up source.

**Poly contact to p-diffusion.** The PDK needs 0.235 um from a poly contact to p-diffusion (licon.9
with psdm.5a), not the 0.19 um of n-diffusion, so the bridge contact between the pull-ups set the
cell height to 2.84 um.

## Sense amplifier offset and decision delay

The offset bench makes one read of 100 mV before each trial, so the trial starts from the state that
a previous read of 0 or 1 leaves, and it runs the whole bisection once for each. It prints both
offsets (offset_after_low_mv, offset_after_high_mv), and the sa_offset_sigma row takes the one of
larger magnitude with its sign (offset_mv). It also prints the delay from sae at 50% to dout at 50%
for a read of 200 mV against the opposite previous result (sae_dout_rise_ns, sae_dout_fall_ns),
with sae from a sky130_fd_sc_hd__buf_4 loaded by 60 fF and dout by 10 fF and a
sky130_fd_sc_hd__dfxtp_1 D input, and the small-signal capacitance into bl at the operating point
with sae low (cin_bl_ff).

**Bench start moved the sigma.** The first bench started every trial from the operating point,
where the tail sat at 1.41 V and both SR latch outputs at 0.82 V at tt, a state that no read leaves
behind. On the sizes of commit 6c34da3 the new bench (commit 82d6538) gives 9.14 mV at tt with the
same 30 seeds, against 10.09 mV from the first bench. The difference between the two previous-result
states is at most 0.04 mV in any of those samples, and the mean over the samples is 1.95 mV in both.

**Offset sigma above the 9 mV budget.** A 10 mV threshold shift on one device at a time (a source in
series with its gate, nominal tt runs of the bench) gave each device's weight at the input. With the
kit's mismatch constants this put the latch pFETs (W = 1, L = 0.15) at 6.1 mV of the sigma, the latch
nFETs at 5.2 mV and the input pair at 4.0 mV. The attempts below were run that way, outside the
tree, with the kit's corner files included directly, so their estimates are not signoff figures.
The rows marked with a signoff sigma were then run with
`signoff sim signoff/bacsen.toml offset --corner tt --samples 30 -j 2`, attempt 6 on a working tree that
was not committed.

| Attempt | Change from commit 6c34da3 | Estimated sigma, tt (mV) | Signoff sigma, tt (mV) | sae to dout at ss, rise / fall (ns) | Result |
|---|---|---|---|---|---|
| 0 | none | 8.9 | 9.14 | 0.666 / 0.578 | budget missed |
| 1 | latch pFETs W = 2 | 7.9 | | 0.668 / 0.580 | pFETs still lead |
| 2 | latch pFETs W = 2, L = 0.25 | 6.7 | | 0.675 / 0.587 | slower |
| 3 | input pair W = 6, L = 0.35 | 10.1 | | 0.653 / 0.562 | latch nFET weight rose to 1.6, and 5.4 fF on bl |
| 4 | attempt 2 with a tail of W = 6 | 7.4 | | 0.649 / 0.561 | |
| 5 | attempt 4 with latch nFETs W = 8, L = 0.3 | 5.5 | | 0.619 / 0.531 | |
| 6 | attempt 5 with larger first isolation inverters and SR latch NAND gates | 5.5 | 6.18 | 0.557 / 0.472 | no decision at ss, -40 C |
| 7 | attempt 6 with latch pFETs back at L = 0.15 | 5.6 | 6.33 | 0.553 / 0.469 | kept (commit eb57046) |

**Latch stall at ss and -40 C.** With latch pFETs at L = 0.2 or 0.25 (W = 2 or 3) beside the larger
latch nFETs, set_n and reset_n stopped near 0.55 and 0.67 V for an input of 0.5 mV at ss, 1.62 V,
-40 C, and the bench failed on an unresolved bracket. Returning the tail to W = 4 or the latch nFETs to
W = 4, L = 0.5 did not help. At L = 0.15 the pFET weight at the input is 0.12 next to the larger latch
nFETs, against 0.29 before, so the short pFETs were kept. L = 0.18 also resolved.

The kept sizes are listed below. The input pair is unchanged, so the bit-line load is too.

| Device | Before (W / L, um) | After (W / L, um) |
|---|---|---|
| tail | 4 / 0.15 | 6 / 0.15 |
| input pair | 4 / 0.5 | 4 / 0.5 |
| latch nFETs | 4 / 0.5 | 8 / 0.3 |
| latch pFETs | 1 / 0.15 | 2 / 0.15 |
| first isolation inverters, n / p | 0.42 / 0.84 | 0.64 / 1.26 |
| SR latch NAND, n / p | 0.84 / 0.64 | 1.2 / 1.5 |

The figures of commit eb57046 from `signoff sim signoff/bacsen.toml offset --corner CORNER --samples 0`
(no mismatch) are below, with commit 82d6538 (the sizes of commit 6c34da3) for comparison. The slow
and cold case is `--corner ss --at temp=-40`, and the fast, hot and low case is
`--corner ff --at vdd=1.62 --at temp=125`. Every case decided both ways.

| Case | sae to dout, rise / fall, before (ns) | sae to dout, rise / fall, after (ns) | Input capacitance, before / after (fF) |
|---|---|---|---|
| tt | 0.449 / 0.386 | 0.366 / 0.306 | 4.10 / 4.12 |
| ss (1.62 V, 125 C) | 0.666 / 0.578 | 0.553 / 0.469 | 4.43 / 4.48 |
| ff | 0.303 / 0.255 | 0.250 / 0.204 | 4.08 / 4.11 |
| sf | 0.560 / 0.484 | 0.453 / 0.378 | 4.58 / 4.58 |
| fs | 0.569 / 0.492 | 0.465 / 0.395 | 4.24 / 4.26 |
| ss, -40 C | 0.725 / 0.626 | 0.568 / 0.477 | 4.18 / 4.20 |
| ff, 1.62 V, 125 C | 0.473 / 0.409 | 0.407 / 0.344 | 4.69 / 4.58 |

The wider tail adds about 2.6 fF to sae in each column when it conducts, about 40 fF over the other
fifteen columns, which the bench's 60 fF does not include. With 100 fF on sae in place of 60 fF the
delay at ss rose by 14 ps on each edge (a run outside the tree), and the sae edge of the macro will
be later by the same load.

With 30 samples the new sizes give the figures below (`signoff sim signoff/bacsen.toml offset
--corner CORNER --samples 30`, commit eb57046). Only tt is judged by the row. The first bench gives
6.75 mV at tt on the same sizes. The means were taken from the offsets that each sample's run prints,
and the two previous-result states differ by at most one bisection step (0.04 mV) in any sample.

| Corner | Sigma (mV) | Mean after a 0 (mV) | Mean after a 1 (mV) | Largest magnitude (mV) |
|---|---|---|---|---|
| tt | 6.33 | 1.02 | 1.02 | 14.4 |
| ss | 6.53 | 1.19 | 1.19 | 14.6 |
| fs | 5.92 | 0.71 | 0.71 | 13.8 |

**Planted fault.** The fault sense_amp_short_input_pair draws the input pair at W = 2, L = 0.15,
which the threshold-shift weights put near 17 mV of sigma. In the patched copy the row gave
20.96 mV at tt over the same 30 seeds, with every sample inside the bisection range (largest
magnitude 42.8 mV).

The crossings are in the table under Column bench and read path.

## Column bench and read path

The column bench (benches/column.sp, bench `column` of signoff/column.toml) holds one column with a
write driver on its bit lines. The word lines and bridge lines of rows 0 and 15, pre_n, sae, wd_en and
the write data each come from a kit buffer fed by a source with 0.1 ns edges. buf_2 stands for the
decoder's word-line drivers and the data flop, buf_4 for the br driver, buf_12 for the pre_n and wd_en
drivers and buf_16 for the sae driver. Each line is loaded with the gates of the other fifteen
columns or write drivers and its estimated wire. The gate load of one column was taken from a tt
transient of the column that is not kept: 0.31 fF on wl1, 0.41 fF on wl2, 2.1 fF on br, 4.3 fF on
pre_n and 8.1 fF on sae, and 5.2 fF on wd_en for one write driver. Rows 1 to 14 are held off. Eight
10 ns cycles write both values into cells 0 and 15, each from its complement, and read each value
back. dout is sampled 9.5 ns into each read cycle. The bench prints bits_wrong, and for the far cell
the lead from wl1 to sae at 50% (far_lead_ps) and the smaller differential at sae (far_diff_mv).

The estimated bit-line wire (10 fF a line, as in the macro) is the deck parameter bitline_wire in
column.sp and readpath.sp. It must be set to 0 in the commit that gives the column its layout, because
the extracted netlist carries its own wire.

The bench was run on the schematic at the five corners with
`signoff sim signoff/column.toml column --corner tt,ss,ff,sf,fs --schematic -j 2` on the tree of
commit e217d59. The sae source lead is 0.25 ns.

| Corner | bits_wrong | far_lead_ps | far_diff_mv |
|---|---|---|---|
| tt | 0 | 252.5 | 1009 |
| ss | 0 | 246.8 | 431 |
| ff | 0 | 255.1 | 1639 |
| sf | 0 | 258.4 | 846 |
| fs | 0 | 247.6 | 349 |

On the extracted column, in the CI run of commit 4443722 (`signoff run signoff/column.toml`, bit-line
wire left to the extraction, sae source lead 0.25 ns), bits_wrong was 0 at every corner:

| Corner | bits_wrong | far_lead_ps | far_diff_mv |
|---|---|---|---|
| tt | 0 | 247.4 | 719 |
| ss | 0 | 236.6 | 286 |
| ff | 0 | 251.5 | 1333 |
| sf | 0 | 253.6 | 596 |
| fs | 0 | 240.3 | 268 |

### Read-path margin

`make readpath_mismatch` runs the bench `readpath` of signoff/column.toml with 100 seeded mismatch
samples at fs and at ss and passes the run logs to benches/readpath_stats.py. Each sample reads cell 15
holding 1 and holding 0, with the other fifteen cells at the complement, at sae source leads of 80, 120,
160, 200 and 240 ps. The same run then holds the word lines low, feeds the bit lines through 10 kohm and
finds the amplifier's own offset by bisection. The margin of a high read is the differential at the
sae midpoint less the offset, and that of a low read is the offset less the differential. The worse
of the two stored values sets mean over sigma, which must be at least 6.

The table comes from `make readpath_mismatch READPATH_OUT=build/colbench-helper/readpath5` on the tree
of commit 5cded86, schematic column. The four leads that commit 7f6a26a already had gave the same
figures with the same seeds. The lead is the mean lead at the lines from wl1 to sae at 50%, and the
differential is the mean of the high read, which is the worse value at every lead. No read failed in
any sample.

| Corner | Lead at lines, ps | Differential, mV | Margin sigma, mV | Mean over sigma | Read errors |
|---|---|---|---|---|---|
| fs | 72 | 69 | 28.1 | 2.47 | 0 |
| fs | 112 | 179 | 47.5 | 3.78 | 0 |
| fs | 152 | 318 | 63.6 | 5.01 | 0 |
| fs | 192 | 464 | 77.3 | 6.01 | 0 |
| fs | 232 | 611 | 90.6 | 6.75 | 0 |
| ss | 69 | 55 | 21.8 | 2.54 | 0 |
| ss | 109 | 126 | 33.6 | 3.77 | 0 |
| ss | 149 | 219 | 44.9 | 4.89 | 0 |
| ss | 189 | 322 | 54.8 | 5.88 | 0 |
| ss | 229 | 428 | 64.0 | 6.70 | 0 |

The amplifier's own offset had a sigma of 7.3 mV at fs and 9.7 mV at ss in these runs (means of -0.6
and -0.5 mV), so the margin's spread comes mostly from the cell. The differential's relative sigma
falls from about 40% at the shortest lead to 15% at the longest, which fits a cell current that is
set by the access device's threshold while the word line is still rising.

**Read margin below 6 sigma at the intended tap.** A tap chosen for 150 to 250 mV at ss (about 150 ps
from word line to sae) gives a mean over sigma of 4.9 at ss and 5.0 at fs. The 200 ps source lead
reaches 6 at fs but gives 5.88 at ss, and the 240 ps source lead (about 230 ps at the lines, 430 mV at
ss and 610 mV at fs) reaches 6 at both corners. No circuit was changed here. The remedy is either that
lead, at the cost of access time and bit-line power, or a cell whose read current varies less (larger
access, bridge and pull-down devices).

On the extracted column, with the redrawn sense amplifier, `make readpath_mismatch
READPATH_OUT=build/readpath_x` on commit 319583a gave the table below (100 samples a corner, no read
error in any sample). The amplifier's offset is now the smaller part of the spread, and 6 sigma
needs about 190 ps from word line to sae at both corners.

| Lead at source, ps | fs lead at lines, ps | fs mean over sigma | ss lead at lines, ps | ss mean over sigma |
|---|---|---|---|---|
| 80 | 70 | 2.51 | 66 | 2.64 |
| 120 | 110 | 3.90 | 106 | 4.00 |
| 160 | 150 | 5.18 | 146 | 5.16 |
| 200 | 190 | 6.19 | 186 | 6.16 |
| 240 | 230 | 6.95 | 226 | 7.00 |

### Crossings

Each block's shortest bench was run once on the schematic at the crossings of the specification's
ranges, on the tree of commit e217d59, with
`signoff sim signoff/bacsen.toml snm offset leakage -j 2` and
`signoff sim signoff/column.toml column --schematic -j 2`, each with the corner and `--at` options
of the row (for example `--corner ff --at vdd=1.62 --at temp=125`). The offset bench took its 30
seeded samples, the snm row keeps its own two temperatures where only the supply is moved, and the
leakage row takes the crossing's temperature in place of its own 125 C.

| Crossing | Options | Read SNM, mV | Offset sigma, mV | Array leakage, uA | Column bits_wrong | Far diff at sae, mV |
|---|---|---|---|---|---|---|
| Slow, cold | `--corner ss --at temp=-40` | 183.7 | 7.23 | 0.126 | 0 | 357 |
| Fast, hot, low supply | `--corner ff --at vdd=1.62 --at temp=125` | 332.1 | 13.49 | 0.560 | 0 | 894 |
| Slow, high supply, hot | `--corner ss --at vdd=1.98` | 423.3 | 12.31 | 0.918 | 0 | 852 |
| sf, cold | `--corner sf --at temp=-40` | 327.0 | 7.78 | 0.092 | 0 | 903 |
| fs, hot | `--corner fs --at temp=125` | 386.4 | 11.98 | 4.44 | 0 | 487 |

Every block works at every crossing. The sense amplifier misses the specification's 12 mV offset
sigma at fast, hot and low supply (13.49 mV) and at slow, hot and high supply (12.31 mV), and is at
11.98 mV at fs and 125 C, against 10.09 mV at tt where the row is judged. The offset means were
3.3 to 3.9 mV in the hot crossings and under 1 mV in the cold ones. The array leakage at fs and 125 C
(4.44 uA) is above the 1 uA of the stretch row, which is held at ff and 125 C (0.45 uA). These cases
are not mended here.

The design has no resistor or capacitor devices (the only resistances and capacitances are the
estimated wire between columns and the extraction), so the crossing of passives against
transistors has nothing to cross.

The offset misses were mended by the resize of the sense amplifier under Sense amplifier offset and
decision delay. The offset bench was run again at the three hot crossings on commit 4fd7df7, with 30
samples each (`signoff sim signoff/bacsen.toml offset --corner ff --at vdd=1.62 --at temp=125
--samples 30`, `--corner ss --at vdd=1.98` and `--corner fs --at temp=125` likewise), and gave 6.92 mV,
7.01 mV and 6.74 mV. The array leakage at fs and 125 C is not mended, and the case is listed in
signoff/pending, because the stretch row holds ff and 125 C only.

### Bench failures

**No column bench could run.** signoff/column.toml named only circuits/column.spice as the column's
schematic, so signoff found no bitcell, precharge or sense_amp below it and voided the run. The
configuration now lists the three child schematics. The write driver is not part of the column and
is included by the decks themselves.

**Differential measure.** ngspice's meas inside .control rejects v(bl,blb), so the decks make the
difference as a vector after each transient and measure that vector.

**Figure names.** echo cannot join a variable to the text after it, so the per-lead figures of the
read-path bench end with the lead (margin_high_mv_lead80).

## 64-row column

The 64-row column of the 64-word variant is drawn by the same script as the 16-row one. layout/column.tcl
reads the row count and the cell name from COLUMN_ROWS and COLUMN_NAME (16 and column when they are
unset), and `make layout` runs it twice: once in build/layout for column.gds and once in
build/layout/column64 for column64.gds, so that neither run can load the other's .mag files. A tap row
is placed after every eighth cell, which is the rule of the 16-row column (one tap row between cells 7
and 8) repeated, so the 64-row column holds seven tap rows and no cell is more than four cells from a
tap. The 16-row column came out unchanged: a KLayout XOR of build/layout/column.gds before and after
the change was empty on every layer, with the same 55 labels and the same bounding box.

| Item | 16 rows | 64 rows |
|---|---|---|
| Size | 4.52 um by 94.905 um | 4.52 um by 239.625 um |
| Area | 428.97 um2 | 1083.1 um2 |
| Tap rows in the array | 1 | 7 |

The wire capacitances below are the sums of the capacitors on each net in build/extracted/CELL.spice
from `signoff extract`. The total adds the device junctions and the sense amplifier's input gates.
It was measured at tt on the extracted netlists, outside the benches, by discharging each line with
10 uA from 1.7 V to 1.4 V, precharge off and every word line low.

| Net | 16 rows | 64 rows |
|---|---|---|
| bl, wire | 17.16 fF | 51.33 fF |
| blb, wire | 17.08 fF | 51.24 fF |
| bl to blb | 0.13 fF | 0.14 fF |
| bl, total | 26.7 fF | 74.4 fF |
| blb, total | 26.6 fF | 74.5 fF |
| wl1, wl2, br of one row | 1.16 fF, 1.16 fF, 1.39 fF | 1.16 fF, 1.16 fF, 1.39 fF |
| pre_n, sae | 1.22 fF, 6.54 fF | 1.22 fF, 6.54 fF |

The bit line is 2.8 times as heavy as the 16-row line, not four times, because the sense amplifier's
share of it does not grow. The row lines and strobes run across the column, so their wire does not
depend on the row count.

### 64-row column bench

benches/column64.sp is the column bench of the 16-row column on the 64-row column. It writes both
values into cells 0 and 63 and reads them back, with the same strobes, buffers, loads and cycle timing.
The sae source lead is 0.86 ns, the bit-line development that the variant's read budget gives the
64-cell line at ss. Besides bits_wrong, far_lead_ps and far_diff_mv it prints:

| Figure | Definition |
|---|---|
| wd_pull_down_ns | wd_en rising through 50% to the driven bit line falling through 10% of vdd, the worst of the four writes |
| write_time_ns | wl1 of cell 63 rising through 50% to its rising storage node at 90% of vdd, the worse of its two writes |

Each figure is printed only when every measure that it rests on succeeded, so a write that never
flips cell 63 leaves out write_time_ns while bits_wrong still counts the read that follows it.

`signoff run -j 2 signoff/column64.toml` on commit 8c1b439 ended `SIGNOFF PASS`: DRC, LVS and pex
passed, and column64_write_read was met at every corner on the extracted column.

| Corner | bits_wrong | far_lead_ps | far_diff_mv | wd_pull_down_ns | write_time_ns |
|---|---|---|---|---|---|
| tt | 0 | 856.2 | 1173 | 0.317 | 0.341 |
| ss | 0 | 852.2 | 473 | 0.402 | 0.595 |
| ff | 0 | 860.4 | 1812 | 0.214 | 0.223 |
| sf | 0 | 862.1 | 1001 | 0.398 | 0.417 |
| fs | 0 | 849.2 | 414 | 0.363 | 0.446 |

The write driver is unchanged. The driven line reached 10% of vdd 109 ps before the word line reached
50% at sf, 121 ps at ss and 155 ps at fs, so the word line still opens on a low bit line and the
bench keeps the 16-row timing. One run at tt took 39 CPU seconds and 0.6 GB.

**Column left on a floating supply.** The first run read dout at 1.07 V for a stored 1 and no cell
flipped. From the 100th node of an instance line on, ngspice 45 reads a node that has the name of a
parameter as that parameter, so the column's vdd port (node 197) and the br ports tied to vdd became
a node named {vdd} that nothing drove. Every whole-macro deck sets `.param vdd`, so any instance of
column64 there must not name its supply node vdd. The bench calls its supply vpwr.

## Sense amplifier drawn at the new sizes

The sense amplifier of layout/sense_amp.tcl is drawn at the sizes of circuits/sense_amp.spice and
keeps the 4.52 um column pitch. It has grown by 10.21 um in height, because the logic rows are
taller and the input pair and the latch nFETs now have a strip each. From the bottom up it holds
the driver row, the two logic rows (now 5.19 um each), the tail, the input pair, the latch nFETs,
the latch pFETs and the precharge of the four inner nodes, and the taps.

The input pair strip holds three pieces in the order A1, B, A2, with two fingers of 2 um by 0.5 um
for inp (A) and for inn (B). Each end is a dummy gate whose gate and diffusions are tied to tail.
The latch strip holds four quarters in the order A1, B1, B2, A2, each of two fingers of 2 um by 0.3 um
and one dummy gate shorted to its own mid node, so mid_set and mid_reset carry the same diffusion
and dummy overlap. The lnset gates are contacted on the right and the lnreset gates on the left,
and the set_n, reset_n, mid_set and mid_reset tracks lie in mirror image about the middle of the
cell. The gate contacts of the 0.3 um gates are placed 0.40 um out from the strip, against 0.275 um
beside the 0.5 um gates, to clear the li of the contact rows. sae runs up the middle of the cell in
met3.

| Device | Drawn (W / L, um) | Fingers |
|---|---|---|
| tail | 6 / 0.15 | 2 of 3 um |
| input pair, each | 4 / 0.5 | 2 of 2 um, common centroid |
| latch nFETs, each | 8 / 0.3 | 4 of 2 um, common centroid |
| latch pFETs, each | 2 / 0.15 | 1 |
| first isolation inverters, n / p | 0.64 / 1.26 | 1 |
| second isolation inverters, n / p | 0.84 / 1.0 | 1 |
| SR latch NAND, n / p | 1.2 / 1.5 | 1 |
| output driver and dummy inverter, n / p | 1.0 / 2.0 | 1 |
| precharge pFETs | 0.5 / 0.15 | 1 |

| Item | Drawn |
|---|---|
| Sense amplifier | 4.52 um by 43.72 um |
| Column | 4.52 um by 95.905 um, 433.49 um2 (column.area_um2) |

`signoff run signoff/column.toml --only drc,lvs,pex,faults` on commit bf01e55 gave DRC with no
errors (the PDK's KLayout deck on one thread and Magic's full rules, antennas and density not run),
an LVS match, the pex netlist, and the layout fault missing_tail_via caught by LVS. The extracted
wire capacitance of bl and blb is 17.25 fF and 17.20 fF.

### Offset inside the extracted column

benches/offset_column.sp is the offset bench of benches/offset.sp with the amplifier inside the
column. Every word line is tied low, every bridge line and pre_n high, and the sixteen cells start
each transient from alternate data set by .ic. The column's own bit lines take the place of the
24 fF, and they are fed at the precharge end through 10 kohm. The bench prints the same offsets and
decision delays as the offset bench, and the small-signal capacitance into bl at the column's port
(bl_cap_ff), which is taken at the operating point, where the cells are not set. The rows sa_offset_mean_after_low and
sa_offset_mean_after_high of signoff/bacsen.toml hold the mean of each state within 3 mV over
30 samples at tt. The tests in tests/test_offset_column.py run the bench on the schematic column.

`signoff sim signoff/bacsen.toml offset_column --corner tt --samples 30 -j 2` on commit 9a6dcc9 gave
the figures below. The two states differ by at most 0.27 mV in any sample, and offset_mv (the larger
of the two) has a sigma of 6.26 mV. Each sample takes about 25 s of one core, so the 30 samples took
6 min 26 s on two cores.

| State | Mean (mV) | Sigma (mV) |
|---|---|---|
| after a 0 | -0.11 | 6.16 |
| after a 1 | -0.34 | 6.16 |

The runs without mismatch (`signoff sim signoff/bacsen.toml offset_column --corner tt,ss,ff,sf,fs
--samples 0 -j 1`, commit 9a6dcc9) are below. They are outside CI.

| Corner | After a 0 (mV) | After a 1 (mV) | sae to dout, rise / fall (ns) | bl_cap_ff |
|---|---|---|---|---|
| tt | -0.25 | -0.49 | 0.522 / 0.442 | 29.0 |
| ss | -0.06 | -0.21 | 0.795 / 0.680 | 30.4 |
| ff | -0.45 | -0.76 | 0.359 / 0.299 | 28.2 |
| sf | -0.37 | -0.57 | 0.643 / 0.542 | 29.9 |
| fs | 0.18 | 0.02 | 0.668 / 0.573 | 29.4 |

**Buffer p-diffusion at the wrong width.** The two buffers of each logic row share one strip, which
was drawn at the first buffer's width and grown to the second's. With the first buffer now the wider,
LVS found xpsbuf2 and xprbuf2 at W = 1.26. The strip is now drawn at the narrower width and the wider
half is grown from the shared supply contact.

**sae beside blb and mid_reset.** The first redraw kept sae in met3 at x = 2.80 um, over mid_reset and
next to blb. The extraction gave sae 0.48 fF to blb against 0.10 fF to bl, and 0.66 fF to mid_reset
against 0.20 fF to mid_set, and the column's offset without mismatch was -3.69 mV and -3.93 mV at tt
(after a 0 and a 1). The track was moved to the middle of the cell, which gave 4.08 mV and 3.85 mV.

**mid_set heavier than mid_reset.** The lnset quarters sit at the ends of the latch strip, beside the
tail and the pFETs, while the lnreset quarters face each other, and mid_set had 0.27 fF more than
mid_reset. In runs outside the tree on the extracted netlist, 0.265 fF from mid_reset to vss moved the
offset by -4.3 mV and 0.065 fF on reset_n by -1.0 mV. mid_reset's met2 track was then run on
down over the tail. At 1.55 um of extra track the capacitances matched but the offset was still
2.52 mV and 2.29 mV, because the extra track couples mostly to tail and reset_n. At 4.0 um it
was -0.14 mV and -0.37 mV, and the length was kept.

**One bit line loaded alone.** In the schematic column, whose bit lines have no wire capacitance,
10 fF on bl alone unbalanced the kickback of the input pair so far that every trial decided high.
The test plants 10 fF on both bit lines.

**Cells metastable at fs.** The first bench set the cells with .nodeset, which held them in a plain
op at tt. At fs (1.62 V, -40 C) the bench's transients started with the cells near 0.68 V, and the
cells settled during the run in a direction set by the first read, so the offset was 3.26 mV after
a 0 and -3.34 mV after a 1 (commit bf01e55, no mismatch).
In runs outside the tree on that extracted netlist the split stayed with reltol = 1e-4, and went
when the couplings of bl and blb to the cells' nodes were moved to ground. With .ic the cells start
at their data, and the offset at fs is 0.18 mV and 0.02 mV.

## Controller bench

benches/ctrl_bench.sv is a self-checking testbench of the RTL controller inside the macro model
(rtl/bacsen_model.sv), run in Icarus on the kit's functional cell models with UNIT_DELAY empty.
`make ctrl_bench` runs it through benches/ctrl_bench.sh, and so does the ctrl_bench bench of
signoff/bacsen.toml, whose row holds failures at 0. The clock runs at 100 MHz. The inputs are
driven 6 ns ahead of each rising edge, except where a case moves them near the edge on purpose.
The model takes its typical timing set unless +bacsen_timing=FILE is given, and the seed is 1
unless +seed=N is given. Extra arguments of the runner are passed to the simulation as plusargs.

The sequence is a reset with every input unknown, reads of four words before any write (the memory
starts unknown), a write and a read of every word, 64 one-cycle en pulses between idle cycles,
back-to-back writes and reads of one word, a write followed by a read of the same word in the next
cycle, 32 idle cycles with en low and we high while the address and data change (some of them
unknown), 4,000 random cycles with four resets in the middle, and the window cases below. Each reset
holds rst_n low for one to three cycles in which accesses are requested, and is asserted either in the
high or in the low phase of clk.

| Check | When | Figure |
|---|---|---|
| acc, rd and wr against en, we and rst_n at the edge | 2.5 ns after every edge | controller_failures |
| dout against the reference word after a read, held otherwise | 9.5 ns after every edge | dout_failures |
| dout does not move in a cycle without a read | 9.5 ns after every edge | dout_failures |
| the last dout change of a read lies within 3.0 ns of the edge | 9.5 ns after every edge | dout_failures |
| every word of the model's memory against the reference memory | 9.5 ns after every edge | memory_failures |

failures is the sum of the three. A mismatch is counted once, after which the reference takes the
model's value, so that one lost write does not fail every later cycle. The bench reads the model's
memory, acc, rd, wr, t_setup and t_hold by their hierarchical names.

The window cases move inputs relative to the model's own t_setup and t_hold. Inside the window
means half of it, and just outside means 50 ps beyond it. Each case is followed by a read of its
word, a write of new data and a second read, so a word expected unknown is held unknown until it is
written again.

| Case | Move | Expected |
|---|---|---|
| near_setup | address and data settle 50 ps before the setup window, in a write and in a read | a normal access |
| near_hold | address and data move 50 ps after the hold window, in a write and in a read | a normal access |
| data_setup, data_hold | din moves inside the window of a write | the word unknown |
| address_setup_read, address_hold_read | addr moves inside the window of a read | dout unknown, memory held |
| we_setup | we moves inside the window with en high, towards a write and towards a read | the word and dout unknown |
| idle_window | addr and din move inside the window with en low | nothing |
| address_setup_write | addr moves inside the window of a write | every word unknown |

`signoff sim signoff/bacsen.toml ctrl_bench --out build/bench/sim` on commit 7c0c81c gave the
figures below. The runner takes under a second (compile and simulation), and the signoff run
about 2.5 s of wall time.

| Figure | Value |
|---|---|
| cycles | 4467 |
| reads | 1814 |
| writes | 1777 |
| unknown_reads | 28 |
| checks | 15091 |
| failures | 0 |

The same bench was compiled once with the synthesized netlist (build/ctrl/bacsen_ctrl.v) in place
of rtl/bacsen_ctrl.sv, outside CI, and also gave 0 failures.

The planted logic fault, tests/faults/ctrl_gate_registered_enable.patch, feeds the clock gate from a
flop of en. The latch then passes the previous cycle's enable, so a one-cycle en pulse gets no access
window and an access after an idle cycle is lost. On a patched copy of commit 7c0c81c the same
command gave failures = 2061 (1382 at the controller, 319 on dout and 360 in the memory). The tests
in tests/test_ctrl_bench.py run the bench on copies with this patch and with other planted errors,
and with timing files that straddle the 3.0 ns access check and the end of the write.

**edge is a keyword.** A task variable named edge stopped the compile with a syntax error, because
edge is reserved in Verilog. It is now clock_edge.

**Padded messages.** Icarus sized the two strings of a conditional expression to the same width, so
one failure message began with blanks. The message is now chosen by an if statement.

**Reset test that did not fail.** Keeping rd and wr out of reset did not make the model access in
reset, because rst_n also holds the clock gate shut, so acc stays low. The test now removes both the
flops' reset and the gate's rst_n.

**Window moves that cannot access.** The model first treated every move of en or we inside the
window as a possible write and a possible read, so it lost data that the macro keeps in three cases:
we moving with en low, en rising late with we high (no read can start), and en falling early with we
low (no write can start). The bench's window cases gave failures = 4. The model now keeps the values
that en and we may have held at the edge, before and after each move, and treats the access as a
possible write only if en and we may both be high, and as a possible read only if en may be high and
we low. The three cases are in the default run, with no failure.

The bench does not move rst_n near a clock edge, since neither the model nor the bench has a
recovery or removal time, and it runs the typical timing set only.

## Datasheet runs

**Waveform bench printed nothing.** The first waves deck saved no v(vdd), so the supply measure
failed and every threshold built on it was empty. Every measure of that deck starts at a sentinel
of -1e3 and is counted when it keeps it, so the run printed unmeasured = 58 and no figure. v(vdd) is
now saved.

**Butterfly lobes on a curve pair that encloses none.** The first largest-square search took the
largest gap on each side of the diagonal. Two low-gain curves that cross once then gave two
positive "lobes". The search now splits the gaps at the metastable point, and a test holds two
such curves to a margin of zero or less.

**DC butterfly below the transient SNM.** At every corner and both temperature ends the largest
square of the DC butterfly is below the transient read SNM of the same run (165.0 mV against
183.7 mV at ss and -40 C, commit f4a929d). At the moment the transient cell flipped, its bridged
high node had already crept to 1.11 V, the DC level, so the creep does not account for the
difference. A DC sweep of the closed cell with both series sources, run outside the tree at ss and
-40 C, flipped at 165.2 mV, within 0.3 mV of the largest square. The row keeps the transient figure, and the DC square is printed beside it as
butterfly_snm_mv.

## Real-number model

rtl/bacsen_model.sv wraps the RTL controller and times every access from the rising clk with the
stage figures of rtl/bacsen_timing.svh (one set for each corner) or of a file given by
+bacsen_timing. A read drives each changing dout bit at

t_clk_acc + t_settle + t_en_wl + t_wl_sae + t_sense + tau_sense ln(dv_sense / dv)

after the edge, where dv = i_read t_wl_sae / c_bitline is the bit-line differential when sae fires,
and t_sense is t_sense_rise or t_sense_fall with the dout edge. A read whose dv is below 72 mV
returns an unknown word.

The model bench (benches/model.py, bench model) measures these figures in four short decks at the
corner that signoff gives it, on the same cells as the macro: the extracted column, and the
controller, row decoder, write driver and bitcell schematics.

| Deck | Holds | Figures |
|---|---|---|
| loads | six extracted columns, one line of each stepped through a resistance | effective capacitance of wl1, wl2, br, sae and pre_n to 50% of the supply, and of bl over a 0.4 V fall |
| row | controller and row decoder, each row line and strobe a resistance a pitch with the column's load at every tap, sixteen write drivers | t_clk_acc, t_settle, t_en_wl and t_wl_sae at the far column, in a read of row 0 after a write of row 15 |
| cell | bitcell schematic on bit lines of the column's capacitance, driven by the decoder's word-line driver | i_read, the mean current that opens the differential over t_wl_sae, and t_write |
| sense | one extracted column read by its own cells, sae at the decoder's lead and at a sixth of it | t_sense_rise, t_sense_fall, dv_sense and tau_sense |

The setup and hold window is the widest of the dfrtp_2 and dlclkp_2 tables in the Liberty view
nearest the corner. The sense deck runs twice, because sae's three-inverter driver answers about
0.1 ns later than the word line's two: the first pass measures that and the second takes it off the
source edges, so the lead at the pins is within 1 ps of the row deck's.

**Flat sense delay.** The first sense deck took tau from the leads t_wl_sae and t_wl_sae / 2
(differentials of about 0.8 and 0.3 V at tt). The delay moved by less than 1 ps between them, and by
-0.16 ps at ff, so the bench stopped on a negative time constant at ff and fs. The short lead is now
a sixth, which gives 92 mV at ff and 24 mV at fs, where the delay grows by 2 to 6 ps. The latch's
time constant is 0.5 to 1.6 ps over the corners, so the differential barely enters the access time.

**Harness stalled.** The first model harness waited for the check 9.5 ns after an edge before it
set the next cycle's inputs, which are due 4 ns after that edge, so its next delay was negative and
Icarus read it as a very long wait. The inputs and the checks now run in two processes.

Model against the pattern bench, with the synthesized controller (model: `make model_timing` on the
working tree of commit 2fc5b53; pattern: the CI run of commit 4443722):

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Model read access | 1.823 ns | 2.721 ns | 1.309 ns | 2.228 ns | 2.203 ns |
| Pattern bench | 1.868 ns | 2.780 ns | 1.343 ns | 2.280 ns | 2.270 ns |
| Difference | -2.4% | -2.1% | -2.3% | -2.3% | -3.0% |

### Circuit fault that moves the model

tests/faults/bitcell_wide_access.patch draws both access devices of the bitcell at W = 0.84 um, twice
the minimum, for more read current. The bridge and pull-down then lose the read: `signoff sim
signoff/bacsen.toml snm` on a patched copy of commit 24f2200 gave 120.9 mV at ss and -40 C and
134.9 mV at fs and -40 C, below the 150 mV of the read_snm row, which catches it. The model bench on
the same copy at tt moved as follows.

| Model figure at tt | Without the patch | With the patch |
|---|---|---|
| i_read | 98.1 uA | 154.8 uA |
| Bit-line differential at sae | 686 mV | 1082 mV |
| t_write | 0.307 ns | 0.286 ns |
| Read access | 1.823 ns | 1.822 ns |

The read access hardly moves because sae is timed by the decoder's own tracking stage and the
latch's decision is flat above about 0.1 V. The macro's pattern bench does not move at all, since
it simulates the extracted column, drawn with the minimum access devices.

## Controller through the stock flow

The controller is placed and routed by the stock OpenROAD flow scripts on sky130hd. The flow
takes the gate netlist of scripts/synth_ctrl.tcl as its synthesis result (SYNTH_NETLIST_FILES),
so it places exactly the cells that the transistor benches simulate. `scripts/ctrl_flow.py --out
DIR` synthesizes into DIR, times the synthesized netlist, runs the flow's `finish` target with its
work folder in DIR/flow, times the routed layout and prints the figures as `name = number`. It
stops with an error, and prints no figure, when a tool fails or a report or figure is missing.
The directory flow/ holds the design configuration, the SDC, the hook scripts, the timing script
and a short check deck of the routed view.

| Setting | Value |
|---|---|
| Corners | slow (ss_n40C_1v60) and fast (ff_n40C_1v95), CORNERS = slow fast |
| Die | 60 um by 60 um, so that two met4 and two met5 straps of the stock power grid fit |
| Placement density | 0.5 |
| Derate | 5% early and late on cells and nets, set in the SDC |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns, 0.02 ns |
| Repair after the tree | SKIP_CTS_REPAIR_TIMING = 1, and flow/post_cts.tcl reads the SDC again with propagated clocks, repairs and legalises |
| Port buffers | none (DONT_BUFFER_PORTS = 1), so no buffer adds to clk to output |
| conb_1 | one site of padding on each side before every legalisation (the netlist holds none) |
| OR_SEED, NUM_CORES | 7, 2 |

### Constraints

The clock is 10 ns on clk. The inputs arrive between 0.1 ns and 2.0 ns after the edge, each
driven by a buf_2 (clk by a clkbuf_4). The removal check of rst_n is dropped, because rst_n is
released only while en is low, when the window is shut and no registered output is used. The
loads are 15 fF on addr_q and 10 fF on din_q, rd, wr and acc.

acc is a generated clock on its own port. The outputs addr_q, din_q, rd and wr are held to two
bounds. The first is 0.85 ns from the clk pin. The second compares each output with acc on the
same edge (a multicycle of 0 for setup and -1 for hold): an output may lag acc by no more than it
did in the synthesized netlist at that corner plus the settle margin of 0.1 ns, which the pattern
bench prints at ff, 1.98 V and -40 C. The script measures the synthesized lag first and passes the
window to the SDC in CTRL_ACC_WINDOW_NS. The flow loads both corners at once and takes the slow
corner's window, which is the wider.

flow/timing.tcl times one corner in each OpenROAD session, so that acc's latency never mixes the
corners. It reads that corner's Liberty, the final database and the SDC, extracts the layout with
the PDK's OpenRCX rules (rules.openrcx.sky130A.max.calibre for slow, min for fast), and prints the
worst setup and hold slack, the worst clk to output, and the worst lag of an output behind acc.
The synthesized netlist is timed the same way without wire.

### Results

`signoff sim signoff/bacsen.toml ctrl_flow --out build/flow/sim` on commit 120904c gave the
figures below (spec/table.md and spec/values.csv of that run) in 66 s of wall time. The flow's
`finish` target took 62 s of it, and its own steps 25 s. Slack and delays include the 5% derate.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack (ns) | -0.5225 | 0.1005 |
| Hold slack (ns) | 0.0788 | 0.0773 |
| clk to output, synthesized (ns) | 1.2970 | 0.4117 |
| clk to output, routed (ns) | 1.3725 | 0.4330 |
| Output lag behind acc, synthesized (ns) | 0.6524 | 0.1841 |
| Output lag behind acc, routed (ns) | 0.6520 | 0.1836 |

| Item | Value |
|---|---|
| Routing violations (detailed router and antenna check) | 0 |
| Standard-cell area, taps included | 898.4 um2 |
| Cells, taps included | 81 |
| Cells of the routed netlist | 51: the 27 of the synthesized netlist and 24 dlygate4sd3_1 hold buffers (71 with 44 buf_2 since the delay cells were barred, below) |

The hold buffers sit on the paths from the inputs to the flops, because an input's earliest
arrival of 0.1 ns comes before the clock reaches the flops through the clkbuf_16. Routing adds 0.075 ns to clk to output at the slow corner
and does not move the lag behind acc, because the clock gate and the flops share the one buffer.

### SPICE view of the routed netlist

`make ctrl` runs the flow into build/ctrl, converts the flow's final Verilog (6_final.v, kept as
build/ctrl/bacsen_ctrl_routed.v) to Yosys JSON, and writes build/ctrl/bacsen_ctrl.spice with
scripts/ctrl_spice.py. The subcircuit keeps the name and the port order of the synthesized
netlist, so the whole-macro benches take it with no other change. Each net carries its total
extracted capacitance, ground and coupling together, as one capacitor to vss (cwire_NET). The
capacitance comes from the same final database extracted at nominal RC
(rules.openrcx.sky130A.nom.calibre), and the wire resistance is left out. The largest are rst_n
(17.3 fF) and the flop clock net clk_buf (17.1 fF). Tap and fill cells carry no devices and are
left out. The flow places no decap cells on sky130hd, whose filler list holds only fill_1 to
fill_8, and its final Verilog leaves out every physical-only cell, so the view holds none. A decap
cell in a netlist would be written as its kit subcircuit. `make ctrl_reset` now runs on the routed
Verilog.

flow/ctrl_check.sp clocks the routed view at tt with a write of word 5, a read of word 10 and an
idle cycle, with kit inverters as loads, and tests/test_ctrl_flow_spice.py checks acc, rd, wr,
addr_q and din_q in each cycle. It gives 0.228 ns from clk to acc and 0.357 ns and 0.378 ns to
a rising and a falling addr_q.

### Flow failures

**Clock buffer removed.** The timing-driven global placement removes buffers, and took out the
clkbuf_16 of the RTL. The tree builder then drove the flops through three levels of clkbuf_16 and
the clock gate through two. The buffer and its net clk_buf are now marked dont_touch before
floorplanning (flow/keep_clock_buffer.tcl), and the tree builder is given only the port net
(CTS_ARGS = -clk_nets clk), which has one sink, so it adds no buffer. Marking the net alone
stopped the tree builder with ODB-0372, as it tried to rewire clk_buf.

**Output budget out of reach at the slow Liberty.** clk to output is 1.30 ns on the synthesized
netlist and 1.37 ns routed at ss_n40C_1v60 against the 0.85 ns bound, so the setup slack at the
slow corner is -0.52 ns and that row is not met. dfrtp_1, the fastest reset flop at a 15 fF load in
that view, takes 0.87 ns from its clock pin alone, before the clock buffer and the derate, so no
choice of reset flop meets the bound there. Three attempts were run with `scripts/ctrl_flow.py
--out DIR` on copies of commit c22f53c that differ only in the cell that scripts/synth_ctrl.tcl
gives the addr_q, rd and wr flops:

| Output flops | Setup slack, slow | clk to output, slow, routed | Other rows |
|---|---|---|---|
| dfrtp_2 (the design, run on commit 120904c) | -0.5225 ns | 1.3725 ns | met |
| dfrtp_1 | -0.4829 ns | 1.3329 ns | met |
| dfrtp_4 | -0.6982 ns | 1.5482 ns | met |

The row stays in signoff/pending with the best figure. Without that bound the worst slow setup
slack is the lag window against acc, at 0.10 ns. The architecture's fallback, address latches
that are open while clk is low, would take this arc out of the access path. A copy of
flow/ctrl_check.sp at 1.60 V with the ss models at -40 C, on the kit's cell netlists, gave 0.65 ns
to a falling and 0.59 ns to a rising addr_q and 0.37 ns to acc, so the bound held in simulation
only because those netlists carry no parasitics (below).

**Kit cell netlists faster than their Liberty.** The kit's standard-cell SPICE gives no ad, as, pd
or ps on any device (dfrtp_2 holds 30 devices and no capacitor), so its junctions carry no
capacitance in ngspice. The routed view at tt in flow/ctrl_check.sp gave 0.378 ns from clk to a
falling addr_q and 0.228 ns to acc, with an inv_4 (9 fF) as the load. The tt Liberty on the same
routed layout, with the same 9 fF on addr_q and no derate, gives 0.62 ns to the slowest output and
a lag behind acc of 0.25 ns, against 0.15 ns in ngspice. A dfrtp_2 alone into 15 fF at tt took
0.271 ns (rising) and 0.290 ns (falling) from its kit netlist, and 0.411 ns and 0.460 ns from its
layout in the kit extracted by Magic with its junctions and 118 capacitors.

The controller's view is therefore written on the kit's cell layouts: scripts/extract_cells.py
extracts every cell type of the routed netlist from the kit's .mag files with Magic (capacitance
only, no threshold) into build/ctrl/cells.spice, under the names sc_<cell> in the kit's pin order,
and scripts/ctrl_spice.py instantiates those. On that view flow/ctrl_check.sp gives 0.53 ns from
clk to addr_q at tt, and the model bench 0.345 ns from clk to acc against 0.262 ns before.

**Delay cells that fail the model check at ss.** With the extracted cells the model bench's row
deck, which solves an operating point, stopped at ss and 125 C: the hvt pFETs of dlygate4sd3_1 at
L = 0.5 um give a negative Dsub and Pclm in that bin, which ngspice treats as fatal. The kit's own
netlist of the cell fails the same way in an operating point. The flow now bars the delay cells
(dlygate4sd*, clkdlybuf4s* and clkinvlp_*, flow/config.mk) and repairs hold with 44 buf_2. `make
ctrl` on commit 71b5ed6 gave setup slack -0.5229 ns (slow) and 0.1005 ns (fast), hold slack
0.0426 ns and 0.0734 ns, no routing violation, and 878.3 um2 of cells in 101 places, taps included.

**Settle margin below two inverter delays with the extracted flops.** The first pattern run on the
routed view with the extracted cells (`signoff sim signoff/bacsen.toml pattern` at the five corners
on commit c22f53c) gave settle margins of 0.047 ns (tt), 0.041 ns (ss), 0.034 ns (ff), 0.090 ns
(sf) and 0.045 ns (fs), against two inverter delays of about 0.09 ns at ss and 0.041 ns at ff, and
read access of 2.910 ns at ss. The last edge before en_s was the falling predecode line p0n_0,
through the minimum address-complement inverter into two NAND2 inputs. Lengthening the settle delay
instead would have put the read access at ss at about 3.0 ns. A deck of the controller and
decoder alone, copied from the model bench's row deck with the settle measures added (outside the
project), gave these margins at ss for the complement inverters:

| Complement inverter | tt | ss | ff |
|---|---|---|---|
| wn 0.5, wp 1 | 0.074 ns | 0.073 ns | 0.070 ns |
| wn 1, wp 2 | 0.112 ns | 0.122 ns | 0.107 ns |
| wn 1.5, wp 3 | 0.122 ns | 0.135 ns | 0.116 ns |
| wn 2, wp 4 | | 0.139 ns | 0.120 ns |

The inverters are now wn 1.5, wp 3. The pattern bench on commit 71b5ed6 then gave settle margins
of 0.096 ns (tt), 0.124 ns (ss), 0.064 ns (ff) and 0.110 ns (fs), with read access of 1.963 ns at
tt and 2.909 ns at ss and no bit wrong. Its sf run was killed by the kernel when a model sweep and
the test suite ran beside the five pattern runs and the machine ran out of memory, so sf comes from
the CI run.

## Supply power with the extracted controller

The CI run of commit 40e9393, the first with the routed controller on the kit's extracted cell
layouts, gave 1.069 mW at tt against the 1 mW row, which had been met at 0.934 mW (CI run of
commit 4443722) with the synthesized controller on the kit's bare cell netlists. The row now stands
in signoff/pending.

A deck of the controller alone with the power bench's stimulus and estimated loads on its outputs
(22 fF on addr_q, 15 fF on rd, wr and acc, 8 fF on din_q, average supply current from 35 to 115 ns
at tt, outside the project) split the controller's part:

| Controller view | Controller power |
|---|---|
| routed netlist on the kit's cell netlists | 144 uW |
| routed netlist on the extracted cells (the design) | 240 uW |
| the same with no hold buffers | 207 uW |
| the same with no input ever changing, so the clock alone | 147 uW |

So most of the controller's power is its clock: 23 reset flops, the clock buffer and the clock gate
switch every cycle, and the extracted flops carry about 60% more internal capacitance than their
netlists show. Three attempts were made on copies of commit 40e9393, each through `make ctrl` and
`signoff sim signoff/bacsen.toml power --corner tt`:

| Attempt | Power at tt |
|---|---|
| Inputs held to 0.5 ns after the edge in the flow's constraints, so no hold buffers | 1.034 mW |
| The same, with the sixteen din flops behind a second clock gate that opens only in writes | 1.054 mW |
| The first, with clkbuf_8 in place of clkbuf_16 | 1.028 mW |

The clock gate made matters worse, because the later data clock brought 64 hold buffers back on
the din inputs. None of the three reaches 1 mW, and each changes the macro's interface (a longer
input hold time) or the clock edge at the flops, so none was taken. The rest of the power, about
0.83 mW, is in the array and periphery, where the sixteen sense amplifiers that the offset budget
sizes and the full bit-line swing of every write are expected to dominate; that part was not split
by simulation. Meeting the row needs a smaller amplifier, which changes the drawn column, or a
register bank that is not clocked in every cycle.

## Input capture in latches

The controller captures addr, din and the command in the kit's reset latches (dlrtp). A nor2_4
of the buffered clock and pre_n opens them, so they are transparent only while clk is low and the
precharge is on, and clk rising through the clkbuf_16 closes them. pre_n is taken from the far
column (pre_n_c15, with 15 fF of wire back to the controller), because it is the last tap of its
ladder to fall, after the far word lines are below 10% of vdd on their own ladders. rd, wr,
addr_q and din_q therefore settle during precharge, and en_s follows acc by its own two
inverters (xsn and xsi) in place of the settle delay. The clock gate takes en with no logic in
front of it, and rst_n is applied after the gate by an and2_4. wd_en is a NAND3 of wr, the hold
and pre_n, so a write driver never turns on while the precharge is still on.

The pattern bench on commit 7433b35 (`signoff sim signoff/bacsen.toml pattern --corner ss --out
build/final2_ss`, and fs likewise) gave:

| Corner | Read access | Rising race | Falling race | Inverter pair | Race margin, inverter delays | pre_n to wd_en | clk to acc | acc to en_s | en_s to WL | WL to sae | sae to dout |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 2.251 ns | 0.407 ns | 2.101 ns | 0.173 ns | 4.72 | 0.315 ns | 0.631 ns | 0.173 ns | 0.406 ns | 0.256 ns | 0.777 ns |
| fs | 1.871 ns | 0.633 ns | 1.533 ns | 0.143 ns | 8.86 | 0.263 ns | 0.518 ns | 0.143 ns | 0.332 ns | 0.213 ns | 0.663 ns |

Read access at ss fell from 2.893 ns with the flops to 2.251 ns. The rising race is the margin
from the last predecode line or captured output settling to en_s rising. The falling race is the
margin from every word line below 10% of vdd with wd_en off to the first captured output moving
after clk falls. race_margin_inverters is twice the smaller race over the delay of the pair xsn
and xsi from acc to en_s, so it counts single inverter delays of the decoder, and the race_margin
row holds it at 2 or more at every corner. The acc to en_s delay of 0.173 ns at ss is over the
plan's target of 0.15 ns.

**Clock gate and rst_n.** The first latch controller (commit 462fd9c) fed the clock gate from an
and2 of en and rst_n and formed rd with a nor2b before its latch. Against the bounds from the row
deck at ss the slow Liberty failed the clock gate's setup by 0.31 ns, rd and wr against one output
bound by 0.10 and 0.05 ns, and the hold of the data latches by 0.11 ns. en now goes straight into
the gate and rst_n follows it, which adds 0.14 ns from clk to acc at ss (0.484 to 0.626 ns). The
output bound is split by group, addr_q against the predecoder plus the pair and the others against
the pair alone. The ss and ff pattern runs of that first controller were stopped at about 21 CPU
minutes and gave no figure.

**Hold.** The flow's hold repair inserted no buffer and reported 21 endpoints it could not repair.
Every input now reaches its latch through a buf_1, kept with set_dont_touch, which gives a hold
slack of 0.030 ns at slow and 0.020 ns at fast. The buffer ahead of the nor2b raised the setup at
ss to 0.890 ns, so rd is made by an inverter and an and2 (0.786 ns, 0.795 ns with the real loads).

**Loads.** The constraints held addr_q to 15 fF and the other outputs to 10 fF, about half of what
they drive. The loads are now the gate widths at 1.26 fF a micron (the slow view's inv_1 input) and
the macro's wire estimates: 25.7, 16.9, 19.5, 11.9 and 15.7 fF on addr_q, rd, wr, din_q and acc.
With them the flow takes x4 address latches (commit c9f0426).

**Falling race measured from the wrong edge.** The falling race first looked for the word line's
close after clk fell. A read word line closes soon after sae, before clk falls, so nothing was
found after a read and the ss and ff runs of commit c9f0426 printed no race. The search now starts
at the access's own edge (commit 7433b35).

**Precharge release at ff.** At ff the read word line reaches 10% of vdd 12 ps before pre_n
reaches 90% (pre_wl_ns = -0.012 ns, run of commit c9f0426), against 0.064 ns at ss and 0.059 ns
at fs. At those two thresholds both the access device and the precharge pFET are off, and no bit
was wrong, but the ordering is not held. It is listed in signoff/pending.

### Setup and hold at the pins

The model bench's row deck (controller and decoder with the column loads) gives the setup time as
the larger of the pin to the predecode line plus the pair less clk to en_s, and the pin to the
latch's Q less clk to the capture gate closing. The hold time is clk to the gate closing. From
`signoff sim signoff/bacsen.toml model --corner C --out build/model4_C` on commit c9f0426:

| Corner | Setup | Hold | Pin to latch Q | clk to gate closed | clk to en_s |
|---|---|---|---|---|---|
| tt | 0.434 ns | 0.181 ns | 0.616 ns | 0.181 ns | 0.514 ns |
| ss | 0.795 ns | 0.263 ns | 1.058 ns | 0.263 ns | 0.796 ns |
| ff | 0.299 ns | 0.126 ns | 0.425 ns | 0.126 ns | 0.359 ns |
| sf | 0.566 ns | 0.206 ns | 0.772 ns | 0.206 ns | 0.606 ns |
| fs | 0.489 ns | 0.226 ns | 0.715 ns | 0.226 ns | 0.641 ns |

The datasheet gives the worst, 0.80 ns of setup and 0.27 ns of hold. In every third cycle of the
pattern the inputs arrive 0.79 ns before the edge, and in the cycle after the next they change
0.27 ns after it. The sources lead by half their ramp plus 0.03 ns, because the buf_2 pin drivers
answer later than the clkbuf_4 on clk at ss.

### Constraints of the controller

Slow bounds come from the ss row deck and fast bounds from the ff row deck, both on commit c9f0426,
and the flow takes the slow figures.
- The max input delay is the period less the setup (0.795 and 0.299 ns), and the min input delay
  is the hold (0.263 and 0.126 ns), clk to the capture gate closing through the clkbuf_16 and the
  nor2_4.
- pre_n is a clock that rises at 0.960 and 0.444 ns, falls at 8.100 and 6.439 ns and has a slew of
  0.195 and 0.115 ns. Paths from clk to pre_n are false, because clk always closes the latches
  first, and the hold of clk-launched paths to the outputs is false, because the latches open only
  on pre_n.
- The output max against acc is the predecoder delay (0.168 and 0.091 ns) plus the pair less acc
  to en_s for addr_q, and 0 ns for rd, wr and din_q.
- The output min against clk falling is minus the time from clk falling to the far word line and
  wd_en below 10% of vdd (2.303 and 1.084 ns).

`signoff sim signoff/bacsen.toml ctrl_flow --out build/ctrl_flow_final` on commit d09e1f9 gave a
setup slack of 0 at slow and fast, because the latch D endpoints borrow time, and 0.10 ns and
0.12 ns on the output paths. Hold slack is 0.0305 ns at slow and 0.0203 ns at fast, with no route
violation, in 600.6 um2 and 81 cells, 22 of them buf_1 hold buffers.

**Liberty against the transistors.** With the same loads at ss, the slow Liberty (ss_n40C_1v60)
gives 2.110 ns from clk falling to the captured outputs, against 1.561 ns in the whole-macro run
(build/final2_ss), 35% slower. The row deck at ss (build/model5_ss, tree of d09e1f9) splits it:

| Arc | Slow Liberty | Extracted cells at ss |
|---|---|---|
| nor2_4 opening | 0.84 ns | 0.553 ns |
| latch gate to Q | 1.23 to 1.26 ns | 0.888 ns |
| clk to the gate closing | 0.36 ns | 0.263 ns |
| pin to latch Q | 1.493 ns | 1.058 ns |

The 20 mV between the Liberty's 1.60 V and the corner's 1.62 V explains only a few percent. Bounds
derived tightly from the transistors close in the Liberty only where the design leaves margin, and
the input buffers give that margin on the hold.

## Read margin from written cells

The read-path bench writes its far cell before each read, as the macro's write cycle does: br_15
falls with wd_en, the word lines open, br_15 returns while they are still high, and the precharge
comes back after they close. The read follows one cycle later, and a check voids the sample if the
write did not flip the cell. A written cell's pull-down gate sits at 939 mV at fs and 950 mV at ss
(both -40 C), about 0.68 V below the 1.62 V supply. The old start from initial conditions put it
at vdd, so at fs and 230 ps the differential fell from about 611 mV to 242 mV. `make
readpath_mismatch READPATH_OUT=build/readpath_w` on commit 27f8dc1 (100 samples a corner, 249 CPU
minutes, no read error and no failed sample) gave:

| Corner | Lead at lines | Differential, high / low | Margin sigma, high / low | Mean over sigma, high / low | Pull-down gate, high / low |
|---|---|---|---|---|---|
| fs | 130 ps | 117.9 / 127.8 mV | 23.6 / 21.7 mV | 5.03 / 5.86 | 939 / 934 mV |
| fs | 220 ps | 241.8 / 248.8 mV | 35.7 / 31.8 mV | 6.79 / 7.81 | 939 / 934 mV |
| fs | 310 ps | 356.6 / 361.0 mV | 51.2 / 46.5 mV | 6.98 / 7.76 | 939 / 934 mV |
| ss | 134 ps | 90.7 / 105.1 mV | 23.5 / 23.0 mV | 3.90 / 4.54 | 950 / 944 mV |
| ss | 223 ps | 223.9 / 239.1 mV | 36.2 / 32.2 mV | 6.21 / 7.40 | 950 / 944 mV |
| ss | 313 ps | 360.8 / 373.5 mV | 49.4 / 44.1 mV | 7.33 / 8.44 | 950 / 944 mV |

The amplifier's own offset was -0.75 mV with a sigma of 5.40 mV at fs and -0.87 mV with 5.35 mV at
ss. Mean over sigma reaches 6 at 179 ps at the lines at fs (186 mV) and 215 ps at ss (211 mV),
interpolated linearly on a concave curve, so the figures err long. The earlier figure of about
190 ps was short at ss and long at fs. Three leads were read a sample (140, 230 and 320 ps at the
source), because five would not have finished in the time the run had.

**Against the pattern.** At the pattern's leads the bench's mean differential was 272 mV at fs
(243 ps) against the pattern's 291 mV, 6.5% low, and 340 mV at ss (300 ps) against 390 mV, 12.8%
low, outside the 10% goal. The bridged node creeps up while a written cell waits: a nominal read 16
cycles after the write gave 424 mV at ss with the gate at 1030 mV, against 347 mV and 948 mV one
cycle after (decks in build/gap of that run, outside the project). Most of the pattern's reads came
several cycles after their writes, so its figure lies between the two. The bench keeps the one-cycle
read, the worst case. The ss case is listed in signoff/pending.

## Supply power by block

The power bench takes the macro through a typed-out copy (circuits/bacsen_split.spice, subcircuit
bacsen_split) in which the controller, the decoder with its strobe drivers, the sixteen columns and
the sixteen write drivers each have a supply port of their own (vdd_controller, vdd_decoder,
vdd_column, vdd_write_driver). The bench drives each port from its own source to ground, and avg_mw
is the power of these four sources, without the pin drivers and capture flops on vdrive. It prints
each block's energy per read and per write and their sum against avg_mw. At tt on commit 186b1b6,
before the latch capture and with each supply still through a 0 V source (build/power_warm0), a read
cost 13.10 pJ (columns 7.57, decoder 3.16, controller 2.20, write drivers 0.17) and a write 8.22 pJ
(controller 2.77, decoder 2.96, columns 1.96, write drivers 0.53), and the blocks added up to within
0.22% of avg_mw.

| Attempt, on the flop controller | Run | avg_mw | Kept |
|---|---|---|---|
| Window from the first write, no warm-up pair | build/power_warm0 | 1.06837 (1.06894 before) | yes, and 10.4 against 13.0 CPU minutes |
| Read word line closed four gates after sae | build/power_wlsae | 1.07298 | no |
| Input pair and latch nFETs at 0.7 of their width | build/power_sa070 | no figure | no |
| Tracking chain past t3 as three stages at l = 3 | build/power_track | 1.05728 | yes |

**Read word line from sae.** At tt sae fires 0.50 ns after en_s, later than t2, so a close four
gates after sae came later than the close from t2, and the column's read energy rose from 7.57 to
7.66 pJ. The 0.57 ns after sae seen at ss is mostly the close path itself. No close derived from
sae gains at tt without closing before sae.

**Kickback.** A bench of the schematic amplifier alone (40 fF bit lines, the cell current as a
source, outside the project) shows both lines dropping about 0.31 V while sae is high and returning
to within 20 mV of vdd when sae falls, before the precharge comes back, so the kickback costs the
supply almost nothing. The amplifier's own energy is about 0.24 pJ a read, 0.18 pJ of it restoring
its four inner nodes.

**Smaller amplifier.** The input pair and latch nFETs at 0.7 of their width gave 8.20 mV of offset
sigma against the 9 mV budget, and the drawn column passed `signoff run signoff/column.toml`. In
the whole macro the power transient stalled 0.207 ns after its start ("Timestep too small", node
xmacro.xdec.wr_win) and printed no figure after 38 CPU minutes, so both commits were reverted.

**With the latch capture.** The CI run of commit affd8af gave 1.00407 mW at tt, over the 1 mW row
by 0.4%. A read costs 12.52 pJ (columns 7.47, decoder 3.10, controller 1.95, write drivers 0.00) and
a write 7.45 pJ (columns 1.94, decoder 2.91, controller 1.88, write drivers 0.72). The controller
fell from 2.20 and 2.77 pJ to 1.95 and 1.88 pJ, with 20 latches, one clock gate and 22 buf_1 in
place of 23 flops, the gate and 44 buf_2. The row stays in signoff/pending.

**Tracking chain.** Past t3, three stages at l = 3 stand for nine at l = 1. They hold t12's delay
within 4% at every corner (tt -0.3%, ss +3.7%, ff -3.4%, sf +2.2%, fs -0.8%) with 0.245 against
0.353 pJ an access, and the bridge release takes t6. The decoder's read energy fell from 3.16 to
3.05 pJ. The pattern at ss (build/pattern_track_ss) gave no bit wrong and the same read access.

**Supply ports.** Before commit 921efb3 each block's supply passed through a 0 V source in series
with vdd inside bacsen_split, which doubled KLU's fill-in on the shared net. With a port and a
source to ground for each block, and each cycle's charge read from the running trapezoidal integral
of the block's current, the run at tt on commit 2896a2c (build/power_ports_tt) gave avg_mw 1.00382
against 1.00407 in the CI run of commit affd8af, and split_mw 1.00351, 0.03% below it. With meas
integ, which takes Simpson's rule over runs of equal steps, the blocks had summed to 0.52% below
avg_mw on the same ports (build/power_ports_simpson_tt) and about 0.55% below in that CI run. The
run took 276 CPU seconds (user and system) against 1,488 for the power run of that CI run, and held
3.8 GB. Both shared the machine with other whole-macro runs, one or two here and four there.

| Block | Read, affd8af | Read, ports | Write, affd8af | Write, ports |
|---|---|---|---|---|
| Columns | 7.47 pJ | 7.50 pJ | 1.94 pJ | 1.96 pJ |
| Decoder | 3.10 pJ | 3.11 pJ | 2.91 pJ | 2.91 pJ |
| Controller | 1.95 pJ | 1.96 pJ | 1.88 pJ | 1.90 pJ |
| Write drivers | 0.00 pJ | -0.01 pJ | 0.72 pJ | 0.73 pJ |
| Sum | 12.52 pJ | 12.57 pJ | 7.45 pJ | 7.50 pJ |

## Sense amplifier at the offset budget

The amplifier was sized for 6.3 mV of offset sigma against the 9 mV budget, and sixteen of them were
about 3.8 pJ of a read. Three smaller sets were drawn through the column script's size parameters
and run on copies of commit caa1dc1 outside the tree: the offset bench at tt over 30 samples, the
drawn column's DRC and LVS, and the power bench at tt. Candidate B was kept, with the sae driver
scaled to its lighter load (xad2 2/4 and xad3 5.5/11 in place of 3/6 and 8/16).

| Candidate | Input pair (W / L, um) | Latch nFETs | Tail | Offset sigma, tt | Power at tt |
|---|---|---|---|---|---|
| before (CI run of commit affd8af) | 4 / 0.5 | 8 / 0.3 | 6 / 0.15 | 6.33 mV | 1.00407 mW |
| A | 2.8 / 0.5 | 5.6 / 0.3 | 6 / 0.15 | 8.20 mV | no figure, 30 minute limit |
| B | 2.4 / 0.5 | 4.8 / 0.3 | 4 / 0.15 | 8.85 mV | stalled at 10.2 ps, then 0.92483 mW |
| C | 2.0 / 0.6 | 4.0 / 0.3 | 4 / 0.15 | 9.40 mV | stalled at 1.353 ns |
| B, sae driver scaled (kept) | 2.4 / 0.5 | 4.8 / 0.3 | 4 / 0.15 | 8.85 mV | 0.91978 mW |

The latch pFETs (2 / 0.15) and the logic after the latch are unchanged. A, B and C ran with each
block's supply through a 0 V source. B's 0.92483 mW is from the bench with a port for each block.
C misses the budget. A would save less than B, and the power row would sit within about 1% of the
0.95 mW that CI must hold. The split of each run that printed a figure, all on the supply ports at
tt, is below (in pJ, the write drivers left out at under 0.01 pJ a read and 0.72 pJ a write).

| Run | Read: columns / decoder / controller | Write: columns / decoder / controller | avg_mw |
|---|---|---|---|
| old sizes, commit 2896a2c (build/power_ports_tt) | 7.50 / 3.11 / 1.96 | 1.96 / 2.91 / 1.90 | 1.00382 |
| B, old sae driver | 6.22 / 2.95 / 1.96 | 1.83 / 2.91 / 1.90 | 0.92482 |
| B, sae driver scaled, commit 10d44fb (build/runs/power_head_tt) | 6.19 / 2.87 / 1.96 | 1.83 / 2.91 / 1.90 | 0.91978 |

**Stall of the power transient.** B stopped with "Timestep too small" at 10.2 ps after 240 CPU s,
and C at 1.353 ns after 1,176 CPU s, with the cause unrecorded by ngspice. The deck of B, run once
more with every node saved (outside the tree), showed the start at fault. With uic every node
without an initial condition starts at 0 V, and that included the row lines, the strobes, the
controller's outputs and all the decoder's nodes. At the first stored point, 0.5 ps in, bre_n was
at 1.25 V, pre_n at 0.94 V, sae at 0.64 V and wr_win at 1.04 V, and in that first step the cells'
a and b nodes had moved to 2.5 to 2.58 V, q to 2.21 V, the bit lines to 2.34 V
and the amplifier's mid nodes to 2.14 V, all above the 1.8 V supply, where the drain junctions
conduct. Newton then took 1,111 iterations at the last time point and failed. The same deck ran through
with the old sizes in CI, so the smaller amplifier moved a marginal start over the edge. wr_win,
the node of the earlier report, was among the nodes that jumped.

Initial conditions on every row line, strobe and ladder tap and on the controller's outputs, at
their reset-cycle levels, were tried and dropped. On the deck with 0 V sources B still stalled, at
1.348 ns after 37 CPU minutes, close to C's 1.353 ns, and that later event was not traced. On the
deck with a port for each block, the first stored point (0.2 ps) showed the same jump with those
initial conditions (pre_n 0.97 V, sae 0.65 V, the cells' a nodes 2.58 V, the bit lines 2.28 V),
so the jump does not come from the lines' starting level. On the supply ports B ran to its end with and without them (0.924834 and
0.924822 mW, 281 and 289 CPU s), and the pattern bench, whose macro has one supply source and no
0 V source, ran at ss and fs with the smaller amplifier. So the ports are what mend the start. A
start from an operating point remains out of reach, as recorded under Benches.

**mid_reset's track.** The 4.0 um of extra track on mid_reset was set on the old sizes. With the
smaller devices it gave -5.80 and -6.02 mV without mismatch (after a 0 and a 1) in the extracted
column at tt, and 30 samples gave means of -6.60 and -6.84 mV, outside the 3 mV rows. Runs without
mismatch on copies with other lengths gave the table below, and 2.5 um was kept. 30 samples then
gave means of -0.75 and -0.97 mV (build/runs/offset_column_tt), with a sigma of 9.22 mV inside the
column against 8.85 mV for the schematic amplifier alone. The budget is judged on the schematic,
as the row is, and the column's sigma is over it by 0.22 mV. The read-path margin below includes
the extracted amplifier's own offset.

| Extra track | After a 0 | After a 1 |
|---|---|---|
| 0.5 um | 3.61 mV | 3.40 mV |
| 1.5 um | 1.82 mV | 1.60 mV |
| 2.5 um | 0.06 mV | -0.16 mV |
| 3.25 um | -1.46 mV | -1.68 mV |
| 4.0 um | -5.80 mV | -6.02 mV |

The step from 3.25 to 4.0 um is four times the others, and its cause was not looked into.

**Read margin.** `signoff sim signoff/column.toml readpath --corner C --samples 100 -j 3` at fs and ss
on the drawn column of commit cee0d14 (build/readpath, the two corners side by side, about 25
minutes of wall time) gave no read error and no failed sample, and `benches/readpath_stats.py`
gave the table below. The margin's sigma grew by about 4 mV at the middle lead against the old
amplifier (40 against 36 mV at ss), and mean over sigma reaches 6 at 194 ps at the lines at fs
(225 mV) and 226 ps at ss (247 mV), against 179 and 215 ps before. The pattern's smallest leads on
the same sizes (pattern runs at ss and fs outside CI, build/runs) are 205 ps at fs and 251 ps at
ss, where the table gives about 6.2 and 6.3 by linear interpolation.

| Corner | Lead at lines | Differential, high / low | Margin sigma, high / low | Mean over sigma, high / low | Pull-down gate, high / low |
|---|---|---|---|---|---|
| fs | 129 ps | 126.6 / 134.5 mV | 27.5 / 27.2 mV | 4.58 / 4.97 | 939 / 934 mV |
| fs | 218 ps | 261.6 / 264.9 mV | 40.0 / 40.7 mV | 6.53 / 6.53 | 939 / 934 mV |
| fs | 308 ps | 387.1 / 386.0 mV | 57.3 / 58.8 mV | 6.75 / 6.57 | 940 / 934 mV |
| ss | 132 ps | 96.2 / 108.7 mV | 27.7 / 28.7 mV | 3.46 / 3.80 | 949 / 945 mV |
| ss | 222 ps | 239.6 / 251.7 mV | 40.2 / 41.6 mV | 5.95 / 6.07 | 949 / 945 mV |
| ss | 312 ps | 387.9 / 396.1 mV | 54.0 / 57.0 mV | 7.17 / 6.96 | 949 / 945 mV |

The pattern runs at ss and fs on these sizes (mid_reset's track still at 4.0 um) wrote and read every
word with no bit wrong. At ss read access was 2.2751 ns (2.246 ns in the CI run of commit affd8af),
sae to dout 0.793 ns (0.75), the differential 421.7 mV (370) and the lead 0.2508 ns (0.248). At fs
the lead was 0.2048 ns (0.200) and the differential 339.6 mV (307).

## Model and reset

The model marks the word of an access that rst_n cuts as unknown, and word 0 with it, because the
cleared address and command move under the open window. A cut read leaves dout unknown. The
controller bench asserts rst_n only in cycles with en low, in either clock phase, and releases it
with en low, and it adds one reset inside a write and one inside a read.

## CI time

CI may run on a two-core machine. Each lever was tried at tt, and the CPU minutes below were
measured while other runs shared the machine, so they are high.

| Lever | Before | After | Figures |
|---|---|---|---|
| Pattern of 35 cycles in place of 41 | 41 cycles | 38.6 CPU minutes under load (build/pattern35_tt, commit 00f942d) | read access 1.9538 against 1.963 ns, differential 593.0 against 599 mV, lead 0.1997 against 0.203 ns, settle margin 0.0946 against 0.096 ns |
| Maximum step of 250 ps in place of 50 ps, 13-cycle slice | 866 CPU s | 665 CPU s | read access +2.8%, write time +7.9%, differential -8.9%; dropped |
| Windowed offset search, 25 analyses for 35 | 177.6 CPU s for 3 samples | 144.6 CPU s | offsets within 0.02 mV, 0.42% of sigma |
| 100 ps maximum step in the offset search | 144.6 CPU s | 78.9 CPU s | offsets moved 1.2 mV; dropped |
| Power window from the first write | 13.0 CPU minutes | 10.4 CPU minutes | avg_mw -0.05% |

The shorter pattern keeps sixteen writes over cells started at the complement, sixteen reads, the
two idle cycles and the final compare of all 256 cells, and it reads every lower row right after a
write of its complement to an upper row that shares no predecode line. The lead and the settle
margin moved by 1.6% and 1.5%, over the 1% that a lever may move a figure, because they are minima
over the reads and the new pattern holds eight reads after a complement write where the old held
two. The lever was kept because both moved toward the harder case. The comparison is against the
README's figures of the CI run of commit 40e9393, rounded to three places, since the 41-cycle run on
the same tree was ended by the kernel when the machine ran out of memory.

The `.ci/run` of commit affd8af spent 236.9 CPU minutes on eight cores with five whole-macro runs
and eight test workers at once, which slow each other. The latch capture is not slower per
simulated nanosecond than the flop design (2.62 against 2.78 CPU s a ns at tt, runs of commits caa1dc1
and 955f48a side by side on one machine, design review finding N3), and the power bench's cost came from the 0 V sources in series with each block's supply.
The figure that matters is the wall time on two cores. `.ci/run` of commit 74d08a3, confined to two
cores with `taskset -c 0,1` in a clean clone with an empty HOME, took 72.2 minutes of wall time and
140.5 CPU minutes, while other runs shared the remaining cores, and that of commit b08e3d4 with
nothing else running took 70.3 minutes and 137.0 CPU minutes, both within the 75 minutes that
leave room for the 64-word variant. Its split by part
is in the README (Cost of CI). The pattern runs took 90.3 of those minutes, about 18 each, and the
power run 5.5, against 24.8 with the 0 V sources.

### Crossings of the latch capture

The pattern bench was run once outside CI at two crossings on commit 863fa7b, whose circuits are those
of commit affd8af (`signoff sim signoff/bacsen.toml pattern --corner ss --at temp=125 --out
build/crossing_ss_hot` and `--corner ff --at vdd=1.62 --at temp=125 --out build/crossing_ff_low_hot`).
Both wrote and read every word with no bit wrong.

| Crossing | Read access | Write time | Differential | Lead | Race margin, inverter delays | pre_n to read WL | pre_n to wd_en |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 125 C | 2.303 ns | 0.536 ns | 395 mV | 0.268 ns | 6.60 | 0.073 ns | 0.316 ns |
| ff, 1.62 V, 125 C | 1.624 ns | 0.365 ns | 467 mV | 0.183 ns | 10.15 | 0.019 ns | 0.244 ns |

Read access at the ss, 125 C crossing is 2.303 ns, within the 2.6 ns goal and 57 ps slower than at
ss and -40 C.

## Replica bit line

The 64-word variant fires sae from a replica bit line (circuits/replica.spice, subcircuit replica)
in place of the delay chain. The replica line rbl is loaded by 64 cells like a bit line of the
64-row column: k replica cells and 64 - k ordinary bitcells whose word lines are held at vss and
whose bridge lines are held at vdd. The blb of those cells is strapped to vdd, because no word line
ever opens onto it and the replica's precharge has no equalizer. A replica cell (subcircuit
replica_cell) holds only the bitcell's read stack at the bitcell's sizes: the access device on rwl,
the bridge with its gate at vdd, and the pull-down, whose gate is fed from vdd through a
bridge-sized nFET so that it sits near the level that a write leaves on a written cell.

| Port | Function |
|---|---|
| rwl | Replica word line, entering at the decoder's side |
| pre_n | Precharge, low to charge rbl |
| done | Rises when rbl falls through the inverter's trip, and starts the sae driver |
| vdd, vss | Supply |

rwl crosses the sixteen columns before it reaches the replica cells, as a ladder of sixteen column
pitches (2.457 ohm each, metal 1 at 0.125 ohm a square, 4.52 um by 0.23 um, half a pitch at each
end). Each tap carries one access gate of the bitcell's size and 1.16 fF of wire, the wl1 wire of
one column in the extraction of the drawn 16-row column. rbl carries 68 fF of estimated wire,
four times the drawn 16-row column's 17.1 fF, until the 64-row column is drawn. The precharge is one
pFET of the column precharge's pull-up size (1.5/0.15 um). The inverter to done (2/0.15 um pFET,
1/0.15 um nFET) drives the 4 um of gate of the sae NAND3 input and about 50 um of wire (10 fF).

### Current ratio

The bench replica_ratio writes a bitcell through its bit lines with the bridge cut, as the
read-path bench does, and a cycle later reads it beside one replica cell, each bit line held within
about 35 mV of vdd by a buf_16 through a 0 V ammeter. The table is `signoff sim
signoff/bacsen64.toml replica_ratio --corner tt,ss,ff,sf,fs --at temp=-40,125 -j 3` on the circuits
of commit 7a3939a.

| Corner | Temperature | Written cell | Replica cell | Ratio | Written cell's gate | Replica's gate |
|---|---|---|---|---|---|---|
| tt, 1.80 V | -40 C | 131.0 uA | 142.3 uA | 1.086 | 1131 mV | 1342 mV |
| tt, 1.80 V | 125 C | 108.1 uA | 113.4 uA | 1.049 | 1270 mV | 1537 mV |
| ss, 1.62 V | -40 C | 41.6 uA | 76.7 uA | 1.843 | 907 mV | 1126 mV |
| ss, 1.62 V | 125 C | 59.2 uA | 66.0 uA | 1.115 | 1050 mV | 1317 mV |
| ff, 1.98 V | -40 C | 217.7 uA | 223.1 uA | 1.025 | 1373 mV | 1569 mV |
| ff, 1.98 V | 125 C | 169.5 uA | 173.5 uA | 1.024 | 1507 mV | 1766 mV |
| sf, 1.62 V | -40 C | 118.5 uA | 129.0 uA | 1.089 | 1044 mV | 1228 mV |
| sf, 1.62 V | 125 C | 100.6 uA | 105.6 uA | 1.050 | 1178 mV | 1420 mV |
| fs, 1.62 V | -40 C | 33.6 uA | 77.8 uA | 2.314 | 897 mV | 1128 mV |
| fs, 1.62 V | 125 C | 60.8 uA | 70.4 uA | 1.159 | 1039 mV | 1322 mV |

**Replica gate above the written level.** The nFET from vdd only sets the replica's pull-down gate
a threshold below vdd while it carries current. The gate draws none, so the node climbs on the
device's subthreshold current until junction leakage balances it, 180 to 285 mV above the level
that a write leaves one cycle before the read. The replica cell is therefore 1.84 times a written
cell at ss and 2.31 times at fs when cold, where a written cell's pull-down gate is lowest, and
only 1.02 to 1.16 times elsewhere, which is the temperature dependence that the plan meant to
remove. Because k is set at the cold corners, sae comes later than it needs to at the hot ones.
The written cell's own gate also climbs toward that level over many idle cycles, so the replica
follows a cell that was written long ago and not the fresh write that the read-path bench takes
as its worst case.

**Three attempts at the replica's gate.** Each was run as `signoff sim signoff/bacsen64.toml
replica_ratio --corner tt,ss,ff,sf,fs --at temp=-40,125 -j 2` on commit 2af1355, the second and
third on a working copy with only the change named made to circuits/replica.spice (and, for the
third, to the bench). Neither change was committed.

1. The plan's fix, as built: the gate fed from vdd through a bridge-sized nFET (1.2/0.15 um, gate
   at vdd). The ratio is 1.02 to 2.31, in the table above.
2. A bleed to hold the gate down: a diode-connected nFET of 0.42 um width from the gate to vss, at
   lengths of 1, 2 and 4 um. The hold device and the bleed then set the gate as a ratio of two
   devices in strong inversion, which does not follow the subthreshold tail that a write leaves:
   the gate sat 100 to 365 mV below the written cell's, and the ratio ran from 0.056 (fs, -40 C,
   1 um) to 0.881 (ff, 125 C, 4 um), a wider spread than the attempt it was to mend.
3. The gate recharged each cycle as a write recharges it: an nFET of 0.42/0.15 um from the gate to
   vss, on done, empties it once the replica has fired, and the hold device takes rbl in place of
   vdd as its gate, so it charges the gate again from the precharge on, for about a cycle, as the
   bridge charges a written cell's gate. The bench drives done high from 1.7 to 3.5 ns, the write's
   window, so the replica's gate has been charging for as long as the written cell's at the read.

| Corner | Temperature | Ratio | Written cell's gate | Replica's gate |
|---|---|---|---|---|
| tt, 1.80 V | -40 C | 0.940 | 1131 mV | 1127 mV |
| tt, 1.80 V | 125 C | 0.985 | 1270 mV | 1273 mV |
| ss, 1.62 V | -40 C | 0.786 | 907 mV | 917 mV |
| ss, 1.62 V | 125 C | 0.975 | 1050 mV | 1062 mV |
| ff, 1.98 V | -40 C | 0.977 | 1373 mV | 1349 mV |
| ff, 1.98 V | 125 C | 0.989 | 1507 mV | 1493 mV |
| sf, 1.62 V | -40 C | 0.885 | 1044 mV | 1013 mV |
| sf, 1.62 V | 125 C | 0.974 | 1178 mV | 1159 mV |
| fs, 1.62 V | -40 C | 0.774 | 897 mV | 908 mV |
| fs, 1.62 V | 125 C | 0.972 | 1039 mV | 1053 mV |

The third attempt holds the replica's gate within 31 mV of the written cell's at every corner and
both temperature ends, and the ratio at 0.77 to 0.99. The ratio stays below 1 when cold although
the gates agree before the read. A likely cause, not checked: the read also opens wl2, which charges
the written cell's gate from blb while it is read, and the replica's gate has no such path.
It is not built: the replica would draw 0.77 of a written cell's current at fs in place of 2.31, so
k has to be chosen again (the ratios alone suggest about 9, which the runs below show to be too
few), and the read-path mismatch run at fs and ss and pattern64 at every corner redone on it.
Only the case of a read cycle before the read was run; after a write cycle the gate has charged
for two cycles, and that case was not run.

A first look at k for the third attempt, on commit 48e4c44 with the change and k = 9 (nine replica
cells, 55 loads, the rbl wire still 68 fF), not committed: readpath64 without mismatch (`--corner
fs,ss --samples 0`, with the replica's gates started at 0 V in the read, as if emptied by a read at
the start) put sae 1190 ps after the far word line at fs and 1277 ps at ss, with 590 and 750 mV at
the far cell, against 947 and 1116 ps with today's replica on the drawn column. pattern64 at ss on
the reduced deck read every bit right, with read access 3.996 ns against 3.384 ns. So k = 9 leaves
sae later than today at both corners, and k has to be chosen again, with the rbl wire of the drawn
bit line (51.3 fF), before this replica can be built.

### Read path of the 64-row column

benches/readpath64.sp holds the 64-row column as its schematic with 68 fF of estimated wire on each
bit line, the replica, and the 16-word decoder's sae gate and drivers (dec_nand3, then three
inverters as xad1 to xad3) from done. wl1_63, wl2_63 and rwl each come from a row gate (dec_nor2)
and the decoder's two-stage word-line driver, opened at the same time by kit buffers, and closed
from sae through two small inverters into the row gate's second input. The far cell (row 63) is
written a cycle before it is read, as in the 16-row bench. The amplifier's own offset is then found
by bisection with the word lines held low and the bit lines fed through 3.3 kohm, which settles the
64-row line about as fast as 10 kohm settles the 16-row one, and with sae fired by the replica
itself. The bench prints the 16-row bench's figures without a lead (benches/readpath_stats.py reads
them as one row), and also the delay from rwl to done (rwl_done_high_ps, rwl_done_low_ps) and the
word-line close after sae (sae_close_high_ps, sae_close_low_ps).

**Column cut from its supply.** In the first runs the column's supply was floating, so the precharge
restored the bit lines to only about 1.35 V. With 100 or more nodes in one subcircuit call, ngspice
(ngspice-45) rewrites each node that has the name of a parameter (here the node vdd beside `.param
vdd`) into {vdd}, a node of its own. A call of 99 nodes is not affected. The bench's supply node is
therefore vpwr.

Without mismatch, on the bench of commit 676ca8c with k = 3 (`signoff sim signoff/bacsen64.toml
readpath64 --corner fs,ss -j 2`):

| Corner | Word line to sae | Differential at sae | rwl to done | Word line closes after sae |
|---|---|---|---|---|
| fs | 940 ps | 338 mV | 639 ps | 334 ps |
| ss | 1110 ps | 480 mV | 746 ps | 401 ps |
| tt | 672 ps | not measured | 424 ps | 265 ps |

The tt row comes from the first version of the bench, whose column was unpowered. Its timing runs
through the replica and the gates only, which were fed correctly. The sae driver takes about
250 ps at tt and 300 to 365 ps at the slow corners after done, during which the bit line keeps
falling.

### Read margin at k = 3

`make readpath64_mismatch` runs 100 seeds at fs and at ss. The run of commit 79c154f was made as
its two `signoff sim` commands side by side (`--corner fs -j 2` and `--corner ss -j 1`, in
a folder that was not kept), and stopped with the seeds below finished. No sample failed and no read was wrong.

| Corner | Seeds | Word line to sae | Differential high / low | Margin sigma high / low | Mean over sigma high / low | Pull-down gate high / low |
|---|---|---|---|---|---|---|
| fs | 9 | 932 ps | 351.8 / 367.8 mV | 47.6 / 52.4 mV | 7.41 / 7.00 | 924 / 938 mV |
| ss | 26 | 1098 ps | 487.1 / 500.3 mV | 63.5 / 62.3 mV | 7.68 / 8.02 | 934 / 941 mV |

k = 3 is kept, since both corners hold more than 6. k = 2 put sae 235 ps later at fs (rwl to done
863 ps against 639 ps). A sample costs about 2.5 CPU minutes at ss and 5 to 10 at fs on the shared
machine, where most of an fs sample goes to the nine transients of the offset search.

## 64-word variant

The variant (bacsen64) holds 64 words of 16 bits on the same cell, column pitch, precharge, sense
amplifier, write driver and controller. The controller is rtl/bacsen_ctrl.sv with ADDR_BITS = 6,
renamed bacsen_ctrl64 in synthesis, and goes through the same flow script (`ctrl_flow.py --design
bacsen_ctrl64`). Its address outputs are loaded in the constraints with the 64-word decoder's
gates (four NAND3 inputs of 8.5 um and a complement of 9 um, 64.2 fF with the wire), and the flow
gave 0.018 ns of hold slack at slow and 0.015 ns at fast, no violation, 85 cells and 648 um2.

### Row decoder

circuits/row_decoder64.spice takes its leaf gates (dec_inv, dec_nand3, dec_nor3, dec_row and the
rest) from circuits/row_decoder.spice, which both configurations list with it. It holds 1,926
transistors against the 16-word decoder's 581.

| Part | Contents |
|---|---|
| Predecoders | Two 3-to-8 NAND3 sets (4.5/4 um) on addr_q[2:0] and addr_q[5:3], each line into eight rows and about 200 um of wire (32 fF) |
| Address complements | dec_inv 3/6 um, each into four NAND3 inputs |
| Enables | The word-line and bridge-line enables split into four gates, one for each sixteen rows, each sized as the 16-word decoder's single one |
| Read window | NOR2 of rd_n and sae_1, the sae driver's first stage, so the read word lines and rwl close from sae |
| Write window | Opens at the tracking chain's t3, one stage later than the 16-word decoder's t2, for a bit line 2.8 times as heavy |
| Replica word line | A row gate with rd_n in place of the predecode lines, on the enable of rows 48 to 63, then a row's wl1 driver |
| sae | NAND3 of done, rd and en_s into the 16-word sae driver (xad1 to xad3) |

On the drawn 64-row column the driven bit line reaches 10% of vdd 109 ps (sf), 121 ps (ss) and
155 ps (fs) before the word line reaches 50%, so the t3 tap leaves margin, and t2 was not tried.

**Decoder bench.** benches/decoder64.sp drives row_decoder64 alone through 128 cycles of 8.5 ns,
each word written and then read, with the row lines loaded as sixteen drawn columns load them and a
transistor stand-in for the replica. benches/decoder64_check.py counts every line that moves when
it should not or does not move when it should. rows_wrong was 0 at all five corners on commit
a967024, in run folders that were not kept. A run took 11.9 to 14.8 CPU minutes beside other runs,
where 3 were aimed at: 1,926 transistors cost about 32 ms a time point, and 21,840 of the 26,424
points at tt are forced by the 50 ps step. A 250 ps step took 11.0 minutes at tt and moved
sae_after_done_ns by 7%. CI therefore runs the bench at tt, and `make decoder64_corners` runs all
five outside CI.

### Reduced deck

circuits/bacsen64.spice (the whole variant) and circuits/bacsen64_reduced.spice are typed out by
scripts/gen_macro.py from the code of the 16-word macro, with the row count as the parameter. The
reduced deck keeps columns 0 and 15 and their write drivers, and puts on each of the other columns'
taps of every row line and strobe the load that one drawn column presents there. The loads come from
benches/column_loads.sp, which steps each line of the extracted 16-row column alone and takes the
charge drawn (`signoff sim signoff/column.toml column_loads --corner tt` on commit 0b003da): wl1
1.476 fF, wl2 1.607 fF, br 3.776 fF, pre_n 5.525 fF, sae 16.28 fF, and for a write driver wd_en
5.882 fF and din 6.731 fF. The row lines of the 64-row column are drawn as in the 16-row one, so the
same loads hold. The replica sits beside the decoder, its word line carrying its own sixteen column
loads, and takes pre_n at the decoder.

**Supply named vpwr.** Inside the variant's netlists the supply node is vpwr. ngspice reads a node
from about the 100th place of an instance card on as the parameter of the same name, every deck
sets `.param vdd`, and the decoder's and the columns' cards are some 200 nodes long. The model bench
renames its supply node for the variant in the same way.

### Pattern

benches/pattern64.sp (reduced deck) and benches/pattern64_whole.sp (whole variant) are typed out by
scripts/gen_benches.py from the 16-word pattern's code. 22 cycles write the words 0, 9, 18, 27, 36,
45, 54 and 63, which select every line of both predecoders, read them back, write the near row's
complement to the far row and read the near row right after it (the two share no predecode line),
then write the near row's complement to it and read it, so both rows hold both values in every
column. bl_diff_mv is taken at the far cell of the far column, and bl_diff_all_mv over every read.

**Race at ss with the 16-word setup.** With inputs arriving 0.79 ns before the edge, the 16-word
datasheet's setup, the last predecode line (p0n_4 in cycle 6) crossed 50% 0.155 ns before en_s at
ss, 1.71 delays of the decoder's inverters against the row's 2 (pattern64 at ss on the variant's
circuits as they were before commit 2fbe4b1, which changed only the pattern's setup). The NAND3 predecoders and their longer lines settle about
30 ps later than the 16-word NAND2 lines. The variant's setup is 0.85 ns, and the margin at ss is
2.47 delays.

The runs below are `signoff sim signoff/bacsen64.toml pattern64 --corner C` on commit 2fbe4b1, all
five side by side beside four other runs (build/p64/C), 3.9 GB each.

| Corner | Bits wrong | Read access | Write time | bl_diff at the far cell | Word line to sae | Close after sae | Race margin | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2.054 ns | 0.371 ns | 978 mV | 0.692 ns | 0.316 ns | 8.95 | 11.1 min |
| ss | 0 | 3.384 ns | 0.596 ns | 854 mV | 1.267 ns | 0.501 ns | 2.47 | 10.8 min |
| ff | 0 | 1.426 ns | 0.256 ns | 1205 mV | 0.475 ns | 0.226 ns | 13.49 | 13.9 min |
| sf | 0 | 2.419 ns | 0.443 ns | 939 mV | 0.783 ns | 0.379 ns | 5.20 | 10.5 min |
| fs | 0 | 2.853 ns | 0.482 ns | 669 mV | 1.126 ns | 0.417 ns | 6.99 | 10.6 min |

At ss the stages of the last read are 0.647 ns clk to acc, 0.181 ns to en_s, 0.413 ns to the far
word line, 1.271 ns to sae and 0.755 ns to dout. The replica line fires sae 0.4 ns later than the
plan's budget of 0.86 ns, so read access misses the 3.0 ns stretch row at ss. Its line carries 68 fF
of estimated wire, set before the 64-row column was drawn, where the drawn bit line has 51.3 fF;
with k = 3 this is the design point that the read-path mismatch run measured, so it was kept, and a
shorter replica delay waits for that run on the drawn column.

### Model

benches/model.py takes `--rows 64`, and then simulates the variant's blocks: the loads of the
extracted 64-row column, the controller and row_decoder64 with the replica and the column loads on
every line, the cell on the 64-row bit line, and the extracted column's sense delay. The model
(rtl/bacsen_model.sv with WORDS = 64) then runs pattern64's cycles. At tt on commit 2fbe4b1 with the
bench of commit 396713c it gave 1.983 ns against pattern64's 2.054 ns, 3.5% apart, in 5.6 CPU
minutes, and the CI run of commit 396713c gave the same two figures.

### Read margin on the drawn 64-row column

Once the 64-row column was drawn, readpath64 takes the extracted column with its own bit-line wire
(commit 035255d) in place of the schematic with 68 fF of estimate. `signoff sim
signoff/bacsen64.toml readpath64 --corner ss --samples 100 -j 1` on that commit (build/readpath64/ss)
and the same at fs with `-j 6` (build/readpath64/fs) had finished 51 seeds at ss and 18 at fs when
the figures below were read with `benches/readpath_stats.py` over the finished samples. No sample
failed and no read was wrong. Both runs were still going, and their remaining seeds are not recorded.

| Corner | Seeds | Word line to sae | Differential high / low | Margin sigma high / low | Mean over sigma high / low |
|---|---|---|---|---|---|
| fs | 18 | 947 ps | 498.6 / 502.4 mV | 73.0 / 60.7 mV | 6.83 / 8.27 |
| ss | 51 | 1116 ps | 672.7 / 676.6 mV | 87.6 / 80.0 mV | 7.69 / 8.45 |

The runs were made again on commit 48e4c44, whose circuits and benches are those of commit 035255d:
`signoff sim signoff/bacsen64.toml readpath64 --corner ss --samples 100 -j 2` (build/readpath64/ss)
finished all 100 seeds, read with `benches/readpath_stats.py` as `make readpath64_mismatch` reads
them, and the same at fs with `-j 4` (build/readpath64/fs) was stopped after 1 h 37 min with seeds
1 to 45 and 47 finished, which were read by the same script from a copy of their logs. No sample
failed and no read was wrong. An fs sample took 4 to 11 CPU minutes, 7.9 on average, beside the other
runs, so the 100 fs seeds need about 13 CPU hours in all.

| Corner | Seeds | Word line to sae | Differential high / low | Margin sigma high / low | Mean over sigma high / low |
|---|---|---|---|---|---|
| fs | 46 of 100 | 945 ps | 492.1 / 488.4 mV | 75.1 / 68.1 mV | 6.57 / 7.16 |
| ss | 100 | 1115 ps | 667.9 / 667.0 mV | 91.0 / 80.8 mV | 7.34 / 8.26 |

At ss the 100 seeds hold 7.34, above 6. At fs the 46 seeds hold 6.57, and the remaining 54 are not
run.

pattern64 gives 854 mV at the far cell at ss against this bench's 673 mV at a lead 151 ps longer
(1267 against 1116 ps), and 669 mV at fs against 499 mV (1126 against 947 ps). The bench reads one cycle after the write, and its word line comes from a
buffer rather than the decoder, as with the 16-word bench, whose disagreement is listed in
signoff/pending.

### Cost in CI

`.ci/run` of commit 48e4c44, confined to two cores with nothing else running on the machine, took
105.1 minutes of wall time and 202.5 CPU minutes (README, Cost of CI), against 100 and 190 aimed
at with the variant. The 16-word pattern at five corners took 86.6 CPU minutes of it and pattern64
46.2 (8.9, 8.9, 11.1, 8.4 and 8.9 at tt, ss, ff, sf and fs), the decoder bench 8.8 at tt and the
model's block simulations 4.3. The 16-word macro's own levers are in the section CI time above.

Three simulator levers were tried on pattern64 and the decoder bench at tt. Each line of a table
is one `signoff sim` of commit 48e4c44 with only the [spice] options of a copy of
signoff/bacsen64.toml changed, and the runs of a table ran side by side, with seven or eight
ngspice runs on the machine, so their CPU minutes are high against CI's and only compare with each
other. None was taken.

| pattern64 at tt | CPU minutes | Read access | Write time | Far-cell differential | Race margin | Close after sae |
|---|---|---|---|---|---|---|
| As in CI (reltol=1e-3, trapezoidal, trtol 7) | 14.0 | 2.0541 ns | 0.37087 ns | 977.9 mV | 8.949 | 0.3161 ns |
| Gear integration (method=gear) | 15.3 | 2.0477 ns | 0.37844 ns | 964.6 mV | 8.594 | 0.3248 ns |
| trtol=10 | 13.5 | 2.0582 ns | 0.37623 ns | 977.8 mV | 8.339 | 0.3182 ns |

| decoder64 at tt | CPU minutes | sae after done | wd_en to wl1 | Lines wrong |
|---|---|---|---|---|
| As in CI | 17.7 | 0.3011 ns | 0.7972 ns | 0 |
| Gear integration | 21.3 | 0.2927 ns | 0.8078 ns | 0 |
| trtol=10, run later beside six runs | 13.1 | 0.3011 ns | 0.8134 ns | 0 |
| As in CI, run again beside the same six runs | 13.2 | 0.3011 ns | 0.7972 ns | 0 |

Gear integration costs 9% more on pattern64 and 20% more on the decoder. trtol=10 saves 4% on
pattern64 and moves the race margin by 6.8%, over the 1% that a lever may move a figure, and saves
nothing on the decoder while moving wd_en to wl1 by 2%. The
earlier levers were a 100 ps step on pattern64, which saved 9% and moved the figures by up to 2%
(its run folder and commit were not recorded), and a 250 ps step on the decoder, which took 11.0
CPU minutes at tt and moved sae_after_done_ns by 7% (Row decoder, above). ngspice's device bypass
(bypass=1) was tried on one offset transient of readpath64 at fs (commit 2af1355, seed 1): it took
976 Newton iterations for the 298 time points where the default took 871, so it was not tried on
the whole-macro benches.

pattern64's 22 cycles are the fewest that write and read the eight words and both values in the near
and the far row, and the decoder bench's 128 cycles are each address written and read once, so
neither can be cut without leaving a check out. The variant's part of CI therefore stays at about 60
CPU minutes, and CI at about 105 minutes on two cores; this is listed in signoff/pending.
