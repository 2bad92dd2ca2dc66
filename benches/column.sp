glert column: writes, reads and the end of the last write

* cycles of 10 ns, clk rising at 0, 10, 20 ... ns
* 0 write row 3 <- 0 | 1 write row 5 <- 1 | 2 read row 3 | 3 read row 5 | 4 write row 3 <- 1 | 5 read row 3

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* registered data and write enables
vd d_src 0 pwl(0 0 10.2n 0 10.3n {vdd})
rd d_src d 1k
vwren wren_src 0 pwl(0 0 0.45n 0 0.55n {vdd} 5.45n {vdd} 5.55n 0 10.45n 0 10.55n {vdd} 15.45n {vdd} 15.55n 0 40.45n 0 40.55n {vdd} 45.45n {vdd} 45.55n 0)
rwren wren_src wren 1k
vwdone wdone_src 0 pwl(0 0 1.05n 0 1.15n {vdd} 5.95n {vdd} 6.05n 0 11.05n 0 11.15n {vdd} 15.95n {vdd} 16.05n 0 41.05n 0 41.15n {vdd} 45.95n {vdd} 46.05n 0)
rwdone wdone_src wdone 1k

* read enables and strobe
vkeep keep_src 0 pwl(0 0 20.45n 0 20.55n {vdd} 26.0n {vdd} 26.10n 0 30.45n 0 30.55n {vdd} 36.0n {vdd} 36.10n 0 50.45n 0 50.55n {vdd} 56.0n {vdd} 56.10n 0)
rkeep keep_src keep_n 1k
vstrobe strobe_src 0 pwl(0 0 22.2n 0 22.30n {vdd} 27.5n {vdd} 27.60n 0 32.2n 0 32.30n {vdd} 37.5n {vdd} 37.60n 0 52.2n 0 52.30n {vdd} 57.5n {vdd} 57.60n 0)
rstrobe strobe_src strobe 200

* rows 3 and 5; the other rows idle
vwl3 wl3_src 0 pwl(0 0 1.0n 0 1.10n {vdd} 5.6n {vdd} 5.70n 0 41.0n 0 41.10n {vdd} 45.6n {vdd} 45.70n 0)
vwl5 wl5_src 0 pwl(0 0 11.0n 0 11.10n {vdd} 15.6n {vdd} 15.70n 0)
vrwl3 rwl3_src 0 pwl(0 0 21.0n 0 21.10n {vdd} 25.6n {vdd} 25.70n 0 51.0n 0 51.10n {vdd} 55.6n {vdd} 55.70n 0)
vrwl5 rwl5_src 0 pwl(0 0 31.0n 0 31.10n {vdd} 35.6n {vdd} 35.70n 0)
vrwlb3 rwlb3_src 0 pwl(0 {vdd} 21.0n {vdd} 21.10n 0 25.6n 0 25.70n {vdd} 51.0n {vdd} 51.10n 0 55.6n 0 55.70n {vdd})
vrwlb5 rwlb5_src 0 pwl(0 {vdd} 31.0n {vdd} 31.10n 0 35.6n 0 35.70n {vdd})
rwl3 wl3_src wl3 1k
rrwl3 rwl3_src rwl3 1k
rrwlb3 rwlb3_src rwlb3 1k
rwl5 wl5_src wl5 1k
rrwl5 rwl5_src rwl5 1k
rrwlb5 rwlb5_src rwlb5 1k
vidle idle_src 0 0
ridle idle_src idle 1k
vidleb idle_b_src 0 {vdd}
ridleb idle_b_src idle_b 1k

* row and control wires across 17 columns, and the dout load
cwl3 wl3 0 17f
crwl3 rwl3 0 17f
crwlb3 rwlb3 0 17f
cwl5 wl5 0 17f
crwl5 rwl5 0 17f
crwlb5 rwlb5 0 17f
ckeep_n keep_n 0 17f
cstrobe strobe 0 17f
cwren wren 0 17f
cwdone wdone 0 17f
cq q 0 10f $ dout pin load

xcol idle idle idle wl3 idle wl5 idle idle idle idle idle idle idle idle idle idle
+ idle idle idle rwl3 idle rwl5 idle idle idle idle idle idle idle idle idle idle
+ idle_b idle_b idle_b rwlb3 idle_b rwlb5 idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b
+ keep_n strobe wren wdone d q vdd vdd vss glert_column

.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qn)=0 v(xcol.xc1.q)=0 v(xcol.xc1.qn)={vdd} v(xcol.xc2.q)={vdd} v(xcol.xc2.qn)=0 v(xcol.xc3.q)={vdd} v(xcol.xc3.qn)=0
.ic v(xcol.xc4.q)={vdd} v(xcol.xc4.qn)=0 v(xcol.xc5.q)=0 v(xcol.xc5.qn)={vdd} v(xcol.xc6.q)={vdd} v(xcol.xc6.qn)=0 v(xcol.xc7.q)=0 v(xcol.xc7.qn)={vdd}
.ic v(xcol.xc8.q)={vdd} v(xcol.xc8.qn)=0 v(xcol.xc9.q)=0 v(xcol.xc9.qn)={vdd} v(xcol.xc10.q)={vdd} v(xcol.xc10.qn)=0 v(xcol.xc11.q)=0 v(xcol.xc11.qn)={vdd}
.ic v(xcol.xc12.q)={vdd} v(xcol.xc12.qn)=0 v(xcol.xc13.q)=0 v(xcol.xc13.qn)={vdd} v(xcol.xc14.q)={vdd} v(xcol.xc14.qn)=0 v(xcol.xc15.q)=0 v(xcol.xc15.qn)={vdd}
.ic v(xcol.xks.master)={vdd} v(xcol.xks.master_n)=0 v(xcol.xks.slave)=0 v(q)={vdd}

.save v(q) v(xcol.rbl) v(rwl3) v(keep_n) v(xcol.xc3.q) v(xcol.xc5.q) v(xcol.xc4.q) v(xcol.xc7.q) v(vdd)

.control
tran 50p 60n 0 20p
let half = 0.5 * v(vdd)[0]
let high = 0.95 * v(vdd)[0]
set vhalf = "$&half"
set vhigh = "$&high"

* read of a 0 and the keeper restore after it
meas tran read_time trig v(rwl3) val=$vhalf rise=1 targ v(xcol.rbl) val=$vhalf fall=1
meas tran restore_time trig v(keep_n) val=$vhalf fall=1 targ v(xcol.rbl) val=$vhigh rise=1 td=25n

* read values, sampled just before the next strobe
meas tran q_read0 find v(q) at=29.9n
meas tran q_read1_after0 find v(q) at=39.9n
meas tran q_read1 find v(q) at=59.9n

* cell data through the end of the last write, and untouched rows
meas tran cell3_min_after_write min v(xcol.xc3.q) from=45.5n to=50n
meas tran cell3_written find v(xcol.xc3.q) at=49.9n
meas tran cell5_written find v(xcol.xc5.q) at=19.9n
meas tran cell4_end find v(xcol.xc4.q) at=59.9n
meas tran cell7_end find v(xcol.xc7.q) at=59.9n

let read0 = q_read0 gt half
let read1_after0 = q_read1_after0 gt half
let read1 = q_read1 gt half
let errors = read0 + (1 - read1_after0) + (1 - read1) + (cell3_written lt half) + (cell5_written lt half) + (cell4_end lt half) + (cell7_end gt half)
let read_ns = 1e9 * read_time
let restore_ns = 1e9 * restore_time
let cell3_min_after_write_v = cell3_min_after_write
print read_ns restore_ns read0 read1_after0 read1 cell3_min_after_write_v errors
.endc
.end
