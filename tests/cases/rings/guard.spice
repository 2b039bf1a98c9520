* guard: a ptap ring round an empty opening, drawn by test_rings.py
* w, l in um

.subckt guard ring
.ends guard
