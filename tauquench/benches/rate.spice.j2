* rate bench, {{ kit }} quench_frontend: a train of photons each soon after the previous re-arm, then photons at random times after re-arm
.param tphoton={{ t_photon }}
.param period={{ rate_period_guess }} random=0

* SUPPLIES, STARTED FROM ZERO
* HOLD 00, the shortest dead time and so the highest rate.
Vvddh VDDH 0 pwl(0 0 20n {vddh})
Vvddl VDDL 0 pwl(0 0 20n {vdd})
Vcathode CATHODE 0 {{ cathode }}
{% include "row_bias.spice.j2" %}

* PHOTONS
* Photon k arrives at tphoton + k*period, plus the sum of the first k random waits in the random
* run. The period is the single photon's dead time and a gap of {{ rate_gap }}, rounded up to 10 ps,
* so that every photon time keeps its digits as a string. The first photon of both runs is the
* single photon.
Vtrig TRIG 0 pwl(0 0{% for photon in rate_photons %} {{ '{' }}{{ photon }}{{ '}' }} 0 {{ '{' }}{{ photon }}+10p{{ '}' }} 1 {{ '{' }}{{ photon }}+60p{{ '}' }} 1 {{ '{' }}{{ photon }}+70p{{ '}' }} 0{% endfor %})

* TIME GRID
* Breakpoints every 50 ps from 0.1 ns before each photon to 2 ns after it cover the edge to OUT,
* and {{ rate_coarse }} more, evenly spaced up to 0.2 ns before the next photon, the re-arm.
Vgrid grid 0 pwl(0 0{% for time in rate_grid %} {{ '{' }}{{ time }}{{ '}' }} {{ loop.index0 % 2 }}{% endfor %})
Rgrid grid 0 1meg

* DEVICE UNDER TEST
Xdut ANODE OUT 0 0 IBIAS VDDH VDDL 0 quench_frontend
Xspad CATHODE ANODE TRIG spad_standin
Cload OUT 0 {{ out_load }}

* PARAMETER PROBES
Vprobe_vdd probe_vdd 0 {vdd}

.control
set num_threads=1

* SINGLE PHOTON, FOR THE DEAD TIME
tran {{ step }} {{ rate_single_stop }} 0 {{ max_step }}
let out_mid = 0.5*v(probe_vdd)[0]
let t_edge = 0
let t_out_fall = 0
meas tran t_edge when v(OUT)=out_mid rise=1 from={{ t_photon }}
if t_edge gt 0
  meas tran t_out_fall when v(OUT)=out_mid fall=1 from=$&t_edge
end
if t_out_fall gt 0
  let period = ceil((t_out_fall - {{ t_photon }} + {{ rate_gap }})/10p)*10p
  set period_at = "$&period"
{% for run in ("train", "random") %}

* {{ run | upper }} RUN
  alterparam period = $period_at
  alterparam random = {{ 1 if run == "random" else 0 }}
  reset
* Vectors stay with their run, so the count and the waits are made again after it.
  let count = {{ rate_counts[run] }}
  compose waits values {{ rate_waits | join(" ") }}
  let t_last = {{ t_photon }} + (count - 1)*$period_at{% if run == "random" %} + waits[count - 2]{% endif %}
  let t_end = t_last + {{ rate_look }}
  set end_at = "$&t_end"
  tran {{ step }} $end_at 0 {{ max_step }}
  let count = {{ rate_counts[run] }}
  compose waits values {{ rate_waits | join(" ") }}
  let out_mid = 0.5*v(probe_vdd)[0]
  let index = 0
  let armed = 1
  let low = 1
  let high = 0
  let total = 0
  let squares = 0
  while index lt count
    let t_at = {{ t_photon }} + index*$period_at
{%- if run == "random" %}
    if index gt 0
      let t_at = t_at + waits[index - 1]
    end
{%- endif %}
    let t_look = t_at + {{ rate_look }}
    set photon_at = "$&t_at"
    set look_at = "$&t_look"
    let delay_ps = 0
    let rises = 0
    meas tran out_before find v(OUT) at=$photon_at
    meas tran level find v(xdut.det_g) at=$photon_at
    meas tran reference find v(xdut.vref) at=$photon_at
    meas tran rises when v(OUT)=out_mid rise=2 from=$photon_at to=$look_at
    meas tran delay trig at=$photon_at targ v(OUT) val=out_mid rise=1 td=$photon_at
    let delay_ps = delay*1e12
    let offset_mv = (level - reference)*1e3
    echo "{{ run }} photon $&index at $photon_at delay $&delay_ps ps det_g - vref $&offset_mv mV"
    let armed = armed & (out_before lt out_mid) & (rises eq 0)
    if delay_ps lt low
      let low = delay_ps
    end
    if delay_ps gt high
      let high = delay_ps
    end
    if index eq 0
      let low = delay_ps
    end
    let total = total + delay_ps
    let squares = squares + delay_ps^2
    let index = index + 1
  end
  echo "rate_armed = $&armed"
{%- if run == "train" %}
  let rate_walk_ps = high - low
  echo "rate_walk_ps = $&rate_walk_ps"
{%- else %}
  let mean = total/count
  let rate_spread_ps = sqrt(squares/count - mean^2)
  echo "rate_spread_ps = $&rate_spread_ps"
{%- endif %}
{%- endfor %}
else
  echo "photon_missed = 1"
end
.endc
.end
