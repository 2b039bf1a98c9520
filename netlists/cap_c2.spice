* cap_c2: the capacitor across node 2 of H1, two halves of two unit MIMs each
.subckt cap_c2 a b
* half A: top plates on a
XU1A a b mim w={w_cu2} l={w_cu2}
XU2A a b mim w={w_cu2} l={w_cu2}
* half B: top plates on b
XU1B b a mim w={w_cu2} l={w_cu2}
XU2B b a mim w={w_cu2} l={w_cu2}
.ends cap_c2
