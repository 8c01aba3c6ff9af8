# Bacsen datasheet

Bacsen is a 16-word by 16-bit single-port synchronous SRAM macro for SKY130, built on the kit's
nfet_01v8 and pfet_01v8 devices. Its bitcell is the bridged eight-transistor cell, in which two
bridging nFETs on a row line of their own cut the inverter feedback during a write, so the bit lines
drive two gate capacitances and never fight a pull-up. One word is one row, so every access reads or
writes all 16 columns. The address, data and command are captured while clk is low and held from its
rising edge, and a read returns its word on dout within the same cycle.

The macro contains the controller (kit standard cells), a NAND2 predecoder and gated row NOR with
separate wl1, wl2 and br drivers, and sixteen columns. Each column holds sixteen cells, a pFET
precharge and equalizer, a StrongARM sense amplifier with an SR latch, and a tri-state write driver.
The sense enable is fired by a delay chain whose stage follows the cell's read stack.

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

Each dout is specified into one sky130_fd_sc_hd__dfxtp_1 D pin and 10 fF of wire.

## Operation

addr, din and we are captured in latches that are transparent while clk is low and the precharge is
on, and the rising edge of clk closes them. en is sampled at the same edge by the clock gate's
latch, and an access runs in the high phase of clk. Because the captured address and command settle
in the decoder during the precharge, the settled enable en_s follows the access window acc by two
inverters and starts the row's word lines at once. In a write the row's bridge line br falls before
wl1 and wl2 rise, so the cell is written with its feedback cut, and the write drivers turn on only
once the precharge is off. In a read br stays high, and sae fires from a delay chain that en_s
starts. The read word lines close soon after sae, and dout holds its value through write and idle
cycles. The precharge is released at the start of every access and restored in the low phase of
clk, after every word line is below 10% of vdd and the write drivers are off. Only then do the
capture latches open for the next cycle.

One write followed by one read, not to scale:

```
            write cycle                    read cycle
clk      ___/~~~~~~~~~~~~~\______________/~~~~~~~~~~~~~\______________
en, we   ==X write, we=1  X========================X read, we=0 X=====
addr,din ==X valid        X========================X valid      X=====
acc      ____/~~~~~~~~~~~~~\_______________/~~~~~~~~~~~~~\_____________
en_s     _____/~~~~~~~~~~~~~\_______________/~~~~~~~~~~~~~\____________
br       ~~~~~~~~~\______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
wl1, wl2 ___________/~~~~~~~~~\________________/~~~\___________________
sae      ______________________________________/~~~~~~~~~~\___________
dout     ========================================X new word ===========
pre_n    ____/~~~~~~~~~~~~~~~~~~~~~\____________/~~~~~~~~~~~~~~\______
```

In a write, br falls before the word lines rise and rises again while they are still high. In a
read, sae fires after the word lines and dout changes once, then holds through every later write
and idle cycle.

### Setup, hold and reset

Every input must be stable from the setup time before to the hold time after the rising edge of
clk. The times come from the controller and decoder simulated on transistors with the column loads
at each corner (`signoff sim signoff/bacsen.toml model`, recorded in the design notes). The setup
time is set by the path from the pin through its latch and the predecoder to en_s, and the hold
time by the clock buffer and the capture gate.

| Corner | Setup | Hold |
|---|---|---|
| tt | 0.43 ns | 0.18 ns |
| ss | 0.80 ns | 0.27 ns |
| ff | 0.30 ns | 0.13 ns |
| sf | 0.57 ns | 0.21 ns |
| fs | 0.49 ns | 0.23 ns |
| Over the whole range | 0.80 ns | 0.27 ns |

rst_n must fall and rise only while en is low. A reset in the high phase of an access clears the
captured address and command under an open window, so the accessed word and word 0 may be lost and a
read's dout is not valid. The model marks such words unknown.

The table gives the strobe edges of one write and one read, in ns after clk rises through 50%, at
the slow corner (process ss, 1.62 V, -40 C) in the far column (column 15), from the waves run named
under Waveforms below.

| Signal | Edge | Write | Read |
|---|---|---|---|
| acc | rise | 0.63 | 0.63 |
| en_s | rise | 0.81 | 0.80 |
| pre_n, precharge off | rise | 0.97 | 0.97 |
| wd_en | rise | 1.28 |  |
| br of the row | fall | 1.34 |  |
| wl1 of the row | rise | 1.88 | 1.21 |
| sae | rise |  | 1.48 |
| dout15 | 50% |  | 2.27 |
| wl1 of the row | fall | 6.42 | 2.04 |
| sae | fall |  | 6.27 |
| wd_en | fall | 7.32 |  |
| pre_n, precharge on | fall | 8.14 | 8.14 |

The read path of the pattern bench splits as follows at the far column, in the CI run of commit
74d08a3. The model column is the real-number model with its stage figures simulated at each corner
(`make model_timing` on commit 5152b93, whose circuits are those of commit 74d08a3).

| Corner | Read access | Model | clk to acc | acc to en_s | en_s to WL | WL to sae | sae to dout |
|---|---|---|---|---|---|---|---|
| tt | 1.560 ns | 1.513 ns | 0.41 ns | 0.12 ns | 0.28 ns | 0.19 ns | 0.54 ns |
| ss | 2.275 ns | 2.236 ns | 0.63 ns | 0.17 ns | 0.41 ns | 0.26 ns | 0.79 ns |
| ff | 1.097 ns | 1.071 ns | 0.29 ns | 0.09 ns | 0.20 ns | 0.14 ns | 0.37 ns |
| sf | 1.858 ns | 1.831 ns | 0.48 ns | 0.14 ns | 0.33 ns | 0.23 ns | 0.67 ns |
| fs | 1.905 ns | 1.854 ns | 0.52 ns | 0.14 ns | 0.33 ns | 0.21 ns | 0.67 ns |

The same run gave the figures below, with no bit wrong at any corner. The lead is the smaller of
the near and far column's time from word line to sae over every read. The race margin is counted in
delays of the decoder's own inverters, and the last column is the time from pre_n at 90% to the read
word line at 10% of vdd. At ff the word line reaches 10% of vdd 14 ps before pre_n reaches 90%,
which signoff/pending lists as precharge_release_ff. The bit-line differential is the least over
the pattern's reads, each of a row written six or more cycles before. A read in the cycle after a
write to the same row gives less, because the written cell's pull-down gate is left about a
threshold below vdd and creeps up only afterwards: the read-path bench, which reads so, gave a
mean of about 241 mV at fs and 288 mV at ss at the pattern's smallest leads (100 seeds a corner
on the drawn column of commit cee0d14, outside CI; design notes, Sense amplifier at the offset
budget).

| Corner | Write time | Bit-line differential | Lead, WL to sae | Race margin | pre_n to WL | Bits wrong |
|---|---|---|---|---|---|---|
| tt | 0.371 ns | 569 mV | 0.178 ns | 10.4 | 0.020 ns | 0 |
| ss | 0.623 ns | 421 mV | 0.250 ns | 4.7 | 0.071 ns | 0 |
| ff | 0.254 ns | 748 mV | 0.136 ns | 15.4 | -0.014 ns | 0 |
| sf | 0.435 ns | 592 mV | 0.219 ns | 7.3 | 0.033 ns | 0 |
| fs | 0.462 ns | 339 mV | 0.204 ns | 8.8 | 0.060 ns | 0 |

## Operating range

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Clock | 100 MHz, 50% duty cycle |

The figures below are taken at five corners.

| Corner | Process | Supply | Temperature |
|---|---|---|---|
| tt | tt | 1.80 V | 27 C |
| ss | ss | 1.62 V | -40 C |
| ff | ff | 1.98 V | -40 C |
| sf | sf (fast nFET, slow pFET) | 1.62 V | 125 C |
| fs | fs (slow nFET, fast pFET) | 1.62 V | -40 C |

The leakage row is taken at ff and 125 C, and the read SNM at every corner at both -40 C and 125 C.
The macro contains no feedback amplifier and no self-biased block, so no stability or start-up
figure applies.

## Characteristics

Every figure below comes from `signoff run signoff/bacsen.toml` as run by `.ci/run` in a clean clone
of commit 74d08a3 (spec/table.md of that run). A whole-macro figure comes from the macro with the
extracted column in all sixteen places, the controller as its routed netlist on the kit's extracted
cell layouts, and the decoder and write drivers as schematics with junction areas and estimated
wire. signoff prints such a figure as "on the schematic", because some blocks of the netlist have
no layout.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Write-then-read of all 16 words, bits wrong, typical | at most 0 | 0 | tt | macro, extracted column | met |
| Write-then-read of all 16 words, bits wrong, every corner | at most 0 | 0 | all five corners | macro, extracted column | met |
| Read access, clock edge to valid output | at most 3.0 ns | 2.275 ns | ss | macro, extracted column | met |
| Write time, word line at 50% to flipping storage node at 90% of supply | at most 1.5 ns | 0.623 ns | ss | macro, extracted column | met |
| Sense-amplifier input offset sigma, untrimmed | at most 12 mV | 8.85 mV | tt, 30 samples | sense amplifier schematic | met |
| Sense-amplifier input offset mean after a read of 0 | -3 to 3 mV | -0.749 mV | tt, 30 samples | amplifier in the extracted column | met |
| Sense-amplifier input offset mean after a read of 1 | -3 to 3 mV | -0.974 mV | tt, 30 samples | amplifier in the extracted column | met |
| Bit-line differential at sense enable | at least 72 mV | 339 mV | fs, rows written six or more cycles before | macro, extracted column | met |
| Read static noise margin, WL1, WL2 and bridge line on, bit lines precharged | at least 150 mV | 184 mV | ss, -40 C | bitcell schematic | met |
| Supply power, alternating write and read of opposite data at 100 MHz | at most 1 mW | 0.920 mW | tt | macro, extracted column | met |
| Race margin of the captured inputs and word lines | at least 2 inverter delays | 4.70 | ss | macro, extracted column | met |
| Array leakage, fast corner, 125 C (stretch) | at most 1 uA | 0.447 uA | ff, 125 C | 256 bitcell schematics | met |
| Read access at typical, transistors (stretch) | none | 1.560 ns | tt | macro, extracted column | measured |
| Read access at typical, real-number model (stretch) | none | 1.513 ns | tt | model | measured |
| Model against transistors, read access at typical | at most 10% | 3.0% | tt | model and macro | met |
| Controller self-checking bench around the macro model, failures | at most 0 | 0 | | RTL controller in the model, Icarus | met |
| Controller reset test, outputs unknown after reset | at most 0 | 0 | | routed controller in Icarus | met |
| Controller setup slack, slow corner, 5% derate | at least 0 ns | 0.000 ns | ss_n40C_1v60 | stock flow | met |
| Controller hold slack, slow corner, 5% derate | at least 0 ns | 0.031 ns | ss_n40C_1v60 | stock flow | met |
| Controller setup slack, fast corner, 5% derate | at least 0 ns | 0.000 ns | ff_n40C_1v95 | stock flow | met |
| Controller hold slack, fast corner, 5% derate | at least 0 ns | 0.020 ns | ff_n40C_1v95 | stock flow | met |
| Controller routed by the stock flow, design-rule violations | at most 0 | 0 | | stock flow | met |

The setup slack of 0 is reported at the capture latches' D pins, which borrow time while the latch
is open; the output paths have 0.10 ns at slow and 0.12 ns at fast (design notes, Constraints of the
controller).

The supply power is 0.920 mW at tt on the one-word pattern of Supply power below, the same in the CI run as in the run outside CI below. A read costs 11.02 pJ and a write 7.37 pJ, of which the
sixteen columns take 6.19 pJ of a read and the decoder about 2.9 pJ of each.

### Supply power

The supply power is the mean over alternating writes and reads of opposite data at 100 MHz on one
word: row 5 is written with 5AC3 and A53C in turn and read back after each write, its address
unchanged. Accesses whose address changes also switch the predecoders and row drivers and draw
more, which the figures below do not cover. The figures come from the power bench, whose macro
drives each block from a supply source of its own. The runs below were
made outside CI on commit 5152b93, whose circuits are those of commit 74d08a3, each by
`signoff sim signoff/bacsen.toml power` with the options given and `--out` set to its folder. The
specification's 1 mW applies at tt and 1.8 V only, and the 1.98 V runs bound the supply current
that an integrator must plan for.

| Corner | Supply | Temperature | Power | Read | Write | Options | Run folder |
|---|---|---|---|---|---|---|---|
| tt | 1.80 V | 27 C | 0.920 mW | 11.02 pJ | 7.37 pJ | `--corner tt` | build/plots/power_tt |
| tt | 1.98 V | 27 C | 1.128 mW | 13.53 pJ | 9.02 pJ | `--corner tt --at vdd=1.98` | build/plots/power_tt_198 |
| ff | 1.98 V | -40 C | 1.107 mW | 13.26 pJ | 8.87 pJ | `--corner ff` | build/plots/power_ff |
| ff | 1.98 V | 125 C | 1.330 mW | 15.63 pJ | 10.96 pJ | `--corner ff --at temp=125` | build/plots/power_ff_125 |

The energy of each access splits by block as follows, in pJ. In every run the blocks add up to
0.03% below the total.

| Block | Access | tt, 1.80 V | tt, 1.98 V | ff, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| Controller | read | 1.96 | 2.41 | 2.39 | 2.63 |
| Decoder | read | 2.87 | 3.54 | 3.51 | 4.49 |
| Columns, sixteen | read | 6.19 | 7.59 | 7.36 | 8.48 |
| Write drivers | read | 0.00 | 0.00 | -0.01 | 0.04 |
| Controller | write | 1.90 | 2.31 | 2.31 | 2.55 |
| Decoder | write | 2.91 | 3.60 | 3.56 | 4.61 |
| Columns, sixteen | write | 1.83 | 2.21 | 2.14 | 2.71 |
| Write drivers | write | 0.72 | 0.90 | 0.86 | 1.09 |

## Real-number model

rtl/bacsen_model.sv is a SystemVerilog model of the macro with the same ports, for chip-level
simulation in Icarus. It contains the RTL controller and times each access from the rising clk.
A read drives each changing dout bit at

t_clk_acc + t_settle + t_en_wl + t_wl_sae + t_sense + tau_sense ln(dv_sense / dv)

after the edge, where dv = i_read t_wl_sae / c_bitline is the bit-line differential when sae
fires and t_sense is t_sense_rise or t_sense_fall with the dout edge. A write stores the word
t_en_wl + t_write after en_s, and is lost if clk falls first. dout holds until the next read, and a
reset between accesses leaves the memory and dout alone. An input that moves within t_setup before or t_hold after
the edge makes unknown the word that the access may write and dout if it may read, and a read whose
dv is below 72 mV returns an unknown word. A reset that falls inside an access makes its word and
word 0 unknown, and dout after a read. The model must be compiled with the kit's functional
cell models and an empty UNIT_DELAY.

The model bench measures the parameters at the corner that signoff gives it, in short decks of the
extracted column and of the controller, decoder, write driver and bitcell schematics, and runs the
model through the pattern bench's sequence. The five sets in rtl/bacsen_timing.svh were typed out
by `make model_timing` on commit 5152b93, whose circuits are those of commit 7c2c987, outside CI.
t_settle is the delay of the two inverters from acc to en_s, and the setup and hold window is the
one under Setup, hold and reset, from the same decks.

| Parameter | Unit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| t_clk_acc | ns | 0.400 | 0.627 | 0.275 | 0.468 | 0.504 |
| t_settle | ns | 0.114 | 0.169 | 0.084 | 0.138 | 0.137 |
| t_en_wl | ns | 0.271 | 0.398 | 0.191 | 0.321 | 0.330 |
| t_wl_sae | ns | 0.201 | 0.258 | 0.163 | 0.243 | 0.218 |
| i_read | uA | 95.6 | 58.7 | 164.7 | 78.0 | 63.0 |
| c_bitline | fF | 30.0 | 29.5 | 29.5 | 29.6 | 29.8 |
| dv_sense | mV | 768 | 602 | 1073 | 760 | 548 |
| t_sense_rise | ns | 0.527 | 0.784 | 0.359 | 0.661 | 0.665 |
| t_sense_fall | ns | 0.448 | 0.664 | 0.299 | 0.562 | 0.570 |
| tau_sense | ps | 1.1 | 0.1 | 1.2 | 0.3 | 0.5 |
| t_write | ns | 0.307 | 0.525 | 0.197 | 0.364 | 0.403 |
| t_setup | ns | 0.434 | 0.795 | 0.299 | 0.566 | 0.489 |
| t_hold | ns | 0.181 | 0.263 | 0.126 | 0.206 | 0.226 |

The model's read access is 1.5% to 3.0% below the pattern bench's at the five corners (table under
Operation), and 3.0% below at tt, against the 10% that the specification allows there.

The latch's time constant tau_sense is fitted from the sense delay at two differentials, with sae at
the decoder's lead and at a sixth of it. On the smaller amplifier the two delays differ by less than
5 ps at every point run. At the tt process, 1.62 V and -40 C the delay at about 32 mV came out 0.7 to
0.9 ps shorter than at 650 mV, so the fit fails and the model bench gives no timing there.

## Controller

The controller is synthesized by Yosys onto sky130_fd_sc_hd and placed and routed by the stock
OpenROAD flow with the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty views and a 5% derate.
Every transistor bench simulates the routed netlist, with each net's extracted wire capacitance and
with the kit's cell layouts extracted by Magic, since the kit's cell netlists carry no parasitics.

| Figure | Slow (ss_n40C_1v60) | Fast (ff_n40C_1v95) |
|---|---|---|
| Setup slack | 0.000 ns | 0.000 ns |
| Hold slack | 0.031 ns | 0.020 ns |

The route has no design-rule or antenna violation, and holds 600.6 um2 of cells, taps included
(ctrl_flow bench of the CI run of commit affd8af). The inputs are captured in dlrtp latches behind
a buf_1 each, which gives the hold margin, and the capture gate is a nor2_4 of the buffered clock
and pre_n. Every bound of the constraints is derived from a transistor figure at the matching
corner (design notes, Constraints of the controller). The delay cells are barred because their long
hvt pFETs fail the device model's parameter check at ss and 125 C.

## Area

The column is drawn in Magic and the controller is placed and routed by the stock flow. The row
decoder and the write drivers have no layout yet, so the macro's area is not known. The sizes are
those of build/layout/column.gds from `make layout` on commit 7c2c987.

| Item | Size |
|---|---|
| Bitcell | 4.52 um by 2.84 um, 12.84 um2 |
| Column (16 cells, precharge, sense amplifier) | 4.52 um by 94.905 um, 428.97 um2 |
| Sense amplifier, within the column | 4.52 um by 42.72 um |
| Column array, 16 columns at 4.52 um pitch | 72.32 um by 94.905 um, 6,863.5 um2 |
| Controller, placed and routed | 600.6 um2 of standard cells, taps included, in a 60 um by 60 um die |

![column layout](column.png)

## Waveforms

![write and read waveforms at ss](waves.png)

A write of 0xC35A to row 3, a read of row 3 and a read of row 12, which holds 0x3CA5, on the whole
macro with the extracted column at ss (process ss, 1.62 V, -40 C). The traces are the far column's
(column 15) strobes, the row lines of rows 3 and 12, its bit lines, the storage nodes q and qb of
the written cell and dout15. The run was `signoff sim signoff/bacsen.toml waves --corner ss --out
build/plots/waves_ss`, made by `make datasheet_runs` on commit 7c2c987 outside CI, which printed
read_access_ns = 2.27391, write_time_ns = 0.60045 and bit_errors = 0 in about 2 minutes. The plot
was drawn by `make datasheet_plots` (scripts/datasheet_plots.py).

## Sense-amplifier offset

![offset histogram](offset.png)

The amplifier's input pair is 2.4/0.5 um (W/L), its latch nFETs 4.8/0.3 um and its tail 4/0.15 um,
sized for an offset sigma of 9 mV. The plot gives the input offset of the amplifier schematic in 30
fixed-seed mismatch samples at tt, from `signoff sim signoff/bacsen.toml offset --corner tt
--samples 30 -j 2 --out build/plots/offset_tt`, made by `make datasheet_runs` on commit 7c2c987
outside CI. The mean is 1.29 mV and the sigma 8.85 mV (8.848653 mV as signoff printed it), against
the specification's limit of 12 mV on the sigma. The CI run of commit 74d08a3 gave the same sigma.
Each sample's offset is read from its own run log, since values.csv holds only the sigma, and the
plot script checks that the samples give the same sigma as signoff.

## Read butterfly

![read butterfly at ss](butterfly.png)

DC transfer curves of the two half cells of one bitcell schematic in the read condition (WL1, WL2
and the bridge line on, bit lines held at vdd by the precharge), with the largest square of each
lobe dashed. They come from `signoff sim signoff/bacsen.toml snm --corner ss -j 2 --out
build/plots/snm_ss`, made by `make datasheet_runs` on commit 7c2c987 outside CI, at ss and both
-40 C and 125 C. The bitcell has not changed since commit f4a929d, and the run gave the same
figures as there. The largest square is
165.0 mV at -40 C and 297.4 mV at 125 C, while the read SNM row, measured in a transient by the
same run, gives 183.7 mV and 362.3 mV.

The row is measured in a transient that starts from a write and ramps Seevinck's series noise
sources, because in a DC sweep the bridged high node creeps to its settled level (1.11 V here at
-40 C), which a read right after a write does not see. In this run, however, the high node had
reached the same 1.11 V by the time the transient cell flipped, and the DC largest square came out
below the transient figure at every corner (`signoff sim signoff/bacsen.toml snm --corner
tt,ff,sf,fs -j 2`, commit f4a929d). The cause of the difference is not established.

| Corner | Transient row, -40 C | DC square, -40 C | Transient row, 125 C | DC square, 125 C |
|---|---|---|---|---|
| tt | 358.6 mV | 255.3 mV | 374.1 mV | 321.5 mV |
| ss | 183.7 mV | 165.0 mV | 362.3 mV | 297.4 mV |
| ff | 445.7 mV | 344.3 mV | 363.9 mV | 312.7 mV |
| sf | 327.0 mV | 216.5 mV | 289.2 mV | 253.3 mV |
| fs | 202.9 mV | 184.7 mV | 386.4 mV | 304.4 mV |

## Read access over supply and temperature

![read access over supply and temperature](read_access.png)

The real-number model's read access at the tt process over supply and temperature, with the pattern
bench's read access at the five corners as squares, all on the circuits of commit 7c2c987 and
outside CI. `make datasheet_sweep` on commit 5152b93 (`signoff sim signoff/bacsen.toml model
--corner tt --at vdd=1.62,1.8,1.98 --at temp=-40,27,125 -j 2 --out build/plots/model_sweep`) gave
no value at 1.62 V and -40 C, where the model bench cannot fit the latch's time constant
(Real-number model), and with one run failed its values.csv holds no row. The lines were therefore
drawn from two runs on the same commit that leave that point out, `signoff sim
signoff/bacsen.toml model --corner tt --at vdd=1.8,1.98 --at temp=-40,27,125 -j 2 --out
build/plots/model_sweep_high` and `signoff sim signoff/bacsen.toml model --corner tt --at vdd=1.62
--at temp=27,125 -j 2 --out build/plots/model_sweep_low`, by `python3 scripts/datasheet_plots.py
--sweep` with the values.csv of each. Their eight values agree with those in the run logs of the
full sweep. The squares are the pattern runs under Operation, kept in
scripts/pattern_read_access.csv with the commit of each run.

Of the points run at the tt process the access is longest at 1.62 V and 125 C (1.890 ns). Of the
five corners ss (1.62 V, -40 C) is the slowest, at 2.275 ns on the transistors.

## 64-word variant

bacsen64 is the same macro with 64 words. Its sense enable comes from a replica bit line of three
replica cells among 64, which opens on a replica word line driven and loaded like a row's wl1, and
its read word lines close a fixed number of gates after sae. Its write, precharge and hold timing
follow the 16-word macro.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | Rising edge closes the capture of addr, din, en and we and starts the access |
| rst_n | input | 1 | Asynchronous reset of the controller, active low |
| en | input | 1 | Access enable, active high |
| we | input | 1 | 1 writes din, 0 reads |
| addr | input | 6 | Word address |
| din | input | 16 | Write data |
| dout | output | 16 | Read data, held until the next read |
| vdd, vss | supply | | 1.62 to 1.98 V |

The inputs must be set up 0.85 ns before the rising edge of clk and held 0.27 ns after it. The
NAND3 predecoders settle about 30 ps later than the 16-word NAND2 predecoders, and with 0.79 ns of
setup the race margin at ss fell to 1.71 inverter delays against the 2 that the design holds.

Every figure below comes from `signoff run signoff/bacsen64.toml` as run by `.ci/run` in a clean clone
of commit 396713c (spec/table.md of that run), on the reduced deck: the controller as its routed
netlist, row_decoder64, the replica and the write drivers as schematics with junction areas and
estimated wire, the extracted 64-row column in columns 0 and 15, and the other columns as their
loads.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Write-then-read, bits wrong, typical | at most 0 | 0 | tt | met on the schematic |
| Write-then-read, bits wrong, every corner | at most 0 | 0 | tt | met on the schematic |
| Bit-line differential at sense enable, extracted column | at least 72 mV | 669.11 mV | fs | met on the schematic |
| Write time, word line at 50% to flipping storage node at 90% of supply | at most 1.5 ns | 0.59615 ns | ss | met on the schematic |
| Read access, clock edge to valid output, extracted column | at most 3 ns | 3.3842 ns | ss | missed on the schematic (stretch) |
| Race margin of the captured inputs and word lines, in delays of the decoder's own inverters | at least 2 inverter delays | 2.4729 inverter delays | ss | met on the schematic |
| Read word line falling through 50% after sae rises through 50% | at least 0 ns | 0.2256 ns | ff | met on the schematic |
| Row decoder alone: lines wrong over every address and both commands | at most 0 | 0 | tt | met on the schematic |
| Controller setup slack, slow corner, 5% derate | at least 0 ns | 0 ns | tt | met |
| Controller hold slack, slow corner, 5% derate | at least 0 ns | 0.018 ns | tt | met |
| Controller setup slack, fast corner, 5% derate | at least 0 ns | 0 ns | tt | met |
| Controller hold slack, fast corner, 5% derate | at least 0 ns | 0.0148 ns | tt | met |
| Controller routed by the stock flow, design-rule and antenna violations | at most 0 | 0 | tt | met |
| Read access at typical, real-number model with parameters from block simulations | no limit | 1.983 ns | tt | measured on the schematic (stretch) |
| Read access at typical, reduced deck | no limit | 2.0541 ns | tt | measured on the schematic (stretch) |

Read access is a stretch row, missed at ss by 0.38 ns. The word lines close 0.23 ns (ff) to
0.50 ns (ss) after sae, and the whole variant at tt gave the reduced deck's read access
within 2 ps (2.053 ns, make bacsen64_whole on commit 396713c).

The supply power, the leakage, the offset and the read SNM of the variant were not run. Its
amplifier, cell and write driver are those of the 16-word macro, whose figures are above.
