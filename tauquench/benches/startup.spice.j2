* startup bench, {{ kit }} quench_frontend: supplies ramped in both orders, a photon during the ramp, then photons after the stated ready time
{% import "timing.spice.j2" as timing %}{% import "stress.spice.j2" as stress %}
.param tramp={{ ramps[0][0] }} order=0
* The first supply ramps over [0, tramp] and the second over [tramp, 2 tramp]. Order 0 ramps VDDH first.
.param th0={order*tramp+1e-9} tl0={(1-order)*tramp+1e-9}
.param tlate={tramp*(1+{{ ramp_photon_fraction }})}
* A time passed to a measure keeps seven digits, so the in-range time is taken down to whole ns.
.param tin={floor(tramp*(1+(1-order)*{{ vddl_min }}/vdd+order*{{ vddh_min }}/vddh)*1e9)*1e-9}
.param tfirst={tin+{{ t_ready }}}
.param tnext={tfirst+{{ t_next }}}

* SUPPLIES, RAMPED ONE AFTER THE OTHER
Vvddh VDDH 0 pwl(0 0 {th0} 0 {th0+tramp} {vddh})
Vvddl VDDL 0 pwl(0 0 {tl0} 0 {tl0+tramp} {vdd})
Vcathode CATHODE 0 {{ cathode }}
Vtrig TRIG 0 pwl(0 0 {tlate} 0 {tlate+10p} 1 {tlate+60p} 1 {tlate+70p} 0 {tfirst} 0 {tfirst+10p} 1 {tfirst+60p} 1 {tfirst+70p} 0 {tnext} 0 {tnext+10p} 1 {tnext+60p} 1 {tnext+70p} 0)
{% with row_supply="pwl(0 0 {th0} 0 {th0+tramp} {vddh})" %}{% include "row_bias.spice.j2" %}{% endwith %}

* TIME GRID
* The ramp photon's OUT pulse peaks late, so its breakpoints run every 50 ps through 4 ns and every
* 0.5 ns through 100 ns. Those of the photons after the ramps run every 50 ps through 2 ns and
* every 0.5 ns to {{ short_end }}, the run of the shortest hold.
{{ timing.grid("grid1", "tlate", photon_window) }}
{{ timing.grid("grid2", "tfirst", short_window) }}
{{ timing.grid("grid3", "tnext", short_window) }}

* DEVICE UNDER TEST
{% set dut = "ANODE OUT 0 0 IBIAS VDDH VDDL 0" %}{% set pairs = stress_pairs(dut) -%}
Xdut {{ dut }} quench_frontend
Xspad CATHODE ANODE TRIG spad_standin
Cload OUT 0 {{ out_load }}

* PARAMETER PROBES
Vprobe_vdd probe_vdd 0 {vdd}
Vprobe_vddh probe_vddh 0 {vddh}
Vprobe_tin probe_tin 0 {tin}
Vprobe_tfirst probe_tfirst 0 {tfirst}
Vprobe_tnext probe_tnext 0 {tnext}

.control
set num_threads=1
{{ stress.lists(pairs) }}
{% for ramp, order, max_step, stop in ramps %}
* RAMPS OF {{ ramp }}, {{ "VDDL" if order else "VDDH" }} FIRST
alterparam tramp = {{ ramp }}
alterparam order = {{ order }}
reset
tran {{ step }} {{ stop }} 0 {{ max_step }}
{{ stress.sweep(pairs, "ramp" ~ ramp ~ ("_vddl" if order else "_vddh") ~ "_first") }}
let vdd_level = v(probe_vdd)[0]
let vddh_level = v(probe_vddh)[0]
let t_in = v(probe_tin)[0]
let t_first = v(probe_tfirst)[0]
let t_next = v(probe_tnext)[0]
let out_mid = 0.5*vdd_level
let hv_mid = 0.5*vddh_level
let t_delay = 0
let t_delay_next = 0
let t_det = 0
let t_high = 0
let t_low = 0
* A time written into a command keeps six digits, 10 ns at 1 ms, so windows end 100 ns early
* and the delays are measured from the edges of TRIG.
let t_look = t_first - 100n
meas tran out_peak max v(OUT) from=0 to=$&t_look
let out_peak_frac = out_peak/vdd_level
echo "out_peak_frac = $&out_peak_frac"
* Armed and settled: hit low and det_g within {{ settle_mv }} mV of its level at the first photon.
meas tran g_first find v(xdut.det_g) at=$&t_look
let g_high = g_first + {{ settle_mv }}m
let g_low = g_first - {{ settle_mv }}m
meas tran t_det when v(xdut.hit)=hv_mid cross=last from=$&t_in to=$&t_look
meas tran t_high when v(xdut.det_g)=g_high cross=last from=$&t_in to=$&t_look
meas tran t_low when v(xdut.det_g)=g_low cross=last from=$&t_in to=$&t_look
let t_armed = t_in
if t_det gt t_armed
  let t_armed = t_det
end
if t_high gt t_armed
  let t_armed = t_high
end
if t_low gt t_armed
  let t_armed = t_low
end
* A pixel still detected at the first photon has no ready time, so the row gets no value and fails.
meas tran hit_look find v(xdut.hit) at=$&t_look
if hit_look lt hv_mid
  let t_ready_us = (t_armed - t_in)*1e6
  echo "t_ready_us = $&t_ready_us"
else
  echo "not_armed = 1"
end
meas tran t_delay trig v(TRIG) val={{ trig_level }} rise=2 targ v(OUT) val=out_mid rise=1 td=$&t_look
if t_delay gt 0
  let t_first_ns = t_delay*1e9
  echo "t_first_ns = $&t_first_ns"
else
  echo "first_missed = 1"
end
let t_look_next = t_next - 10n
meas tran t_delay_next trig v(TRIG) val={{ trig_level }} rise=3 targ v(OUT) val=out_mid rise=1 td=$&t_look_next
if t_delay_next gt 0
  let t_next_ns = t_delay_next*1e9
  echo "t_next_ns = $&t_next_ns"
else
  echo "next_missed = 1"
end
{% endfor %}
.endc
.end
