* Behavioural ring for the loop's settling run
* Not part of the product: it stands in for ring8 and the I buffer in the settling run only.
* The frequency is a0 + a1*vctl + a2*vctl^2, fitted at the corner to the held-open core's
* own frequencies at vlo, vmid and vhi. The output is the phase in ring cycles, which the
* bench's divider reads.

.subckt ringfit vctl cycles vdd vss params: a0=4.5e9 a1=-0.75e9 a2=0
* cycles integrated on a 1 F capacitor
bcycles vss cycles i = {a0} + {a1}*v(vctl, vss) + {a2}*v(vctl, vss)*v(vctl, vss)
ccycles cycles vss 1
rcycles cycles vss 1e15
* the ring's load on vctl: sixteen fine devices' gates of about 0.1 fF
cvctl vctl vss 2f
.ends ringfit
