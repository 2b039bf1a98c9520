| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency at the top of the allowed Vc range | at least 3 | 3.1288 | MHz | ss_high temp=125 vdd=1.98 | 3.1288 | 10.474 | met |
| centre frequency at the bottom of the allowed Vc range | at most 0.75 | 0.69016 | MHz | ff_low temp=-40 vdd=1.62 | 0.24657 | 0.69016 | met |
| Q with fc tuned to 3.0 MHz, against Q_sized | at least -20, at most 20 | 18.531 | % | ss_high temp=125 vdd=1.98 | -4.7004 | 18.531 | met |
| third harmonic in each of 10 mismatch samples at the typical corner | at most -50 |  | dBc |  |  |  | not measured |
| bounding box of the whole H1 layout | at most 50000 | 33574 | um2 | the bounding box of resonator_h1 | 33574 | 33574 | met |
| abs(H1) at the tuned fc, against the sizing's value at tt | at least -20, at most 20 | -17.5 | % | ff_low temp=125 vdd=1.62 | -17.5 | 15.775 | met |
| supply current of one gm_cell | at most 40 | 32.708 | uA | ff_low | 32.708 | 32.708 | met (stretch) |
