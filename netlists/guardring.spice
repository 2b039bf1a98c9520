* guardring: a tap ring, and nothing inside it
.subckt guardring ring
.ends guardring
