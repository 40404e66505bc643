* ============================================================================
* transducer.spice  --  electrothermal tungsten hot-wire transducer model
* ============================================================================
* Bench model, never part of the IP. The thermal node dt carries the wire's
* self-heating in kelvin as a voltage. heat = 0 cuts the electrothermal
* coupling for the trim and baseline benches.

.subckt transducer P N r0=110 tau_scale=1 heat=1
.param alpha = 0.0017
.param rth   = 14.6e3
.param tau   = {17e-6*tau_scale}

* ---- Wire resistance ----
brw   P N  i = {v(P,N) / (r0*(1 + alpha*(temper - 27) + alpha*v(dt)))}

* ---- Thermal node ----
bpw   0 dt i = {heat * v(P,N)*v(P,N) / (r0*(1 + alpha*(temper - 27) + alpha*v(dt)))}
rth   dt 0 {rth}
cth   dt 0 {tau/rth}
.ends transducer
