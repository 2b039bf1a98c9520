| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| third harmonic in each of 10 mismatch samples at the typical corner | at most -50 | -67.982 | dBc | tt sample 2 | -71.044 | -67.982 | met on the schematic |
