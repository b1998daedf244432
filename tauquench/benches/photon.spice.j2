* photon bench, {{ kit }} quench_frontend: one photon at each hold setting, and at the shortest a second photon 1 ns after OUT falls
{% import "timing.spice.j2" as timing %}{% import "stress.spice.j2" as stress %}
.param hold0=0 hold1=0 t2=1
.param tphoton={{ t_photon }}

* SUPPLIES, STARTED FROM ZERO
Vvddh VDDH 0 pwl(0 0 20n {vddh})
Vvddl VDDL 0 pwl(0 0 20n {vdd})
Vcathode CATHODE 0 {{ cathode }}
Vhold0 HOLD0 0 pwl(0 0 100n 0 101n {hold0*vddh})
Vhold1 HOLD1 0 pwl(0 0 100n 0 101n {hold1*vddh})
Vtrig TRIG 0 pwl(0 0 {tphoton} 0 {tphoton+10p} 1 {tphoton+60p} 1 {tphoton+70p} 0 {t2} 0 {t2+10p} 1 {t2+60p} 1 {t2+70p} 0)
{% include "row_bias.spice.j2" %}

* TIME GRID
* The step is long while the pixel settles. Breakpoints through each photon window and the hold
* that follows it keep the step short where the figures are measured.
* Breakpoints every 2 ns through the supply ramps and every 1 ns through the HOLD step keep the
* step short there too, because longer steps let undriven stack nodes jump, and the stress
* check reads every point.
{{ timing.grid("grid0", "0", power_up_window) }}
{{ timing.grid("grid1", "tphoton", photon_window) }}
{{ timing.grid("grid2", "t2", photon_window) }}

* DEVICE UNDER TEST
{% set dut = "ANODE OUT HOLD0 HOLD1 IBIAS VDDH VDDL 0" %}{% set pairs = stress_pairs(dut) -%}
Xdut {{ dut }} quench_frontend
Xspad CATHODE ANODE TRIG spad_standin
Cload OUT 0 {{ out_load }}

* PARAMETER PROBES
Vprobe_vdd probe_vdd 0 {vdd}
Vprobe_vddh probe_vddh 0 {vddh}
Vprobe_vex probe_vex 0 {vex}

.control
set num_threads=1
{{ stress.lists(pairs) }}
{% for setting in settings %}
* HOLD SETTING {{ setting.code }}
alterparam hold0 = {{ setting.hold0 }}
alterparam hold1 = {{ setting.hold1 }}
alterparam t2 = 1
reset
tran {{ step }} {{ setting.t_stop }} 0 {{ max_step }}
{{ stress.sweep(pairs, "hold" ~ setting.code) }}
let vdd_level = v(probe_vdd)[0]
let vddh_level = v(probe_vddh)[0]
let vex_level = v(probe_vex)[0]
let t_edge = 0
let t_anode = 0
let t_end = 0
let out_mid = 0.5*vdd_level
let hv_mid = 0.5*vddh_level
let recharged = 0.02*vex_level
meas tran t_edge when v(OUT)=out_mid rise=1 from={{ t_photon }}
if t_edge gt 0
  meas tran t_trip when v(xdut.det)=hv_mid fall=1 from={{ t_photon }}
  meas tran t_hold when v(xdut.hold_end)=hv_mid rise=1 from={{ t_photon }}
  meas tran t_qb when v(xdut.qb)=hv_mid rise=1 from={{ t_photon }}
  meas tran t_rch_on when v(xdut.rch)=hv_mid rise=1 from={{ t_photon }}
  meas tran t_rch_off when v(xdut.rch)=hv_mid fall=1 from={{ t_photon }}
* Recharged: ANODE stays within 0.02 VEX of its armed level, VSS, on both sides. t_anode is the
* last fall into the band from above and t_under the last rise into it from below.
  let t_anode = 0
  let t_under = 0
  let under = -recharged
  meas tran t_anode when v(ANODE)=recharged fall=last from=$&t_hold
  meas tran t_under when v(ANODE)=under rise=last from=$&t_hold
  let v_end = v(ANODE)[length(time) - 1]
  let t_settled = t_anode
  if t_under gt t_settled
    let t_settled = t_under
  end
  let t_out_fall = 0
  meas tran t_out_fall when v(OUT)=out_mid fall=1 from=$&t_edge
  let t_after = t_trip + 1n
  meas tran i_after find i(v.xspad.vbreakdown) at=$&t_after
  let t_out_ns = (t_edge - {{ t_photon }})*1e9
  let t_bbm_ns = (t_rch_on - t_qb)*1e9
  let i_spad_ua = abs(i_after)*1e6
  echo "t_out_ns = $&t_out_ns"
  echo "t_bbm_ns = $&t_bbm_ns"
  echo "i_spad_ua = $&i_spad_ua"
* An anode that never falls into the band after the hold, or is outside it at the end of the run,
* leaves no recharge time. t_release_ns is the time from the last fall into the band from above to
* the end of the pulse.
  if (t_anode gt t_hold) and (abs(v_end) lt recharged)
    let t_recharge_ns = (t_settled - t_hold)*1e9
    let t_release_ns = (t_rch_off - t_anode)*1e9
    echo "t_recharge_ns = $&t_recharge_ns"
    echo "t_release_ns = $&t_release_ns"
  else
    echo "not_recharged = 1"
  end
* The dead time ends when OUT falls. OUT still high at the end of the run leaves no dead time.
  if t_out_fall gt 0
    let t_end = t_out_fall
    let t_dead = (t_end - {{ t_photon }})*1e9
    echo "{{ setting.dead_name }} = $&t_dead"
  else
    echo "out_stuck = 1"
  end
else
  echo "photon_missed = 1"
end

{% if setting.second %}
* SECOND PHOTON, SHORTEST HOLD
* A photon that was never detected (too little excess bias) leaves no re-arm time, so the
* second pass then starts 20 ns after it.
if t_end eq 0
  let t_end = {{ t_photon }} + 20n
end
let t_second = t_end + 1n
set second_at = "$&t_second"
alterparam t2 = $second_at
reset
tran {{ step }} {{ setting.t_stop_second }} 0 {{ max_step }}
{{ stress.sweep(pairs, "second") }}
let vdd_level = v(probe_vdd)[0]
let out_mid = 0.5*vdd_level
let t_second = $second_at
let t_look = t_second + {{ second_window }}
meas tran out_before find v(OUT) at=$second_at
meas tran out_peak max v(OUT) from=$second_at to=$&t_look
let second_edge = (out_before lt out_mid) * (out_peak gt out_mid)
echo "second_edge = $&second_edge"
if second_edge gt 0.5
  meas tran t_edge2 when v(OUT)=out_mid rise=1 from=$second_at
  let t_out_ns = (t_edge2 - t_second)*1e9
  echo "t_out_ns = $&t_out_ns"
end
{% endif %}
{% endfor %}
.endc
.end
