* ideal_h1.param: sizing values for the behavioural H1 of ideal_h1.spice
.param h1_vcm=0.9 h1_vc_tt=0.15 h1_vc_min=0.04 h1_vc_max=0.25 h1_q_sized=1.4 h1_iref=2e-6
* |H1| at 3.0 MHz by eq. 4.15 is 1.29017 (2.2129 dB); the sized value here is that over 1.1
.param h1_gain_sized_db=1.3851
* small-signal window: 0.85 to 1.00 V
.param h1_win_lo=0.85 h1_win_hi=1.00
.param fx_k=1 fx_rin=50k fx_a3=0 fx_i0=100u fx_slope=200u fx_cm=0 fx_cmv=0
