* cap_stray: one unit hangs from a to an inner net
.subckt cap_stray a b
XU1A a b mim w=5 l=5
XU2A a c mim w=5 l=5
XU1B b a mim w=5 l=5
XU2B b a mim w=5 l=5
.ends cap_stray
