glert_delay IBIAS settling: mean step after IBIAS steps from 0 and from 3 uA to its nominal value

.param ibias=10u
.param ibias_from=0
.csparam half={vdd/2}

* supplies and bias, IBIAS rising at 10 ns in 1 ns
vvdd vdd 0 {vdd}
vvss vss 0 0
iibias vdd ibias pwl(0 {ibias_from} 10n {ibias_from} 11n {ibias})

* start through 1 kOhm, one pulse every 5 ns, high 3.5 ns
vstart start_src vss pulse(0 {vdd} 1n 100p 100p 3.4n 5n)
rstart start_src start 1k

* code alternates between 0 and 7, changing in the middle of the low phase
vcode code_src vss pulse(0 {vdd} 5.2n 100p 100p 4.9n 10n)
rcode code_src code 1k

xdut start code code code vss ibias strobe vdd vss glert_delay

* 17 sense latch clocks, the core's strobe wire and the wire inside the 16 extracted columns
xclock_p vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=28.56 l=0.15 ad=8.282 as=8.282 pd=57.7 ps=57.7 $ 17 latches, 1.68 um each
xclock_n vss strobe vss vss sky130_fd_pr__nfet_01v8 w=18.02 l=0.15 ad=5.226 as=5.226 pd=36.62 ps=36.62 $ 17 latches, 1.06 um each
cw_strobe strobe vss 1f
.include drift_loads.inc
xstrobe_wire strobe vss drift_strobe_wire

.save v(start) v(strobe)

.control
set num_threads=1
setplot new
set base = $curplot
let starts = vector(2)
let starts[1] = 3e-6
let worst_ns = 0
let case = 0
while case < 2
  let from = starts[case]
  set from_at = "$&from"
  alterparam ibias_from = $from_at
  reset
  tran 100p 201n 0 25p

  * mean step of each pair of pulses (code 0 then code 7), pair p starting at 1 + 10 p ns
  let pairs = 20
  let steps = vector(pairs)
  let pair = 0
  while pair < pairs
    let first = 2 * pair + 1
    let second = 2 * pair + 2
    meas tran s0 trig v(start) val=$&half rise=$&first targ v(strobe) val=$&half rise=$&first
    meas tran s7 trig v(start) val=$&half rise=$&second targ v(strobe) val=$&half rise=$&second
    let steps[pair] = (s7 - s0) / 7
    let pair = pair + 1
  end

  * one strobe for each start pulse, or the pairs above are not what they claim
  let strobe_high = v(strobe) gt $&half
  let points = length(strobe_high)
  let edges = strobe_high[1,points-1] - strobe_high[0,points-2]
  let strobe_rises = mean(edges gt 0) * length(edges)
  set rises_text = "$&strobe_rises"

  * settled once this pair and every later one lie within 2% of the last
  let final = steps[pairs - 1]
  let settled_pair = pairs - 1
  let pair = pairs - 1
  while pair ge 0
    if abs(steps[pair] - final) gt 0.02 * final
      break
    end
    let settled_pair = pair
    let pair = pair - 1
  end
  let settle_ns = (1e-9 + 10e-9 * settled_pair - 10.5e-9) * 1e9
  if strobe_rises ne 2 * pairs
    let settle_ns = 1e6
  end
  let step_first_ps = steps[0] * 1e12
  let step_final_ps = final * 1e12
  set settle_text = "$&settle_ns"
  set first_text = "$&step_first_ps"
  set final_text = "$&step_final_ps"
  set trial = $curplot
  setplot $base
  destroy $trial
  echo "strobe_rises_from_$&case = $rises_text"
  echo "settle_ns_from_$&case = $settle_text"
  echo "step_before_ps_from_$&case = $first_text"
  echo "step_settled_ps_from_$&case = $final_text"
  if $settle_text gt worst_ns
    let worst_ns = $settle_text
  end
  let case = case + 1
end
echo "settle_ns = $&worst_ns"
.endc

.end
