| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat of the output branches and both boosters (every corner and the fast-hot crossing) | at least 30 | 19.235 | mV | ff_hot | 19.235 | 41.53 | missed on the schematic |
| Least rising-side cascode current in a 75 mV step | at least 30 | 45.095 | uA | ff_cold | 45.095 | 65.185 | met on the schematic |
| Least rising-side cascode current in an 82 mV step | at least 30 | 38.302 | uA | ff_cold | 38.302 | 59.002 | met on the schematic |
| Settled 300 mV step against 4 x 75 mV, the worse of a rising and a falling step (every corner) | at least -0.5, at most 0.5 | -0.079472 | % | ff_hot | -0.079472 | -0.014167 | met on the schematic |
| Output clamp in phi1: one side's input-pair gm times the reset gates' differential resistance, every seed (every corner) | at most 0.3 | 0.18568 | gm Ron | ss_cold sample 15 | 0.0091918 | 0.18568 | met on the schematic |
