| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat of the output branches and both boosters (every corner and the fast-hot crossing) | at least 30 | 19.235 | mV | ff_hot | 19.235 | 41.53 | missed on the schematic |
| Least rising-side cascode current in a 75 mV step | at least 30 | 44.859 | uA | ff_cold | 44.859 | 64.859 | met on the schematic |
| Least rising-side cascode current in an 82 mV step | at least 30 | 37.919 | uA | ff_cold | 37.919 | 58.67 | met on the schematic |
| Settled 300 mV step against 4 x 75 mV, the worse of a rising and a falling step (every corner) | at least -0.5, at most 0.5 | -0.079072 | % | ff_hot | -0.079072 | -0.014148 | met on the schematic |
| Output clamp in phi1: one side's input-pair gm times the reset gates' differential resistance, every seed (every corner) | at most 0.3 | 0.22114 | gm Ron | ss_cold sample 19 | 0.0090264 | 0.22114 | met on the schematic |
