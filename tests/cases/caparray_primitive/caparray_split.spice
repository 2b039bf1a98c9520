* caparray_split: the unit of one has its bottom plate on its own net c
.subckt caparray_split t1 t2 t4 t8 b c
XC1_1 t1 c mim w={side} l={side}
XC2_1 t2 b mim w={side} l={side}
XC2_2 t2 b mim w={side} l={side}
XC4_1 t4 b mim w={side} l={side}
XC4_2 t4 b mim w={side} l={side}
XC4_3 t4 b mim w={side} l={side}
XC4_4 t4 b mim w={side} l={side}
XC8_1 t8 b mim w={side} l={side}
XC8_2 t8 b mim w={side} l={side}
XC8_3 t8 b mim w={side} l={side}
XC8_4 t8 b mim w={side} l={side}
XC8_5 t8 b mim w={side} l={side}
XC8_6 t8 b mim w={side} l={side}
XC8_7 t8 b mim w={side} l={side}
XC8_8 t8 b mim w={side} l={side}
.ends caparray_split
