* behavioural ring and dividers for the settling run, fitted to the block runs at the corner

* Ring and dividers as one count of ring cycles, from the divider's release, at the fitted line through
* the preset. fb rises each time the count passes a multiple of n, so its phase follows the ring's as a
* divider's does. c0 is the count held in reset, which places the first fb edge for the start.
.subckt divider_model vdd vss vctrl en rstn fb f0=5e9 v0=0.35 kvco=2.3e9 n=20 c0=0 gain=20
Bcount vss count I = v(rstn) > 0.5*v(vdd) && v(en) > 0.5*v(vdd) ? (f0 + kvco*(v(vctrl) - v0)) : 0
Bclear count vss I = v(rstn) > 0.5*v(vdd) ? 0 : 1e3*(v(count) - c0)
Ccount count vss 1
* gain sets fb's edge, fitted to the transistor divider's
Bfb fbi vss V = v(count) > n - 0.25 ? v(vdd)*(0.5 + 0.5*tanh(gain*sin(6.283185307*(v(count)/n)))) : 0
Rfb fbi fb 100
.ends divider_model
