* cap_odd: three units, two with the top plate on a and one on b
.subckt cap_odd a b
XU1A a b mim w=5 l=5
XU2A a b mim w=5 l=5
XU1B b a mim w=5 l=5
.ends cap_odd
