glert bitcell margins

* supplies
vsupply vddc 0 {vdd}
vground vss 0 0

* word and bitline sources
* The bitlines are driven through 100 ohm, since the idle one carries the cell's current and must
* stay near VDD. The trip is read at the cell's own pin.
vwl wl_src 0 0
rwl wl_src wl 1k
vrwl rwl_src 0 0
rrwl rwl_src rwl 1k
vrwlb rwlb_src 0 {vdd}
rrwlb rwlb_src rwlb 1k
vbl bl_src 0 dc {vdd} pwl(0 {vdd} 0.5n {vdd} 20.5n 0 21n 0 22n {vdd})
rbl bl_src bl 100
vblb blb_src 0 dc {vdd} pwl(0 {vdd} 23n {vdd} 43n 0)
rblb blb_src blb 100
crbl rbl 0 10f

xc bl blb wl rwl rwlb rbl vddc vss glert_bitcell

* node forcing for the open-loop transfer curves
vforce_q force_q 0 0
rforce_q force_q xc.q 1e12
vforce_qn force_qn 0 0
rforce_qn force_qn xc.qn 1e12

* write trip ramps start from a stored 1
.ic v(xc.q)={vdd} v(xc.qn)=0

.save v(xc.q) v(xc.qn) v(bl) v(blb) v(vddc)

.control
set wr_singlescale
set wr_vecnames
op
let vmax = v(vddc)
set vtop = "$&vmax"

* hold butterfly
alter rforce_q = 1m
dc vforce_q 0 $vtop 0.002
wrdata hold_q.txt v(xc.q) v(xc.qn)
alter rforce_q = 1e12
alter rforce_qn = 1m
dc vforce_qn 0 $vtop 0.002
wrdata hold_qn.txt v(xc.q) v(xc.qn)

* read butterfly, read port on and rbl free
alter vrwl dc = $vtop
alter vrwlb dc = 0
alter rforce_qn = 1e12
alter rforce_q = 1m
dc vforce_q 0 $vtop 0.002
wrdata read_q.txt v(xc.q) v(xc.qn)
alter rforce_q = 1e12
alter rforce_qn = 1m
dc vforce_qn 0 $vtop 0.002
wrdata read_qn.txt v(xc.q) v(xc.qn)

* write trip of both sides, bl falling first and then blb
alter rforce_qn = 1e12
alter vrwl dc = 0
alter vrwlb dc = $vtop
alter vwl dc = $vtop
tran 0.1n 43n 0 20p
wrdata write.txt v(bl) v(blb) v(xc.q) v(xc.qn) v(vddc)
.endc
.end
