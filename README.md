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
2026-12-25 in a clean clone of commit affd8af, with an empty HOME. Every whole-macro figure
(write-then-read, read access, write time, bit-line differential, race margin, power) comes from
the macro with the extracted column in all sixteen places, the controller as its routed netlist
with the extracted wire and the kit's extracted cell layouts, and the decoder and write drivers as
schematics with junction areas and estimated wire. signoff labels such a mixed netlist "on the
schematic", because some of its blocks have no layout. The offset sigma and the read SNM come from
the sense amplifier and the bitcell schematics alone, and the two offset means from the amplifier
inside the extracted column. The model's figure comes from the real-number model with its stage
figures simulated at tt, and the controller's slack and violations from the stock flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write-then-read of all 16 words, bits wrong, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Write-then-read of all 16 words, bits wrong, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Read access, clock edge to valid output, extracted column | at most 3 | 2.2461 | ns | ss | 1.0725 | 2.2461 | met on the schematic |
| Write time, word line at 50% to flipping storage node at 90% of supply | at most 1.5 | 0.6237 | ns | ss | 0.2535 | 0.6237 | met on the schematic |
| Sense-amplifier input offset sigma, untrimmed | at most 12 | 6.3345 | mV | tt, sigma of 30 samples | 6.3345 | 6.3345 | met on the schematic |
| Bit-line differential at sense enable, extracted column | at least 72 | 307.21 | mV | fs | 307.21 | 647.37 | met on the schematic |
| Read static noise margin, WL1, WL2 and bridge line on, bit lines precharged | at least 150 | 183.66 | mV | ss temp=-40 | 183.66 | 445.71 | met on the schematic |
| Supply power, alternating write and read of opposite data at 100 MHz | at most 1 | 1.0041 | mW | tt | 1.0041 | 1.0041 | missed on the schematic |
| Array leakage, fast corner, 125 C | at most 1 | 0.44717 | uA | ff temp=125 | 0.44717 | 0.44717 | met on the schematic (stretch) |
| Read access at typical, transistors, for the model comparison | no limit | 1.538 | ns | tt | 1.538 | 1.538 | measured on the schematic (stretch) |
| Read access at typical, real-number model with parameters from block simulations | no limit | 1.491 | ns | tt | 1.491 | 1.491 | measured on the schematic (stretch) |
| Controller self-checking bench around the macro model, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller setup slack, slow corner, 5% derate | at least 0 | 0 | ns | tt | 0 | 0 | met |
| Controller hold slack, slow corner, 5% derate | at least 0 | 0.0305 | ns | tt | 0.0305 | 0.0305 | met |
| Controller setup slack, fast corner, 5% derate | at least 0 | 0 | ns | tt | 0 | 0 | met |
| Controller hold slack, fast corner, 5% derate | at least 0 | 0.0203 | ns | tt | 0.0203 | 0.0203 | met |
| Controller routed by the stock flow, design-rule violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sense-amplifier input offset mean after a read of 0, inside the extracted column | at least -3, at most 3 | -0.10938 | mV | tt, mean of 30 samples | -0.10938 | -0.10938 | met on the schematic |
| Sense-amplifier input offset mean after a read of 1, inside the extracted column | at least -3, at most 3 | -0.34115 | mV | tt, mean of 30 samples | -0.34115 | -0.34115 | met on the schematic |
| Race margin of the captured inputs and word lines, in delays of the decoder's own inverters | at least 2 | 4.7344 | inverter delays | ss | 4.7344 | 15.351 | met on the schematic |

The run ended `SIGNOFF OPEN`: every row is met but the supply power, 1.004 mW at tt against 1 mW,
which stands in `signoff/pending`. A read costs 12.52 pJ (columns 7.47, decoder 3.10, controller
1.95, write drivers 0.00) and a write 7.45 pJ (columns 1.94, decoder 2.91, controller 1.88, write
drivers 0.72), from the power bench's split in the same run. The latch capture took the controller
from 2.20 and 2.77 pJ to 1.95 and 1.88 pJ a read and a write, and the levers tried are in
doc/design_notes.md (Supply power by block). The controller's slow setup slack, unmet before, is
met: every bound of the flow's constraints now comes from a transistor figure at its corner.

The pattern bench also prints the read path of its last read at the far column, the lead from word
line to sae (the smaller of the near and the far column, over every read), and the race margin: the
smaller of the margin from the last captured output or predecode line to en_s rising, and the
margin from every word line below 10% of vdd with wd_en off to the first captured output moving
after clk falls. The race_margin row counts it in delays of the decoder's own inverters (twice the
margin over the delay of the pair from acc to en_s). The same CI run gave:

| Corner | Read access | clk to acc | acc to en_s | en_s to WL | WL to sae | sae to dout | Lead | Differential | Race margin | Inverter delays | pre_n to wd_en |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.538 ns | 0.41 ns | 0.12 ns | 0.28 ns | 0.17 ns | 0.52 ns | 0.167 ns | 480 mV | 0.617 ns | 10.4 | 0.218 ns |
| ss | 2.246 ns | 0.63 ns | 0.17 ns | 0.41 ns | 0.25 ns | 0.75 ns | 0.248 ns | 370 mV | 0.406 ns | 4.7 | 0.315 ns |
| ff | 1.073 ns | 0.29 ns | 0.09 ns | 0.20 ns | 0.14 ns | 0.36 ns | 0.131 ns | 647 mV | 0.658 ns | 15.4 | 0.155 ns |
| sf | 1.834 ns | 0.48 ns | 0.14 ns | 0.33 ns | 0.23 ns | 0.65 ns | 0.218 ns | 534 mV | 0.524 ns | 7.3 | 0.273 ns |
| fs | 1.870 ns | 0.52 ns | 0.14 ns | 0.33 ns | 0.21 ns | 0.65 ns | 0.200 ns | 307 mV | 0.628 ns | 8.8 | 0.263 ns |

Read access at ss fell from 2.893 ns to 2.246 ns with the latch capture, within the plan's goal of
2.6 ns. The lead at ss and fs is above what 6 sigma over mismatch needs for a written cell (215 ps
at ss and 179 ps at fs, from `make readpath_mismatch` on the extracted column, recorded in
doc/design_notes.md). In every third cycle of the pattern the inputs arrive 0.79 ns before the edge,
5 ps past the worst setup time (0.795 ns at ss, 0.80 ns in the datasheet), and in the cycle after
the next they change the hold time (0.27 ns) after it.

The drawn column alone, in `signoff run signoff/column.toml` of the same CI run, ended `SIGNOFF
PASS`: DRC (the kit's KLayout deck and Magic's rules, antennas and density not run), LVS and its
row, both values written and read back in its first and last cell with no bit wrong at all five
corners, on the extracted netlist. Its planted layout fault (a via left out at the amplifier's tail)
was caught by LVS. The macro's three planted faults were caught by their rows: the sense
amplifier's input pair at W = 2 um and L = 0.15 um by the offset row, the bitcell's access devices
at twice the minimum width by the read SNM row, and the controller's clock gate fed from a flopped
copy of en by the controller's bench.

### Cost of CI

That `.ci/run` took 65.4 minutes of wall time and 236.9 CPU minutes (user 14,119 s and system 98 s
under /usr/bin/time -v, children included) on an 8-core machine (nproc 8) with nothing else
running, with pytest on eight workers and signoff on five jobs. That is over the 150 CPU minutes
that a two-core machine can spend within CI's limit, and the budget stands in `signoff/pending`. The
split below comes from the kernel's process accounting of the same run: each make target's process
tree, and each ngspice process of a deck bench matched to the run folder whose log closed with it.

| Part | CPU minutes | Wall minutes |
|---|---|---|
| `make ctrl` (synthesis, the stock flow, the cell extraction) | 1.2 | 1.2 |
| pytest, 283 tests on eight workers | 28.0 | 4.5 |
| `signoff run signoff/bacsen.toml` | 204.5 | 59.1 |
| of which pattern, five corners | 135.2 | about 30 a run |
| of which power, tt | 24.8 | 24.8 |
| of which offset_column, 30 samples | 19.8 | |
| of which offset, 30 samples | 4.9 | |
| of which the offset fault, 30 samples | 7.9 | |
| of which snm, model, leakage, ctrl_flow, ctrl_bench, ctrl_reset | 11.9 | |
| `signoff run signoff/column.toml` | 2.6 | 0.6 |

A pattern run of the latch capture takes about 27 CPU minutes with five beside it, against 22 for
the 41-cycle pattern of the flop design, although it has 35 cycles. The power run took 24.8 minutes
against about 10 on the flop design. Each whole-macro run holds about 3.8 GB, which is why
`make test` runs signoff with five jobs.

## Layout

The column is drawn by one Magic script a block in layout/ (bitcell, precharge, sense amplifier, and
the column that places them), under the kit's logic rules. `make layout` writes
build/layout/column.gds. The bitcell is drawn once and placed sixteen times with shared bit lines in
metal 2, and wl1, wl2, br, pre_n and sae run across in metal 1 with one contact a cell. In the sense
amplifier the input pair and the latch nFETs each sit in a common-centroid strip with dummies at
both ends.

| Item | Size |
|---|---|
| Bitcell | 4.52 um by 2.84 um, 12.84 um2 |
| Column pitch | 4.52 um |
| Column | 4.52 um by 94.905 um, 428.97 um2 |
| Sense amplifier | 4.52 um by 42.72 um |

![column layout](doc/column.png)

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
| `make layout` | draws the column in Magic and writes build/layout/column.gds |
| `make readpath_mismatch` | writes the far cell, then samples its read against each sample's own amplifier offset, 100 seeds at fs and ss, outside CI |
| `make ctrl_bench` | runs the controller's self-checking testbench around the model in Icarus |
| `make model_timing` | runs the model bench at the five corners and types out rtl/bacsen_timing.svh, outside CI |
| `make datasheet_runs`, `make datasheet_sweep`, `make datasheet_plots` | make the runs behind the datasheet's plots and draw them into doc/, outside CI |
| `$PYTHON_EXE layout/plot.py` | draws doc/column.png and doc/bitcell.png from the GDS |

`.ci/run` installs what the checks use and calls `make test`.

## Files

| Path | Contents |
|---|---|
| circuits/bitcell.spice, row_decoder.spice, precharge.spice, write_driver.spice, sense_amp.spice | hand-written blocks, except the sixteen regular row instances at the end of row_decoder.spice, which were typed out by a one-off edit that is not kept |
| circuits/column.spice, bacsen.spice, bacsen_split.spice | typed out by scripts/gen_macro.py; bacsen_split is the macro with a supply port for each block (vdd_controller, vdd_decoder, vdd_column, vdd_write_driver), which the power bench drives from a source of its own |
| rtl/bacsen_ctrl.sv | controller |
| rtl/bacsen_model.sv | real-number model of the macro, around the controller |
| rtl/bacsen_timing.svh | the model's timing at each corner, typed out by scripts/model_timing.py |
| scripts/synth_ctrl.tcl, scripts/ctrl_flow.py, flow/ | Yosys synthesis, and the stock flow's configuration, constraints and timing script |
| scripts/extract_cells.py, scripts/ctrl_spice.py | the kit's cell layouts extracted by Magic, and the SPICE view of the routed netlist on them |
| benches/pattern.sp, power.sp, leakage.sp, waves.sp | typed out by scripts/gen_benches.py |
| benches/snm.py, offset.sp, offset_column.sp, column.sp, readpath.sp, periphery.sp, ctrl_reset.*, ctrl_bench.*, model.py, model_pattern.sv | hand-written benches |
| scripts/datasheet_plots.py | the datasheet's plots |
| benches/readpath_stats.py | statistics of the read-path mismatch run |
| layout/ | Magic scripts of the column's blocks, and plot.py for the layout pictures |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| signoff/ | configuration, the locked limits and the pending list |
| doc/datasheet.md | datasheet |
| doc/design_review.rst, doc/design_notes.md | review findings and design failures met |
