comparator input offset and 10 mV overdrive delay, INN at 1.044 V, OUT loaded by the bias generator
xdut vdd 0 inp inn out ct comparator
xbias vdd 0 ot ol ct out rd bias_generator

vdd vdd 0 {vdd}

* op-amp outputs and ready sense, held as in the bias bench
vot ot 0 1.9
vol ol 0 {vdd - 0.86}
vrd rd 0 {vdd / 2}

* input difference, three sources in series with INP
* vhold takes the search's centre by alter from the vector, because a vector written into a string keeps six digits
* vsweep sweeps about zero and vstep carries the delay step
vinn inn 0 1.044
vhold hold inn 0
vsweep near hold 0
vstep inp near dc 0 pwl(0 0 1u 0 1.001u 20m 41u 20m 41.001u 0)

.csparam rail = {vdd}

.control
set num_threads=1
setplot const
let mid = rail / 2
let complete = 1
let centre = 0

* rising search, three sweeps of 400 steps down to 1 uV, each centred on the crossing of the one before
* a sweep that does not carry OUT from below to above half the rail holds no crossing, and no figure is printed
set spans = ( 40m 2m 400u )
foreach span $spans
  alter vhold dc = centre
  let reach = $span / 2
  let step = $span / 400
  set reach = "$&reach"
  set step = "$&step"
  dc vsweep -$reach $reach $step
  let last = length(v(out)) - 1
  if v(out)[0] ge mid or v(out)[last] le mid
    let const.complete = 0
  end
  meas dc crossing_v when v(out)=$&mid rise=1
  let const.centre[0] = const.centre + crossing_v
  setplot const
  destroy all
end
let offset_v = centre

* falling search through the same point
foreach span $spans
  alter vhold dc = centre
  let reach = $span / 2
  let step = $span / 400
  set reach = "$&reach"
  set step = "$&step"
  dc vsweep $reach -$reach -$step
  let last = length(v(out)) - 1
  if v(out)[0] le mid or v(out)[last] ge mid
    let const.complete = 0
  end
  meas dc crossing_v when v(out)=$&mid fall=1
  let const.centre[0] = const.centre + crossing_v
  setplot const
  destroy all
end
let offset_down_v = centre

* delay, 10 mV below the rising crossing stepped to 10 mV above at 1 us and back at 41 us
* each edge has 40 us to cross half the rail, four times the delay row's limit
alter vhold dc = offset_v - 10m
tran 1n 81u 0 20n
meas tran out_up find v(out) at=1u
meas tran out_down find v(out) at=41u
meas tran out_end find v(out) at=81u
if out_up ge mid or out_down le mid or out_end ge mid
  let const.complete = 0
end
meas tran rise_s when v(out)=$&mid rise=1 from=1u to=41u
meas tran fall_s when v(out)=$&mid fall=1 from=41u to=81u

if complete
  let offset_mv = offset_v * 1e3
  let offset_down_mv = offset_down_v * 1e3
  let delay_rise_us = (rise_s - 1u) * 1e6
  let delay_fall_us = (fall_s - 41u) * 1e6
  let delay_us = delay_rise_us
  if delay_fall_us gt delay_rise_us
    let delay_us = delay_fall_us
  end
  echo "offset_mv = $&offset_mv"
  echo "offset_down_mv = $&offset_down_mv"
  echo "delay_rise_us = $&delay_rise_us"
  echo "delay_fall_us = $&delay_fall_us"
  echo "delay_us = $&delay_us"
else
  echo "no figures: OUT missed half the rail in a sweep or an edge of the step"
end
.endc

.end
