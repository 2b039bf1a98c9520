| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency at the top of the allowed Vc range | at least 3 | 3.4388 | MHz | ss_high temp=125 vdd=1.98 | 3.4388 | 11.807 | met on the schematic |
| centre frequency at the bottom of the allowed Vc range | at most 0.75 | 0.76046 | MHz | ff_low temp=-40 vdd=1.62 | 0.26913 | 0.76046 | missed on the schematic |
| Q with fc tuned to 3.0 MHz, against Q_sized | at least -20, at most 20 |  | % |  |  |  | not measured |
| abs(H1) at the tuned fc, against the sizing's value at tt | at least -20, at most 20 | 4.5477 | % | tt temp=125 vdd=1.8 | -1.2 | 4.5477 | met on the schematic |
