* mismatch bench, {{ kit }} quench_frontend: one photon at the shortest hold setting, for Monte Carlo samples
{% import "timing.spice.j2" as timing %}
.param tphoton={{ t_photon }}

* SUPPLIES, STARTED FROM ZERO
Vvddh VDDH 0 pwl(0 0 20n {vddh})
Vvddl VDDL 0 pwl(0 0 20n {vdd})
Vcathode CATHODE 0 {{ cathode }}
Vtrig TRIG 0 pwl(0 0 {tphoton} 0 {tphoton+10p} 1 {tphoton+60p} 1 {tphoton+70p} 0)
{% include "row_bias.spice.j2" %}

* TIME GRID
{{ timing.grid("grid1", "tphoton", short_window) }}

* DEVICE UNDER TEST
Xdut ANODE OUT 0 0 IBIAS VDDH VDDL 0 quench_frontend
Xspad CATHODE ANODE TRIG spad_standin
Cload OUT 0 {{ out_load }}

* PARAMETER PROBES
Vprobe_vdd probe_vdd 0 {vdd}

.control
set num_threads=1
tran {{ step }} {{ t_stop_mismatch }} 0 {{ max_step }}
let vdd_level = v(probe_vdd)[0]
let out_mid = 0.5*vdd_level
meas tran out_before find v(OUT) at={{ t_photon }}
meas tran out_peak max v(OUT) from={{ t_photon }} to={{ t_stop_mismatch }}
let armed = (out_before lt out_mid) * (out_peak gt out_mid)
echo "detected = $&armed"
if armed gt 0.5
  meas tran t_edge when v(OUT)=out_mid rise=1 from={{ t_photon }}
  let t_out_ns = (t_edge - {{ t_photon }})*1e9
  echo "t_out_ns = $&t_out_ns"
end
.endc
.end
