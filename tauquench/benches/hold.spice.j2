* hold bench, {{ kit }} quench_frontend: one photon at the longest hold, then a photon late in that hold
{% import "timing.spice.j2" as timing %}{% import "stress.spice.j2" as stress %}
.param tphoton={{ t_photon }}
.param tlate=1

* SUPPLIES, STARTED FROM ZERO
Vvddh VDDH 0 pwl(0 0 20n {vddh})
Vvddl VDDL 0 pwl(0 0 20n {vdd})
Vcathode CATHODE 0 {{ cathode }}
Vhold0 HOLD0 0 pwl(0 0 100n 0 101n {vddh})
Vhold1 HOLD1 0 pwl(0 0 100n 0 101n {vddh})
{% include "row_bias.spice.j2" %}

* PHOTONS
* Each photon drives TRIG to 1 V for 50 ps, which adds 4 V to the stand-in's switch control while
* the SPAD has more than Rs*I_release of excess bias. At the self-quenched level the excess bias is
* exactly Rs*I_release, the control rests at 2 V inside the switch's 1 V to 3 V band, and the late
* photon fires only once the anode has fallen about 1.6 mV below that level. The step is at most
* {{ max_step }}, with breakpoints every 50 ps through 2 ns after each photon and every 0.5 ns to
* 100 ns.
Vtrig TRIG 0 pwl(0 0 {tphoton} 0 {tphoton+10p} 1 {tphoton+60p} 1 {tphoton+70p} 0 {tlate} 0 {tlate+10p} 1 {tlate+60p} 1 {tlate+70p} 0)

* TIME GRID
* Breakpoints every 2 ns through the supply ramps and every 1 ns through the HOLD step keep the
* step short there, because longer steps let undriven stack nodes jump, and the stress
* check reads every point.
{{ timing.grid("grid0", "0", power_up_window) }}
{{ timing.grid("grid1", "tphoton", long_window) }}
{{ timing.grid("grid2", "tlate", long_window) }}

* DEVICE UNDER TEST
{% set dut = "ANODE OUT HOLD0 HOLD1 IBIAS VDDH VDDL 0" %}{% set pairs = stress_pairs(dut) -%}
Xdut {{ dut }} quench_frontend
Xspad CATHODE ANODE TRIG spad_standin
Cload OUT 0 {{ out_load }}

* PARAMETER PROBES
Vprobe_vddh probe_vddh 0 {vddh}

.control
set num_threads=1
{{ stress.lists(pairs) }}

* FIRST PHOTON ALONE
tran {{ step }} {{ t_stop_longest }} 0 {{ max_step }}
{{ stress.sweep(pairs, "first") }}
let hv_mid = 0.5*v(probe_vddh)[0]
let hv_low = 0.1*v(probe_vddh)[0]
let t_release = 0
let t_hold = 0
let t_rch_on = 0
meas tran t_release when i(v.xspad.vbreakdown)=10u fall=1 from={{ t_photon }}
meas tran t_hold when v(xdut.hold_end)=hv_mid rise=1 from={{ t_photon }}
* The hold ends as the recharge pulse starts to rise, while the switch is still off.
meas tran t_rch_on when v(xdut.rch)=hv_low rise=1 from={{ t_photon }}
if t_release gt 0 and t_hold gt t_release and t_rch_on gt t_hold
* The search starts 20 ps after the release because a time passed on keeps six digits.
  meas tran v_release find v(ANODE) when i(v.xspad.vbreakdown)=10u fall=1 from={{ t_photon }}
  let t_from = t_release + 20p
  meas tran v_low min v(ANODE) from=$&t_from to=$&t_rch_on
  meas tran q_normal integ i(v.xspad.vbreakdown) from={{ t_photon }} to=$&t_hold
  let droop_mv = (v_release - v_low)*1e3
  if droop_mv lt 0
    let droop_mv = 0
  end
  let q_normal_pc = q_normal*1e12
  echo "droop_mv = $&droop_mv"
  echo "q_normal_pc = $&q_normal_pc"

* LATE PHOTON, AT 90 % OF THE HOLD
* Vectors stay with their run, so the late time and the first charge pass on as strings.
  let t_late = {{ t_photon }} + {{ late_share }}*(t_hold - {{ t_photon }})
  set late_at = "$&t_late"
  set normal_charge = "$&q_normal"
  alterparam tlate = $late_at
  reset
  tran {{ step }} {{ t_stop_longest }} 0 {{ max_step }}
{{ stress.sweep(pairs, "late") }}
  let hv_mid = 0.5*v(probe_vddh)[0]
  let t_hold = 0
  meas tran t_hold when v(xdut.hold_end)=hv_mid rise=1 from={{ t_photon }}
  if t_hold gt $late_at
    meas tran q_late integ i(v.xspad.vbreakdown) from=$late_at to=$&t_hold
    let late_charge_frac = abs(q_late)/$normal_charge
    let q_late_pc = q_late*1e12
    echo "q_late_pc = $&q_late_pc"
    echo "late_charge_frac = $&late_charge_frac"
  else
    echo "hold_cut_short = 1"
  end
else
  echo "photon_missed = 1"
end
.endc
.end
