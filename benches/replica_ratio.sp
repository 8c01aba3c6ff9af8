* read current of one replica cell against that of a freshly written bitcell

.include ../circuits/replica.spice

.param vdd=1.8
.param edge=0.1n

* write cycle as in the read-path bench, then both cells read a cycle later
.param t_write_on=1.2n
.param t_write_off=6.3n
.param t_bridge_on=3.5n
.param t_write_wl=1.7n
.param t_write_wl_off=5.2n
.param t_read_wl=11.6n

vsupply vdd 0 {vdd}

* written cell, each bit line driven by a strong kit buffer, which writes 0 and then holds the line
* within a few mV of vdd for the read, as a precharged line stands when its word line opens
xcell bl_cell blb wl1 wl2 br vdd 0 bitcell
vsense_cell bl bl_cell 0
vsrc_bl src_bl 0 pwl(0 {vdd} {t_write_on} {vdd} {t_write_on+edge} 0 {t_write_off} 0 {t_write_off+edge} {vdd})
xbuf_bl src_bl 0 0 vdd vdd bl sky130_fd_sc_hd__buf_16
xbuf_blb vdd 0 0 vdd vdd blb sky130_fd_sc_hd__buf_16

* replica cell on a line held the same way
xreplica rbl_cell rwl vdd 0 replica_cell
vsense_replica rbl rbl_cell 0
xbuf_rbl vdd 0 0 vdd vdd rbl sky130_fd_sc_hd__buf_16

* row lines and strobes from kit buffers
vsrc_wl src_wl 0 pwl(0 0
+ {t_write_wl} 0 {t_write_wl+edge} {vdd} {t_write_wl_off} {vdd} {t_write_wl_off+edge} 0
+ {t_read_wl} 0 {t_read_wl+edge} {vdd})
vsrc_rwl src_rwl 0 pwl(0 0 {t_read_wl} 0 {t_read_wl+edge} {vdd})
vsrc_br src_br 0 pwl(0 {vdd} {t_write_on} {vdd} {t_write_on+edge} 0 {t_bridge_on} 0 {t_bridge_on+edge} {vdd})
xbuf_wl1 src_wl 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_2
xbuf_wl2 src_wl 0 0 vdd vdd wl2 sky130_fd_sc_hd__buf_2
xbuf_rwl src_rwl 0 0 vdd vdd rwl sky130_fd_sc_hd__buf_2
xbuf_br src_br 0 0 vdd vdd br sky130_fd_sc_hd__buf_4
cload_wl1 wl1 0 15f
cload_wl2 wl2 0 16f
cload_rwl rwl 0 15f
cload_br br 0 40f

* the cell is written 0, so its read discharges bl through access, bridge and the pull-down gated by b,
* and it starts at the complement, so the write must flip it
.ic v(xcell.q)={vdd} v(xcell.a)={vdd} v(xcell.qb)=0 v(xcell.b)=0

.save v(vdd) v(bl_cell) v(rbl_cell) v(wl1) v(rwl) v(xcell.q) v(xcell.qb) v(xcell.b) v(xreplica.gate)
+ i(vsense_cell) i(vsense_replica)

.control
let failed = 0
tran 20p 14n

* currents once both word lines have settled
let cell_ua = -1
let replica_ua = -1
let q_written = -1
let qb_written = -1
let gate_cell = -1
let gate_replica = -1
let line_cell = -1
let line_replica = -1
let wl_top = -1
let rwl_top = -1
let supply = -1
meas tran supply find v(vdd) at=13.8n
meas tran q_written find v(xcell.q) at=9.9n
meas tran qb_written find v(xcell.qb) at=9.9n
meas tran gate_cell find v(xcell.b) at=11.5n
meas tran gate_replica find v(xreplica.gate) at=11.5n
meas tran cell_ua find i(vsense_cell) at=13.8n
meas tran replica_ua find i(vsense_replica) at=13.8n
meas tran line_cell find v(bl_cell) at=13.8n
meas tran line_replica find v(rbl_cell) at=13.8n
meas tran wl_top find v(wl1) at=13.8n
meas tran rwl_top find v(rwl) at=13.8n

if (supply lt 1) | (q_written lt -0.5) | (qb_written lt -0.5) | (gate_cell lt 0) | (gate_replica lt 0) | (line_cell lt 0) | (line_replica lt 0)
  echo "Error: a measure failed"
  let failed = 1
end
if (wl_top lt 0.95 * supply) | (rwl_top lt 0.95 * supply)
  echo "Error: the word lines are not fully up when the currents are taken"
  let failed = 1
end
if (q_written gt qb_written) | (qb_written lt 0.9 * supply)
  echo "Error: the write did not leave 0 in the cell"
  let failed = 1
end
if (cell_ua le 0) | (replica_ua le 0)
  echo "Error: a read current is not positive"
  let failed = 1
end

if failed eq 0
  let cell_ua = cell_ua * 1e6
  let replica_ua = replica_ua * 1e6
  let current_ratio = replica_ua / cell_ua
  let gate_cell_mv = gate_cell * 1000
  let gate_replica_mv = gate_replica * 1000
  let line_cell_mv = line_cell * 1000
  let line_replica_mv = line_replica * 1000
  echo "cell_ua = $&cell_ua"
  echo "replica_ua = $&replica_ua"
  echo "current_ratio = $&current_ratio"
  echo "gate_cell_mv = $&gate_cell_mv"
  echo "gate_replica_mv = $&gate_replica_mv"
  echo "line_cell_mv = $&line_cell_mv"
  echo "line_replica_mv = $&line_replica_mv"
end
.endc
.end
