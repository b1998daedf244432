* rearm bench, {{ kit }} quench_frontend: a photon at points of the recharge pulse, between its end and OUT falling, and just after OUT falls, then one later photon
{% import "timing.spice.j2" as timing %}{% import "stress.spice.j2" as stress %}
.param tphoton={{ t_photon }}
.param tprobe=1 tlate=1

* SUPPLIES, STARTED FROM ZERO
* HOLD 00 at VEX below 2 V and HOLD 11 above, so that the short hold meets the low excess bias and
* the long hold the high one.
.param hold_on={vex > 2 ? 1 : 0}
* With HOLD 00 nothing is measured later than {{ short_end }} after a photon but the edges of the
* next one, so the breakpoints past 2 ns that the fine grid adds and the coarse ones past {{ short_end }}
* move 1 s out.
.param far={vex > 2 ? 0 : 1}
Vvddh VDDH 0 pwl(0 0 20n {vddh})
Vvddl VDDL 0 pwl(0 0 20n {vdd})
Vcathode CATHODE 0 {{ cathode }}
Vhold0 HOLD0 0 pwl(0 0 100n 0 101n {hold_on*vddh})
Vhold1 HOLD1 0 pwl(0 0 100n 0 101n {hold_on*vddh})
{% include "row_bias.spice.j2" %}

* PHOTONS
Vtrig TRIG 0 pwl(0 0 {tphoton} 0 {tphoton+10p} 1 {tphoton+60p} 1 {tphoton+70p} 0 {tprobe} 0 {tprobe+10p} 1 {tprobe+60p} 1 {tprobe+70p} 0 {tlate} 0 {tlate+10p} 1 {tlate+60p} 1 {tlate+70p} 0)

* TIME GRID
* The step may grow to {{ rearm_max_step }} between photons. Breakpoints every 50 ps through 4 ns
* and every 0.5 ns through 100 ns after each photon keep it short over the edges and the re-arm.
* A probe's run ends 1 ns after the window of its late photon, since nothing later is measured.
* Breakpoints every 2 ns through the supply ramps and every 1 ns through the HOLD step keep the
* step short there too, because longer steps let undriven stack nodes jump, and the stress
* check reads every point.
{{ timing.grid("grid0", "0", power_up_window) }}
{%- for name in ("tphoton", "tprobe", "tlate") %}
{{ timing.grid("grid" ~ loop.index, name, short_window) }}
{{ timing.grid("gridfar" ~ loop.index, name, far_window) }}
{%- endfor %}

* DEVICE UNDER TEST
{% set dut = "ANODE OUT HOLD0 HOLD1 IBIAS VDDH VDDL 0" %}{% set pairs = stress_pairs(dut) -%}
Xdut {{ dut }} quench_frontend
Xspad CATHODE ANODE TRIG spad_standin
Cload OUT 0 {{ out_load }}

* PARAMETER PROBES
Vprobe_vdd probe_vdd 0 {vdd}
Vprobe_vddh probe_vddh 0 {vddh}

.control
set num_threads=1
{{ stress.lists(pairs) }}

* FIRST PHOTON ALONE, FOR THE TIMES OF THE RECHARGE PULSE AND OF OUT FALLING
* Vectors stay with their run, so the probe times pass on as strings, which keep six digits.
tran {{ step }} {{ t_stop_longest }} 0 {{ rearm_max_step }}
{{ stress.sweep(pairs, "first") }}
let out_mid = 0.5*v(probe_vdd)[0]
let hv_mid = 0.5*v(probe_vddh)[0]
let t_rch_on = 0
let t_rch_off = 0
let t_fall = 0
meas tran t_rch_on when v(xdut.rch)=hv_mid rise=1 from={{ t_photon }}
meas tran t_rch_off when v(xdut.rch)=hv_mid fall=1 from={{ t_photon }}
meas tran t_fall when v(OUT)=out_mid fall=1 from={{ t_photon }}
if (t_rch_on gt 0) & (t_rch_off gt t_rch_on) & (t_fall gt t_rch_off)
  let pulse = t_rch_off - t_rch_on
  let dead = t_fall - {{ t_photon }}
  let pulse_ns = pulse*1e9
  echo "pulse_ns = $&pulse_ns"
{%- for point in rearm_points %}
  let t_probe = {{ point.expression }}
  let t_late = t_probe + {{ late_dead_times }}*dead
  let t_end = t_late + {{ edge_window }} + 1n
  set probe{{ loop.index }}_at = "$&t_probe"
  set late{{ loop.index }}_at = "$&t_late"
  set end{{ loop.index }}_at = "$&t_end"
{%- endfor %}
  set rearm_ok = "1"
  set gap_ok = "1"
  set rearm_worst = "0"
{% for point in rearm_points %}

* PROBE {{ loop.index }}, {{ point.label }}
  alterparam tprobe = $probe{{ loop.index }}_at
  alterparam tlate = $late{{ loop.index }}_at
  reset
  tran {{ step }} $end{{ loop.index }}_at 0 {{ rearm_max_step }}
{{ stress.sweep(pairs, "probe" ~ loop.index) }}
  let out_mid = 0.5*v(probe_vdd)[0]
  let t_look = $probe{{ loop.index }}_at + {{ edge_window }}
  let t_late_look = $late{{ loop.index }}_at + {{ edge_window }}
  meas tran out_at_probe find v(OUT) at=$probe{{ loop.index }}_at
  meas tran out_at_late find v(OUT) at=$late{{ loop.index }}_at
  let first_rise = 0
  let second_rise = 0
  let late_rise = 0
  let late_second = 0
  let probe_delay = 0
  let late_delay = 0
  meas tran late_rise when v(OUT)=out_mid rise=1 from=$late{{ loop.index }}_at to=$&t_late_look
  meas tran late_second when v(OUT)=out_mid rise=2 from=$late{{ loop.index }}_at to=$&t_late_look
  let ok = (out_at_late lt out_mid) & (late_rise gt 0) & (late_second eq 0)
  if out_at_probe gt out_mid
    meas tran first_rise when v(OUT)=out_mid rise=1 from=$probe{{ loop.index }}_at to=$late{{ loop.index }}_at
    let ok = ok & (first_rise eq 0)
  else
    meas tran first_rise when v(OUT)=out_mid rise=1 from=$probe{{ loop.index }}_at to=$&t_look
    meas tran second_rise when v(OUT)=out_mid rise=2 from=$probe{{ loop.index }}_at to=$&t_look
    let ok = ok & (first_rise gt 0) & (second_rise eq 0)
    if first_rise gt 0
      meas tran probe_delay trig at=$probe{{ loop.index }}_at targ v(OUT) val=out_mid rise=1 td=$probe{{ loop.index }}_at
    end
  end
  if late_rise gt 0
    meas tran late_delay trig at=$late{{ loop.index }}_at targ v(OUT) val=out_mid rise=1 td=$late{{ loop.index }}_at
  end
  let probe_ns = probe_delay*1e9
  let late_ns = late_delay*1e9
  echo "probe{{ loop.index }}_ok = $&ok"
  echo "probe{{ loop.index }}_delay_ns = $&probe_ns"
  echo "probe{{ loop.index }}_late_ns = $&late_ns"
  let all_ok = ${{ point.group }}_ok & ok
  let worst = $rearm_worst
  if probe_ns gt worst
    let worst = probe_ns
  end
  if late_ns gt worst
    let worst = late_ns
  end
  set {{ point.group }}_ok = "$&all_ok"
  set rearm_worst = "$&worst"
{%- endfor %}

  echo "rearm_edges = $rearm_ok"
  echo "gap_edges = $gap_ok"
  echo "rearm_delay_ns = $rearm_worst"
else
  echo "rearm_missed = 1"
end
.endc
.end
