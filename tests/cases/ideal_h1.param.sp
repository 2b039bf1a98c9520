* ideal_h1.param: sizing values for the behavioural H1 of ideal_h1.spice
.param h1_vcm=0.9 h1_vc_tt=0.15 h1_vc_min=0.04 h1_vc_max=0.25 h1_q_sized=1.4 h1_iref=2e-6
.param fx_k=1 fx_rin=50k fx_a3=0 fx_i0=100u fx_slope=200u
