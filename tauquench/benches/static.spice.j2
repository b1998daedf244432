* static bench, {{ kit }} quench_frontend: armed for 10 us with no photon, current from every pin
.param hold0=1 hold1=1

* SUPPLIES, STARTED FROM ZERO
Vvddh VDDH 0 pwl(0 0 20n {vddh})
Vvddl VDDL 0 pwl(0 0 20n {vdd})
Vcathode CATHODE 0 {{ cathode }}
Vhold0 HOLD0 0 pwl(0 0 100n 0 101n {hold0*vddh})
Vhold1 HOLD1 0 pwl(0 0 100n 0 101n {hold1*vddh})
Vtrig TRIG 0 0
{% include "row_bias.spice.j2" %}

* DEVICE UNDER TEST
Xdut ANODE_PIN OUT HOLD0 HOLD1 IBIAS VDDH VDDL 0 quench_frontend
Vanode ANODE ANODE_PIN 0
Xspad CATHODE ANODE TRIG spad_standin
Cload OUT 0 {{ out_load }}

* PARAMETER PROBES
Vprobe_vdd probe_vdd 0 {vdd}
Vprobe_vddh probe_vddh 0 {vddh}

.control
set num_threads=1
tran 1n {{ t_armed }} 0 {{ static_max_step }}
let vdd_level = v(probe_vdd)[0]
let vddh_level = v(probe_vddh)[0]
meas tran i_vddh avg i(Vvddh) from={{ t_window }} to={{ t_armed }}
meas tran i_vddl avg i(Vvddl) from={{ t_window }} to={{ t_armed }}
meas tran i_hold0 avg i(Vhold0) from={{ t_window }} to={{ t_armed }}
meas tran i_hold1 avg i(Vhold1) from={{ t_window }} to={{ t_armed }}
meas tran i_anode avg i(Vanode) from={{ t_window }} to={{ t_armed }}
meas tran i_rowout avg i(Vrowout) from={{ t_window }} to={{ t_armed }}
meas tran i_rowref avg i(Vrowref) from={{ t_window }} to={{ t_armed }}
meas tran out_peak max v(OUT) from={{ t_settled }} to={{ t_armed }}
meas tran out_end find v(OUT) at={{ t_armed }}
meas tran det_low min v(xdut.det) from={{ t_settled }} to={{ t_armed }}
* The row's master branch and its cascode bias serve {{ row_pixels }} pixels, so a pixel counts that share of them.
let i_armed_ua = (abs(i_vddh) + abs(i_vddl) + abs(i_hold0) + abs(i_hold1) + abs(i_anode) + abs(i_rowout) + abs(i_rowref)/{{ row_pixels }})*1e6
let out_peak_frac = out_peak/vdd_level
let out_end_frac = out_end/vdd_level
let det_low_frac = det_low/vddh_level
echo "i_armed_ua = $&i_armed_ua"
echo "out_peak_frac = $&out_peak_frac"
echo "out_end_frac = $&out_end_frac"
echo "det_low_frac = $&det_low_frac"
.endc
.end
