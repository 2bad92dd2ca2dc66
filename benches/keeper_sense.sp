glert keeper and sense latch on a column rbl

.param tstrobe=2.4n

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* cycle 1 reads row 0 (a 0); cycle 2 reads row 1 (a 1), then row 0 pulls rbl low under a high strobe
vkeep keep_src 0 pwl(0 0 1n 0 1.1n {vdd} 3.3n {vdd} 3.4n 0 6n 0 6.1n {vdd} 9.5n {vdd} 9.6n 0)
rkeep keep_src keep_n 1k
vstrobe strobe_src 0 pwl(0 0 {tstrobe} 0 {tstrobe+100p} {vdd} 4.5n {vdd} 4.6n 0 7.4n 0 7.5n {vdd} 9n {vdd} 9.1n 0)
rstrobe strobe_src strobe 200
vrwl0 rwl0_src 0 pwl(0 0 1.2n 0 1.3n {vdd} 3n {vdd} 3.1n 0 8.1n 0 8.2n {vdd} 9.2n {vdd} 9.3n 0)
rrwl0 rwl0_src rwl0 1k
vrwlb0 rwlb0_src 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0 3n 0 3.1n {vdd} 8.1n {vdd} 8.2n 0 9.2n 0 9.3n {vdd})
rrwlb0 rwlb0_src rwlb0 1k
vrwl1 rwl1_src 0 pwl(0 0 6.2n 0 6.3n {vdd} 8n {vdd} 8.1n 0)
rrwl1 rwl1_src rwl1 1k
vrwlb1 rwlb1_src 0 pwl(0 {vdd} 6.2n {vdd} 6.3n 0 8n 0 8.1n {vdd})
rrwlb1 rwlb1_src rwlb1 1k
vidle idle 0 0
videlb idle_b 0 {vdd}

* column rbl load: 16 cells and the wire
xc0 vdd vdd vss rwl0 rwlb0 rbl vdd vss glert_bitcell
xc1 vdd vdd vss rwl1 rwlb1 rbl vdd vss glert_bitcell
xc2 vdd vdd vss idle idle_b rbl vdd vss glert_bitcell
xc3 vdd vdd vss idle idle_b rbl vdd vss glert_bitcell
xc4 vdd vdd vss idle idle_b rbl vdd vss glert_bitcell
xc5 vdd vdd vss idle idle_b rbl vdd vss glert_bitcell
xc6 vdd vdd vss idle idle_b rbl vdd vss glert_bitcell
xc7 vdd vdd vss idle idle_b rbl vdd vss glert_bitcell
xc8 vdd vdd vss idle idle_b rbl vdd vss glert_bitcell
xc9 vdd vdd vss idle idle_b rbl vdd vss glert_bitcell
xc10 vdd vdd vss idle idle_b rbl vdd vss glert_bitcell
xc11 vdd vdd vss idle idle_b rbl vdd vss glert_bitcell
xc12 vdd vdd vss idle idle_b rbl vdd vss glert_bitcell
xc13 vdd vdd vss idle idle_b rbl vdd vss glert_bitcell
xc14 vdd vdd vss idle idle_b rbl vdd vss glert_bitcell
xc15 vdd vdd vss idle idle_b rbl vdd vss glert_bitcell
crbl rbl 0 8.6f

xks rbl keep_n strobe q vdd vss glert_keeper_sense
cq q 0 10f $ dout pin load

.ic v(xc0.q)=0 v(xc0.qn)={vdd} v(xc1.q)={vdd} v(xc1.qn)=0
.ic v(xc2.q)={vdd} v(xc2.qn)=0 v(xc3.q)={vdd} v(xc3.qn)=0 v(xc4.q)={vdd} v(xc4.qn)=0 v(xc5.q)={vdd} v(xc5.qn)=0
.ic v(xc6.q)={vdd} v(xc6.qn)=0 v(xc7.q)={vdd} v(xc7.qn)=0 v(xc8.q)={vdd} v(xc8.qn)=0 v(xc9.q)={vdd} v(xc9.qn)=0
.ic v(xc10.q)={vdd} v(xc10.qn)=0 v(xc11.q)={vdd} v(xc11.qn)=0 v(xc12.q)={vdd} v(xc12.qn)=0
.ic v(xc13.q)={vdd} v(xc13.qn)=0 v(xc14.q)={vdd} v(xc14.qn)=0 v(xc15.q)={vdd} v(xc15.qn)=0
.ic v(xks.master)={vdd} v(xks.master_n)=0 v(xks.slave)=0 v(q)={vdd}

.save v(rbl) v(q) v(strobe) v(keep_n) v(rwl0) v(vdd)

.control
tran 20p 11n 0 10p
set cycles = $curplot
let half = 0.5 * v(vdd)[0]
let high = 0.95 * v(vdd)[0]
set vhalf = "$&half"
set vhigh = "$&high"

* timing of the two reads
meas tran rbl_half when v(rbl)=$vhalf fall=1
meas tran read_time trig v(rwl0) val=$vhalf rise=1 targ v(rbl) val=$vhalf fall=1
meas tran strobe_q_fall_time trig v(strobe) val=$vhalf rise=1 targ v(q) val=$vhalf fall=1
meas tran strobe_q_rise_time trig v(strobe) val=$vhalf rise=2 targ v(q) val=$vhalf rise=1
meas tran restore_time trig v(keep_n) val=$vhalf fall=1 targ v(rbl) val=$vhigh rise=1

* data held across the falling strobe and the following rbl swings
meas tran q_hold0 find v(q) at=5.9n
meas tran q_hold1 find v(q) at=10.9n
let hold_errors = (q_hold0 gt half) + (q_hold1 lt half)
let read_ns = 1e9 * read_time
let strobe_q_fall_ns = 1e9 * strobe_q_fall_time
let strobe_q_rise_ns = 1e9 * strobe_q_rise_time
let restore_ns = 1e9 * restore_time
print read_ns strobe_q_fall_ns strobe_q_rise_ns restore_ns hold_errors
let crossing = rbl_half

* earliest strobe after the rbl crossing that reads the 0, by bisection
let early = crossing - 200e-12
let late = crossing + 300e-12
let step = 0
while step < 9
  let middle = (early + late) / 2
  let source_time = middle - 50e-12
  set start = "$&source_time"
  alterparam tstrobe = $start
  reset
  tran 20p 2.9n 0 10p
  meas tran strobe_half when v(strobe)=$vhalf rise=1
  let sample_at = strobe_half + 400e-12
  set sample = "$&sample_at"
  meas tran q_after find v(q) at=$sample
  set found_strobe = "$&strobe_half"
  set found_q = "$&q_after"
  set trial = $curplot
  setplot $cycles
  destroy $trial
  let strobe_half = $found_strobe
  if $found_q lt half
    let late = strobe_half
  else
    let early = strobe_half
  end
  let step = step + 1
end
let lag_read0_ps = 1e12 * (late - crossing)
print lag_read0_ps
.endc
.end
