bias generator operating point, outputs held at their in-circuit levels
xdut vdd 0 ot ol ct cl rd bias_generator

vdd vdd 0 {vdd}

* op-amp tail and second-stage output, comparator tail and second-stage output, ready sense
vot ot 0 1.9
vol ol 0 {vdd - 0.86}
vct ct 0 0.4
vcl cl 0 {vdd / 2}
vrd rd 0 {vdd / 2}

.control
set num_threads=1
op

* sourced outputs flow into their holding sources and sunk ones out of them
let i_ot_ua = i(vot) * 1e6
let i_ol_ua = i(vol) * 1e6
let i_rd_ua = i(vrd) * 1e6
let i_ct_ua = -i(vct) * 1e6
let i_cl_ua = -i(vcl) * 1e6
let idd_ua = -i(vdd) * 1e6 - i_ot_ua - i_ol_ua - i_rd_ua
echo "i_ot_ua = $&i_ot_ua"
echo "i_ol_ua = $&i_ol_ua"
echo "i_ct_ua = $&i_ct_ua"
echo "i_cl_ua = $&i_cl_ua"
echo "i_rd_ua = $&i_rd_ua"
echo "idd_ua = $&idd_ua"
.endc

.end
