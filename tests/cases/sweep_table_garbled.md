| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS output-to-input error at 10 MS/s | at most 0.4 | 0.21 | % FS |
