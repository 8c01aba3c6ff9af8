# Bacsen

Bacsen is a 16-word by 16-bit single-port synchronous SRAM macro for SKY130 (sky130_fd_pr nfet_01v8
and pfet_01v8, 1.62 to 1.98 V, -40 to 125 C, 100 MHz). Its bitcell is the bridged eight-transistor
cell: two bridging nFETs on a row line of their own cut the inverter feedback during a write, so the
bit lines drive two gate capacitances and never fight a pull-up. One word is one row, so every access
reads or writes all 16 columns. The circuits are hand-written SPICE, the controller is synthesizable
SystemVerilog mapped onto sky130_fd_sc_hd, and every figure below comes from transistor-level
simulation in ngspice.

## Block diagram

```
 clk rst_n en we addr[3:0] din[15:0]
        |
 +--------------+  addr_q rd wr acc   +------------------------------------------+
 | bacsen_ctrl  |-------------------->| row_decoder                              |
 | input flops, |                     | NOR2 predecode, settle delay -> en_s,     |
 | clock gate   |                     | NAND3 row gates, wl1/wl2/br drivers,      |
 +--------------+                     | tracking chain -> sae, pre_n, wd_en       |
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

RESULTS_TABLE

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice, Yosys (with read_slang), Icarus Verilog, Python 3 with pytest, and the sky130A kit under
`PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

| Command | Does |
|---|---|
| `make` | synthesizes the controller and runs the pattern bench at tt, printing its figures |
| `make test` | runs every pytest test, then `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending` |
| `make generated` | types out the regular netlists and benches again from their scripts |

`.ci/run` installs what the checks use and calls `make test`.

## Files

| Path | Contents |
|---|---|
| circuits/bitcell.spice, row_decoder.spice, precharge.spice, write_driver.spice, sense_amp.spice | hand-written blocks |
| circuits/column.spice, bacsen.spice | typed out by scripts/gen_macro.py |
| rtl/bacsen_ctrl.sv | controller |
| scripts/synth_ctrl.tcl, scripts/ctrl_spice.py | Yosys synthesis and the SPICE view of its gate netlist |
| benches/pattern.sp, power.sp, leakage.sp | typed out by scripts/gen_benches.py |
| benches/snm.py, offset.sp, periphery.sp, ctrl_reset.* | hand-written benches |
| signoff/ | configuration, the locked limits and the pending list |
| doc/design_review.rst, doc/design_notes.md | review findings and design failures met |
