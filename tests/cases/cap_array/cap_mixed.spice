* cap_mixed: one unit of half B is 10 nm wider than the rest
.subckt cap_mixed a b
XU1A a b mim w=5 l=5
XU2A a b mim w=5 l=5
XU1B b a mim w=5.01 l=5
XU2B b a mim w=5 l=5
.ends cap_mixed
