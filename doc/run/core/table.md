| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| boost_n alone, open-loop differential DC gain | at least 40 | 46.711 | dB | ss_hot | 46.711 | 49.264 | met |
| boost_p alone, open-loop differential DC gain | at least 40 | 45.648 | dB | ss_hot | 45.648 | 52.185 | met |
| OTA alone, open-loop differential DC gain with its cascode gates held at vbnc and vbpc | at least 40 | 43.368 | dB | ss_hot | 43.368 | 48.239 | met |
| clkgen alone on the sampler's and the cmfb's gates: p1d's fall less p1e's fall at 50 % of vdd | at least 0.5 | 0.8419 | ns | ff_cold | 0.8419 | 2.1829 | met |
| clkgen alone on the sampler's and the cmfb's gates: p2's rise less p1d's fall at 50 % of vdd | at least 0 | 1.1625 | ns | ss_hot | 1.1625 | 2.308 | met |
| sampler alone, extracted differential charge gain from the plates to the outputs, summing nodes held by bench amplifiers | at least 3.996, at most 4.004 | 4 | ratio | ff_cold | 4 | 4 | met |
| bias alone, largest difference of vbp, vbpc, vbn, vbnc and vcmi from the schematic bias in the same run | at most 10 | 0.001 | mV | tt | 0 | 0.001 | met |
| cmfb alone, settled ctl against the schematic cmfb's in the same run | at most 5 | 1.823 | mV | ff_cold | 1.54 | 1.823 | met |
