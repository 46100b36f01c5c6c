bandgap start-up from 0 V in {ramp}, reference ready, and a dip of the rail to 0.8 V at 1 V/ms
xdut vdd 0 vref opout pgate ref_ok ct cl bandgap
vjoin opout pgate 0

* ready output into the gate and wiring it will drive
cref ref_ok 0 50f

* comparator tail and second-stage load, held at fractions of the rail as in the bias start-up bench
ect ctx 0 vdd 0 0.12
vct ct ctx 0
ecl clx 0 vdd 0 0.5
vcl cl clx 0

* ramp, 0.2 ms at the rail, dip to 0.8 V and back at 1 V/ms, 0.2 ms at the rail
.param hold=0.2m
.param dip_start={ramp + hold}
.param dip_low={dip_start + (vdd - 0.8) * 1m}
.param dip_end={dip_low + (vdd - 0.8) * 1m}
.param stop={dip_end + hold}
vdd vdd 0 pwl(0 0 {ramp} {vdd} {dip_start} {vdd} {dip_low} 0.8 {dip_end} {vdd} {stop} {vdd})

.csparam dip_start = {dip_start}
.csparam stop = {stop}
.csparam step_limit = {max(ramp / 2000, 4u)}

.control
set num_threads=1

* self-heating off: the npn13G2 thermal node drives Newton into NaN, and Q1 heats by 10 mK or less, doc/bandgap.md
alterparam npn13g2 selft=0
reset
tran 1u $&stop 0 $&step_limit

* REF_OK is high above half the rail; edges are changes of that state between time points
let high = v(ref_ok) gt (v(vdd) / 2)
let points = length(high)
let change = high[1,points - 1] - high[0,points - 2]
let later = time[1,points - 1]
let before_dip = later lt dip_start
let ready_edges = mean(abs(change) * before_dip) * (points - 1)
let dip_edges = mean(abs(change) * (1 - before_dip)) * (points - 1)
echo "ready_edges = $&ready_edges"

* the dip's edges only count from REF_OK high
meas tran ready_at_dip find v(ref_ok) at=$&dip_start
meas tran rail_at_dip find v(vdd) at=$&dip_start
if ready_at_dip gt rail_at_dip / 2
  echo "dip_edges = $&dip_edges"
else
  echo "no dip_edges: REF_OK is low when the dip starts"
end

meas tran ready_time when v(ref_ok)=v(vdd)/2 rise=1
meas tran ready_rail_v find v(vdd) at=ready_time

* 58 of 153 divider units below the tap with the hysteresis switch closed
let margin = v(vref) - 58 / 153 * v(vdd)
let judged = high * (v(vdd) lt 2.6)
let least = minimum(margin + (1 - judged) * 1e3)
let judged_points = mean(judged)

* the rail's crossings of 2.6 V, where a settled VREF has its least margin, fall between time points
foreach crossing rise=1 fall=1 rise=2
  meas tran vref_cross find v(vref) when v(vdd)=2.6 $crossing
  meas tran ready_cross find v(ref_ok) when v(vdd)=2.6 $crossing
  if ready_cross gt 1.3
    let least = min(least, vref_cross - 58 / 153 * 2.6)
    let judged_points = judged_points + 1
  end
end
* and so do REF_OK's rises
meas tran vref_ready find v(vref) at=ready_time
if ready_rail_v lt 2.6
  let least = min(least, vref_ready - 58 / 153 * ready_rail_v)
end
if dip_edges ge 2
  meas tran ready_again when v(ref_ok)=v(vdd)/2 rise=2
  meas tran vref_again find v(vref) at=ready_again
  meas tran rail_again find v(vdd) at=ready_again
  if rail_again lt 2.6
    let least = min(least, vref_again - 58 / 153 * rail_again)
  end
end
if judged_points gt 0
  let vref_margin_mv = least * 1e3
  echo "vref_margin_mv = $&vref_margin_mv"
else
  echo "no vref_margin_mv: REF_OK is never high below 2.6 V"
end

* the start-up's injector is the only path from PGATE other than gates
let joined = i(vjoin)
let startup_off_na = abs(joined[length(joined) - 1]) * 1e9
echo "startup_off_na = $&startup_off_na"
.endc

.end
