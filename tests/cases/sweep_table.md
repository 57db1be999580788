| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS output-to-input error at 10 MS/s, noise estimate added | at most 0.4 | 0.21 | % FS | sf_low_cold | 0.21 | 0.21 | met on the schematic |
| sixteen DC levels written and read back at 10 MS/s, worst cell | at most 8 | 9.5 | mV | sf_low_cold | 9.5 | 9.5 | missed on the schematic |
