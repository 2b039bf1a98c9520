* ccpair: common-centroid nmos pair, sources joined
.subckt ccpair da db ga gb s vss
XMA da ga s vss nmos w={w} l={l} nf={nf}
XMB db gb s vss nmos w={w} l={l} nf={nf}
.ends ccpair
