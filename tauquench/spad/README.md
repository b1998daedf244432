# SPAD stand-in

The stand-in is a stated model of a SPAD for our benches, not a measured device. It follows the simple quantitative model of *Fundamentals of CMOS Single-Photon Avalanche Diodes* (Section 2.3.3, A Simple, Quantitative Model): a junction capacitance, a series resistance and a breakdown source that conducts from the photon until the avalanche ends. The values and the rule that ends the avalanche come from the circuit model in the McMaster thesis by D. Palubiak (section "SPAD pixel circuit modeling"). Both theses place the quench and recharge time constants at Rs·(Cj + Cp) and Rq·(Cj + Cp) in a passive quench, and that is what our tests check.

The stand-in contains ideal elements (a DC source, a hysteretic switch and a behavioural source). They never appear in a signed-off cell, so the stand-in is used in benches only, through a SPICE include.

## Interface

```
.subckt spad_standin CATHODE ANODE TRIG rs=600 cj=2.5e-13 i_release=0.0001 vbd=11.3
```

| Pin | Function |
|---|---|
| CATHODE | SPAD cathode, tied in the benches to a supply at VBD + VEX |
| ANODE | SPAD anode, the pin of the front end |
| TRIG | photon input, read against ground and drawing no current |

`tauquench.spad.render(path=None)` returns the subcircuit text (and writes it to `path` when one is given), and `tauquench.spad.parameters()` returns the values below as one table in SI units. `standin.toml` is the only place the values are set.

| Parameter | Value | Source |
|---|---|---|
| rs | 600 ohm | RSPAD, McMaster thesis |
| cj | 250 fF | CSPAD, McMaster thesis |
| i_release | 100 uA | current below which the avalanche ends, McMaster thesis |
| vbd | 11.3 V | VBRK of the McMaster thesis's passive-quench simulations |
| v_trigger | 0.5 V | TRIG level that starts an avalanche |

## Model

- Cj sits between CATHODE and ANODE.
- In parallel with it, the avalanche path runs from CATHODE through the VBD source and Rs to a switch and on to ANODE.
- The switch closes when TRIG rises above 0.5 V while the path can carry more than I_release.
- It stays closed while the avalanche current is above I_release and opens when the current falls below it.

A photon is a short pulse on TRIG, for example 0 to 1 V for 50 ps. The stand-in holds its state, so the pulse width does not change the avalanche.

## Normal operation

With the anode at VSS the SPAD sees VBD + VEX. A photon closes the switch and the avalanche current (VEX / Rs, 1.67 mA at VEX = 1 V) charges the anode node towards VEX with the time constant (Rs ∥ R)·(Cj + C), where R and C are the resistance and capacitance from ANODE to AC ground. Note that the cathode supply is AC ground, so Cj counts in full. The avalanche ends when its current falls to I_release, which leaves the anode at VEX − Rs·I_release (VEX − 60 mV). The anode then recovers through whatever the bench connects to it, with the time constant R·(Cj + C) for a resistor.

For the passive-quench case of the tests (VEX = 1.0 V, Rq = 20 kohm, Cp = 100 fF) the hand figures and the ngspice 45 results are as follows. The Rs-only figure Rs·(Cj + Cp) would be 210.0 ps, 3 % above the parallel one.

| Figure | Hand | trap | gear | Limit |
|---|---|---|---|---|
| rise time constant, (Rs ∥ Rq)·(Cj + Cp) | 203.9 ps | 203.85 ps | 203.76 ps | 10 % |
| recovery time constant, Rq·(Cj + Cp) | 7.000 ns | 7.000 ns | 7.000 ns | 10 % |
| current at the last point before release | 100 uA | 102.3 uA | 102.3 uA | 5 % |
| anode at release, VEX − Rs·I_release | 0.940 V | 0.9387 V | 0.9386 V | 5 mV |

The current at release reads about 2 % high because the deck's 10 ps maximum step leaves that much between the last closed point and the crossing.

## Special cases

- Without a photon there is no avalanche, whatever the cathode does. With TRIG at 0 V the switch control never reaches the closing level.
- A photon does nothing while the excess bias is below Rs·I_release (60 mV), because such an avalanche could not hold. The path never conducts in reverse below breakdown.
- If the circuit keeps the avalanche current above I_release, the avalanche never ends. In a passive quench this happens when Rq is below VEX / I_release − Rs (9.4 kohm at VEX = 1.0 V).
- A photon during an avalanche changes nothing. A photon during recharge starts a new avalanche once the excess bias is back above about 60 mV.
- The open switch leaks about 1 pA per volt (1 Tohm).

## Numerics

The switch is ngspice's hysteretic voltage-controlled switch, closing above 3 V and opening below 1 V of an internal control node. Its 1 ohm on-resistance is taken out of the series resistor, so the path stays at Rs. A photon adds 4 V to the control while the excess bias exceeds Rs·I_release, and the avalanche current itself holds the control at 3 V while it stays above I_release. With the switch open no current flows and the control rests near 0 V. An earlier control rested inside the band whenever the excess bias was above Rs·I_release, and ngspice closed the switch from there without a photon in a front-end bench. The photon term is linear in V(TRIG), because a steep function of TRIG let a Newton iterate overshoot below 1 V and open the switch in the middle of an avalanche. The release comparison is smoothed over 5 % of I_release. An earlier version with a capacitor-held latch released early or rang with large time steps, and it was replaced for that reason.

The avalanche current can be probed as the branch current of the breakdown source, for example `i(v.x1.vbreakdown)` for instance `x1`. The internal nodes are `avl` (below the breakdown source), `sw` (between Rs and the switch) and `latch` (the control).

The tests run every case in one deck, once with the trapezoidal method and once with gear. They also cover a stiff neighbourhood (0.1 fs and 10 s time constants on the anode) with three photons, and a count limit on time points (at most 2000 above the maximum-step grid).
