bandgap op-amp open-loop gain and input offset, output held at the core mirror's operating point
xdut vdd 0 inp inn out tail bandgap_opamp
xbias vdd 0 tail out ct cl rd bias_generator
xgates vdd out d5 d6 d7 core_mirror
xbe a e2 0 bipolar_q1q2

vdd vdd 0 {vdd}

* input common mode at VBE1, from the bipolar array at the core current
iq1 vdd a 1u
iq2 vdd e2 1u

* bias outputs of the comparator and the ready detector, held as in the bias bench
vct ct 0 0.4
vcl cl 0 {vdd / 2}
vrd rd 0 {vdd / 2}

* mirror drains at node A and VREF, PM5 sensed
ea ax 0 a 0 1
vsense d5 ax 0
vd6 d6 ax 0
vd7 d7 0 1.04

* slow servo on the input difference, holding PM5 at the core current
* its time constant puts the servo loop's crossover far below the lowest frequency of the sweep
vinn inn a 0
vinp inp hold 0 ac 1
bhold hold a v = 0.05 * tanh(v(servo) / 0.05)
bservo 0 servo i = i(vsense) - 1u
cservo servo 0 1e9
rservo servo 0 1e15

.control
set num_threads=1
op

* offset as a source in series with the non-inverting input
let out_v = v(out)
let offset_mv = (v(inn) - v(inp)) * 1e3
echo "out_v = $&out_v"
echo "offset_mv = $&offset_mv"

ac dec 20 1m 100meg
let gain_db = db(v(out) / (v(inp) - v(inn)))
meas ac dc_gain_db find gain_db at=1m
meas ac unity_gain_hz when gain_db=0 fall=1
.endc

.end
