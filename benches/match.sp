glert match: decision time of a data column against the replica, read of row 15

.param tdata=1.2n treplica=1.2n
.csparam half={vdd/2}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* keepers off, then row 15 read
vkeep keep_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
rkeep keep_src keep_n 1k
vrwl15 rwl15_src 0 pwl(0 0 1.5n 0 1.6n {vdd})
rrwl15 rwl15_src rwl15 1k
vrwlb15 rwlb15_src 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
rrwlb15 rwlb15_src rwlb15 1k

* one strobe a column, each moved by its own search
vstrobe_data strobe_data_src 0 pwl(0 0 {tdata} 0 {tdata+100p} {vdd})
rstrobe_data strobe_data_src strobe_data 1k
vstrobe_replica strobe_replica_src 0 pwl(0 0 {treplica} 0 {treplica+100p} {vdd})
rstrobe_replica strobe_replica_src strobe_replica 1k

* idle rows and write controls
vidle idle_src 0 0
ridle idle_src idle 1k
vidleb idle_b_src 0 {vdd}
ridleb idle_b_src idle_b 1k

* wires and output loads
crwl15 rwl15 0 17f
crwlb15 rwlb15 0 17f
ckeep_n keep_n 0 17f
cstrobe_data strobe_data 0 17f
cstrobe_replica strobe_replica 0 17f
cq_data q_data 0 10f
crep rep 0 10f

xcol idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle rwl15
+ idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b rwlb15
+ keep_n strobe_data idle idle idle q_data vdd vdd vss glert_column

xrep idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle rwl15
+ idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b rwlb15
+ keep_n strobe_replica rep vdd vdd vss glert_replica

* row 15 holds 0 and the other rows 1, as in the replica; both latches start at 1
.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qn)=0 v(xcol.xc1.q)={vdd} v(xcol.xc1.qn)=0 v(xcol.xc2.q)={vdd} v(xcol.xc2.qn)=0
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qn)=0 v(xcol.xc4.q)={vdd} v(xcol.xc4.qn)=0 v(xcol.xc5.q)={vdd} v(xcol.xc5.qn)=0
.ic v(xcol.xc6.q)={vdd} v(xcol.xc6.qn)=0 v(xcol.xc7.q)={vdd} v(xcol.xc7.qn)=0 v(xcol.xc8.q)={vdd} v(xcol.xc8.qn)=0
.ic v(xcol.xc9.q)={vdd} v(xcol.xc9.qn)=0 v(xcol.xc10.q)={vdd} v(xcol.xc10.qn)=0 v(xcol.xc11.q)={vdd} v(xcol.xc11.qn)=0
.ic v(xcol.xc12.q)={vdd} v(xcol.xc12.qn)=0 v(xcol.xc13.q)={vdd} v(xcol.xc13.qn)=0 v(xcol.xc14.q)={vdd} v(xcol.xc14.qn)=0
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qn)={vdd}
.ic v(xcol.xks.master)={vdd} v(xcol.xks.master_n)=0 v(xcol.xks.slave)=0
.ic v(xrep.xks.master)={vdd} v(xrep.xks.master_n)=0 v(xrep.xks.slave)=0

.save v(rwl15) v(strobe_data) v(strobe_replica) v(q_data) v(rep)

.control
setplot new
set base = $curplot

* strobe source start times, bracket of 2.56 ns searched in 9 halvings
let early_data = 1.2e-9
let late_data = 3.76e-9
let early_replica = early_data
let late_replica = late_data
let bracket_errors = 0
let step = 0

* steps 0 and 1 try the bracket ends, the rest bisect both columns at once
while step < 11
  let at_data = (early_data + late_data) / 2
  let at_replica = (early_replica + late_replica) / 2
  if step eq 0
    let at_data = early_data
    let at_replica = early_replica
  end
  if step eq 1
    let at_data = late_data
    let at_replica = late_replica
  end
  * Q is read 1.2 ns after the strobe source starts, because the extracted latch's output can take 0.6 ns to
  * settle at ss, cold, and a sample taken while it moves would count a 0 decided in time as a 1.
  let stop = max(at_data, at_replica) + 1300e-12
  let sample_data = at_data + 1200e-12
  let sample_replica = at_replica + 1200e-12
  set data_at = "$&at_data"
  set replica_at = "$&at_replica"
  set stop_at = "$&stop"
  set data_sample = "$&sample_data"
  set replica_sample = "$&sample_replica"

  alterparam tdata = $data_at
  alterparam treplica = $replica_at
  reset
  tran 20p $stop_at 0 10p
  meas tran rwl_half when v(rwl15)=$&half rise=1
  meas tran data_strobe when v(strobe_data)=$&half rise=1
  meas tran replica_strobe when v(strobe_replica)=$&half rise=1
  meas tran data_q find v(q_data) at=$data_sample
  meas tran replica_q find v(rep) at=$replica_sample
  set found_rwl = "$&rwl_half"
  set found_data_strobe = "$&data_strobe"
  set found_replica_strobe = "$&replica_strobe"
  set found_data_q = "$&data_q"
  set found_replica_q = "$&replica_q"
  set trial = $curplot
  setplot $base
  destroy $trial

  let rwl_half = $found_rwl
  let data_offset = $found_data_strobe - at_data
  let replica_offset = $found_replica_strobe - at_replica
  let data_one = $found_data_q gt half
  let replica_one = $found_replica_q gt half
  if step eq 0
    let bracket_errors = bracket_errors + (1 - data_one) + (1 - replica_one)
  end
  if step eq 1
    let bracket_errors = bracket_errors + data_one + replica_one
  end
  if step gt 1
    if data_one
      let early_data = at_data
    else
      let late_data = at_data
    end
    if replica_one
      let early_replica = at_replica
    else
      let late_replica = at_replica
    end
  end
  let step = step + 1
end

* latest strobe at the pin that still reads 1, after rwl15 at half vdd
let data_ps = 1e12 * (early_data + data_offset - rwl_half)
let replica_ps = 1e12 * (early_replica + replica_offset - rwl_half)
let skew_ps = data_ps - replica_ps
echo "data_ps = $&data_ps"
echo "replica_ps = $&replica_ps"
echo "skew_ps = $&skew_ps"
echo "bracket_errors = $&bracket_errors"
.endc
.end
