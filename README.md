# Bacsen

Bacsen is a 16-word by 16-bit single-port synchronous SRAM macro for SKY130 (sky130_fd_pr nfet_01v8
and pfet_01v8, 1.62 to 1.98 V, -40 to 125 C, 100 MHz). Its bitcell is the bridged eight-transistor
cell: two bridging nFETs on a row line of their own cut the inverter feedback during a write, so the
bit lines drive two gate capacitances and never fight a pull-up. One word is one row, so every access
reads or writes all 16 columns. The circuits are hand-written SPICE, and the controller is
synthesizable SystemVerilog, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow. Every
circuit figure below comes from transistor-level simulation in ngspice. The bit-line column (sixteen
cells, precharge and sense amplifier) is drawn in Magic, and every whole-macro bench simulates its
extraction in all sixteen places. A real-number SystemVerilog model of the macro
(rtl/bacsen_model.sv) serves chip-level simulation, and doc/datasheet.md is the datasheet.

## Block diagram

```
 clk rst_n en we addr[3:0] din[15:0]
        |
 +---------------+  addr_q rd wr acc  +------------------------------------------+
 | bacsen_ctrl   |------------------->| row_decoder                              |
 | input latches |                    | NAND2 predecode, en_s from acc,          |
 | open while    |<-------------------| row NOR3 gates, wl1/wl2/br drivers,      |
 | clk and pre_n |       pre_n        | delay chains -> sae, pre_n, wd_en        |
 | are low       |                    +------------------------------------------+
 +---------------+                      | wl1[15:0] wl2[15:0] br[15:0]  | pre_n sae wd_en
        | din_q[15:0]                   v                               v
        v
 +--------------+  bl, blb   +-----------------------------------------------+
 | write_driver |<---------->| column x16: precharge, 16 bitcells, sense_amp |--> dout[15:0]
 |     x16      |            +-----------------------------------------------+
 +--------------+
```

The controller captures addr, din and the command in the kit's reset latches, which are open only
while clk is low and the precharge is on (pre_n low, from the far column), and the rising edge of
clk closes them. The captured address settles in the predecoders during the precharge, so en_s
follows acc by two inverters and there is no race between the address and the enable at the edge.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | Rising edge closes the capture of addr, din, en and we and starts the access |
| rst_n | input | 1 | Asynchronous reset of the controller, active low |
| en | input | 1 | Access enable, active high |
| we | input | 1 | 1 writes din, 0 reads |
| addr | input | 4 | Word address |
| din | input | 16 | Write data |
| dout | output | 16 | Read data, held until the next read |
| vdd, vss | supply | | 1.62 to 1.98 V |

## Results

The table is the spec/table.md of the `signoff run signoff/bacsen.toml` that `.ci/run` made on
2026-12-26 in a clean clone of commit 74d08a3, with an empty HOME, confined to two cores; the
`.ci/run` of commit 48e4c44 described under Cost of CI gave the same table. Every
whole-macro figure (write-then-read, read access, write time, bit-line differential, race margin,
power) comes from the macro with the extracted column in all sixteen places, the controller as its
routed netlist with the extracted wire and the kit's extracted cell layouts, and the decoder and
write drivers as schematics with junction areas and estimated wire. signoff labels such a mixed
netlist "on the schematic", because some of its blocks have no layout. The offset sigma and the
read SNM come from the sense amplifier and the bitcell schematics alone, and the two offset means
from the amplifier inside the extracted column. The model's figure comes from the real-number model
with its stage figures simulated at tt, and the controller's slack and violations from the stock
flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write-then-read of all 16 words, bits wrong, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Write-then-read of all 16 words, bits wrong, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Read access, clock edge to valid output, extracted column | at most 3 | 2.2745 | ns | ss | 1.0972 | 2.2745 | met on the schematic |
| Write time, word line at 50% to flipping storage node at 90% of supply | at most 1.5 | 0.62345 | ns | ss | 0.25383 | 0.62345 | met on the schematic |
| Sense-amplifier input offset sigma, untrimmed | at most 12 | 8.8487 | mV | tt, sigma of 30 samples | 8.8487 | 8.8487 | met on the schematic |
| Bit-line differential at sense enable, extracted column | at least 72 | 338.71 | mV | fs | 338.71 | 747.89 | met on the schematic |
| Read static noise margin, WL1, WL2 and bridge line on, bit lines precharged | at least 150 | 183.66 | mV | ss temp=-40 | 183.66 | 445.71 | met on the schematic |
| Supply power, alternating write and read of opposite data at 100 MHz | at most 1 | 0.91978 | mW | tt | 0.91978 | 0.91978 | met on the schematic |
| Array leakage, fast corner, 125 C | at most 1 | 0.44717 | uA | ff temp=125 | 0.44717 | 0.44717 | met on the schematic (stretch) |
| Read access at typical, transistors, for the model comparison | no limit | 1.5602 | ns | tt | 1.5602 | 1.5602 | measured on the schematic (stretch) |
| Read access at typical, real-number model with parameters from block simulations | no limit | 1.513 | ns | tt | 1.513 | 1.513 | measured on the schematic (stretch) |
| Controller self-checking bench around the macro model, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller setup slack, slow corner, 5% derate | at least 0 | 0 | ns | tt | 0 | 0 | met |
| Controller hold slack, slow corner, 5% derate | at least 0 | 0.0305 | ns | tt | 0.0305 | 0.0305 | met |
| Controller setup slack, fast corner, 5% derate | at least 0 | 0 | ns | tt | 0 | 0 | met |
| Controller hold slack, fast corner, 5% derate | at least 0 | 0.0203 | ns | tt | 0.0203 | 0.0203 | met |
| Controller routed by the stock flow, design-rule violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sense-amplifier input offset mean after a read of 0, inside the extracted column | at least -3, at most 3 | -0.7487 | mV | tt, mean of 30 samples | -0.7487 | -0.7487 | met on the schematic |
| Sense-amplifier input offset mean after a read of 1, inside the extracted column | at least -3, at most 3 | -0.97396 | mV | tt, mean of 30 samples | -0.97396 | -0.97396 | met on the schematic |
| Race margin of the captured inputs and word lines, in delays of the decoder's own inverters | at least 2 | 4.696 | inverter delays | ss | 4.696 | 15.351 | met on the schematic |

The run ended `SIGNOFF PASS`, with every row met. The supply power is 0.920 mW at tt on one word,
row 5, written with 5AC3 and A53C in turn and read back after each write, its address unchanged;
accesses whose address changes also switch the predecoders and row drivers and draw more, which
the figure does not cover. A read costs
11.02 pJ (columns 6.19, decoder 2.87, controller 1.96, write drivers 0.00) and a write 7.37 pJ
(columns 1.83, decoder 2.91, controller 1.90, write drivers 0.73), from the power bench's split in
the same run, which adds up to 0.03% below avg_mw. The sense amplifier is sized to the 9 mV budget
of its offset sigma (input pair 2.4/0.5 um, latch nFETs 4.8/0.3 um, tail 4/0.15 um, 8.85 mV at tt),
which took a read from 12.57 to 11.02 pJ. The attempts and the power transient's stall on the way
are in doc/design_notes.md (Sense amplifier at the offset budget).

The pattern bench also prints the read path of its last read at the far column, the lead from word
line to sae (the smaller of the near and the far column, over every read), and the race margin: the
smaller of the margin from the last captured output or predecode line to en_s rising, and the
margin from every word line below 10% of vdd with wd_en off to the first captured output moving
after clk falls. The race_margin row counts it in delays of the decoder's own inverters (twice the
margin over the delay of the pair from acc to en_s). The same CI run gave:

| Corner | Read access | clk to acc | acc to en_s | en_s to WL | WL to sae | sae to dout | Lead | Differential | Race margin | Inverter delays | pre_n to wd_en |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.560 ns | 0.41 ns | 0.12 ns | 0.28 ns | 0.19 ns | 0.54 ns | 0.178 ns | 569 mV | 0.617 ns | 10.4 | 0.216 ns |
| ss | 2.275 ns | 0.63 ns | 0.17 ns | 0.41 ns | 0.26 ns | 0.79 ns | 0.250 ns | 421 mV | 0.406 ns | 4.7 | 0.315 ns |
| ff | 1.097 ns | 0.29 ns | 0.09 ns | 0.20 ns | 0.14 ns | 0.37 ns | 0.136 ns | 748 mV | 0.658 ns | 15.4 | 0.155 ns |
| sf | 1.858 ns | 0.48 ns | 0.14 ns | 0.33 ns | 0.23 ns | 0.67 ns | 0.219 ns | 592 mV | 0.524 ns | 7.3 | 0.273 ns |
| fs | 1.905 ns | 0.52 ns | 0.14 ns | 0.33 ns | 0.21 ns | 0.67 ns | 0.204 ns | 339 mV | 0.628 ns | 8.8 | 0.263 ns |

Read access at ss is 2.275 ns, within the plan's goal of 2.6 ns. The smaller amplifier decides
about 40 ps later at ss, and the differential at sae is larger (421 against 370 mV at ss in the CI
run of commit affd8af) on a bit line about 2 fF lighter.
The lead at ss and fs is above what 6 sigma over mismatch needs for a written cell with this
amplifier (226 ps at ss and 194 ps at fs, from 100 seeded samples at each corner of the read-path
bench on the extracted column, recorded in doc/design_notes.md). In every third cycle of the
pattern the inputs arrive 0.79 ns before the edge, 5 ps past the worst setup time (0.795 ns at ss,
0.80 ns in the datasheet), and in the cycle after the next they change the hold time (0.27 ns)
after it.

The drawn column alone, in `signoff run signoff/column.toml` of the same CI run, ended `SIGNOFF
PASS`: DRC (the kit's KLayout deck and Magic's rules, antennas and density not run), LVS and its
row, both values written and read back in its first and last cell with no bit wrong at all five
corners, on the extracted netlist. Its planted layout fault (a via left out at the amplifier's tail)
was caught by LVS. The macro's three planted faults were caught by their rows: the sense
amplifier's input pair at W = 1.2 um and L = 0.15 um by the offset row, the bitcell's access devices
at twice the minimum width by the read SNM row, and the controller's clock gate fed from a flopped
copy of en by the controller's bench.

A second `.ci/run`, on commit b08e3d4 under the same conditions, gave exactly the same table and
values.csv and ended `SIGNOFF PASS` on both configurations. A third, on commit 396713c with the
64-word variant (Cost of CI), gave the same table for signoff/bacsen.toml and ended `SIGNOFF PASS` on
all four configurations. Its commit adds the datasheet's runs and
plots, the model's timing typed out again (rtl/bacsen_timing.svh), the plot script's merging of
sweep runs with its tests, and documents. After it, one commit lets the model bench read its
word-line and sae driver sizes from circuits/row_decoder.spice in place of a copy. Its decks are
unchanged, tests/test_model.py passes, and the model bench at tt gave the same 1.513 ns. The other
commits after it change only documents.

### Cost of CI

`.ci/run` of commit 48e4c44, with the 64-word variant, in a clean clone with an empty HOME under
`taskset -c 0,1` (so nproc gave 2, pytest ran on two workers and signoff on two jobs), with nothing
else running on the machine, took 105.1 minutes of wall time and 202.5 CPU minutes (user 12,049 s
and system 98 s under /usr/bin/time -v, children included) and passed, every configuration ending
`SIGNOFF PASS`. It is over the 100 minutes of wall time and the 190 CPU minutes aimed at with the
variant, by 5% and 7%, and within the 120 minutes that a two-core CI machine allows; the gap is listed
in signoff/pending. The split below comes from a sampler that read each process's CPU time and
folder every 10 seconds, so runs shorter than that are missed in the CPU column.

| Part | Wall minutes | CPU minutes of its simulations |
|---|---|---|
| `make ctrl` and `make ctrl64` (synthesis, the stock flow, the cell extraction) | 1.7 | about 1 |
| pytest, 338 tests on two workers | 9.2 | 11.7 in ngspice |
| `signoff run signoff/bacsen.toml`, spec and faults | 58.1 | 101.9 |
| `signoff run signoff/bacsen64.toml`, spec | 32.8 | 60.1 |
| `signoff run signoff/column.toml` and `signoff/column64.toml` | 2.0 | 2.3 |

| Run | CPU minutes | Memory |
|---|---|---|
| 16-word pattern, tt, ss, ff, sf, fs | 19.1, 18.7, 20.2, 14.6, 14.0 | 3.82 GB each |
| pattern64 on the reduced deck, tt, ss, ff, sf, fs | 8.9, 8.9, 11.1, 8.4, 8.9 | 3.93 to 3.94 GB each |
| decoder64, tt | 8.8 | 2.10 GB |
| model64, tt (block simulations) | 4.3 | 3.42 GB |
| offset_column, 30 samples | 7.0 | 0.18 GB each |
| power, tt | 3.9 | 3.76 GB |

The earlier run of commit 396713c took 124.5 minutes and 243.5 CPU minutes under the same
confinement, while the whole variant's runs and the read-path mismatch run shared the other six
cores; no deck or circuit that CI runs changed between the two commits, so the 18% of wall time and
20% of CPU time between them is what those runs cost this one. The run of commit b08e3d4, without
the variant, took 70.3 minutes of wall time and 137.0 CPU minutes on a quiet machine.

The later run of commit 701c503, under the same confinement with nothing else running, passed with
every configuration ending `SIGNOFF PASS`, but took 200.5 minutes of wall time and 390.6 CPU
minutes (user 23,209 s and system 227 s), over the 120 minutes of a two-core CI machine. Its decks
and circuits are those of commit 48e4c44, and pytest alone took 20.0 minutes against 9.2, so that
machine (a virtual machine reporting an AMD EPYC at 2.0 GHz, with little time stolen by its host)
ran the same work about half as fast; the cause was not looked into further.

Each whole-macro run of the 16-word macro or of the reduced deck holds about 3.9 GB, so `make test`
runs at most five signoff jobs, and no more than there are cores. A run of the whole variant holds
10.6 GB.

## Layout

The column is drawn by one Magic script a block in layout/ (bitcell, precharge, sense amplifier, and
the column that places them), under the kit's logic rules. `make layout` writes
build/layout/column.gds and, from the same script with 64 rows, build/layout/column64.gds for the
64-word variant. The bitcell is drawn once and placed sixteen times with shared bit lines in
metal 2, and wl1, wl2, br, pre_n and sae run across in metal 1 with one contact a cell. In the sense
amplifier the input pair and the latch nFETs each sit in a common-centroid strip with dummies at
both ends.

| Item | Size |
|---|---|
| Bitcell | 4.52 um by 2.84 um, 12.84 um2 |
| Column pitch | 4.52 um |
| Column | 4.52 um by 94.905 um, 428.97 um2 |
| 64-row column | 4.52 um by 239.625 um, 1083.1 um2 |
| Sense amplifier | 4.52 um by 42.72 um |

![column layout](doc/column.png)

## 64-word variant

bacsen64 holds 64 words of 16 bits on the same bitcell, column pitch, precharge, sense amplifier,
write driver and controller. A fixed delay chain cannot follow a bit line 2.8 times as heavy across
the corners, so sae comes from a replica bit line. Its netlist, circuits/bacsen64.spice, is typed out
by the same generator as the 16-word macro with the row count as the parameter.

| Block | Change from the 16-word macro |
|---|---|
| bacsen_ctrl64 | rtl/bacsen_ctrl.sv with ADDR_BITS = 6, through the same flow script |
| row_decoder64 | Two 3-to-8 NAND3 predecoders and 64 rows; sae from the replica's done; the read word lines and the replica word line close from the sae driver; the tracking chain keeps only the write window and the bridge release |
| replica | A replica bit line loaded by 64 cells, three of which are replica cells that open on the replica word line; its own precharge; an inverter to done |
| column64 | The drawn column with 64 rows and seven tap rows |

```
 clk rst_n en we addr[5:0] din[15:0]
        |
 +---------------+  addr_q rd wr acc  +---------------------------------+  rwl  +---------+
 | bacsen_ctrl64 |------------------->| row_decoder64                   |------>| replica |
 |               |<-------------------| NAND3 predecode, 64 rows,       |<------| 3 of 64 |
 +---------------+       pre_n        | sae from done, read WL close    | done  +---------+
        | din_q[15:0]                 +---------------------------------+
        v                               | wl1/wl2/br[63:0]     | pre_n sae wd_en
 +--------------+  bl, blb   +-------------------------------------------------+
 | write_driver |<---------->| column64 x16: precharge, 64 bitcells, sense_amp |--> dout[15:0]
 |     x16      |            +-------------------------------------------------+
 +--------------+
```

The ports are those of the 16-word macro with addr six bits wide, and the inputs must arrive 0.85 ns
before the clock edge, against 0.80 ns for the 16-word macro.

### Results of the variant

CI does not run the whole variant at every corner. It runs pattern64 on a reduced deck at all five
corners: the controller, row_decoder64, the replica, the extracted 64-row column in columns 0 and 15
with their write drivers, and the other fourteen columns as the load that one drawn column presents
on each row line and strobe. The table is the spec/table.md of `signoff run signoff/bacsen64.toml`
in the `.ci/run` of commit 48e4c44 described under Cost of CI; the `.ci/run` of commit 396713c gave
the same table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 64-word macro: write-then-read, bits wrong, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 64-word macro: write-then-read, bits wrong, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 64-word macro: bit-line differential at sense enable, extracted column | at least 72 | 669.11 | mV | fs | 669.11 | 1205 | met on the schematic |
| 64-word macro: write time, word line at 50% to flipping storage node at 90% of supply | at most 1.5 | 0.59615 | ns | ss | 0.256 | 0.59615 | met on the schematic |
| 64-word macro: read access, clock edge to valid output, extracted column | at most 3 | 3.3842 | ns | ss | 1.4258 | 3.3842 | missed on the schematic (stretch) |
| 64-word macro: race margin of the captured inputs and word lines, in delays of the decoder's own inverters | at least 2 | 2.4729 | inverter delays | ss | 2.4729 | 13.489 | met on the schematic |
| 64-word macro: read word line falling through 50% after sae rises through 50% | at least 0 | 0.2256 | ns | ff | 0.2256 | 0.5007 | met on the schematic |
| 64-word row decoder alone: lines wrong over every address and both commands | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 64-word controller setup slack, slow corner, 5% derate | at least 0 | 0 | ns | tt | 0 | 0 | met |
| 64-word controller hold slack, slow corner, 5% derate | at least 0 | 0.018 | ns | tt | 0.018 | 0.018 | met |
| 64-word controller setup slack, fast corner, 5% derate | at least 0 | 0 | ns | tt | 0 | 0 | met |
| 64-word controller hold slack, fast corner, 5% derate | at least 0 | 0.0148 | ns | tt | 0.0148 | 0.0148 | met |
| 64-word controller routed by the stock flow, design-rule and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| 64-word macro: read access at typical, real-number model with parameters from block simulations | no limit | 1.983 | ns | tt | 1.983 | 1.983 | measured on the schematic (stretch) |
| 64-word macro: read access at typical, reduced deck | no limit | 2.0541 | ns | tt | 2.0541 | 2.0541 | measured on the schematic (stretch) |

The model's read access at tt is 3.5% from pattern64's (1.983 against 2.054 ns), within the 10% goal.

The run ended `SIGNOFF PASS`. Read access is a stretch row at 3.0 ns and is missed at ss, where the
replica fires sae 1.27 ns after the far word line and the far cell's differential is 0.85 V. The
decoder bench runs in CI at tt only. It ran at all five corners outside CI on commit a967024 (`signoff
sim signoff/bacsen64.toml decoder64 --corner C`, what `make decoder64_corners` runs) with no line wrong. pattern64 at each corner gave:

| Corner | Bits wrong | Read access | clk to acc | acc to en_s | en_s to WL | WL to sae | sae to dout | Write time | Far-cell differential | WL close after sae | Race margin, inverter delays |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2.054 ns | 0.42 ns | 0.12 ns | 0.28 ns | 0.70 ns | 0.52 ns | 0.371 ns | 978 mV | 0.316 ns | 8.9 |
| ss | 0 | 3.384 ns | 0.65 ns | 0.18 ns | 0.41 ns | 1.27 ns | 0.75 ns | 0.596 ns | 854 mV | 0.501 ns | 2.5 |
| ff | 0 | 1.426 ns | 0.30 ns | 0.09 ns | 0.20 ns | 0.48 ns | 0.35 ns | 0.256 ns | 1205 mV | 0.226 ns | 13.5 |
| sf | 0 | 2.419 ns | 0.49 ns | 0.15 ns | 0.33 ns | 0.79 ns | 0.64 ns | 0.443 ns | 939 mV | 0.379 ns | 5.2 |
| fs | 0 | 2.853 ns | 0.52 ns | 0.15 ns | 0.35 ns | 1.13 ns | 0.64 ns | 0.482 ns | 669 mV | 0.417 ns | 7.0 |

After commit 396713c one commit changed a bench, benches/readpath64.sp, which now takes the drawn
column's own bit-line wire; no row reads it, so CI does not run it. pattern64 gave the same figures
at every corner in the `.ci/run` of commit 48e4c44, and the commits after that one change documents
and signoff/pending.

The drawn 64-row column alone, in `signoff run signoff/column64.toml` of the same CI run, ended
`SIGNOFF PASS`: DRC, LVS and its row, both values written and read back in its first and last cell
at all five corners on the extracted netlist.

`make bacsen64_whole` runs the same pattern on the whole variant, all sixteen columns extracted, outside
CI. At tt on commit 396713c (`signoff sim signoff/bacsen64.toml pattern64_whole --corner tt -j 2
--out build/bacsen64_whole`) it gave no bit wrong over all sixteen columns, read access 2.053 ns,
write time 0.373 ns, 958 mV at the far cell when sae fired (949 mV the least over every read), a race
margin of 8.86 inverter delays and the word lines closing 0.336 ns after sae. The run took 56.8 CPU
minutes and held 10.6 GB, beside the CI run, which had two other cores. At ss on the same commit (`--corner ss --out
build/bacsen64_whole_ss`) it gave no bit wrong, read access 3.359 ns (the stretch row missed, as on
the reduced deck), write time 0.609 ns, 835 mV at the far cell (784 mV the least over every read), a
race margin of 2.47 inverter delays and the word lines closing 0.539 ns after sae, in 56.6 CPU
minutes and 10.6 GB. At fs on commit 48e4c44 (`--corner fs --out build/bacsen64_whole_fs`, beside six
read-path runs) it gave no bit wrong, read access 2.832 ns, write time 0.479 ns, 659 mV at the far
cell (616 mV the least over every read), a race margin of 7.01 inverter delays and the word lines
closing 0.443 ns after sae, in 59.4 CPU minutes and 10.6 GB. The whole variant was not run at ff or sf.

### Area and cost of the variant

| Item | Size |
|---|---|
| 64-row column | 4.52 um by 239.625 um, 1083.1 um2 |
| Column array, 16 columns | 72.32 um by 239.625 um, 17,330 um2 |
| Controller, placed and routed | 648.1 um2 of standard cells |

The decoder, the replica column and the write drivers have no layout, so the variant's area is not
known. A pattern64 run on the reduced deck holds 3.9 GB and took 8.4 to 11.1 CPU minutes a corner in
the two-core CI run of commit 48e4c44 (Cost of CI), against an aim of about 8 that is listed in
signoff/pending with the levers tried (design notes, 64-word variant, Cost in CI). The
whole variant holds about 10.6 GB.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice, Yosys (with read_slang), OpenROAD with the OpenROAD flow scripts in `FLOW_HOME`, Icarus Verilog, Magic, Netgen,
KLayout, Python 3 with pytest, pytest-xdist and matplotlib, and the sky130A kit under
`PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

| Command | Does |
|---|---|
| `make` | builds the controller's SPICE view and runs the pattern bench at tt, printing its figures |
| `make ctrl` | synthesizes the controller, places and routes it with the stock flow, extracts the kit cells it uses, and writes build/ctrl/bacsen_ctrl.spice |
| `make test` | runs every pytest test on every core, then `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending` |
| `make generated` | types out the regular netlists and benches again from their scripts |
| `make layout` | draws the 16-row and 64-row columns in Magic and writes build/layout/column.gds and column64.gds |
| `make ctrl64` | the same for the 64-word controller, into build/ctrl64/bacsen_ctrl64.spice |
| `make decoder64_corners` | runs the 64-word decoder bench at all five corners, outside CI |
| `make readpath64_mismatch` | samples the 64-row column's far cell, written first, with sae from the replica, 100 seeds at fs and ss, outside CI |
| `make bacsen64_whole` | runs the variant's pattern on the whole variant, at tt or at the corners given by BACSEN64_CORNERS (two jobs at most), outside CI |
| `make readpath_mismatch` | writes the far cell, then samples its read against each sample's own amplifier offset, 100 seeds at fs and ss, outside CI |
| `make ctrl_bench` | runs the controller's self-checking testbench around the model in Icarus |
| `make model_timing` | runs the model bench at the five corners and types out rtl/bacsen_timing.svh, outside CI |
| `make datasheet_runs`, `make datasheet_sweep`, `make datasheet_plots` | make the runs behind the datasheet's plots and draw them into doc/, outside CI |
| `$PYTHON_EXE layout/plot.py` | draws doc/column.png, doc/column64.png and doc/bitcell.png from the GDS |

`.ci/run` installs what the checks use and calls `make test`.

## Files

| Path | Contents |
|---|---|
| circuits/bitcell.spice, row_decoder.spice, precharge.spice, write_driver.spice, sense_amp.spice | hand-written blocks, except the sixteen regular row instances at the end of row_decoder.spice, which were typed out by a one-off edit that is not kept |
| circuits/row_decoder64.spice, replica.spice | the 64-word variant's decoder and replica column, hand-written except for their regular row and cell instances |
| circuits/column64.spice, bacsen64.spice, bacsen64_reduced.spice | typed out by scripts/gen_macro.py: the 64-row column, the whole variant, and the variant with columns 0 and 15 only and the others as their loads |
| circuits/column.spice, bacsen.spice, bacsen_split.spice | typed out by scripts/gen_macro.py; bacsen_split is the macro with a supply port for each block (vdd_controller, vdd_decoder, vdd_column, vdd_write_driver), which the power bench drives from a source of its own |
| rtl/bacsen_ctrl.sv | controller, with its address width as a parameter (4, or 6 for the variant) |
| rtl/bacsen_model.sv | real-number model of the macro, around the controller, with the word count as a parameter |
| rtl/bacsen_timing.svh | the model's timing at each corner, typed out by scripts/model_timing.py |
| scripts/synth_ctrl.tcl, scripts/ctrl_flow.py, flow/ | Yosys synthesis, and the stock flow's configuration, constraints and timing script |
| scripts/extract_cells.py, scripts/ctrl_spice.py | the kit's cell layouts extracted by Magic, and the SPICE view of the routed netlist on them |
| benches/pattern.sp, power.sp, leakage.sp, waves.sp, pattern64.sp, pattern64_whole.sp | typed out by scripts/gen_benches.py |
| benches/decoder64.sp, decoder64_check.py, column64.sp, column_loads.sp, readpath64.sp, replica_ratio.sp | the variant's hand-written benches, except the regular load lines of decoder64.sp |
| benches/snm.py, offset.sp, offset_column.sp, column.sp, column64.sp, readpath.sp, periphery.sp, ctrl_reset.*, ctrl_bench.*, model.py, model_pattern.sv | hand-written benches |
| scripts/datasheet_plots.py | the datasheet's plots |
| benches/readpath_stats.py | statistics of the read-path mismatch run |
| layout/ | Magic scripts of the column's blocks, and plot.py for the layout pictures |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| signoff/ | configuration, the locked limits and the pending list |
| doc/datasheet.md | datasheet |
| doc/design_review.rst, doc/design_notes.md | review findings and design failures met |
