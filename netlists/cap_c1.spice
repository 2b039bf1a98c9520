* cap_c1: the capacitor across node 1 of H1, two halves of two unit MIMs each
.subckt cap_c1 a b
* half A: top plates on a
XU1A a b mim w={w_cu1} l={w_cu1}
XU2A a b mim w={w_cu1} l={w_cu1}
* half B: top plates on b
XU1B b a mim w={w_cu1} l={w_cu1}
XU2B b a mim w={w_cu1} l={w_cu1}
.ends cap_c1
