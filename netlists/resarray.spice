* resarray: poly resistors of 1, 2 and 4 unit strips in series
.subckt resarray a1 b1 a2 b2 a4 b4 vss
XR1_1 a1 b1 rpoly w={w} l={l}
XR2_1 a2 m2_1 rpoly w={w} l={l}
XR2_2 m2_1 b2 rpoly w={w} l={l}
XR4_1 a4 m4_1 rpoly w={w} l={l}
XR4_2 m4_1 m4_2 rpoly w={w} l={l}
XR4_3 m4_2 m4_3 rpoly w={w} l={l}
XR4_4 m4_3 b4 rpoly w={w} l={l}
.ends resarray
