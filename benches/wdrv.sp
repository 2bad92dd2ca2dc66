glert write driver on a column's bitlines

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* cycle 1 writes 0 into row 0, cycle 2 writes 1; wdone holds the driver until after wl falls
vd d_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 10.2n 0 10.3n {vdd})
rd d_src d 1k
vwren wren_src 0 pwl(0 0 0.45n 0 0.55n {vdd} 5.1n {vdd} 5.2n 0 10.45n 0 10.55n {vdd} 15.1n {vdd} 15.2n 0)
rwren wren_src wren 1k
vwdone wdone_src 0 pwl(0 0 1.05n 0 1.15n {vdd} 5.7n {vdd} 5.8n 0 11.05n 0 11.15n {vdd} 15.7n {vdd} 15.8n 0)
rwdone wdone_src wdone 1k
vwl wl_src 0 pwl(0 0 1.0n 0 1.1n {vdd} 5.4n {vdd} 5.5n 0 11.0n 0 11.1n {vdd} 15.4n {vdd} 15.5n 0)
rwl wl_src wl0 1k
vidle idle 0 0
vidleb idle_b 0 {vdd}
cwren wren 0 17f
cwdone wdone 0 17f

xdrv d wren wdone bl blb vdd vss glert_wdrv

* column bitline load: 16 cells and the wire
xc0 bl blb wl0 idle idle_b rbl vdd vss glert_bitcell
xc1 bl blb idle idle idle_b rbl vdd vss glert_bitcell
xc2 bl blb idle idle idle_b rbl vdd vss glert_bitcell
xc3 bl blb idle idle idle_b rbl vdd vss glert_bitcell
xc4 bl blb idle idle idle_b rbl vdd vss glert_bitcell
xc5 bl blb idle idle idle_b rbl vdd vss glert_bitcell
xc6 bl blb idle idle idle_b rbl vdd vss glert_bitcell
xc7 bl blb idle idle idle_b rbl vdd vss glert_bitcell
xc8 bl blb idle idle idle_b rbl vdd vss glert_bitcell
xc9 bl blb idle idle idle_b rbl vdd vss glert_bitcell
xc10 bl blb idle idle idle_b rbl vdd vss glert_bitcell
xc11 bl blb idle idle idle_b rbl vdd vss glert_bitcell
xc12 bl blb idle idle idle_b rbl vdd vss glert_bitcell
xc13 bl blb idle idle idle_b rbl vdd vss glert_bitcell
xc14 bl blb idle idle idle_b rbl vdd vss glert_bitcell
xc15 bl blb idle idle idle_b rbl vdd vss glert_bitcell
cbl bl 0 8.6f
cblb blb 0 8.6f
crbl rbl 0 8.6f

.ic v(xc0.q)={vdd} v(xc0.qn)=0
.ic v(xc1.q)=0 v(xc1.qn)={vdd} v(xc2.q)={vdd} v(xc2.qn)=0 v(xc3.q)=0 v(xc3.qn)={vdd} v(xc4.q)={vdd} v(xc4.qn)=0
.ic v(xc5.q)=0 v(xc5.qn)={vdd} v(xc6.q)={vdd} v(xc6.qn)=0 v(xc7.q)=0 v(xc7.qn)={vdd} v(xc8.q)={vdd} v(xc8.qn)=0
.ic v(xc9.q)=0 v(xc9.qn)={vdd} v(xc10.q)={vdd} v(xc10.qn)=0 v(xc11.q)=0 v(xc11.qn)={vdd} v(xc12.q)={vdd} v(xc12.qn)=0
.ic v(xc13.q)=0 v(xc13.qn)={vdd} v(xc14.q)={vdd} v(xc14.qn)=0 v(xc15.q)=0 v(xc15.qn)={vdd}

.save v(bl) v(blb) v(wren) v(wl0) v(xc0.q) v(xc0.qn) v(xc1.q) v(xc2.q) v(vdd)

.control
tran 50p 20n 0 20p
let half = 0.5 * v(vdd)[0]
let tenth = 0.1 * v(vdd)[0]
set vhalf = "$&half"
set vtenth = "$&tenth"

* bitline pull-down and the cell flip, both writes
meas tran bl_fall_time trig v(wren) val=$vhalf rise=1 targ v(bl) val=$vtenth fall=1
meas tran blb_fall_time trig v(wren) val=$vhalf rise=2 targ v(blb) val=$vtenth fall=1
meas tran flip0_time trig v(wl0) val=$vhalf rise=1 targ v(xc0.q) val=$vhalf fall=1
meas tran flip1_time trig v(wl0) val=$vhalf rise=2 targ v(xc0.q) val=$vhalf rise=1
meas tran bl_low find v(bl) at=3n
meas tran blb_low find v(blb) at=13n

* data after each write and in the idle rows
meas tran q_written0 find v(xc0.q) at=9.9n
meas tran q_written1 find v(xc0.q) at=19.9n
meas tran q_row1 find v(xc1.q) at=19.9n
meas tran q_row2 find v(xc2.q) at=19.9n
let write_errors = (q_written0 gt half) + (q_written1 lt half) + (q_row1 gt half) + (q_row2 lt half)
let bl_fall_ns = 1e9 * bl_fall_time
let blb_fall_ns = 1e9 * blb_fall_time
let flip0_ns = 1e9 * flip0_time
let flip1_ns = 1e9 * flip1_time
let bl_low_mv = 1e3 * bl_low
let blb_low_mv = 1e3 * blb_low
print bl_fall_ns blb_fall_ns flip0_ns flip1_ns bl_low_mv blb_low_mv write_errors
.endc
.end
