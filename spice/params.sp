* Shared loop constants

* control window, volts above vss
.param vwin_lo = 0.25
.param vwin_hi = 0.45
.param vwin_mid = {0.5*(vwin_lo + vwin_hi)}

* filter, nominal values before the corner spread
.param r_nom = 10k
.param c1_nom = 12.7p
.param c2_nom = 0.18p

* currents
.param i_unit = 2u
.param i_bias = 10u
