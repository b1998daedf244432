# Hold-off and re-arm

After a detection the SPAD must stay below breakdown until the hold timer expires, and OUT must stay high until the pixel can detect again within the delay limit. These notes cover how the cell does both, what the hold and re-arm benches measure, and what we tried.

## Hold-off

At detection `hitq`, a high-trip inverter on DET of its own, turns the quench stack on through `qb` and opens the pass switch. The stack pulls ANODE up to VDDH − Vtn, which is above VEX − 60 mV at low VEX. At high VEX the anode self-quenches at VEX − 60 mV and floats there.

- The anode keeper (`Mkeep`, 0.42/4 with its gate on VDDL) reaches ANODE only through `Mkeepsw`, whose gate is `pass_en`. The keeper is therefore cut for the whole hold, and nothing else on ANODE conducts.
- The switch sits on the ANODE side of the keeper, so no node between them charges from the anode when it is cut.
- Opening the 4 um pass switch takes its gate charge out of ANODE, and the detector's gate charge pulls the coupling node with it, before the stack has turned on. Two dummies with source and drain on ANODE put that charge back: `Mpassdum` (4 um) on `hitq`, and `Mpassdumr` (8 um) on `dum_r`, which follows `hitq` through a transmission gate. Together they are more than the half-width that the pass switch alone would need, because the stack comes on about 0.2 ns after the stand-in's release at the hot corners, and `dum_r` rises a little after `hitq`.

`hitq` carries the quench gate, the pass switch and its dummy, so `hit` drives only the DET latch and the shifter's set side. The photon edge to OUT got faster when `hit` lost that load (1.196 ns worst in the sign-off run at 797ac22, against 1.22 ns before), and the later changes in these notes moved it to 1.243 ns (run below).

## Recharge and re-arm

The hold timer fires `hold_end`, `qb` rises and the recharge latch sets `rch`. The transmission gate to `dum_r` opens and `dum_r` is grounded as the pulse starts, so `Mpassdumr` gives its charge back while the anode is still far above VSS. The recharge switch pulls ANODE down, `Mlevel` lets DET rise once the anode is below its threshold, and `hitq` and `hit` fall. `pass_en` then reconnects the coupling node and `Mpassdum` turns off. All of this happens while the switch is still on, so the switch absorbs their charge; with only the 4 um dummy left to switch there, the anode stays inside the 2 % band at VEX = 1.0 V.

- The recharge latch resets as soon as `gnd_en` falls, which follows the pass switch back on and turns the coupling node's ground switch off. The pulse-width delay (`Mpwn` on `Mpwcap`) ends the pulse only when `hit` stays high, as after a photon early in the pulse, so such an avalanche is held for at most one pulse width.
- The shifter's reset side passes through `Mlsr2`, whose gate is `rel`. `rel` rises a delay after the latch has released the switch (`Mrdn` discharging `Mrdcap`) and falls as soon as a new pulse starts. A photon that meets the released switch, or an avalanche held until the release, is detected within that delay, and OUT then stays high.
- The dead time runs from the photon to OUT falling, in the photon bench and in every later view.

### Recharge switch release

When `rch` falls, the switch leaves part of its channel charge on ANODE, and after that only the keeper holds the anode, at about 1 mV/ns (extracted SKY130 runs of the cell before the repair, issue 26). `Mrchdum`, a dummy on ANODE with source and drain shorted and its gate on `rch_b`, forms its channel as the switch releases its own and takes that charge back. Its width is the switch's width times the kit's share (`recharge_dummy_share` in `tauquench/kits/*.toml`): 1.0 on SKY130 (4/0.5) and 0.73 on SG13G2 (4/0.6, against the 5.5/0.6 switch). The shares are set on the extracted cells, where the wiring beside the switch and its dummy couples charge of its own, and the recharge row holds them: a layout that puts more or less of `rch` and `rch_b` beside ANODE moves the anode after the release, by 4 to 6 mV for each fF between ANODE and `rch` on SG13G2 at VEX = 1.0 V (scratch ngspice runs of an extracted netlist of this cell from a `signoff sim` photon run, before its last layout, with 1 fF added, at tt, ff_cold and ss_hot). By hand, 1 fF swung by the 3.0 V of VDDH puts 3 fC on about 300 fF, 10 mV, of which the switch still absorbs the part that comes while it conducts. The layout keeps a free metal2 track and a free metal3 slot on each side of every wire of ANODE, IBIAS and `det_g` (`spaced` in `tauquench/blocks/quench/floorplan.toml`), so that the release delay and the shifter, which switch after the release, do not run beside the anode, and no edge runs beside the two nodes that are restored only slowly from above. The floorplan also fixes each kit's rows of devices (`kit_rows`), so that a change of sizes does not place the cell again and move that wiring.

The photon bench reads the recharge on both sides of VSS: `t_recharge_ns` is the time from `hold_end` to the last moment before the next photon at which ANODE is more than 0.02·VEX from VSS, and an anode outside that band at the end of the run gives no value.

The photon bench prints `t_release_ns`, the time from the anode's last fall through +0.02·VEX to the end of the pulse. In the run below it was 1.21 ns (ff_cold, VEX = 1.0 V) to 2.33 ns (ss_hot, VEX = 2.0 V) at HOLD 00. R13 found 2.9 ns at ss_cold in the first cell, and here it is 1.90 ns there. The switch is still on for that time, and a carrier in it is held until the pulse ends, without an OUT edge.

## Benches

| Bench | Runs | What it does | Figures |
|---|---|---|---|
| hold | 15 (5 corners, VEX 1.0, 2.0, 3.3 V) | HOLD 11, one photon at 2 us, then the same run with a second photon at 90 % of the hold | `droop_mv`, `late_charge_frac` |
| rearm | 10 (5 corners, VEX 1.0 V at HOLD 00, 3.3 V at HOLD 11) | one photon, then ten passes with a probe photon at 0, 25, 50, 75 and 100 % of the recharge pulse, 0.1, 0.5, 1 and 2 ns after OUT falls, and halfway from the end of the pulse to OUT falling, each with a last photon three dead times after the probe | `rearm_edges`, `gap_edges`, `rearm_delay_ns` |

The hold window runs from the stand-in's release (avalanche current falling through 10 uA) to `rch` rising through 10 % of VDDH, where the switch is still off. The droop limit of 20 mV is 2 % of the lowest VEX, the same share that counts the anode as recharged. A carrier at the lowest point lifts the anode back by the droop, so its charge is about C·droop, 6 fC for 300 fF at 20 mV, or 1.6 % of the 0.38 pC of a first photon at VEX = 1.0 V. The late-charge limit is 5 % of the first photon's charge at the same VEX.

The late photon's TRIG pulse is 1 V for 50 ps, which adds 4 V to the stand-in's switch control while the excess bias is above Rs·I_release. At the self-quenched level the control rests at 2 V, inside the switch's 1 V to 3 V band, so the stand-in fires only once the anode is about 1.6 mV below that level, and then for a charge of about C times the droop. The step is at most 1 ns, with breakpoints every 50 ps for 4 ns after each photon. Whether a photon right at the release level latches the switch depends on these numbers and not on the cell, which is why the rows judge the droop and the charge.

In the re-arm bench a probe that finds OUT high must give no OUT edge before the last photon. A probe that finds OUT low must give exactly one edge within 10 ns, and the last photon exactly one edge, with OUT low when it arrives. `rearm_edges` holds for the probes in the pulse and after OUT falls, and `gap_edges` for the probe between the end of the pulse and OUT falling. `rearm_delay_ns` is the longest delay of every photon that found OUT low. HOLD follows VEX (00 below 2 V, 11 above), so each run covers one of the two cases.

The gap from the end of the pulse to OUT falling is 1.59 ns (ff_cold) to 2.91 ns (ss_cold) at VEX = 1.0 V in the run below, against a photon-to-OUT delay of at most 1.24 ns. A photon in the gap is detected before the shifter has settled, and OUT stays high, as the halfway probe shows at every corner. A photon within about one detection delay of OUT falling would still trip the detector while OUT is falling, and OUT would show a short low pulse and then an edge about one delay after the photon. That window cannot be removed, only moved, and the bench does not probe it.

## Results

`signoff run signoff/sky130.toml -j 8` and `signoff run signoff/sg13g2.toml -j 8` on this tree, extracted layout, every corner. The README has the whole table.

| Row | Limit | SKY130 worst | Where | SG13G2 worst | Where |
|---|---|---|---|---|---|
| hold_anode_droop | 20 mV | 10.6 mV | ss_cold, VEX = 1.0 V | 17.8 mV | ss_cold, VEX = 1.0 V |
| hold_late_charge | 0.05 | 1.7e-08 | ss_hot, VEX = 1.0 V | 1.2e-08 | ff_hot, VEX = 1.0 V |
| rearm_edges | every probe right | every probe right | every run | every probe right | every run |
| rearm_gap_edges | halfway probe right | right | every run | right | every run |
| rearm_delay | 1.5 ns | 1.299 ns | ss_hot, VEX = 1.0 V | 1.369 ns | ss_hot, VEX = 1.0 V |
| dead_time | 20 ns | 17.69 ns | ss_hot, VEX = 1.0 V | 18.41 ns | ss_hot, VEX = 1.0 V |
| recharge | 5 ns | 4.01 ns | ss_hot, VEX = 3.3 V | 3.53 ns | ff_hot, VEX = 1.0 V |

The late photon of the hold bench now draws at most 1.7e-08 of the first photon's charge, against 0.0024 in the cell before the split pass dummy (README, brackets); why it fires so little now was not studied.

## What we tried

Scratch ngspice runs of `signoff extract` netlists at HOLD 00 and VEX = 1.0 and 3.3 V, with a 1 ns maximum step, unless a sign-off run is named. The droop here is taken to `hold_end`, a little earlier than the bench's window.

| Attempt | Result | What limited it |
|---|---|---|
| Cell of the detector issue | anode 491 mV down by hold end at ss_cold, VEX = 3.3 V, HOLD 11 | the keeper on VDDL drained the anode |
| Keeper cut by a switch below it | 19 to 43 mV at VEX = 3.3 V, 62 mV at ss_hot, VEX = 1.0 V | the pass switch's charge when it opens, and the node between keeper and switch |
| Switch above the keeper, 4 um dummy on `gnd_en` | 0 to 9 mV at VEX = 3.3 V, 64 mV at ss_hot, VEX = 1.0 V | the dummy switched one gate after the pass switch |
| Dummy on `hit` | 39 to 44 mV at the hot corners, delay 1.30 ns at ss_hot | `hit` loaded, and the stack still late |
| Stack PMOS driven from DET (probe only) | no droop, delay 1.40 ns at ss_hot | DET loaded, and the stack stays on into the recharge (R1 case 1) |
| Own high-trip stage `hitq`, 4 um pass switch, 8 um dummy | 0 to 8 mV, delay 1.19 ns at ss_hot | adopted |
| Pulse ended from DET rising | 0 to 1.0 ns from recharged to release, delay 1.39 ns at ss_hot | DET loaded, and the pass switch reconnected after the release and lifted the anode above 0.02·VEX at VEX = 1.0 V |
| Pulse ended from `pass_en` with a 2 um fast path | 1.3 to 2.6 ns from recharged to release | five gate delays after `hit` falls |
| 4 um fast path, pulse capacitor 4/2, stronger latch reset and ground switch | 1.1 to 2.3 ns (sign-off run at 797ac22) | three of the gates were the pulse-width delay |
| Latch reset directly by `gnd_en`, fast path removed | 0.9 to 1.7 ns (sign-off run at f8bfc16) | adopted |
| Shifter reset gated by `rch_b` alone | a photon at the end of the pulse gave a short OUT low pulse and an edge at ff_hot, VEX = 1.0 V (re-arm runs of the `signoff run -j 2` at 77904d6), and the halfway probe failed at four corners (`signoff sim` at 860fc25) | the gap, 0.8 ns at ff_hot, was shorter than the detection delay there |
| Release delay of a 0.42/2 NMOS on a 4/2 capacitor | dead time 19.4 ns at ss_hot, VEX = 1.0 V | too long at the hot corners |
| Release delay of a 0.42/0.5 NMOS on a 4/2 capacitor | every re-arm probe right (`signoff sim` of the re-arm bench) | adopted until the follower pair of the SG13G2 issue |
| The same on an 8/2 capacitor, with the follower pair | every re-arm probe right at every corner on both kits, dead time 16.80 ns at ss_hot (sign-off runs at f6a38b2) | adopted |

## Hold timer spread

The hold is a thick PMOS (0.42/1, gate on DET) charging the timer node. At HOLD 00 the time from the photon to `hold_end` ran from 4.4 ns (ff_cold) to 9.6 ns (ss_hot) in the scratch runs above, a ratio of 2.2 that comes from mobility over temperature and from process. We did not narrow it. A timer current set from IBIAS would need a mirror of about 140 from 0.25 uA to the 36 uA that the present capacitors use, or capacitors of a few fF next to about 50 fF of switch and wiring capacitance on the node. A 60 um PMOS output switched at its source would kick its own gate node, which recovers through the diode's few uS only over tens of ns. A bias low enough in impedance to shrug off that kick would draw more static current than the 2 uA limit leaves. The dead time has 2.3 ns of margin at ss_hot on SKY130 and 1.6 ns on SG13G2 (17.69 ns and 18.41 ns in the runs above).
