* Behavioural oscillator for closing the loop before the ring's transistors
* Not part of the product: it stands in for ring8 and both buffers in the first loop runs.
* f0 is the frequency at vctl = v0 and kvco the slope (negative, as the ring's), both
* fitted to the ring bench at the corner.

.subckt ringbeh vctl ck_i ck_ib ck_q ck_qb vdd vss params: f0=4.5e9 v0=0.35 kvco=-0.75e9 sharp=6
* phase in cycles, integrated on a 1 F capacitor
bcycles 0 cycles i = {f0} + {kvco}*(v(vctl, vss) - {v0})
ccycles cycles 0 1
rcycles cycles 0 1e15
bi ck_i vss v = v(vdd, vss)/2*(1 + tanh({sharp}*sin(2*pi*v(cycles))))
bib ck_ib vss v = v(vdd, vss)/2*(1 - tanh({sharp}*sin(2*pi*v(cycles))))
bq ck_q vss v = v(vdd, vss)/2*(1 + tanh({sharp}*sin(2*pi*(v(cycles) - 0.25))))
bqb ck_qb vss v = v(vdd, vss)/2*(1 - tanh({sharp}*sin(2*pi*(v(cycles) - 0.25))))
.ends ringbeh
