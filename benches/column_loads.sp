* load of one column on each row line and strobe, for the variant's reduced deck

.include ../circuits/write_driver.spice

.param vdd=1.8
.param edge=0.1n

* each line is stepped alone from its idle level, row 5 of the column, with the precharge on
* except while pre_n itself and sae are stepped, as in a read
vsupply vdd 0 {vdd}
xcol bl blb
+ 0 0 0 0 0 wl1_5 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 wl2_5 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd br_5 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ pre_n sae dout vdd 0 column
xwrite data wd_en bl blb vdd 0 write_driver
cdout dout 0 10f

vwl1 wl1_5 0 pwl(0 0 1n 0 {1n+edge} {vdd} 3n {vdd} {3n+edge} 0)
vwl2 wl2_5 0 pwl(0 0 5n 0 {5n+edge} {vdd} 7n {vdd} {7n+edge} 0)
vbr br_5 0 pwl(0 {vdd} 9n {vdd} {9n+edge} 0 11n 0 {11n+edge} {vdd})
vpre pre_n 0 pwl(0 0 13n 0 {13n+edge} {vdd} 23n {vdd} {23n+edge} 0)
vsae sae 0 pwl(0 0 17n 0 {17n+edge} {vdd} 19n {vdd} {19n+edge} 0)
vwd wd_en 0 pwl(0 0 25n 0 {25n+edge} {vdd} 27n {vdd} {27n+edge} 0)
vdata data 0 pwl(0 0 29n 0 {29n+edge} {vdd} 31n {vdd} {31n+edge} 0)

.ic v(xcol.xsense.q)=0 v(xcol.xsense.q_n)={vdd}
.save i(vwl1) i(vwl2) i(vbr) i(vpre) i(vsae) i(vwd) i(vdata) v(vdd)

.control
tran 10p 33n

* charge drawn over each step, from 0.1 ns before the edge to 1.8 ns after it
* a failed meas keeps its old value, so each one starts from a value it cannot give
let q_wl1 = 0
let q_wl2 = 0
let q_br = 0
let q_pre = 0
let q_sae = 0
let q_wd = 0
let q_data = 0
let supply = -1
meas tran supply find v(vdd) at=32n
meas tran q_wl1 integ i(vwl1) from=0.9n to=2.9n
meas tran q_wl2 integ i(vwl2) from=4.9n to=6.9n
meas tran q_br integ i(vbr) from=8.9n to=10.9n
meas tran q_pre integ i(vpre) from=12.9n to=14.9n
meas tran q_sae integ i(vsae) from=16.9n to=18.9n
meas tran q_wd integ i(vwd) from=24.9n to=26.9n
meas tran q_data integ i(vdata) from=28.9n to=30.9n

* a source's current flows into its positive node, so a rising step draws negative charge
* and the falling br step positive charge
let load_wl1_ff = -q_wl1 / supply * 1e15
let load_wl2_ff = -q_wl2 / supply * 1e15
let load_br_ff = q_br / supply * 1e15
let load_pre_ff = -q_pre / supply * 1e15
let load_sae_ff = -q_sae / supply * 1e15
let load_wd_en_ff = -q_wd / supply * 1e15
let load_din_ff = -q_data / supply * 1e15

if (supply lt 1) | (load_wl1_ff le 0) | (load_wl2_ff le 0) | (load_br_ff le 0) | (load_pre_ff le 0) | (load_sae_ff le 0) | (load_wd_en_ff le 0) | (load_din_ff le 0)
  echo "Error: a charge measure failed"
else
  print load_wl1_ff
  print load_wl2_ff
  print load_br_ff
  print load_pre_ff
  print load_sae_ff
  print load_wd_en_ff
  print load_din_ff
end
.endc
.end
