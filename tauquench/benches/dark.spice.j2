* dark bench, {{ kit }} quench_frontend: one photon to arm the pixel, then {{ dark_label }} without a photon, then one photon
{% import "timing.spice.j2" as timing %}
.param tphoton={{ t_photon }}
.param tdark={{ t_dark_photon }}

* SUPPLIES, STARTED FROM ZERO
Vvddh VDDH 0 pwl(0 0 20n {vddh})
Vvddl VDDL 0 pwl(0 0 20n {vdd})
Vcathode CATHODE 0 {{ cathode }}
Vtrig TRIG 0 pwl(0 0 {tphoton} 0 {tphoton+10p} 1 {tphoton+60p} 1 {tphoton+70p} 0 {tdark} 0 {tdark+10p} 1 {tdark+60p} 1 {tdark+70p} 0)
{% include "row_bias.spice.j2" %}

* TIME GRID
* The step may grow to {{ dark_max_step }} through the dark interval, and breakpoints every 50 ps
* through 2 ns after each photon and every 0.5 ns to {{ short_end }} keep it short there.
{{ timing.grid("grid1", "tphoton", short_window) }}
{{ timing.grid("grid2", "tdark", short_window) }}

* DEVICE UNDER TEST
Xdut ANODE OUT 0 0 IBIAS VDDH VDDL 0 quench_frontend
Xspad CATHODE ANODE TRIG spad_standin
Cload OUT 0 {{ out_load }}

* PARAMETER PROBES
Vprobe_vdd probe_vdd 0 {vdd}

.control
set num_threads=1
tran {{ step }} {{ t_stop_dark }} 0 {{ dark_max_step }}
let vdd_level = v(probe_vdd)[0]
let out_mid = 0.5*vdd_level
let t_edge = 0
let t_delay = 0
meas tran t_edge when v(OUT)=out_mid rise=1 from={{ t_photon }} to={{ t_first_look }}
if t_edge gt 0
  let t_first_ns = (t_edge - {{ t_photon }})*1e9
  echo "t_first_ns = $&t_first_ns"
else
  echo "first_missed = 1"
end
meas tran g_armed find v(xdut.det_g) at={{ t_dark_armed }}
meas tran g_dark find v(xdut.det_g) at={{ t_before_dark }}
let det_g_drift_mv = (g_dark - g_armed)*1e3
echo "det_g_drift_mv = $&det_g_drift_mv"
meas tran out_before find v(OUT) at={{ t_dark_photon }}
meas tran out_peak max v(OUT) from={{ t_dark_photon }} to={{ t_stop_dark }}
let detected = (out_before lt out_mid) * (out_peak gt out_mid)
echo "detected = $&detected"
* A measured time keeps seven digits, so the delay is measured from the photon and not from zero.
if detected gt 0.5
  meas tran t_delay trig at={{ t_dark_photon }} targ v(OUT) val=out_mid rise=1 td={{ t_dark_photon }}
  let t_out_ns = t_delay*1e9
  echo "t_out_ns = $&t_out_ns"
end
.endc
.end
