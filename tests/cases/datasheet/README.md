# Topology netlists

## gm_cell

| Port | Kind | Meaning |
|------|------|---------|
| inp, inn | input | Differential input |
| outp, outn | output | Differential output current |

## resonator_h1

| Port | Kind | Meaning |
|------|------|---------|
| inp, inn | input | Differential input |
| outp, outn | output | Node 2, the differential output voltage |
| vc | input, gates only | Tuning voltage |
| vcm | input, gates only | Common-mode reference of both nodes |
| ibias | bias current | Takes a 2 uA reference current flowing into the pin |
| vdd | supply | Positive supply |
| vss | supply | Ground and nmos bulk |
