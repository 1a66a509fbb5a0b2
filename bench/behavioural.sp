* behavioural ring and dividers for the settling run, fitted to the block runs at the corner

* ring: phase in cycles on a 1 F integrator, stopped and cleared while en is low
.subckt vco_model vdd vss vctrl en out outb f0=5e9 v0=0.35 kvco=2.3e9
Bphase vss phase I = v(en) > 0.5*v(vdd) ? (f0 + kvco*(v(vctrl) - v0)) : 0
Bclear phase vss I = v(en) > 0.5*v(vdd) ? 0 : 1e3*v(phase)
Cphase phase vss 1
Bout out vss V = v(vdd)*(0.5 + 0.5*tanh(8*sin(6.283185307*v(phase))))
Boutb outb vss V = v(vdd) - v(out)
.ends vco_model

* dividers: count the ring's phase from the release of rstn, first edge after n cycles
.subckt divider_model vdd vss vctrl en rstn fb f0=5e9 v0=0.35 kvco=2.3e9 n=20 delay=20p
Bcount vss count I = v(rstn) > 0.5*v(vdd) && v(en) > 0.5*v(vdd) ? (f0 + kvco*(v(vctrl) - v0)) : 0
Bclear count vss I = v(rstn) > 0.5*v(vdd) ? 0 : 1e3*v(count)
Ccount count vss 1
Bfb fbi vss V = v(count) > n - 0.25 ? v(vdd)*(0.5 + 0.5*tanh(20*sin(6.283185307*(v(count)/n)))) : 0
Rfb fbi fb 1k
Cfb fb vss {delay/1k}
.ends divider_model
