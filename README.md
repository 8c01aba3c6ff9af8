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
 +--------------+  addr_q rd wr acc   +------------------------------------------+
 | bacsen_ctrl  |-------------------->| row_decoder                              |
 | input flops, |                     | NAND2 predecode, settle delay -> en_s,    |
 | clock gate   |                     | row NOR3 gates, wl1/wl2/br drivers,       |
 +--------------+                     | delay chains -> sae, pre_n, wd_en         |
        | din_q[15:0]                 +------------------------------------------+
        |                               | wl1[15:0] wl2[15:0] br[15:0]  | pre_n sae wd_en
        v                               v                               v
 +--------------+  bl, blb   +-----------------------------------------------+
 | write_driver |<---------->| column x16: precharge, 16 bitcells, sense_amp |--> dout[15:0]
 |     x16      |            +-----------------------------------------------+
 +--------------+
```

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | Rising edge registers addr, din, en and we |
| rst_n | input | 1 | Asynchronous reset of the controller, active low |
| en | input | 1 | Access enable, active high |
| we | input | 1 | 1 writes din, 0 reads |
| addr | input | 4 | Word address |
| din | input | 16 | Write data |
| dout | output | 16 | Read data, held until the next read |
| vdd, vss | supply | | 1.62 to 1.98 V |

## Results

The table is the spec/table.md of the `signoff run signoff/bacsen.toml` that `.ci/run` made on
2026-12-25 in a clean clone of commit 40e9393. Every whole-macro figure (write-then-read, read
access, write time, bit-line differential, power) comes from the macro with the extracted column in
all sixteen places, the controller as its routed netlist with the extracted wire and the kit's
extracted cell layouts, and the decoder and write drivers as schematics with junction areas and
estimated wire. signoff labels such a mixed netlist "on the schematic", because some of its blocks
have no layout. The offset sigma and the read SNM come from the sense amplifier and the bitcell
schematics alone, and the two offset means from the amplifier inside the extracted column. The
model's figure comes from the real-number model with its stage figures simulated at tt, and the
controller's slack and violations from the stock flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write-then-read of all 16 words, bits wrong, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Write-then-read of all 16 words, bits wrong, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Read access, clock edge to valid output, extracted column | at most 3 | 2.9093 | ns | ss | 1.4033 | 2.9093 | met on the schematic |
| Write time, word line at 50% to flipping storage node at 90% of supply | at most 1.5 | 0.53527 | ns | ss | 0.25572 | 0.53527 | met on the schematic |
| Sense-amplifier input offset sigma, untrimmed | at most 12 | 6.3304 | mV | tt, sigma of 30 samples | 6.3304 | 6.3304 | met on the schematic |
| Bit-line differential at sense enable, extracted column | at least 72 | 291.42 | mV | fs | 291.42 | 651.23 | met on the schematic |
| Read static noise margin, WL1, WL2 and bridge line on, bit lines precharged | at least 150 | 183.66 | mV | ss temp=-40 | 183.66 | 445.71 | met on the schematic |
| Supply power, alternating write and read of opposite data at 100 MHz | at most 1 | 1.0689 | mW | tt | 1.0689 | 1.0689 | missed on the schematic |
| Array leakage, fast corner, 125 C | at most 1 | 0.44717 | uA | ff temp=125 | 0.44717 | 0.44717 | met on the schematic (stretch) |
| Read access at typical, transistors, for the model comparison | no limit | 1.9631 | ns | tt | 1.9631 | 1.9631 | measured on the schematic (stretch) |
| Read access at typical, real-number model with parameters from block simulations | no limit | 1.912 | ns | tt | 1.912 | 1.912 | measured on the schematic (stretch) |
| Controller self-checking bench around the macro model, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller setup slack, slow corner, 5% derate | at least 0 | -0.5229 | ns | tt | -0.5229 | -0.5229 | missed |
| Controller hold slack, slow corner, 5% derate | at least 0 | 0.0426 | ns | tt | 0.0426 | 0.0426 | met |
| Controller setup slack, fast corner, 5% derate | at least 0 | 0.1005 | ns | tt | 0.1005 | 0.1005 | met |
| Controller hold slack, fast corner, 5% derate | at least 0 | 0.0734 | ns | tt | 0.0734 | 0.0734 | met |
| Controller routed by the stock flow, design-rule violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sense-amplifier input offset mean after a read of 0, inside the extracted column | at least -3, at most 3 | -0.10938 | mV | tt, mean of 30 samples | -0.10938 | -0.10938 | met on the schematic |
| Sense-amplifier input offset mean after a read of 1, inside the extracted column | at least -3, at most 3 | -0.33984 | mV | tt, mean of 30 samples | -0.33984 | -0.33984 | met on the schematic |

Two rows are not met and stand in `signoff/pending`, so that run ended `SIGNOFF FAIL` on the power
row, which was not yet listed. It is listed now:

- Supply power is 1.069 mW against 1 mW. It was met at 0.934 mW while the controller was simulated
  on the kit's cell netlists, which carry no parasitics. On the kit's extracted cell layouts the
  controller alone draws 0.24 mW, mostly in its clock, and three attempts reached 1.028 mW at best
  (doc/design_notes.md, Supply power with the extracted controller).
- The controller's setup slack at the slow Liberty corner is -0.52 ns, because the flow's 0.85 ns
  bound from clk to addr_q, rd, wr and din_q is out of reach at ss_n40C_1v60, where the fastest
  reset flop alone takes 0.87 ns. Three output-flop choices are recorded in the design notes.

The pattern bench also prints the read path of its last read at the far column, the lead from word
line to sae (the smaller of the near and the far column, over every read) and the settle margin from
the last registered output or predecode line that changes to the rise of en_s. The same CI run gave
the figures below. The model column is `make model_timing` on commit 71b5ed6, whose circuits are
those of commit 40e9393.

| Corner | Read access | Model | Difference | clk to acc | acc to en_s | en_s to WL | WL to sae | sae to dout | Lead | Differential | Settle margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.963 ns | 1.912 ns | -2.6% | 0.35 ns | 0.56 ns | 0.29 ns | 0.21 ns | 0.53 ns | 0.203 ns | 599 mV | 0.096 ns |
| ss | 2.909 ns | 2.867 ns | -1.5% | 0.55 ns | 0.82 ns | 0.42 ns | 0.32 ns | 0.80 ns | 0.306 ns | 447 mV | 0.124 ns |
| ff | 1.403 ns | 1.379 ns | -1.7% | 0.26 ns | 0.41 ns | 0.21 ns | 0.17 ns | 0.36 ns | 0.132 ns | 651 mV | 0.064 ns |
| sf | 2.382 ns | 2.332 ns | -2.1% | 0.41 ns | 0.71 ns | 0.35 ns | 0.26 ns | 0.66 ns | 0.246 ns | 612 mV | 0.134 ns |
| fs | 2.380 ns | 2.322 ns | -2.4% | 0.44 ns | 0.67 ns | 0.36 ns | 0.25 ns | 0.65 ns | 0.243 ns | 291 mV | 0.110 ns |

The model agrees with the transistors within 2.6% at tt (the goal model_access_error_pct of the run
is 2.603, against 10) and within 3% at every corner. The lead is set for a read margin of at least
6 sigma over mismatch at fs and ss (about 190 ps, from `make readpath_mismatch` on the extracted
column, recorded in doc/design_notes.md), and the settle margin is above two inverter delays at
every corner (0.041 ns at ff, about 0.09 ns at ss).

The drawn column alone, in `signoff run signoff/column.toml` of the same CI run, ended `SIGNOFF
PASS`: DRC (the kit's KLayout deck and Magic's rules, antennas and density not run), LVS and its
row, both values written and read back in its first and last cell with no bit wrong at all five
corners, on the extracted netlist. Its planted layout fault (a via left out at the amplifier's tail)
was caught by LVS. The macro's three planted faults were caught by their rows: the sense
amplifier's input pair at W = 2 um and L = 0.15 um by the offset row, the bitcell's access devices
at twice the minimum width by the read SNM row, and the controller's clock gate fed from the
registered enable by the controller's bench.

Each whole-macro run is one ngspice thread. In that CI run, with at most five runs side by side on an
8-core machine, each took the following wall time. The benches start from their initial conditions,
so no operating point is solved.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Pattern bench, minutes | 21.5 | 19.7 | 26.6 | 20.3 | 20.7 |

The whole `.ci/run` took 41.8 minutes of wall time. A second `.ci/run` in a clean clone of commit
d162650, whose changes since 40e9393 are the pending list, the documents and one test of the
datasheet's data, gave the same figures and ended `SIGNOFF OPEN` with both rows pending, and the
column `SIGNOFF PASS`, in 41.4 minutes. A third, on commit b48327a, which takes the model deck's
row-line ladders from the macro's generator without changing its netlist, gave the same table and
verdicts in 41.5 minutes. Each whole-macro run holds about 3.6 GB, which is
why `make test` runs signoff with five jobs.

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
| Column | 4.52 um by 95.905 um, 433.49 um2 |
| Sense amplifier | 4.52 um by 43.72 um |

![column layout](doc/column.png)

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice, Yosys (with read_slang), OpenROAD with the OpenROAD flow scripts in `FLOW_HOME`, Icarus Verilog, Magic, Netgen,
KLayout, Python 3 with pytest and matplotlib, and the sky130A kit under
`PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

| Command | Does |
|---|---|
| `make` | builds the controller's SPICE view and runs the pattern bench at tt, printing its figures |
| `make ctrl` | synthesizes the controller, places and routes it with the stock flow, extracts the kit cells it uses, and writes build/ctrl/bacsen_ctrl.spice |
| `make test` | runs every pytest test, then `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending` |
| `make generated` | types out the regular netlists and benches again from their scripts |
| `make layout` | draws the column in Magic and writes build/layout/column.gds |
| `make readpath_mismatch` | samples the far cell's read against each sample's own amplifier offset, 100 seeds at fs and ss, outside CI |
| `make ctrl_bench` | runs the controller's self-checking testbench around the model in Icarus |
| `make model_timing` | runs the model bench at the five corners and types out rtl/bacsen_timing.svh, outside CI |
| `make datasheet_runs`, `make datasheet_sweep`, `make datasheet_plots` | make the runs behind the datasheet's plots and draw them into doc/, outside CI |
| `$PYTHON_EXE layout/plot.py` | draws doc/column.png and doc/bitcell.png from the GDS |

`.ci/run` installs what the checks use and calls `make test`.

## Files

| Path | Contents |
|---|---|
| circuits/bitcell.spice, row_decoder.spice, precharge.spice, write_driver.spice, sense_amp.spice | hand-written blocks, except the sixteen regular row instances at the end of row_decoder.spice, which were typed out by a one-off edit that is not kept |
| circuits/column.spice, bacsen.spice | typed out by scripts/gen_macro.py |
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
