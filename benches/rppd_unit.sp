rppd unit of core_resistors, one unit and R1 (22 units) at 1 uA
* sasprim.studies.resistor_study rewrites the .param, .lib and option temp lines for each run

.option klu
.lib cornerRES.lib res_typ
.param wu=0.5u lu=7.08u

.subckt unit a b
xr a b 0 rppd w={wu} l={lu} b=0
.ends
.subckt pair a b
x1 a m unit
x2 m b unit
.ends
.subckt ten a b
x1 a m1 pair
x2 m1 m2 pair
x3 m2 m3 pair
x4 m3 m4 pair
x5 m4 b pair
.ends

* one unit
iunit 0 u 1u
xunit u 0 unit

* r1 as 10 + 10 + 2 units
ir1 0 r1 1u
xr1a r1 s1 ten
xr1b s1 s2 ten
xr1c s2 0 pair

.control
set num_threads=1
set numdgt=9
option temp=27
op
let r_unit = v(u) / 1u
let r_series = v(r1) / 1u
print r_unit r_series
.endc

.end
