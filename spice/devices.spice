* Junction rule for every FinFET: each fin owns one fin pitch (27 nm) of diffusion
* by 40 nm from gate to the next gate, and each device adds the two diffusion ends.
.param ajfin=1.08e-15 pjfin=54e-9 pjend=80e-9
