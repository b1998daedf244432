# Detector at the slow cold corner

The hardest case of the specification is SKY130 ss_cold with VEX = 1.0 V. The stand-in releases at 100 uA, so the anode stops at 0.94 V, and the thick NMOS threshold there is 0.84 V (`python -m tauquench.kits.figures --kit sky130`). A detector whose gate sits on ANODE sees 0.10 V of overdrive at the plateau, and its current is exponential in the anode level.

## What we tried first

All figures in this section come from ngspice runs of scratch decks at ss_cold, VEX = 1.0 V, with 50 fF on OUT, on the schematic without wiring. The decks were probes and are not kept in the repository. The runs that the sign-off configuration makes are in the results section of the README.

| Detector | Photon to DET at VDDH/2 | Photon to OUT | What limited it |
|---|---|---|---|
| W/L = 100 thick NMOS into a current mirror, DET from the mirror | no trip within 5 ns | none | the mirror node idles near VDDH − Vtp and has to swing 0.6 V before the mirror conducts |
| W/L = 100 thick NMOS behind a cascode, high-trip inverter on DET | 2.9 ns | 3.5 ns | the gate-drain charge of the wide detector pulls the anode down by tens of mV, and the weak keeper on ANODE drops it further while DET falls |
| AC-coupled detector, gate zeroed during recharge (first version, no wiring) | 0.36 ns | 0.78 ns | the anode rise itself |

The plain DC detector also sets the jitter through its delay slope against the anode level. The AC-coupled detector trips on the steep part of the anode rise, where the slope is about 1 V/ns.

## The detector we built

The detector gate `det_g` is coupled to the anode through a PMOS capacitor in its own n-well. During every recharge pulse the detector is diode-connected and driven from VDDH, first hard and then, once the pulse-width node has fallen past a high-trip inverter, from a weak source only. The gate therefore settles near the detector's own threshold at a few uA, with its mismatch included. When the zeroing window closes, a small MOS capacitor on the zeroing signal lowers the gate by about 0.1 to 0.2 V, which keeps the armed detector current in the nA range.

- The coupling node is cut from ANODE as soon as the photon is detected and grounded during the recharge pulse. The gate is then back at its zeroed level when the anode falls, and the zeroing has only small errors to correct.
- A second, small detector with its gate on ANODE works beside the AC path. It catches a photon when the gate has not been zeroed since power-up, and it keeps re-arming a level condition on the anode.
- The cascode between the detector and DET opens only when the pixel is armed. Its gate swings to VDDL, so the detector drain moves little when it opens and couples little charge back into the gate.

## Known weaknesses

- The zeroed gate does not track the threshold over temperature. In scratch static runs of the schematic with the wiring of an extracted layout added as lumped capacitors, it rested about 0.35 V below Vth at ss_cold and about 0.02 V above it at ss_hot. The first gives the slow detection at ss_cold behind the delay miss in the README, and the second most of the armed current at the hot corners.
- The zeroed level depends on timing inside the recharge pulse, the kick capacitor and the wiring on `det_g`. A wiring estimate from the first extracted layout enters the sizing script as a constant, and the sizing script's estimate of the resting gate at ss_cold (0.05 V below Vth) is far from the simulated one.
- A gate that was never zeroed after power-up leaves the first photon to the level path, which is slow at ss_cold with VEX = 1.0 V. The start-up bench, which comes with the remaining benches, will measure this.
- The gate is a floating node while the pixel is armed. Junction leakage pulls it toward VSS, which lowers sensitivity over long dark periods at high temperature. We have not yet measured how long the pixel can stay armed before the AC path loses the slow cold case.
