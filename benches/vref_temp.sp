bandgap reference over temperature from 0 to 80 C, then over the rail from 2.45 to 3.6 V at 27 C
xdut vdd 0 vref opout pgate ref_ok ct cl bandgap
vjoin opout pgate 0

* ready output into the gate and wiring it will drive
cref ref_ok 0 50f

* comparator tail and second-stage load, held as in the bias bench
vct ct 0 0.4
ecl clx 0 vdd 0 0.5
vcl cl clx 0

* each point is the end of a 0.3 ms start-up, because the DC operating point of the loop fails
* (Newton runs the npn13G2 thermal nodes into NaN); at 27 C the rail then steps to 2.45, 2.9
* and 3.6 V, each held for 150 us
vdd vdd 0 pwl(0 0 0.3m {vdd} 0.4m {vdd} 0.5m 2.45 0.65m 2.45 0.75m 2.9 0.9m 2.9 1m 3.6 1.2m 3.6)
.csparam rail = {vdd}

.control
set num_threads=1

* self-heating off: the npn13G2 thermal node drives Newton into NaN, and Q1 heats by 10 mK or less, doc/bandgap.md
alterparam npn13g2 selft=0
reset

* temperature points
let vref_high = 0
let vref_low = 10
let unready = 0
foreach point 0 10 20 30 40 50 60 70 80
  option temp=$point
  tran 1u 0.4m 0 2u
  meas tran vref_end find v(vref) at=0.4m
  meas tran vbe1 find v(xdut.a) at=0.4m
  meas tran vbe2 find v(xdut.e2) at=0.4m
  meas tran vbe3 find v(xdut.e3) at=0.4m
  meas tran ready_end find v(ref_ok) at=0.4m
  if ready_end gt rail / 2
    echo "vref_point $point $&vbe1 $&vbe2 $&vbe3 $&vref_end"
  else
    echo "no vref_point at $point C: REF_OK is low"
    let const.unready = const.unready + 1
  end
  let const.vref_high = max(const.vref_high, vref_end)
  let const.vref_low = min(const.vref_low, vref_end)
  setplot const
  destroy all
end
if unready eq 0
  let drift_mv = (vref_high - vref_low) * 1e3
  echo "drift_mv = $&drift_mv"
else
  echo "no drift_mv: REF_OK is low at $&unready points"
end

* 27 C: the point at the corner's rail, then the held rails
option temp=27
tran 1u 1.2m 0 2u
meas tran vref_v find v(vref) at=0.4m
meas tran opout_v find v(opout) at=0.4m
let line_high = vref_v
let line_low = vref_v
foreach held 0.65m 0.9m 1.15m
  meas tran vref_held find v(vref) at=$held
  meas tran rail_held find v(vdd) at=$held
  meas tran ready_held find v(ref_ok) at=$held
  echo "line_point $&rail_held $&vref_held"
  if ready_held lt rail_held / 2
    echo "REF_OK is low at a rail of $&rail_held V"
    let unready = unready + 1
  end
  let line_high = max(line_high, vref_held)
  let line_low = min(line_low, vref_held)
end
if unready eq 0
  let line_mv = (line_high - line_low) * 1e3
  echo "line_mv = $&line_mv"
else
  echo "no line_mv: REF_OK is low at $&unready points"
end
.endc

.end
