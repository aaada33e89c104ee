| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Staircase, 100 cycles, worst cycle error (typical) | at most 0.6 | 0.10073 | % FS | tt | 0.10073 | 0.10073 | met on the schematic |
| Staircase, 100 cycles, worst cycle error (every corner) | at most 0.6 | 0.11519 | % FS | ff_cold | 0.038874 | 0.11519 | met on the schematic |
| Settling of a 300 mV differential output step to 0.1 % from the amplify phase | at most 40 | 39.545 | ns | ss_hot | 27.595 | 39.545 | met on the schematic |
| Stretch: 0.1 % settling within 20 ns | at most 20 | 39.545 | ns | ss_hot | 27.595 | 39.545 | missed on the schematic (stretch) |
| Closed-loop gain error against 4 before trim, mean +/- 3 sigma of 30 seeds | at least -0.5, at most 0.5 | -0.39006 | % | ff_cold, 3sigma of 30 samples | -0.39006 | 0.18061 | met on the schematic |
| OTA open-loop DC gain | at least 75 | 86.5 | dB | ss_hot | 86.5 | 95.81 | met on the schematic |
| Phase margin, differential loop in the amplify phase | at least 55 | 88.039 | deg | ff_cold | 88.039 | 92.962 | met on the schematic |
| Phase margin, common-mode loop | at least 55 | 98.099 | deg | ss_cold | 98.099 | 102.81 | met on the schematic |
| Phase margin, NMOS-cascode boost loop | at least 55 | 72.645 | deg | ff_cold | 72.645 | 76.54 | met on the schematic |
| Phase margin, PMOS-cascode boost loop | at least 55 | 65.015 | deg | ss_cold | 65.015 | 66.061 | met on the schematic |
| Input-referred noise, differential rms, estimated from kT/C and .noise | at most 170 | 153.6 | uV | ss_hot | 134.81 | 153.6 | met on the schematic |
| Input-referred offset before trim, mean +/- 3 sigma of 30 seeds (typical) | at least -6, at most 6 | -4.1414 | mV | tt, 3sigma of 30 samples | -4.1414 | 3.8567 | met on the schematic |
| Supply power at 10 MS/s | at most 1.5 | 1.2151 | mW | tt | 1.2151 | 1.2151 | met on the schematic |
| Wake-up from power-down to valid conversions | at most 20 | 11 | cycles | ss_cold | 8 | 11 | met on the schematic |
| Model gain error minus transistor gain error | at least -0.1, at most 0.1 | 0.064938 | pp | ss_cold | 0.024524 | 0.064938 | met on the schematic |
| Logic bench around the model: failed checks | at most 0 | 0 | errors | tt | 0 | 0 | met |
| Logic bench around the model: checks made | at least 100 | 1873 | checks | tt | 1873 | 1873 | met |
| Outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners | at least 0 | 29.219 | ns | tt | 29.219 | 29.219 | met |
| Worst hold slack, slow and fast corners | at least 0 | 0.1122 | ns | tt | 0.1122 | 0.1122 | met |
| Violations after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| LU.b: farthest N+ outside a well from a substrate tie | at most 20 | 12.91 | um | tt | 12.91 | 12.91 | met |
| Space beside wide metal (Metal1 to TopMetal2): pairs too close | at most 0 | 0 | pairs | tt | 0 | 0 | met |
| Space beside wide metal: pairs of wide metal measured | at least 1 | 8 | pairs | tt | 8 | 8 | met |
| Samples neither zero nor normal within 60 uV, cal moved from 0.1 ns before to 0.1 ns after the fall of phi1 | at most 0 | 0 | samples | ss_hot | 0 | 0 | met on the schematic |
| First cycle flagged valid by ctrl, less the wake-up cycles (every corner) | at least 0 | 7 | cycles | ss_cold | 7 | 10 | met on the schematic |
| Wake-up under mismatch from the powered-down operating point, every sample (every corner) | at most 20 | 11 | cycles | ss_cold sample 1 | 8 | 11 | met on the schematic |
| Staircase under mismatch, zero at one end of vcore, ramp to the other (every corner) | at most 0.6 | 0.34827 | % FS | tt sample 2 | 0.084315 | 0.34827 | met on the schematic |
| Output clamp in phi1: one side's input-pair gm times the reset gates' differential resistance, every seed (every corner) | at most 0.3 | 0.26851 | gm Ron | ss_cold sample 6 | 0.010236 | 0.26851 | met on the schematic |
| Slower boost loop's unity-gain frequency over the closed loop's (every corner) | at least 1 | 2.6195 | ratio | ff_cold | 2.6195 | 2.7595 | met on the schematic |
| Main non-dominant pole (phase 135 deg down) over the faster boost loop's unity-gain frequency (every corner) | at least 1 | 17.026 | ratio | ss_cold | 17.026 | 23.048 | met on the schematic |
| Input-referred noise at ff, bcs, 1.08 V, 105 C | at most 170 | 161.32 | uV | ff_cold temp=105 vdd=1.08 | 161.32 | 161.32 | met on the schematic |
| Input-referred noise at ff, bcs, 1.32 V, 105 C | at most 170 | 158.85 | uV | ff_cold temp=105 | 158.85 | 158.85 | met on the schematic |
| Model against transistors: time shift of a full-scale step 10 ns into phi2 (every corner) | at least -2, at most 2 | 1.8612 | ns | ss_cold | 0.23879 | 1.8612 | met on the schematic |
| Largest deviation of the vcm pin from its mean over a late cycle at zero input (every corner) | at most 20 | 13.548 | mV | ff_cold | 11.688 | 13.548 | met on the schematic |
| Zero-mode sample with full scale on the taps, less the sample with both taps on vinn's tap, at the output (every corner) | at least -60, at most 60 | -28.514 | uV | tt | -28.514 | -22.745 | met on the schematic |
