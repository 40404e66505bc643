* ============================================================================
* transducer.spice  --  electrothermal tungsten hot-wire transducer model
* ============================================================================
* Bench model, never part of the IP. The thermal node dt carries the wire's
* self-heating in kelvin as a voltage. heat = 0 cuts the electrothermal
* coupling for the residual run of the baseline bench and the poly ratio
* bench, which read the baseline alone.

.subckt transducer P N r0=110 tau_scale=1 heat=1
.param alpha = 0.0017
.param rth   = 14.6e3
.param tau   = {17e-6*tau_scale}

* ---- Wire resistance ----
* R/r0 is held at 0.5 or above. A Newton step can carry dt below -1/alpha
* (-588 K), where the resistance turns negative and the wire locks into a
* false state that drives XL to about 12 V. In operation R/r0 stays above
* 0.9, so the floor never acts there.
brw   P N  i = {v(P,N) / (r0*max(1 + alpha*(temper - 27) + alpha*v(dt), 0.5))}

* ---- Thermal node ----
bpw   0 dt i = {heat * v(P,N)*v(P,N) / (r0*max(1 + alpha*(temper - 27) + alpha*v(dt), 0.5))}
rth   dt 0 {rth}
cth   dt 0 {tau/rth}
.ends transducer
