GLERT timing block: capture, READY gate and CAL override into the row decoder

* supplies: the timing block alone on vtim, the decoder apart
vsup vdd 0 {vdd}
vtim vdd vdd_tim 0
vdec vdd vdd_dec 0

* clock through 200 Ohm, rising edges at 5 ns + 10 ns k
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clk_src clk 200

* cycles by rising edge; every input moves 0.2 ns after the edge that ends its cycle
*  k  ready cal ce we addr din    access
*  0  0     0   1  1  5    5555   write dropped before READY
*  1  0     0   1  0  6    aaaa   read dropped; ready rises 0.1 ns after this edge
*  2  1     0   1  1  3    5555   write row 3
*  3  1     0   1  0  3    5555   read row 3
*  4  1     0   1  1  12   aaaa   write row 12, every address bit moves
*  5  1     0   1  0  12   aaaa   read row 12; cal rises 0.1 ns after this edge
*  6  1     1   0  1  2    5555   CAL: read row 15; cal falls 0.1 ns after this edge
*  7  1     0   1  1  9    5555   write row 9; cal rises 0.6 ns after this edge
*  8  1     1   1  1  0    aaaa   CAL: read row 15, no write; cal falls 0.6 ns after this edge
*  9  1     0   0  0  0    aaaa   idle
* 10  1     0   1  1  1    5555   write row 1, then reads and writes alternate
* 11  1     0   1  0  1    5555   read row 1
* 12  1     0   1  1  2    aaaa   write row 2
* 13  1     0   1  0  2    aaaa   read row 2
* 14  1     0   1  1  4    5555   write row 4
* 15  1     0   1  0  4    5555   read row 4
* 16  1     0   1  0  15   5555   read row 15, then reads after an all-bits address change
* 17  1     0   1  0  0    5555   read row 0
* 18  1     0   1  0  15   5555   read row 15
* 19  1     0   1  0  10   5555   read row 10
* 20  1     0   1  0  5    5555   read row 5
* 21  1     0   1  0  10   5555   read row 10
vce ce_src 0 pwl(0n {vdd} 55.2n {vdd} 55.3n 0 65.2n 0 65.3n {vdd} 85.2n {vdd} 85.3n 0 95.2n 0 95.3n {vdd})
vwe we_src 0 pwl(0n {vdd} 5.2n {vdd} 5.3n 0 15.2n 0 15.3n {vdd} 25.2n {vdd} 25.3n 0 35.2n 0 35.3n {vdd} 45.2n {vdd} 45.3n 0 55.2n 0 55.3n {vdd} 85.2n {vdd} 85.3n 0 95.2n 0 95.3n {vdd} 105.2n {vdd} 105.3n 0 115.2n 0 115.3n {vdd} 125.2n {vdd} 125.3n 0 135.2n 0 135.3n {vdd} 145.2n {vdd} 145.3n 0)
vaddr0 addr0_src 0 pwl(0n {vdd} 5.2n {vdd} 5.3n 0 15.2n 0 15.3n {vdd} 35.2n {vdd} 35.3n 0 65.2n 0 65.3n {vdd} 75.2n {vdd} 75.3n 0 95.2n 0 95.3n {vdd} 115.2n {vdd} 115.3n 0 155.2n 0 155.3n {vdd} 165.2n {vdd} 165.3n 0 175.2n 0 175.3n {vdd} 185.2n {vdd} 185.3n 0 195.2n 0 195.3n {vdd} 205.2n {vdd} 205.3n 0)
vaddr1 addr1_src 0 pwl(0n 0 5.2n 0 5.3n {vdd} 35.2n {vdd} 35.3n 0 55.2n 0 55.3n {vdd} 65.2n {vdd} 65.3n 0 115.2n 0 115.3n {vdd} 135.2n {vdd} 135.3n 0 155.2n 0 155.3n {vdd} 165.2n {vdd} 165.3n 0 175.2n 0 175.3n {vdd} 195.2n {vdd} 195.3n 0 205.2n 0 205.3n {vdd})
vaddr2 addr2_src 0 pwl(0n {vdd} 15.2n {vdd} 15.3n 0 35.2n 0 35.3n {vdd} 55.2n {vdd} 55.3n 0 135.2n 0 135.3n {vdd} 165.2n {vdd} 165.3n 0 175.2n 0 175.3n {vdd} 185.2n {vdd} 185.3n 0 195.2n 0 195.3n {vdd} 205.2n {vdd} 205.3n 0)
vaddr3 addr3_src 0 pwl(0n 0 35.2n 0 35.3n {vdd} 55.2n {vdd} 55.3n 0 65.2n 0 65.3n {vdd} 75.2n {vdd} 75.3n 0 155.2n 0 155.3n {vdd} 165.2n {vdd} 165.3n 0 175.2n 0 175.3n {vdd} 195.2n {vdd} 195.3n 0 205.2n 0 205.3n {vdd})
vdeven deven_src 0 pwl(0n {vdd} 5.2n {vdd} 5.3n 0 15.2n 0 15.3n {vdd} 35.2n {vdd} 35.3n 0 55.2n 0 55.3n {vdd} 75.2n {vdd} 75.3n 0 95.2n 0 95.3n {vdd} 115.2n {vdd} 115.3n 0 135.2n 0 135.3n {vdd})
vdodd dodd_src 0 pwl(0n 0 5.2n 0 5.3n {vdd} 15.2n {vdd} 15.3n 0 35.2n 0 35.3n {vdd} 55.2n {vdd} 55.3n 0 75.2n 0 75.3n {vdd} 95.2n {vdd} 95.3n 0 115.2n 0 115.3n {vdd} 135.2n {vdd} 135.3n 0)
vready ready_src 0 pwl(0n 0 15.1n 0 15.2n {vdd})
vcal cal_src 0 pwl(0n 0 55.1n 0 55.2n {vdd} 65.1n {vdd} 65.2n 0 75.6n 0 75.7n {vdd} 85.6n {vdd} 85.7n 0)

* the delay code moves between 0 and 15 after edges 0 to 8 and 15 to 20, so the code registers switch at
* every edge but those of the current window, where the code stands as it does after calibration
vcode code_src 0 pwl(0n 0 5.2n 0 5.3n {vdd} 15.2n {vdd} 15.3n 0 25.2n 0 25.3n {vdd} 35.2n {vdd} 35.3n 0 45.2n 0 45.3n {vdd} 55.2n {vdd} 55.3n 0 65.2n 0 65.3n {vdd} 75.2n {vdd} 75.3n 0 85.2n 0 85.3n {vdd} 155.2n {vdd} 155.3n 0 165.2n 0 165.3n {vdd} 175.2n {vdd} 175.3n 0 185.2n 0 185.3n {vdd} 195.2n {vdd} 195.3n 0 205.2n 0 205.3n {vdd})

* every input through 1 kOhm
rce ce_src ce 1k
rwe we_src we 1k
rready ready_src ready 1k
rcal cal_src cal 1k
raddr0 addr0_src addr0 1k
raddr1 addr1_src addr1 1k
raddr2 addr2_src addr2 1k
raddr3 addr3_src addr3 1k
rcode0 code_src code0 1k
rcode1 code_src code1 1k
rcode2 code_src code2 1k
rcode3 code_src code3 1k
rdin0 deven_src din0 1k
rdin1 dodd_src din1 1k
rdin2 deven_src din2 1k
rdin3 dodd_src din3 1k
rdin4 deven_src din4 1k
rdin5 dodd_src din5 1k
rdin6 deven_src din6 1k
rdin7 dodd_src din7 1k
rdin8 deven_src din8 1k
rdin9 dodd_src din9 1k
rdin10 deven_src din10 1k
rdin11 dodd_src din11 1k
rdin12 deven_src din12 1k
rdin13 dodd_src din13 1k
rdin14 deven_src din14 1k
rdin15 dodd_src din15 1k

xdut clk ce we cal ready addr0 addr1 addr2 addr3 code0 code1 code2 code3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ a0 a1 a2 a3 a0_n a1_n a2_n a3_n c0 c1 c2 c3 rden wren start
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd_tim 0 glert_timing

* the row decoder is the load of a0..a3, rden and wren
xdec a0 a1 a2 a3 a0_n a1_n a2_n a3_n rden wren
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wdone keep_n vdd_dec 0 glert_decoder

* wren across the columns to 16 write drivers, start to the delay line
cw_wren wren 0 17f
xl_wren 0 wren 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 driver enables of 1 um
cw_start start 0 8.6f
xl_start 0 start 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 5 fF of delay line input

* delay code: the delay line's code inverter and two code gates, and 50 um of wire each
.subckt code_load c vdd vss
xgn vss c vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inverter nmos 1.0 and two nor2 nmos 1.5
xgp vdd c vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ inverter pmos 2.0 and two nor2 pmos 4.0
cw c vss 10f
.ends
xl_c0 c0 vdd 0 code_load
xl_c1 c1 vdd 0 code_load
xl_c2 c2 vdd 0 code_load
xl_c3 c3 vdd 0 code_load

* write data: one driver gate and the wire across the row each
.subckt data_load d vdd vss
xgn vss d vss vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42 $ write driver data inverter and blb stack nmos
xgp vdd d vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 $ write driver data inverter and blb restore pmos
cw d vss 17f
.ends
xl_d0 d0 vdd 0 data_load
xl_d1 d1 vdd 0 data_load
xl_d2 d2 vdd 0 data_load
xl_d3 d3 vdd 0 data_load
xl_d4 d4 vdd 0 data_load
xl_d5 d5 vdd 0 data_load
xl_d6 d6 vdd 0 data_load
xl_d7 d7 vdd 0 data_load
xl_d8 d8 vdd 0 data_load
xl_d9 d9 vdd 0 data_load
xl_d10 d10 vdd 0 data_load
xl_d11 d11 vdd 0 data_load
xl_d12 d12 vdd 0 data_load
xl_d13 d13 vdd 0 data_load
xl_d14 d14 vdd 0 data_load
xl_d15 d15 vdd 0 data_load

* register start state: every slave holds 0, so no access is pending
.ic v(xdut.xreg_rd.s)={vdd} v(xdut.xreg_wr.s)={vdd}
.ic v(xdut.xreg_a0.s)={vdd} v(xdut.xreg_a1.s)={vdd} v(xdut.xreg_a2.s)={vdd} v(xdut.xreg_a3.s)={vdd}
.ic v(xdut.xreg_a0.s_n)=0 v(xdut.xreg_a1.s_n)=0 v(xdut.xreg_a2.s_n)=0 v(xdut.xreg_a3.s_n)=0
.ic v(xdut.xreg_c0.s)={vdd} v(xdut.xreg_c1.s)={vdd} v(xdut.xreg_c2.s)={vdd} v(xdut.xreg_c3.s)={vdd}
.ic v(xdut.xreg_d0.s)={vdd} v(xdut.xreg_d1.s)={vdd} v(xdut.xreg_d2.s)={vdd} v(xdut.xreg_d3.s)={vdd}
.ic v(xdut.xreg_d4.s)={vdd} v(xdut.xreg_d5.s)={vdd} v(xdut.xreg_d6.s)={vdd} v(xdut.xreg_d7.s)={vdd}
.ic v(xdut.xreg_d8.s)={vdd} v(xdut.xreg_d9.s)={vdd} v(xdut.xreg_d10.s)={vdd} v(xdut.xreg_d11.s)={vdd}
.ic v(xdut.xreg_d12.s)={vdd} v(xdut.xreg_d13.s)={vdd} v(xdut.xreg_d14.s)={vdd} v(xdut.xreg_d15.s)={vdd}

.tran 100p 225n 0 20p

.control
save v(vdd) v(clk) v(din0) v(rden) v(wren) v(start) v(a0) v(a1) v(a2) v(a3) v(c0) v(c1) v(c2) v(c3) i(vtim)
+ v(xdut.ckp) v(xdut.addr0_eff) v(xdec.row0) v(xdec.row3) v(xdec.row5) v(xdec.row10) v(xdec.row12) v(xdec.row15)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl5) v(wl6) v(wl7) v(wl8) v(wl10) v(wl11) v(wl13) v(wl14) v(wl15)
+ v(rwl0) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(rwlb0) v(rwlb5) v(rwlb6) v(rwlb7) v(rwlb8) v(rwlb10) v(rwlb11) v(rwlb12) v(rwlb13) v(rwlb14)
run
let supply = vecmax(v(vdd))
let half = supply/2
meas tran idd_avg avg i(vtim) from=105n to=165n

* expected state 2.5 ns after each edge
compose exp_a0 values 1 0 1 1 0 0 1 1 1 0 1 1 0 0 0 0 1 0 1 0 1 0
compose exp_a1 values 0 1 1 1 0 0 1 0 1 0 0 0 1 1 0 0 1 0 1 1 0 1
compose exp_a2 values 1 1 0 0 1 1 1 0 1 0 0 0 0 0 1 1 1 0 1 0 1 0
compose exp_a3 values 0 0 0 0 1 1 1 1 1 0 0 0 0 0 0 0 1 0 1 1 0 1
compose exp_even values 1 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 1 1 1 1 1 1
compose exp_rden values 0 0 0 1 0 1 1 0 1 0 0 1 0 1 0 1 1 1 1 1 1 1
compose exp_wren values 0 0 1 0 1 0 0 1 0 0 1 0 1 0 1 0 0 0 0 0 0 0
compose exp_rwl15 values 0 0 0 0 0 0 1 0 1 0 0 0 0 0 0 0 1 0 1 0 0 0
let errors = 0
let k = 0
while k < 22
  let ts = 7.5n + 10n*k
  let win = (time ge ts) * (time le (ts + 50p))
  let e = exp_rden[$&k]
  let errors = errors + abs((vecmax(v(rden)*win) gt half) - e)
  let e = exp_wren[$&k]
  let errors = errors + abs((vecmax(v(wren)*win) gt half) - e)
  let e = exp_rwl15[$&k]
  let errors = errors + abs((vecmax(v(rwl15)*win) gt half) - e)
  let errors = errors + abs((vecmax(v(wl15)*win) gt half))
  let e = exp_a0[$&k]
  let errors = errors + abs((vecmax(v(a0)*win) gt half) - e)
  let e = exp_a1[$&k]
  let errors = errors + abs((vecmax(v(a1)*win) gt half) - e)
  let e = exp_a2[$&k]
  let errors = errors + abs((vecmax(v(a2)*win) gt half) - e)
  let e = exp_a3[$&k]
  let errors = errors + abs((vecmax(v(a3)*win) gt half) - e)
  let i = 0
  while i < 16
    let e = exp_even[$&k]
    if i % 2 eq 1
      let e = 1 - e
    end
    let errors = errors + abs((vecmax(v(d$&i)*win) gt half) - e)
    let i = i + 1
  end
  let k = k + 1
end

* clock to enables and to address
let rden_worst = 0
foreach k 3 5 6 8 11 13 15 16 17 18 19 20 21
  let tk = 4n + 10n*$k
  meas tran clk_rden_$k trig v(clk) val=$&half rise=1 td=$&tk targ v(rden) val=$&half rise=1 td=$&tk
  let d = clk_rden_$k
  let rden_worst = (rden_worst + d + abs(rden_worst - d))/2
end
let wren_worst = 0
foreach k 2 4 7 10 12 14
  let tk = 4n + 10n*$k
  meas tran clk_wren_$k trig v(clk) val=$&half rise=1 td=$&tk targ v(wren) val=$&half rise=1 td=$&tk
  let d = clk_wren_$k
  let wren_worst = (wren_worst + d + abs(wren_worst - d))/2
end
let a_worst = 0
foreach k 4 9
  let tk = 4n + 10n*$k
  foreach b 0 1 2 3
    meas tran clk_a$b$k trig v(clk) val=$&half rise=1 td=$&tk targ v(a$b) val=$&half cross=1 td=$&tk
    let d = clk_a$b$k
    let a_worst = (a_worst + d + abs(a_worst - d))/2
  end
end

* the previous row must be off before an enable rises
meas tran row3_off when v(xdec.row3)=$&half fall=1 td=44n
meas tran wren_on_4 when v(wren)=$&half rise=1 td=44n
meas tran row12_off when v(xdec.row12)=$&half fall=1 td=64n
meas tran rden_on_6 when v(rden)=$&half rise=1 td=64n
meas tran row15_off when v(xdec.row15)=$&half fall=1 td=74n
meas tran wren_on_7 when v(wren)=$&half rise=1 td=74n
let m1 = wren_on_4 - row3_off
let m2 = rden_on_6 - row12_off
let m3 = wren_on_7 - row15_off
let row_margin = (m1 + m2 - abs(m1 - m2))/2
let row_margin = (row_margin + m3 - abs(row_margin - m3))/2

* new row select against the enable, write after an all-bits address change and reads after one
meas tran row12_on_4 when v(xdec.row12)=$&half rise=1 td=44n
let select_lead = wren_on_4 - row12_on_4
compose lead_edge values 17 18 20 21
compose lead_row values 0 15 5 10
let i = 0
while i < 4
  let k = lead_edge[$&i]
  let r = lead_row[$&i]
  let tk = 4n + 10n*k
  meas tran row_on_$&k when v(xdec.row$&r)=$&half rise=1 td=$&tk
  meas tran rden_on_$&k when v(rden)=$&half rise=1 td=$&tk
  let s = rden_on_$&k - row_on_$&k
  let select_lead = (select_lead + s - abs(select_lead - s))/2
  let i = i + 1
end

* registered code at the delay line ahead of START, every read, both directions
let code_lead = 1
foreach k 3 5 6 8 16 17 18 19 20 21
  let tk = 4n + 10n*$k
  meas tran start_on_$k when v(start)=$&half rise=1 td=$&tk
  foreach b 0 1 2 3
    meas tran cmove$b$k when v(c$b)=$&half cross=1 td=$&tk
    let s = start_on_$k - cmove$b$k
    let code_lead = (code_lead + s - abs(code_lead - s))/2
  end
end

* hold: inputs after the master has closed
meas tran ckp_rise_3 when v(xdut.ckp)=$&half rise=1 td=34n
meas tran din0_move_3 when v(din0)=$&half cross=1 td=34n
meas tran ckp_rise_5 when v(xdut.ckp)=$&half rise=1 td=54n
meas tran cal_move_5 when v(xdut.addr0_eff)=$&half rise=1 td=54n
let hold_din_ps = (din0_move_3 - ckp_rise_3)*1e12
let hold_cal_ps = (cal_move_5 - ckp_rise_5)*1e12

* rows never selected; rows 0, 5 and 10 are read from 175 ns
let glitch = 0
foreach line wl0 wl5 wl6 wl7 wl8 wl10 wl11 wl13 wl14 rwl6 rwl7 rwl8 rwl11 rwl13 rwl14
  let g = vecmax(v($line))
  let glitch = (glitch + g + abs(glitch - g))/2
end
foreach line rwlb6 rwlb7 rwlb8 rwlb11 rwlb13 rwlb14
  let g = supply - vecmin(v($line))
  let glitch = (glitch + g + abs(glitch - g))/2
end
let win = time le 165n
foreach line rwl0 rwl5 rwl10
  let g = vecmax(v($line)*win)
  let glitch = (glitch + g + abs(glitch - g))/2
end
foreach line rwlb0 rwlb5 rwlb10
  let g = vecmax((supply - v($line))*win)
  let glitch = (glitch + g + abs(glitch - g))/2
end

* previous row while the next enable rises
* cycle 4 writes after a read of row 3, 6 reads after row 12, 7 writes after row 15, 12 and 14 write after rows 1 and 2
let handover = 0
let win = (time ge 45n) * (time le 55n)
let g = vecmax(v(wl3)*win)
let handover = (handover + g + abs(handover - g))/2
let win = (time ge 65n) * (time le 75n)
let g = vecmax(v(rwl12)*win)
let handover = (handover + g + abs(handover - g))/2
let g = vecmax((supply - v(rwlb12))*win)
let handover = (handover + g + abs(handover - g))/2
let win = (time ge 75n) * (time le 85n)
let g = vecmax(v(wl15)*win)
let handover = (handover + g + abs(handover - g))/2
let win = (time ge 125n) * (time le 135n)
let g = vecmax(v(wl1)*win)
let handover = (handover + g + abs(handover - g))/2
let win = (time ge 145n) * (time le 155n)
let g = vecmax(v(wl2)*win)
let handover = (handover + g + abs(handover - g))/2

let clk_rden_ns = rden_worst*1e9
let clk_wren_ns = wren_worst*1e9
let clk_a_ns = a_worst*1e9
let row_margin_ps = row_margin*1e12
let select_lead_ps = select_lead*1e12
let code_lead_ps = code_lead*1e12
let glitch_mv = glitch*1e3
let handover_mv = handover*1e3
let idd_ua = idd_avg*1e6
echo "capture_errors = $&errors"
echo "clk_rden_ns = $&clk_rden_ns"
echo "clk_wren_ns = $&clk_wren_ns"
echo "clk_a_ns = $&clk_a_ns"
echo "row_margin_ps = $&row_margin_ps"
echo "select_lead_ps = $&select_lead_ps"
echo "code_lead_ps = $&code_lead_ps"
echo "hold_din_ps = $&hold_din_ps"
echo "hold_cal_ps = $&hold_cal_ps"
echo "glitch_mv = $&glitch_mv"
echo "handover_mv = $&handover_mv"
echo "idd_ua = $&idd_ua"
* batch mode would run the .tran a second time after this block
quit
.endc
.end
