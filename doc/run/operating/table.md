| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat of the output branches and both boosters (every corner and the fast-hot crossing) | at least 30 | 19.09 | mV | ss_hot | 19.09 | 41.698 | missed on the schematic |
| Least rising-side cascode current in a 75 mV step | at least 30 | 44.066 | uA | ff_cold | 44.066 | 66.525 | met on the schematic |
| Least rising-side cascode current in an 82 mV step | at least 30 | 37.36 | uA | ff_cold | 37.36 | 60.464 | met on the schematic |
| Settled 300 mV step against 4 x 75 mV, the worse of a rising and a falling step (every corner) | at least -0.5, at most 0.5 | -0.23362 | % | ff_hot | -0.23362 | -0.12973 | met on the schematic |
