bias generator start-up on a rail rising from 0 V in {ramp}
xdut vdd 0 ot ol ct cl rd bias_generator

vdd vdd 0 pwl(0 0 {ramp} {vdd} {2 * ramp} {vdd})

* held at fixed fractions of the rail, so that no output drives its drain diode forward while the rail is low
eot otx 0 vdd 0 0.58
vot ot otx 0
eol olx 0 vdd 0 0.74
vol ol olx 0
ect ctx 0 vdd 0 0.12
vct ct ctx 0
ecl clx 0 vdd 0 0.5
vcl cl clx 0
erd rdx 0 vdd 0 0.5
vrd rd rdx 0

.csparam ramp = {ramp}

.control
set num_threads=1
let tstep = ramp / 4000
let tstop = 2 * ramp
tran $&tstep $&tstop 0 $&tstep

* the comparator tail output stands for the generator's current
let current = -i(vct)
meas tran i_top find current at=$&ramp
let half = i_top / 2
meas tran t_on when current=$&half rise=1
meas tran v_on find v(vdd) at=$&t_on
meas tran i_low min current from=$&ramp to=$&tstop

* held at the rail for as long as the ramp took
let on_ratio = i_low / i_top
let i_top_ua = i_top * 1e6
echo "v_on_v = $&v_on"
echo "on_ratio = $&on_ratio"
echo "i_top_ua = $&i_top_ua"
.endc

.end
