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

**Whole-macro runs killed for memory.** Each device of the kit's continuous models carries its own
model copy, about 1.6 MB, so one whole-macro run holds about 3.5 GB. A CI run with five pattern
corners and the power bench beside two more pattern runs was killed by the kernel at sf. `make test`
now runs signoff with five jobs at most.

## Runs outside CI

The offset bench was run with 30 seeded mismatch samples at ss and fs as well as at tt
(`signoff sim signoff/bacsen.toml offset --corner ss --samples 30`, and likewise for fs), on the
sense amplifier of commit 4b45774. The sigma was 7.23 mV at ss and 8.04 mV at fs, against 10.09 mV at
tt, where the row is judged.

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

The design has no resistors, so the crossing of passives against transistors has nothing to cross.

### Bench failures

**No column bench could run.** signoff/column.toml named only circuits/column.spice as the column's
schematic, so signoff found no bitcell, precharge or sense_amp below it and voided the run. The
configuration now lists the three child schematics. The write driver is not part of the column and
is included by the decks themselves.

**Differential measure.** ngspice's meas inside .control rejects v(bl,blb), so the decks make the
difference as a vector after each transient and measure that vector.

**Figure names.** echo cannot join a variable to the text after it, so the per-lead figures of the
read-path bench end with the lead (margin_high_mv_lead80).
