| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Staircase, 100 cycles, worst cycle error (typical) | at most 0.6 | 0.098436 | % FS | tt | 0.098436 | 0.098436 | met on the schematic |
| Staircase, 100 cycles, worst cycle error (every corner) | at most 0.6 | 0.11615 | % FS | ff_cold | 0.022355 | 0.11615 | met on the schematic |
| Settling of a 300 mV differential output step to 0.1 % from the amplify phase | at most 40 | 37.923 | ns | ss_hot | 26.695 | 37.923 | met on the schematic |
| Stretch: 0.1 % settling within 20 ns | at most 20 | 37.923 | ns | ss_hot | 26.695 | 37.923 | missed on the schematic (stretch) |
| Closed-loop gain error against 4 before trim, mean +/- 3 sigma of 30 seeds | at least -0.5, at most 0.5 | -0.34441 | % | ff_cold, 3sigma of 30 samples | -0.34441 | 0.18547 | met on the schematic |
| OTA open-loop DC gain | at least 75 | 86.608 | dB | ss_hot | 86.608 | 95.733 | met on the schematic |
| Phase margin, differential loop in the amplify phase | at least 55 | 87.901 | deg | ff_cold | 87.901 | 93.042 | met on the schematic |
| Phase margin, common-mode loop | at least 55 | 98.418 | deg | ss_cold | 98.418 | 103.44 | met on the schematic |
| Phase margin, NMOS-cascode boost loop | at least 55 | 72.627 | deg | ff_cold | 72.627 | 76.526 | met on the schematic |
| Phase margin, PMOS-cascode boost loop | at least 55 | 64.224 | deg | ss_cold | 64.224 | 65.341 | met on the schematic |
| Input-referred noise, differential rms, estimated from kT/C and .noise | at most 170 | 154.12 | uV | ss_hot | 135.22 | 154.12 | met on the schematic |
| Input-referred offset before trim, mean +/- 3 sigma of 30 seeds (typical) | at least -6, at most 6 | 3.6681 | mV | tt, 3sigma of 30 samples | -3.381 | 3.6681 | met on the schematic |
| Supply power at 10 MS/s | at most 1.5 | 1.2101 | mW | tt | 1.2101 | 1.2101 | met on the schematic |
| Wake-up from power-down to valid conversions | at most 20 | 11 | cycles | ss_cold | 7 | 11 | met on the schematic |
| Model gain error minus transistor gain error | at least -0.1, at most 0.1 | 0.063206 | pp | ss_cold | 0.026242 | 0.063206 | met on the schematic |
| Logic bench around the model: failed checks | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| Logic bench around the model: checks made | at least 100 | 1520 | checks | tt | 1520 | 1520 | met on the schematic |
| Outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met on the schematic |
| Worst setup slack, slow and fast corners | at least 0 | 29.254 | ns | tt | 29.254 | 29.254 | met |
| Worst hold slack, slow and fast corners | at least 0 | 0.1111 | ns | tt | 0.1111 | 0.1111 | met |
| Violations after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| LU.b: farthest N+ outside a well from a substrate tie | at most 20 | 11.54 | um | tt | 11.54 | 11.54 | met |
| Space beside wide metal (Metal1 to TopMetal2): pairs too close | at most 0 | 0 | pairs | tt | 0 | 0 | met |
| Space beside wide metal: pairs of wide metal measured | at least 1 | 3 | pairs | tt | 3 | 3 | met |
| First cycle flagged valid by ctrl, less the wake-up cycles (every corner) | at least 0 | 7 | cycles | ss_cold | 7 | 11 | met on the schematic |
| Staircase under mismatch, zero at one end of vcore, ramp to the other (every corner) | at most 0.6 | 0.2973 | % FS | tt sample 2 | 0.08278 | 0.2973 | met on the schematic |
| Slower boost loop's unity-gain frequency over the closed loop's (every corner) | at least 1 | 2.4761 | ratio | ff_cold | 2.4761 | 2.6344 | met on the schematic |
| Main non-dominant pole (phase 135 deg down) over the faster boost loop's unity-gain frequency (every corner) | at least 1 | 18.862 | ratio | ss_cold | 18.862 | 25.448 | met on the schematic |
| Wake-up under mismatch from the powered-down operating point, every sample (every corner) | at most 20 |  | cycles |  |  |  | not measured |
| Input-referred noise at ff, bcs, 1.08 V, 105 C | at most 170 | 167.03 | uV | ff_cold temp=105 vdd=1.08 | 167.03 | 167.03 | met on the schematic |
| Model against transistors: time shift of a full-scale step 10 ns into phi2 (every corner) | at least -2, at most 2 | 1.4354 | ns | ss_cold | 0.052762 | 1.4354 | met on the schematic |
| Largest deviation of the vcm pin from its mean over a late cycle at zero input (every corner) | at most 20 | 13.576 | mV | ff_cold | 10.911 | 13.576 | met on the schematic |
